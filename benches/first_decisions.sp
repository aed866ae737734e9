Honlo first two search decisions on transistors
.param ref_delay=0 enable_time=52n
.include whole_circuit.inc

* Solve with KLU, as the calibration bench does, about 12% faster on the same steps
.option klu

.control
set num_threads=1
* Save the tail gate and the tail device's current, whose means in each window show any drift of the tail filter
save en ref div code4 code3 code2 code1 code0 done fail xtop.run xtop.xcore.gatep xtop.xcore.nbias @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
* End 70 ns after the second decision, which the reference paces to 1.28 us at every corner
tran 10p 1.35u 0 10p
wrdata whole_circuit.dat v(en) v(div) v(xtop.run) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(fail) v(xtop.xcore.gatep) v(xtop.xcore.nbias) @m.xtop.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc
.end
