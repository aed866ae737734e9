* Honlo tank inductor
.subckt honlo_inductor p n
* Two halves of 1.0 nH. 2.0 nH places f(16) about 1% under decision 1's 1.82 GHz threshold at tt and
* ff_cold and about 1% over it at ss_cold, which sits highest on the drawn core
l1 p mid 1.0n
l2 mid rloss 1.0n
* Series loss on met5, about 2.26 ohm for Q = 10 at 1.8 GHz and 27 C, scaled with the inductance
r1 n rloss sky130_fd_pr__res_generic_m5 w=1.6 l=124.69
.ends honlo_inductor
