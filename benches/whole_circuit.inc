* Honlo whole-circuit fixture

* Supplies and reference current
vsupply vdd 0 {vdd}
ireference iref 0 dc 200u
vtune_src vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k

* Reference clock through a source impedance
vref ref_source 0 pulse(0 {vdd} {2n+ref_delay} 200p 200p 12.3n 25n)
rref ref_source ref 200

* Enable after the logic has seen a few reference edges
venable enable_source 0 pulse(0 {vdd} {enable_time} 200p 200p 1 2)
renable enable_source en 500

* Tie every node to ground through 1 TOhm and loosen the voltage tolerance to 10 uV, because without
* them the transient can stop at a reference edge with a time step too small, depending on the logic's
* event timing. 1 pA at 1 V and 10 uV are far below every level that these benches judge.
.option rshunt=1e12 vntol=1e-5 chgtol=1e-15

* Whole circuit
.include ../spice/honlo_top.spice
xtop vdd 0 iref en vtune ref code4 code3 code2 code1 code0 div lo lob done fail
+ cal_ref cal_div cal_en cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_run cal_done cal_fail cal_settle honlo_top

* Loads of the outputs
xload_lo lo 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload_lob lob 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwire_done done 0 10f
cwire_fail fail 0 10f

* Calibration logic through d_cosim
* Set the bridges' edges, because XSPICE defaults to 1 ns.
.model honlo_cal_logic d_cosim simulation="$ROOT/build/cosim/honlo_cal_cosim.so" delay=300p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ain [cal_ref cal_div cal_en] [ref_d div_d en_d] logic_in
acal [ref_d div_d en_d] [code4_d code3_d code2_d code1_d code0_d run_d done_d fail_d settle_d] honlo_cal_logic
aout [code4_d code3_d code2_d code1_d code0_d run_d done_d fail_d settle_d]
+ [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_run cal_done cal_fail cal_settle] logic_out
