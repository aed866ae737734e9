Honlo inductor Q
vdrive p 0 dc 0 ac 1
xl p 0 honlo_inductor
.control
ac lin 1 1.8e9 1.8e9
let z = -v(p)/i(vdrive)
let q = imag(z)/real(z)
let lh = imag(z)/(2*pi*1.8e9)*1e9
echo "q_1g8 = $&q"
echo "l_nh = $&lh"
.endc
.end
