* Honlo model test core
* Hand-written for the model-block tests: two pairs, two varactors with their gate networks, a bank of one
* bit and the fixed capacitors, with a wiring capacitor on each net kind
.subckt honlo_core vdd vss iref en settle vtune outp outn code4 code3 code2 code1 code0
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=20
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=20
xmp1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=925 l=0.15 nf=40
xmp2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=925 l=0.15 nf=40
xmtail tail nbias vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=42
xmvp vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=1025 l=0.5 nf=41
xmvn vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=1025 l=0.5 nf=41
x1 outp gatep sky130_fd_pr__cap_mim_m3_1 l=22.65 w=22.65
x2 outn gaten sky130_fd_pr__cap_mim_m3_1 l=22.65 w=22.65
x3 vss gatep vss sky130_fd_pr__res_high_po_0p35 l=1.2
x4 vss gaten vss sky130_fd_pr__res_high_po_0p35 l=1.2
x5 outp a0 sky130_fd_pr__cap_mim_m3_1 l=6.69 w=6.69
x6 outn b0 sky130_fd_pr__cap_mim_m3_1 l=6.69 w=6.69
xs0 a0 on0 b0 vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 nf=1
x7 outp vss sky130_fd_pr__cap_mim_m3_1 l=6.55 w=6.55
cw0 gatep outp 1.1e-13
cw1 outp tail 1.8e-13
cw2 a0 vss 1.5e-14
.ends honlo_core
.subckt honlo_inductor p n
l1 p mid 1.5n
l2 mid rloss 1.5n
r1 n rloss sky130_fd_pr__res_generic_m5 w=1.6 l=187
.ends honlo_inductor
