* Honlo tank inductor
.subckt honlo_inductor p n
* Two halves of 1.5 nH, centre point mid
l1 p mid 1.5n
l2 mid rloss 1.5n
* Series loss on met5, about 3.4 ohm for Q = 10 at 1.8 GHz and 27 C
r1 n rloss sky130_fd_pr__res_generic_m5 w=1.6 l=187
.ends honlo_inductor
