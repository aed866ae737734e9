Honlo whole calibration on transistors
.param ref_delay=0 enable_time=52n
.include whole_circuit.inc

* Solve with KLU, 12% faster than the sparse solver on the same steps. It changes only the rounding of each solution.
.option klu

* Set the default charge tolerance back and cap the step at 6 ps, which is 30% faster than the fixture's 1e-15 and
* 10 ps and moves the calibrated frequency by 0.022%. The fixture's tolerance is for first_decisions at ss_hot and
* ss_cold. A 5 ps cap with this tolerance stopped on a time step too small where run rises.
.option chgtol=1e-14

.control
set num_threads=1
* Save the tail gate and the tail device's current, whose means in each window show any drift of the tail filter
save en ref div code4 code3 code2 code1 code0 done fail xtop.run xtop.xcore.gatep xtop.xcore.nbias @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
tran 6p 14.5u 0 6p
wrdata whole_circuit.dat v(en) v(div) v(xtop.run) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(fail) v(xtop.xcore.gatep) v(xtop.xcore.nbias) @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc
.end
