* Honlo tank inductor
.subckt honlo_inductor p n
* Two halves of 1.385 nH. 2.77 nH centres the bank on the drawn wiring, and keeps f(16) 1.3% under
* decision 1's 1.82 GHz threshold at typical
l1 p mid 1.385n
l2 mid rloss 1.385n
* Series loss on met5, about 3.1 ohm for Q = 10 at 1.8 GHz and 27 C, scaled with the inductance
r1 n rloss sky130_fd_pr__res_generic_m5 w=1.6 l=172.7
.ends honlo_inductor
