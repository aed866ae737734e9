Honlo power in steady oscillation

* Supplies, one for each block
vcore vdd_core 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vdivider vdd_divider 0 {vdd}
vlogic vdd_logic 0 {vdd}
ireference iref 0 dc 200u
vtune_src vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k

* Enable and run through standard-cell drivers
venable enable_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
renable enable_source enable_in 500
xenable enable_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
vrun run_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
rrun run_source run_in 500
xrun run_in 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2
* Raise settle with en and hold it through the run, as the logic does for its first 250 ns,
* so that the tail reaches its current before the 50 ns measure starts
xsettle enable_in 0 0 vdd_logic vdd_logic settle sky130_fd_sc_hd__buf_2

* Bank at code 16
vhigh bit_high 0 {vdd}
rbit4 bit_high code4 1k
rbit3 code3 0 1k
rbit2 code2 0 1k
rbit1 code1 0 1k
rbit0 code0 0 1k

* Core, tank, buffer and divider
xcore vdd_core 0 iref en settle vtune outp outn code4 code3 code2 code1 code0 honlo_core
xinductor outp outn honlo_inductor
xbuffer vdd_buffer 0 en outp outn lo lob honlo_buffer
xdivider vdd_divider 0 lo run div honlo_div16
xdiv_receiver div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2

* Estimated wire loads
cwire_lo lo 0 5f
xload_lob lob 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwire_div div_logic 0 10f

* Start from a small imbalance
.ic v(outp)=0.9 v(outn)=0.8

.control
set num_threads=1
tran 10p 80n 0 10p
meas tran core_ma avg i(vcore) from=50n to=80n
meas tran buffer_ma avg i(vbuffer) from=50n to=80n
meas tran divider_ma avg i(vdivider) from=50n to=80n
meas tran div_first when v(div)=0.9 rise=1 td=50n
meas tran div_last when v(div)=0.9 rise=3 td=50n
let vsupply = v(vdd_core)[0]
let core_mw = -core_ma*vsupply*1e3
let buffer_mw = -buffer_ma*vsupply*1e3
let divider_mw = -divider_ma*vsupply*1e3
let total = core_mw+buffer_mw+divider_mw
echo "core_mw = $&core_mw"
echo "buffer_mw = $&buffer_mw"
echo "divider_mw = $&divider_mw"
let vco_ghz = 16*2/(div_last-div_first)/1e9
echo "vco_ghz = $&vco_ghz"
echo "total_mw = $&total"
.endc
.end
