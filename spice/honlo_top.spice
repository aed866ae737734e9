* Honlo top level
.subckt honlo_top vdd vss iref en vtune ref code4 code3 code2 code1 code0 div lo lob done fail
+ cal_ref cal_div cal_en cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_run cal_done cal_fail cal_settle

* Oscillator, tank, buffer and divider
xcore vdd vss iref en_drive settle vtune outp outn code4 code3 code2 code1 code0 honlo_core
xinductor outp outn honlo_inductor
xbuffer vdd vss en_drive outp outn lo lob honlo_buffer
xdivider vdd vss lo run div honlo_div16

* Enable for the core and buffer
xen_drive en vss vss vdd vdd en_drive sky130_fd_sc_hd__buf_2 $ tail switch and buffer enable gates

* Receivers to the logic
xref_receiver ref vss vss vdd vdd cal_ref sky130_fd_sc_hd__clkbuf_2 $ clock cell for balanced edges on ref
xdiv_receiver div vss vss vdd vdd cal_div sky130_fd_sc_hd__buf_2 $ the divider's characterised load
xen_receiver en vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_1 $ one flip-flop reset net, slow edge is harmless

* Drivers from the logic
xcode4_drive cal_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2 $ bank driver gates and 10 fF of wire
xcode3_drive cal_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2 $ as code4
xcode2_drive cal_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2 $ as code4
xcode1_drive cal_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2 $ as code4
xcode0_drive cal_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2 $ as code4
xrun_drive cal_run vss vss vdd vdd run sky130_fd_sc_hd__buf_2 $ run gates across all four divider stages
xdone_drive cal_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1 $ status pin, light load
xfail_drive cal_fail vss vss vdd vdd fail sky130_fd_sc_hd__buf_1 $ status pin, light load
xsettle_drive cal_settle vss vss vdd vdd settle sky130_fd_sc_hd__buf_2 $ tail filter switch and its inverter

* Estimated wire loads
* These are plain capacitors, since they stand for routing and not for kit devices. The tank
* buses to the inductor pins are drawn in the core, and its extraction carries them.
cwire_lo lo vss 5f $ buffer to divider, short
cwire_lob lob vss 5f $ as lo, keeps the buffer balanced
cwire_div div vss 10f $ divider to logic
cwire_run run vss 10f $ logic to divider
cwire_en en_drive vss 20f $ runs to both core and buffer
cwire_code4 code4 vss 10f $ logic to bank drivers
cwire_code3 code3 vss 10f $ as code4
cwire_code2 code2 vss 10f $ as code4
cwire_code1 code1 vss 10f $ as code4
cwire_code0 code0 vss 10f $ as code4
cwire_settle settle vss 10f $ logic to the core's tail filter
.ends honlo_top
