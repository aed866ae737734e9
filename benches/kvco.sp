Honlo frequency and KVCO against vtune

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

.param b4=0 b3=0 b2=0 b1=0 b0=0 vt=0.9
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
save v(outp) v(outn)

* Sweep vtune over the port's range, vdd/2 +- 0.43 V, in nine points at codes 0, 16 and 31
foreach ncode 0 16 31
  let b4 = floor($ncode/16)
  let b3 = floor($ncode/8) - 2*floor($ncode/16)
  let b2 = floor($ncode/4) - 2*floor($ncode/8)
  let b1 = floor($ncode/2) - 2*floor($ncode/4)
  let b0 = $ncode - 2*floor($ncode/2)
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  let f = vector(9)
  let volts = vector(9)
  let npoint = 0
  while npoint < 9
    let vt = vdd/2 + (npoint - 4)*0.1075
    let volts[npoint] = vt
    alterparam vt = $&vt
    reset
    tran 10p 145n 0 10p

    * Count 25 whole cycles from 120 ns, once the varactor gates have settled as in the tuning bench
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
    if t26 <= t1
      let failed = failed + 1
      echo "kvco: no oscillation at code $ncode point $&npoint"
      let t26 = t1 + 1
    end
    let f[npoint] = 25/(t26 - t1)/1e9
    let point_v = volts[npoint]
    let point_f = f[npoint]
    echo "f_code{$ncode}_point{$&npoint}_ghz = $&point_f"
    echo "vtune_code{$ncode}_point{$&npoint}_v = $&point_v"
    let npoint = npoint + 1
  end

  * Take KVCO between neighbouring points, in MHz per V
  let npoint = 0
  while npoint < 8
    let slope = (f[npoint + 1] - f[npoint])/0.1075*1000
    echo "kvco_code{$ncode}_step{$&npoint}_mhz_per_v = $&slope"
    let npoint = npoint + 1
  end
end
echo "kvco_failed = $&failed"
.endc
.end
