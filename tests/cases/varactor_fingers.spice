* varactor_fingers, four varactor fingers in Magic's form
.subckt varactor_fingers tune gate
X0 tune gate tune tune sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=0 ps=0 w=25 l=0.5
X1 tune gate tune tune sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=0 ps=0 w=25 l=0.5
X2 tune gate tune tune sky130_fd_pr__pfet_01v8 ad=3.625 pd=25.29 as=0 ps=0 w=25 l=0.5
X3 tune gate tune tune sky130_fd_pr__pfet_01v8 ad=7.25 pd=50.58 as=0 ps=0 w=25 l=0.5
.ends varactor_fingers
