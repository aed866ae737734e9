* Honlo tank inductor
.subckt honlo_inductor p n
* Two halves of 1.375 nH, centre point mid. 2.75 nH puts 1.8 GHz near code 16 with the drawn wiring
l1 p mid 1.375n
l2 mid rloss 1.375n
* Series loss on met5, about 3.1 ohm for Q = 10 at 1.8 GHz and 27 C, scaled with the inductance
r1 n rloss sky130_fd_pr__res_generic_m5 w=1.6 l=171.4
.ends honlo_inductor
