Honlo device sweep at minimum length

* Bias both devices at mid-supply drain voltage
vgn gn 0 0.6
vdn dn 0 {vdd/2}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

vgp gp 0 1.2
vdp dp 0 {vdd/2}
vsp sp 0 {vdd}
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* Flicker copies near the pairs' densities
* The 1 ohm sense resistors are noiseless, so the drain noise current alone reaches the output.
vgnf gnf 0 dc 0.79 ac 1
vdnf dnf_supply 0 {vdd/2}
rnf dnf_supply dnf 1 noisy=0
xnf dnf gnf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

vgpf gpf 0 dc {vdd-0.85} ac 1
vdpf dpf_supply 0 {vdd/2}
vspf spf 0 {vdd}
rpf dpf_supply dpf 1 noisy=0
xpf dpf gpf spf spf sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the nfet gate
save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds]
+ @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgd] @m.xn.msky130_fd_pr__nfet_01v8[cgdo]
+ @m.xn.msky130_fd_pr__nfet_01v8[cgso] @m.xn.msky130_fd_pr__nfet_01v8[capbd] v(gn)
dc vgn 0.3 1.3 0.01
let vgs = v(gn)
let id = @m.xn.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let cgg = @m.xn.msky130_fd_pr__nfet_01v8[cgg] + @m.xn.msky130_fd_pr__nfet_01v8[cgdo] + @m.xn.msky130_fd_pr__nfet_01v8[cgso]
let cgd = @m.xn.msky130_fd_pr__nfet_01v8[cgdo] - @m.xn.msky130_fd_pr__nfet_01v8[cgd]
let cdb = @m.xn.msky130_fd_pr__nfet_01v8[capbd]
wrdata sweep_nfet.txt vgs id gm gds cgg cgd cdb

* Sweep the pfet gate downwards from its source
save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds]
+ @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgd] @m.xp.msky130_fd_pr__pfet_01v8[cgdo]
+ @m.xp.msky130_fd_pr__pfet_01v8[cgso] @m.xp.msky130_fd_pr__pfet_01v8[capbd] v(sp) v(gp)
dc vgp 0.2 1.5 0.01
let vgs = v(sp) - v(gp)
let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
let gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let gds = @m.xp.msky130_fd_pr__pfet_01v8[gds]
let cgg = @m.xp.msky130_fd_pr__pfet_01v8[cgg] + @m.xp.msky130_fd_pr__pfet_01v8[cgdo] + @m.xp.msky130_fd_pr__pfet_01v8[cgso]
let cgd = @m.xp.msky130_fd_pr__pfet_01v8[cgdo] - @m.xp.msky130_fd_pr__pfet_01v8[cgd]
let cdb = @m.xp.msky130_fd_pr__pfet_01v8[capbd]
wrdata sweep_pfet.txt vgs id gm gds cgg cgd cdb

* Take each copy's transconductance at its bias
save @m.xnf.msky130_fd_pr__nfet_01v8[gm] @m.xpf.msky130_fd_pr__pfet_01v8[gm]
op
set gm_nfet = "$&@m.xnf.msky130_fd_pr__nfet_01v8[gm]"
set gm_pfet = "$&@m.xpf.msky130_fd_pr__pfet_01v8[gm]"

* Take drain noise at 1 MHz and at the 1 GHz white floor
delete all
noise v(dnf) vgnf dec 1 1e6 1e9
setplot previous
let flicker = onoise_spectrum[0]^2 - onoise_spectrum[3]^2
set flicker_nfet = "$&flicker"
noise v(dpf) vgpf dec 1 1e6 1e9
setplot previous
let flicker = onoise_spectrum[0]^2 - onoise_spectrum[3]^2
set flicker_pfet = "$&flicker"
echo "nfet $flicker_nfet $gm_nfet" > flicker.txt
echo "pfet $flicker_pfet $gm_pfet" >> flicker.txt
.endc
.end
