Honlo divide-by-16 through the LO buffer
.param freq=1.8e9 swing=0.5 common=0.8 rtank=150

* Supplies
vdivider vdd_divider 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Tank nodes through the tank's own resistance
vtank_p tank_p 0 sin({common} {swing} {freq} 0 0 0)
vtank_n tank_n 0 sin({common} {swing} {freq} 0 0 180)
rtank_p tank_p inp {rtank}
rtank_n tank_n inn {rtank}

* Enable and run through standard-cell drivers
venable enable_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
renable enable_source enable_in 500
xenable enable_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
vrun run_source 0 pulse(0 {vdd} 8n 100p 100p 30n 36n)
rrun run_source run_in 500
xrun run_in 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2

* Buffer, divider and their loads
xbuffer vdd_buffer 0 en inp inn lo lob honlo_buffer
xdivider vdd_divider 0 lo run out honlo_div16
xreceiver out 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2
ctransceiver_lo lo 0 20f
ctransceiver_lob lob 0 20f

* Estimated wire loads
cwire_lo lo 0 5f
cwire_lob lob 0 5f
cwire_out out 0 5f

.save v(lo) v(run) v(out) i(vdivider) v(vdd_divider)

.control
set num_threads=1
set failed = 0

* Run at 1.8 GHz with two holds and two releases
tran 1p 58n 0 1p
let vhalf = v(vdd_divider)[0]/2
let period = 1/1.8e9

* Check that out stays low while run is low
let held_first = 9
let held_second = 9
meas tran held_first max v(out) from=5n to=8n
meas tran held_second max v(out) from=40n to=44n
let held_out_v = held_first
if held_second > held_out_v
  let held_out_v = held_second
end
set held_out_v = "$&held_out_v"

* Count VCO edges from each release to the first rise of out
let run_up1 = -1
let run_up2 = -1
meas tran run_up1 when v(run)=$&vhalf rise=1
meas tran run_up2 when v(run)=$&vhalf rise=2
let lo_up1 = -1
let lo_up2 = -1
let out_up1 = -1
let out_up2 = -1
meas tran lo_up1 when v(lo)=$&vhalf rise=1 td=$&run_up1
meas tran lo_up2 when v(lo)=$&vhalf rise=1 td=$&run_up2
meas tran out_up1 when v(out)=$&vhalf rise=1 td=$&run_up1
meas tran out_up2 when v(out)=$&vhalf rise=1 td=$&run_up2
let found = (held_first lt 9) and (held_second lt 9) and (run_up1 gt 0) and (run_up2 gt 0)
let found = found and (lo_up1 gt 0) and (lo_up2 gt 0) and (out_up1 gt 0) and (out_up2 gt 0)
if found < 1
  set failed = 1
end
let edges1 = floor((out_up1-lo_up1)/period)+1
let edges2 = floor((out_up2-lo_up2)/period)+1
let delay_ps = (out_up1-lo_up1-(edges1-1)*period)*1e12
set first_edge_periods = "$&edges1"
set second_edge_periods = "$&edges2"
set first_delay_ps = "$&delay_ps"

* Average the running current over two output periods
let out_up3 = -1
meas tran out_up3 when v(out)=$&vhalf rise=3 td=$&run_up1
if out_up3 < 0
  set failed = 1
end
let irun = 1
meas tran irun avg i(vdivider) from=$&out_up1 to=$&out_up3
if irun > 0
  set failed = 1
end
let i_ma = -irun*1e3
set i_ma = "$&i_ma"

* Check the division at 1.8 GHz
* The first 40 ns of this run are the 1.8 GHz check's own run, so read the check from them.
set fmax_ghz = 0
set searching = 1
let rise_b = -1
meas tran rise_b when v(out)=$&vhalf rise=2 td=$&run_up1
let ratio_ab = (rise_b-out_up1)/period
let ratio_bc = (out_up3-rise_b)/period
let good = (out_up1 gt 0) and (out_up3 lt 40e-9) and (abs(ratio_ab-16) lt 0.5) and (abs(ratio_bc-16) lt 0.5)
if good > 0
  set fmax_ghz = 1.8
else
  set searching = 0
end

* Check the division at each higher frequency of the list
* End each run 46 input periods after run rises, a few periods past the third rise of out. Run it
* again to 40 ns when it ended before a rise that could still pass, so that every verdict is the 40 ns one.
foreach trial 2.2e9 2.5e9 2.8e9 3.2e9 3.6e9
  if $searching > 0
    alterparam freq = $trial
    let trial_stop = 9e-9 + 46/$trial
    set trial_stop = "$&trial_stop"
    set rerun = 1
    while $rerun > 0
      reset
      tran 1p $trial_stop 0 1p
      let vhalf = v(vdd_divider)[0]/2
      let trial_period = 1/$trial
      let rise_run = -1
      meas tran rise_run when v(run)=$&vhalf rise=1
      let rise_a = -1
      let rise_b = -1
      let rise_c = -1
      meas tran rise_a when v(out)=$&vhalf rise=1 td=$&rise_run
      meas tran rise_b when v(out)=$&vhalf rise=2 td=$&rise_run
      meas tran rise_c when v(out)=$&vhalf rise=3 td=$&rise_run
      let ratio_ab = (rise_b-rise_a)/trial_period
      let ratio_bc = (rise_c-rise_b)/trial_period
      let good = (rise_a gt 0) and (abs(ratio_ab-16) lt 0.5) and (abs(ratio_bc-16) lt 0.5)
      let failed_ab = (rise_a gt 0) and (rise_b gt 0) and (abs(ratio_ab-16) ge 0.5)
      let decided = good or failed_ab or (rise_c gt 0)
      set rerun = 0
      if decided < 1 and $trial_stop < 40e-9
        set trial_stop = 40e-9
        set rerun = 1
      end
    end
    if good > 0
      let trial_ghz = $trial/1e9
      set fmax_ghz = "$&trial_ghz"
    else
      set searching = 0
    end
  end
end

if $failed > 0
  echo "divider bench failed: a measure at 1.8 GHz found nothing"
  quit 1
end
echo "held_out_v = $held_out_v"
echo "first_edge_periods = $first_edge_periods"
echo "second_edge_periods = $second_edge_periods"
echo "first_delay_ps = $first_delay_ps"
echo "i_ma = $i_ma"
echo "fmax_ghz = $fmax_ghz"
.endc
.end
