* Honlo LO buffer
.subckt honlo_buffer vdd vss en inp inn lo lob

* Enable inverter
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* Couple the tank nodes
xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, several times the first stage's gate load
xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ same as the other side

* Bias each input at its trip point
* The resistor is switched by a transmission gate. An nfet alone clips the top
* of the swing and drags the bias about 0.15 V low.
xpass_nn first_n en bias_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a few kohm in series with the resistor
xpass_pn first_n enb bias_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, conducts where the nfet cannot
xbias_n bias_n gate_n vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 38 kohm, corner near 100 MHz with Miller
xpass_np first_p en bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other side
xpass_pp first_p enb bias_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other side
xbias_p bias_p gate_p vss sky130_fd_pr__res_high_po w=0.35 l=40 $ same as the other side

* Park the inputs high when off
xpark_n gate_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds a level
xpark_p gate_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other side

* First stage, self-biased
xfirst_pn first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet, same ratio as the second stage
xfirst_nn first_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets gain against bias current
xfirst_pp first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the other side
xfirst_np first_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the other side

* Second stage
xsecond_pn second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same p to n ratio as the first stage, so the trips track
xsecond_nn second_n first_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two thirds of the first stage
xsecond_pp second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the other side
xsecond_np second_p first_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the other side

* Output stage
xout_pn lo second_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, balances the edges into 20 fF plus the divider
xout_nn lo second_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of 3 from the second stage
xout_pp lob second_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as lo, for equal tank loading
xout_np lob second_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as lo
.ends honlo_buffer
