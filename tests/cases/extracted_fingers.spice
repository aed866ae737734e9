* two_fingers, a small extraction in Magic's form
.subckt two_fingers d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.3
X3 b b b b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X4 d b sky130_fd_pr__cap_mim_m3_1 l=6.69 w=6.69
X5 b b sky130_fd_pr__cap_mim_m3_1 l=6.69 w=6.69
X6 d g d b sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X7 d g d b sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
Cw0 d b 1.5e-15
.ends two_fingers
