Honlo core start-up from noise, core alone
.param code=16 ts_noise=30p sigma=0 en_start=0

* Supplies and reference
vsupply vdd 0 {vdd}
ireference iref 0 dc 200u
vtune_src vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k

* Enable with a 100 ps edge through the pin's source resistance; settle rises with it and holds,
* as the logic holds it until its first window
venable enable_source 0 pulse({en_start*vdd} {vdd} 5n 100p 100p 1 2)
renable enable_source en 500
rsettle enable_source settle 500

* Bank code through a source impedance
vbit4 bit4_source 0 {vdd*floor(code/16)}
vbit3 bit3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit2 bit2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0_source 0 {vdd*(code-2*floor(code/2))}
rbit4 bit4_source code4 1k
rbit3 bit3_source code3 1k
rbit2 bit2_source code2 1k
rbit1 bit1_source code1 1k
rbit0 bit0_source code0 1k

* Core, tank and buffer load
xcore vdd 0 iref en settle vtune outp outn code4 code3 code2 code1 code0 honlo_core
xinductor outp outn honlo_inductor
.include tank_load.inc

* Seeded noise across the tank
* Draw a new noise value every 30 ps, because each draw is a breakpoint and draws every 10 ps made the run
* twice as long. The linear steps between draws take 1% off the noise power at 1.8 GHz.
inoise outp outn dc 0 ac 1 trrandom(2 {ts_noise} 0 {sigma})

.control
set num_threads=1

* Size the noise from the biased core
alterparam en_start = 1
reset
noise v(outp,outn) inoise lin 5 1.6g 2.0g
setplot noise1
let density = mean(inoise_spectrum)
let sigma_new = density/sqrt(2*30e-12)
let density_pa = density*1e12
echo "noise_density_pa = $&density_pa"
alterparam en_start = 0
alterparam sigma = $&sigma_new

* Start at code 16
alterparam code = 16
reset
* Stop the noise at 50 ns, when the swing has grown far above it, because every draw is a breakpoint
* and ngspice restarts at first order after each one, which nearly doubles the run's time points and damps the tank
stop when time > 50n
tran 10p 105n 0 10p
alter @inoise[trrandom] = [ 2 1 0 0 ]
delete all
resume
let differential = v(outp)-v(outn)
meas tran grown16 max differential from=49n to=50n
set grown16 = "$&grown16"
meas tran high16 max differential from=100n to=105n
meas tran low16 min differential from=100n to=105n
let amplitude16 = (high16-low16)/2
set amplitude16 = "$&amplitude16"
echo "amplitude_code16 = $&amplitude16"

* Start at code 31, the largest tank capacitance
alterparam code = 31
reset
stop when time > 50n
tran 10p 105n 0 10p
alter @inoise[trrandom] = [ 2 1 0 0 ]
delete all
resume
let differential = v(outp)-v(outn)
meas tran grown31 max differential from=49n to=50n
meas tran high31 max differential from=100n to=105n
meas tran low31 min differential from=100n to=105n
let amplitude31 = (high31-low31)/2
echo "amplitude_code31 = $&amplitude31"

* Report the worse code
let amplitude = $amplitude16
if amplitude31 < amplitude
  let amplitude = amplitude31
end

* Print no amplitude if either run was still near the noise when it stopped
let grown = $grown16
if grown31 < grown
  let grown = grown31
end
if grown < 0.005
  echo "startup: the swing was $&grown V when the noise stopped, under 5 mV"
else
  echo "amplitude_v = $&amplitude"
end
.endc
.end
