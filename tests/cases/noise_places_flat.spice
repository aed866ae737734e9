* Small core for the noise places, flat as an extraction writes it
.subckt honlo_core vdd vss iref en settle vtune outp outn code4 code3 code2 code1 code0
X0 outp outn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X2 outp outn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15
X3 outn outp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15
X4 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X5 tail nbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=21
X6 iref nfilter vss sky130_fd_pr__res_high_po_0p35 l=100
X7 nfilter vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X8 nfilter en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 iref settle nfilter vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 outp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X11 gatep vss vss sky130_fd_pr__res_high_po_0p35 l=1.2
X12 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5
X13 outp a0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X14 a0 on0 b0 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
X15 a0 x1_off vss sky130_fd_pr__res_high_po_0p35 l=150
X16 x1_off code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X17 x1_off code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 on0 x1_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X19 on0 x1_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 outp nbias 0.2f
C1 x1_off vss 1.1f
.ends honlo_core
.subckt honlo_inductor p n
l1 p mid 3n
r1 n mid sky130_fd_pr__res_generic_m5 w=1.6 l=187
.ends honlo_inductor

.subckt honlo_buffer vdd vss en inp inn lo lob
xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xbias_p gate_p lo vss sky130_fd_pr__res_high_po w=0.35 l=40
xfirst_p lo gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xbias_n gate_n lob vss sky130_fd_pr__res_high_po w=0.35 l=40
xfirst_n lob gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xpark_n gate_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends honlo_buffer
