Honlo bank rating at code 0

* Supply and reference
vsup vdd 0 {vdd}
iref iref 0 dc 200u

* Enable high and code 0 through driver resistance
ven ens 0 {vdd}
ren ens en 500
rc4 0 code4 500
rc3 0 code3 500
rc2 0 code2 500
rc1 0 code1 500
rc0 0 code0 500

* Tuning voltage
vvt vts 0 {vt}
rvt vts vtune 1k
cvt vtune 0 2p

* Core, inductor and tank loads
xdut vdd 0 iref en 0 vtune outp outn code4 code3 code2 code1 code0 honlo_core
xl outp outn honlo_inductor
* Load the tank as honlo_top does
.include tank_load.inc

.param vt=0.9
.ic v(outp)=0.8 v(outn)=0.6

.control
set num_threads=1

* Read the supply from an operating point
save v(vdd)
op
let vsupply = v(vdd)
set supply = "$&vsupply"

setplot const
let vdd = $supply
let failed = 0
save v(outp) v(outn) v(xdut.gatep) v(xdut.gaten) v(vtune) v(xdut.tail)
save v(xdut.a0) v(xdut.b0) v(xdut.on0) v(xdut.a1) v(xdut.b1) v(xdut.on1) v(xdut.a2) v(xdut.b2) v(xdut.on2)
save v(xdut.a3) v(xdut.b3) v(xdut.on3) v(xdut.a4) v(xdut.b4) v(xdut.on4)
let switchpeak = 0
let pairpeak = 0
let varactorpeak = 0
let troughmin = 10

* Step vtune over its range at code 0, where every switch is off and the swing is largest
let nstep = 0
while nstep < 3
  let vt = vdd/2 + (nstep - 1)*0.43
  alterparam vt = $&vt
  reset
  tran 10p 50n 0 10p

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

  * Take the lowest node, since every switch is off
  let low = 10 + 0*sw
  foreach bit 0 1 2 3 4
    let x = v(xdut.a$bit)
    let low = (low + x - abs(low - x))/2
    let x = v(xdut.b$bit)
    let low = (low + x - abs(low - x))/2
  end
  let swpeak = -1
  let prpeak = -1
  let vrpeak = -1
  let trough = -100
  meas tran swpeak max sw from=25n to=50n
  meas tran prpeak max pr from=25n to=50n
  meas tran vrpeak max vr from=25n to=50n
  meas tran trough min low from=25n to=50n
  set swv = "$&swpeak"
  set prv = "$&prpeak"
  set vrv = "$&vrpeak"
  set troughv = "$&trough"
  setplot const
  destroy all

  if $swv < 0 or $prv < 0 or $vrv < 0 or $troughv = -100
    let failed = failed + 1
    echo "bank_rating: measure missing at step $&nstep"
  end
  echo "bank_rating: step $&nstep switch $swv pair $prv varactor $vrv trough $troughv V"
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
  let nstep = nstep + 1
end

* Print figures only when every measure succeeded
if failed = 0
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
