Honlo core with enable low

* Supply and reference
vsup vdd 0 {vdd}
iref iref 0 dc 200u

* Enable and settle held low, code 16 through driver resistance
ven ens 0 0
ren ens en 500
vc4 c4s 0 {vdd}
rc4 c4s code4 500
rc3 0 code3 500
rc2 0 code2 500
rc1 0 code1 500
rc0 0 code0 500

* Tuning voltage at the top of its range
vvt vts 0 {vdd/2 + 0.43}
rvt vts vtune 1k
cvt vtune 0 2p

* Core, inductor and tank loads
xdut vdd 0 iref en 0 vtune outp outn code4 code3 code2 code1 code0 honlo_core
xl outp outn honlo_inductor
* Load the tank as honlo_top does
.include tank_load.inc

.control
set num_threads=1
save v(vdd) v(iref) v(xdut.nbias) v(xdut.tail) v(outp) v(outn) v(xdut.gatep) v(xdut.gaten) v(xdut.a4) v(xdut.a0) i(vsup)
tran 0.1n 100n

* Take the extremes over every saved node in the last half
let lowest = 10
let highest = -10
let failed = 0
foreach node iref xdut.nbias xdut.tail outp outn xdut.gatep xdut.gaten xdut.a4 xdut.a0
  let vlow = 100
  let vhigh = -100
  meas tran vlow min v($node) from=50n to=100n
  meas tran vhigh max v($node) from=50n to=100n
  if vlow = 100 or vhigh = -100
    let failed = failed + 1
  end
  echo "core_off: $node from $&vlow to $&vhigh V"
  if vlow < lowest
    let lowest = vlow
  end
  if vhigh > highest
    let highest = vhigh
  end
end
meas tran supply avg v(vdd) from=50n to=100n
meas tran ioff avg i(vsup) from=50n to=100n
let above = highest - supply
let ioff_ua = -ioff*1e6

* Print figures only when every node was measured
if failed = 0
  echo "node_min_v = $&lowest"
  echo "node_above_vdd_v = $&above"
  echo "idd_off_ua = $&ioff_ua"
end
.endc
.end
