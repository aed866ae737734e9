Honlo bank settling after a code change

* Supply and reference
vsup vdd 0 {vdd}
iref iref 0 dc 200u

* Enable high, code 16 changing to 8 at 60 ns through driver resistance
ven ens 0 {vdd}
ren ens en 500
vc4 c4s 0 pwl 0 {vdd} 60n {vdd} 60.2n 0
vc3 c3s 0 pwl 0 0 60n 0 60.2n {vdd}
rc4 c4s code4 500
rc3 c3s code3 500
rc2 0 code2 500
rc1 0 code1 500
rc0 0 code0 500

* Tuning voltage
vvt vts 0 {vdd/2}
rvt vts vtune 1k
cvt vtune 0 2p

* Core, inductor and tank loads
xdut vdd 0 iref en 0 vtune outp outn code4 code3 code2 code1 code0 honlo_core
xl outp outn honlo_inductor
* Load the tank as honlo_top does
.include tank_load.inc

.ic v(outp)=0.8 v(outn)=0.6

.control
set num_threads=1
save v(outp) v(outn) v(xdut.bias)
tran 10p 260n 0 10p

* Measure the frequency over 20 periods in windows after the change
let failed = 0
let fwindow = vector(4)
let index = 0
foreach start 110 135 160 230
  let tstart = $start*1e-9
  let t1 = 0
  let t21 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 from=$&tstart
  meas tran t21 when v(outp)=v(outn) rise=21 from=$&tstart
  if t21 <= t1
    let failed = failed + 1
    echo "bank_settle: no oscillation after $start ns"
    let t21 = t1 + 1
  end
  let fwindow[index] = 20/(t21 - t1)
  let index = index + 1
end
let bias0 = 0
let biaslow = 10
meas tran bias0 avg v(xdut.bias) from=30n to=60n
meas tran biaslow min v(xdut.bias) from=60n to=110n
if bias0 = 0 or biaslow = 10
  let failed = failed + 1
  echo "bank_settle: bias rail not measured"
end

* Print figures only when every measure succeeded
if failed = 0
  let error50 = (fwindow[0] - fwindow[3])/fwindow[3]*100
  let error75 = (fwindow[1] - fwindow[3])/fwindow[3]*100
  let error100 = (fwindow[2] - fwindow[3])/fwindow[3]*100
  let dip = bias0 - biaslow
  let fsettled = fwindow[3]/1e9
  echo "f8_settled_ghz = $&fsettled"
  echo "error_50ns_pct = $&error50"
  echo "error_75ns_pct = $&error75"
  echo "error_100ns_pct = $&error100"
  echo "bias_dip_v = $&dip"
end
.endc
.end
