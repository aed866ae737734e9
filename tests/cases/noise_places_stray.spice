* Small core for the noise places, with a resistor that reaches neither place
.subckt honlo_core vdd vss iref en settle vtune outp outn code4 code3 code2 code1 code0
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xmp1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15
xmp2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xmtail tail nbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=21
xrfilter iref nfilter vss sky130_fd_pr__res_high_po_0p35 l=100
xcfilter nfilter vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmpass nfilter en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xmsettle iref settle nfilter vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xccp outp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp gatep vss vss sky130_fd_pr__res_high_po_0p35 l=1.2
xmvp vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=10 l=0.5
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xs0 a0 on0 b0 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
xr0a a0 off0 vss sky130_fd_pr__res_high_po_0p35 l=150
xbd0 vdd vss code0 on0 off0 honlo_core_driver
xrspare vdd spare vss sky130_fd_pr__res_high_po_0p35 l=10
.ends honlo_core

.subckt honlo_core_driver vdd vss bit on off
xmp1 off bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmn1 off bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp2 on off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmn2 on off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends honlo_core_driver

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
