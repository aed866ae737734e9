Honlo device sweep at minimum length

* Bias both devices at mid-supply drain voltage
vgn gn 0 0.6
vdn dn 0 {vdd/2}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

vgp gp 0 1.2
vdp dp 0 {vdd/2}
vsp sp 0 {vdd}
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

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
.endc
.end
