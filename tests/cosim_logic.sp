Honlo calibration logic in co-simulation
.param vdd=1.8

* Supply
vlogic vdd 0 {vdd}

* Reference clock and enable
vref_source ref_source 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rref ref_source ref_pad 200
xref_receiver ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
ven_source en_source 0 pwl(0 0 100n 0 100.2n {vdd} 14.6u {vdd} 14.6002u 0 14.8u 0 14.8002u {vdd})
ren en_source en_pad 200
xen_receiver en_pad 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* Test stimulus for div, 118 MHz in the first search and 108 MHz in the second
* Each source stops or starts between the searches to save time steps.
vfast fast_source 0 pulse(0 {vdd} 1n 200p 200p 4.04n 8.475n 1723)
vslow slow_source 0 pulse(0 {vdd} 14.7u 200p 200p 4.43n 9.259n)
vselect select_source 0 pwl(0 0 14.7u 0 14.7002u {vdd})
rfast fast_source fast_pad 200
rslow slow_source slow_pad 200
rselect select_source select_pad 200
xselect fast_pad slow_pad select_pad 0 0 vdd vdd vco_divided sky130_fd_sc_hd__mux2_1
xgate vco_divided run 0 0 vdd vdd div sky130_fd_sc_hd__and2_1

* Logic
.model honlo_cal_logic d_cosim simulation="$ROOT/build/cosim/honlo_cal_cosim.so" delay=300p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ain [ref div en] [ref_d div_d en_d] logic_in
acal [ref_d div_d en_d] [code4_d code3_d code2_d code1_d code0_d run_d done_d fail_d settle_d] honlo_cal_logic
aout [code4_d code3_d code2_d code1_d code0_d run_d done_d fail_d settle_d]
+ [code4_a code3_a code2_a code1_a code0_a run_a done_a fail_a settle_a] logic_out

* Output drivers
xcode4 code4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xrun run_a 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xdone done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_1
xfail fail_a 0 0 vdd vdd fail sky130_fd_sc_hd__buf_1
xsettle settle_a 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2

* Estimated wire loads
cwire4 code4 0 10f
cwire3 code3 0 10f
cwire2 code2 0 10f
cwire1 code1 0 10f
cwire0 code0 0 10f
cwire_run run 0 10f
cwire_done done 0 10f
cwire_fail fail 0 10f
cwire_settle settle 0 10f

.control
set num_threads=1
save vdd en run done fail settle code4 code3 code2 code1 code0
tran 1n 17.6u
let supply = v(vdd)[0]
let half = supply / 2
let code = (v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) / supply

* Measure the first search windows
meas tran enable_time when v(en)=half rise=1
meas tran window1 trig v(run) val=half rise=1 targ v(run) val=half fall=1
meas tran window2 trig v(run) val=half rise=2 targ v(run) val=half fall=2
meas tran window3 trig v(run) val=half rise=3 targ v(run) val=half fall=3
meas tran window4 trig v(run) val=half rise=4 targ v(run) val=half fall=4
meas tran window5 trig v(run) val=half rise=5 targ v(run) val=half fall=5
meas tran window6 trig v(run) val=half rise=6 targ v(run) val=half fall=6
meas tran window7 trig v(run) val=half rise=7 targ v(run) val=half fall=7
meas tran start_code find code at=50n
meas tran after_d1 find code when v(run)=half rise=2
meas tran after_d2 find code when v(run)=half rise=3
meas tran after_d3 find code when v(run)=half rise=4
meas tran decision2_time when v(code2)=half rise=1
meas tran done_time when v(done)=half rise=1
meas tran final_code find code at=14.5u
meas tran final_fail find v(fail) at=14.5u
meas tran final_run find v(run) at=14.5u

* Measure reset and the second search
meas tran reset_code find code at=14.7u
meas tran reset_run find v(run) at=14.7u
meas tran reset_done find v(done) at=14.7u
meas tran slow_after_d1 find code when v(run)=half rise=10
meas tran slow_after_d2 find code when v(run)=half rise=11
meas tran slow_after_d3 find code when v(run)=half rise=12

* Measure settle from en to the first window, and again after the toggle
meas tran settle_reset find v(settle) at=50n
meas tran settle_start find v(settle) at=200n
meas tran settle_fall when v(settle)=half fall=1
meas tran run_rise when v(run)=half rise=1
meas tran settle_search max v(settle) from=1u to=14.5u
meas tran settle_off find v(settle) at=14.7u
meas tran settle_restart find v(settle) at=14.9u

* Print in ns and us
let settle_lag_ns = (settle_fall - run_rise) * 1e9
let decision2_us = (decision2_time - enable_time) * 1e6
let done_us = (done_time - enable_time) * 1e6
let window1 = window1 * 1e9
let window2 = window2 * 1e9
let window3 = window3 * 1e9
let window4 = window4 * 1e9
let window5 = window5 * 1e9
let window6 = window6 * 1e9
let window7 = window7 * 1e9
echo "window1 = $&window1"
echo "window2 = $&window2"
echo "window3 = $&window3"
echo "window4 = $&window4"
echo "window5 = $&window5"
echo "window6 = $&window6"
echo "window7 = $&window7"
echo "start_code = $&start_code"
echo "after_d1 = $&after_d1"
echo "after_d2 = $&after_d2"
echo "after_d3 = $&after_d3"
echo "decision2_us = $&decision2_us"
echo "done_us = $&done_us"
echo "final_code = $&final_code"
echo "final_fail = $&final_fail"
echo "final_run = $&final_run"
echo "reset_code = $&reset_code"
echo "reset_run = $&reset_run"
echo "reset_done = $&reset_done"
echo "slow_after_d1 = $&slow_after_d1"
echo "slow_after_d2 = $&slow_after_d2"
echo "slow_after_d3 = $&slow_after_d3"
echo "settle_reset = $&settle_reset"
echo "settle_start = $&settle_start"
echo "settle_lag_ns = $&settle_lag_ns"
echo "settle_search = $&settle_search"
echo "settle_off = $&settle_off"
echo "settle_restart = $&settle_restart"
rusage trantime
.endc
.end
