Honlo tuning bench

* Supply and reference
vsup vdd 0 {vdd}
iref iref 0 dc 200u

* Enable and code pins through driver resistance
ven ens 0 {vdd}
ren ens en 500
vc4 c4s 0 {vdd*b4}
vc3 c3s 0 {vdd*b3}
vc2 c2s 0 {vdd*b2}
vc1 c1s 0 {vdd*b1}
vc0 c0s 0 {vdd*b0}
rc4 c4s code4 500
rc3 c3s code3 500
rc2 c2s code2 500
rc1 c1s code1 500
rc0 c0s code0 500

* Tuning voltage
vvt vts 0 {vt}
rvt vts vtune 1k
cvt vtune 0 2p

* Core, inductor and tank loads
xdut vdd 0 iref en 0 vtune outp outn code4 code3 code2 code1 code0 honlo_core
xl outp outn honlo_inductor
* Load the tank as honlo_top does
.include tank_load.inc

.param b4=1 b3=0 b2=0 b1=0 b0=0 vt=0.9
.ic v(outp)=0.8 v(outn)=0.6

.control
set num_threads=1

* Read the supply from an operating point
save v(vdd)
op
let vsupply = v(vdd)
set supply = "$&vsupply"

* Keep the results in the constant plot, since every run makes a new plot
setplot const
let vdd = $supply
let failed = 0
let fmid = vector(32)
let fspan = vector(32)
let flast = vector(3)
save v(outp) v(outn) v(xdut.gatep) v(xdut.gaten) v(vtune) v(xdut.tail) i(vsup)
save v(xdut.a0) v(xdut.b0) v(xdut.on0) v(xdut.a1) v(xdut.b1) v(xdut.on1) v(xdut.a2) v(xdut.b2) v(xdut.on2)
save v(xdut.a3) v(xdut.b3) v(xdut.on3) v(xdut.a4) v(xdut.b4) v(xdut.on4)
let vgbmax = 0
let amp16 = 0
let amp31 = 0
let idd = 0
let switchpeak = 0
let pairpeak = 0
let varactorpeak = 0
let troughmin = 10

* Sweep codes and three tuning voltages
* Keep vtune within vdd/2 +- 0.43 V, the range of the vtune port, because a wider range takes the
* varactor's gate-to-body peak past 1.8 V at ff_cold
let ncode = 0
while ncode < 32
  let b4 = floor(ncode/16)
  let b3 = floor(ncode/8) - 2*floor(ncode/16)
  let b2 = floor(ncode/4) - 2*floor(ncode/8)
  let b1 = floor(ncode/2) - 2*floor(ncode/4)
  let b0 = ncode - 2*floor(ncode/2)
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  let nstep = 0
  while nstep < 3
    let vt = vdd/2 + (nstep - 1)*0.43
    alterparam vt = $&vt
    reset

    * Read from 120 ns, because the varactor gates carry an offset from the start-up that decays with a
    * time constant near 30 ns, and a read from 25 ns gave the span at ss_cold about 0.3 points wide
    * End the run after its 26th rise, 27 periods at 97% of the last code's frequency past 120 ns
    * Each code lowers the frequency by at most 1.5%. Code 0, which has no code before it, and the runs
    * that read the amplitude and the current keep their 145 ns.
    let amplituderun = (nstep eq 1) and ((ncode eq 16) or (ncode eq 31))
    let stoptime = 145e-9
    if ncode > 0 and amplituderun < 1
      let stoptime = 120e-9 + 27/(0.97*flast[nstep])
    end
    if stoptime > 145e-9
      let stoptime = 145e-9
    end

    * Start from the operating point with the tank held apart, so that the bank's nodes start settled
    tran 10p $&stoptime 0 10p

    * Measure in the run's own plot and carry the values over as text
    * Take the peaks from 25 ns, so that they hold the start-up as well as the settled swing
    let t1 = 0
    let t26 = 0
    let vpp = 0
    let iavg = 0
    let vgb = 0
    meas tran t1 when v(outp)=v(outn) rise=1 from=120n
    meas tran t26 when v(outp)=v(outn) rise=26 from=120n
    let vd = v(outp) - v(outn)
    let vg = v(vtune) - v(xdut.gatep)
    meas tran vpp pp vd from=120n to=$&stoptime
    meas tran iavg avg i(vsup) from=120n to=$&stoptime
    meas tran vgb max vg from=25n to=$&stoptime

    * Take the largest voltage between any two terminals of each device group
    let sw = 0*v(outp)
    foreach bit 0 1 2 3 4
      let x = abs(v(xdut.a$bit) - v(xdut.on$bit))
      let sw = (sw + x + abs(sw - x))/2
      let x = abs(v(xdut.b$bit) - v(xdut.on$bit))
      let sw = (sw + x + abs(sw - x))/2
      let x = abs(v(xdut.a$bit) - v(xdut.b$bit))
      let sw = (sw + x + abs(sw - x))/2
      let x = abs(v(xdut.a$bit))
      let sw = (sw + x + abs(sw - x))/2
      let x = abs(v(xdut.b$bit))
      let sw = (sw + x + abs(sw - x))/2
      let x = abs(v(xdut.on$bit))
      let sw = (sw + x + abs(sw - x))/2
    end
    let pr = abs(v(outp) - v(outn))
    foreach node outp outn
      let x = abs(v($node))
      let pr = (pr + x + abs(pr - x))/2
      let x = abs(v($node) - v(xdut.tail))
      let pr = (pr + x + abs(pr - x))/2
    end
    let vr = abs(v(vtune) - v(xdut.gatep))
    let x = abs(v(vtune) - v(xdut.gaten))
    let vr = (vr + x + abs(vr - x))/2

    * Take the lowest node of the off switches, lifting the on switches' nodes out of reach
    let low = 10 + 0*sw
    foreach bit 0 1 2 3 4
      let x = v(xdut.a$bit) + 10*b$bit
      let low = (low + x - abs(low - x))/2
      let x = v(xdut.b$bit) + 10*b$bit
      let low = (low + x - abs(low - x))/2
    end
    let swpeak = -1
    let prpeak = -1
    let vrpeak = -1
    let trough = -100
    meas tran swpeak max sw from=25n to=$&stoptime
    meas tran prpeak max pr from=25n to=$&stoptime
    meas tran vrpeak max vr from=25n to=$&stoptime
    meas tran trough min low from=25n to=$&stoptime
    set swv = "$&swpeak"
    set prv = "$&prpeak"
    set vrv = "$&vrpeak"
    set troughv = "$&trough"
    set t1v = "$&t1"
    set t26v = "$&t26"
    set vppv = "$&vpp"
    set iavgv = "$&iavg"
    set vgbv = "$&vgb"
    setplot const
    destroy all

    if $swv < 0 or $prv < 0 or $vrv < 0 or $troughv = -100
      let failed = failed + 1
      echo "tuning: rating measure missing at code $&ncode step $&nstep"
    end
    if $swv > switchpeak
      let switchpeak = $swv
    end
    if $prv > pairpeak
      let pairpeak = $prv
    end
    if $vrv > varactorpeak
      let varactorpeak = $vrv
    end
    if $troughv < troughmin
      let troughmin = $troughv
    end

    let t1 = $t1v
    let t26 = $t26v
    if t26 <= t1
      let failed = failed + 1
      echo "tuning: no oscillation at code $&ncode step $&nstep"
      let t26 = t1 + 1
    end
    let f = 25/(t26 - t1)
    let flast[nstep] = f
    if nstep = 0
      let fhigh = f
    end
    if nstep = 1
      let fmid[ncode] = f
      if ncode = 16
        let amp16 = $vppv/2
        let idd = -$iavgv
      end
      if ncode = 31
        let amp31 = $vppv/2
      end
    end
    if nstep = 2
      let up = (fhigh - fmid[ncode])/fmid[ncode]*100
      let down = (fmid[ncode] - f)/fmid[ncode]*100
      let span = up
      if down < up
        let span = down
      end
      let fspan[ncode] = span
      if $vgbv > vgbmax
        let vgbmax = $vgbv
      end
    end
    let nstep = nstep + 1
  end
  let fshow = fmid[ncode]/1e9
  let sshow = fspan[ncode]
  let lowshow = fhigh/1e9
  let highshow = f/1e9
  echo "tuning: code $&ncode f $&fshow GHz span $&sshow % at the lowest vtune $&lowshow GHz at the highest $&highshow GHz"
  let ncode = ncode + 1
end

* Repeat code 16 at half the time step
* The 10 ps step reads a transient's frequency low, so print the figure at 5 ps beside it.
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
let vt = vdd/2
alterparam vt = $&vt
reset
* End the run after its 26th rise
let stoptime = 120e-9 + 27/(0.97*fmid[16])
tran 5p $&stoptime 0 5p
let t1 = 0
let t26 = 0
meas tran t1 when v(outp)=v(outn) rise=1 from=120n
meas tran t26 when v(outp)=v(outn) rise=26 from=120n
set t1v = "$&t1"
set t26v = "$&t26"
setplot const
destroy all
let t1 = $t1v
let t26 = $t26v
let fhalf = 0
if t26 <= t1
  let failed = failed + 1
  echo "tuning: no oscillation at code 16 with the half step"
else
  let fhalf = 25/(t26 - t1)
end

* Print figures only when every measure succeeded
if failed = 0
  let spanmin = vecmin(fspan)
  let f0 = fmid[0]/1e9
  let f8 = fmid[8]/1e9
  let f16 = fmid[16]/1e9
  let f24 = fmid[24]/1e9
  let f31 = fmid[31]/1e9
  let iddm = idd*1e3
  echo "span_min_pct = $&spanmin"
  echo "f0_ghz = $&f0"
  echo "f8_ghz = $&f8"
  echo "f16_ghz = $&f16"
  let f16half = fhalf/1e9
  let stepbias = (fmid[16] - fhalf)/fhalf*100
  echo "f16_half_step_ghz = $&f16half"
  echo "step_bias_pct = $&stepbias"
  echo "f24_ghz = $&f24"
  echo "f31_ghz = $&f31"
  echo "vgb_peak_v = $&vgbmax"
  echo "amp16_v = $&amp16"
  echo "amp31_v = $&amp31"
  echo "idd_ma = $&iddm"
  let switchexcess = switchpeak - vdd
  let pairexcess = pairpeak - vdd
  let varactorexcess = varactorpeak - vdd
  let ratingexcess = switchexcess
  if pairexcess > ratingexcess
    let ratingexcess = pairexcess
  end
  if varactorexcess > ratingexcess
    let ratingexcess = varactorexcess
  end
  echo "switch_excess_v = $&switchexcess"
  echo "pair_excess_v = $&pairexcess"
  echo "varactor_excess_v = $&varactorexcess"
  echo "rating_excess_v = $&ratingexcess"
  echo "bank_trough_v = $&troughmin"
end
.endc
.end
