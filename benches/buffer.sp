Honlo LO buffer at 1.8 GHz
.param freq=1.8e9 swing=0.5 common=0.8 rtank=150

* Supplies
vbuffer vdd_buffer 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Tank nodes through the tank's own resistance
vtank_p tank_p 0 sin({common} {swing} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} 0 0 180)
rtank_p tank_p drive_p {rtank}
rtank_n tank_n drive_n {rtank}
vsense_p drive_p inp 0
vsense_n drive_n inn 0

* Enable through a standard-cell driver
venable enable_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enable_source enable_in 500
xenable enable_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* Run the divider on lo
vrun run_source 0 {vdd}
rrun run_source run_in 500
xrun run_in 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2

* Buffer and its loads
xbuffer vdd_buffer 0 en inp inn lo lob honlo_buffer
xdivider vdd_logic 0 lo run div honlo_div16
xdiv_receiver div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2
ctransceiver_lo lo 0 20f
ctransceiver_lob lob 0 20f

* Estimated wire loads
cwire_lo lo 0 5f
cwire_lob lob 0 5f

.save v(lo) v(lob) v(inp) v(inn) i(vsense_p) i(vsense_n) i(vbuffer) v(vdd_buffer)

.control
set num_threads=1
tran 1p 30n 0 1p
let vhalf = v(vdd_buffer)[0]/2
let period = 1/1.8e9
let t_start = 15n
let t_stop = t_start + 20*period

* Check the off current before enable
let ioff = 1
meas tran ioff avg i(vbuffer) from=3n to=4.5n
let ioff_ua = -ioff*1e6
set ioff_ua = "$&ioff_ua"

* Average the supply current over whole periods
let ion = 1
meas tran ion avg i(vbuffer) from=$&t_start to=$&t_stop
let i_ma = -ion*1e3
set i_ma = "$&i_ma"

* Check full swing on both outputs
let lo_high = 0
let lo_low = 0
let lob_high = 0
let lob_low = 0
meas tran lo_high max v(lo) from=$&t_start to=$&t_stop
meas tran lo_low min v(lo) from=$&t_start to=$&t_stop
meas tran lob_high max v(lob) from=$&t_start to=$&t_stop
meas tran lob_low min v(lob) from=$&t_start to=$&t_stop
let swing = lo_high-lo_low
if lob_high-lob_low < swing
  let swing = lob_high-lob_low
end
let swing_pct = swing/(2*vhalf)*100
set swing_pct = "$&swing_pct"
set failed = 0
if swing_pct < 90
  set failed = 1
end
if ion > 0
  set failed = 1
end
if ioff > 0
  set failed = 1
end

* Resample the same window on a uniform grid
linearize v(lo) v(lob) v(inp) v(inn) i(vsense_p) i(vsense_n) v(vdd_buffer)
let vhalf = v(vdd_buffer)[0]/2
let t_start = 15n
let t_stop = t_start + 20/1.8e9
let omega = 2*pi*1.8e9
let window = (time ge t_start) and (time lt t_stop)
let inside = mean(window)
let wcos = window*cos(omega*time)
let wsin = window*sin(omega*time)

* Convert each side to a capacitance
let vc = mean(v(inp)*wcos)
let vs = mean(v(inp)*wsin)
let ic = mean(i(vsense_p)*wcos)
let is = mean(i(vsense_p)*wsin)
let cin_p = (ic*vs-is*vc)/(vc*vc+vs*vs)/omega
let vc = mean(v(inn)*wcos)
let vs = mean(v(inn)*wsin)
let ic = mean(i(vsense_n)*wcos)
let is = mean(i(vsense_n)*wsin)
let cin_n = (ic*vs-is*vc)/(vc*vc+vs*vs)/omega
let cin_ff = cin_p*1e15
if cin_n > cin_p
  let cin_ff = cin_n*1e15
end
let cin_other_ff = (cin_p+cin_n)*1e15-cin_ff

* Take the duty cycle from the time above mid-supply
let duty_pct = 100*mean(window*(v(lo) gt vhalf))/inside
let duty_lob_pct = 100*mean(window*(v(lob) gt vhalf))/inside

if $failed > 0
  echo "buffer bench failed: no full swing, or a current missing"
  quit 1
end
echo "i_ma = $i_ma"
echo "ioff_ua = $ioff_ua"
echo "cin_ff = $&cin_ff"
echo "cin_other_ff = $&cin_other_ff"
echo "swing_pct = $swing_pct"
echo "duty_pct = $&duty_pct"
echo "duty_lob_pct = $&duty_lob_pct"
.endc
.end
