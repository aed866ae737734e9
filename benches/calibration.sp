Honlo whole calibration on transistors
.param ref_delay=0 enable_time=52n
.include whole_circuit.inc

* Solve with KLU, 12% faster than the sparse solver on the same steps. It changes only the rounding of each solution.
.option klu

* Set the default charge tolerance back, loosen reltol to 2e-3 and cap the step at 12 ps, which keep the calibration
* inside CI's time. The trapezoidal rule then reads the VCO about 0.3% below a run with no step error, which the
* search takes up as it would a slightly larger tank, so the error from 1.8 GHz is that of the circuit as simulated.
* The fixture's tolerance is for first_decisions at ss_hot and ss_cold. Caps of 5, 8 and 10 ps with this tolerance
* stopped on a time step too small at an edge of the reference, enable or run.
.option chgtol=1e-14 reltol=2e-3

.control
set num_threads=1
* Save the tail gate and the tail device's current, whose means in each window show any drift of the tail filter
save en ref div code4 code3 code2 code1 code0 done fail xtop.run xtop.xcore.gatep xtop.xcore.nbias @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
tran 12p 14.5u 0 12p
wrdata whole_circuit.dat v(en) v(div) v(xtop.run) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(fail) v(xtop.xcore.gatep) v(xtop.xcore.nbias) @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc
.end
