* Honlo VCO core
.subckt honlo_core vdd vss iref en settle vtune outp outn code4 code3 code2 code1 code0

* Every multi-finger device is written as copies of one drawn finger with m, and mult of the same
* count so that the kit's mismatch scales with the whole device. ngspice gives a device written with
* nf above 1 about half of its gate capacitance in accumulation at 1.8 GHz, which the varactor reaches.

* Cross-coupled pairs
* nfet at 16 uA/um, the density at which its gm equals the pfet's at the same current
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 m=20 mult=20 ad=1.26 as=1.26 pd=8.19 ps=8.19
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 m=20 mult=20 ad=1.26 as=1.26 pd=8.19 ps=8.19
* pfet at 2.3 uA/um for headroom, n-well on its sources to remove body effect
xmp1 outp outn tail tail sky130_fd_pr__pfet_01v8 w=23.125 l=0.15 m=40 mult=40 ad=3.82 as=4.49 pd=23.5 ps=28.1
xmp2 outn outp tail tail sky130_fd_pr__pfet_01v8 w=23.125 l=0.15 m=40 mult=40 ad=3.82 as=4.49 pd=23.5 ps=28.1

* Tail mirror and enable
* 200 uA reference mirrored 1:25 to a 5.0 mA tail, which holds the amplitude at ss_hot and code 31
* against the 2.0 nH tank, long channel for output resistance
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 mult=2 ad=1.45 as=2.9 pd=10.3 ps=20.6
xmtail tail nbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=50 mult=50 ad=1.66 as=1.66 pd=11.8 ps=11.8

* Tail gate filter
* 1.1 MOhm and 10 pF put the corner near 15 kHz, so the diode's flicker noise, multiplied by
* 25 squared in the tail, is filtered at 1 MHz, and the resistor's own noise, 4kT/(R(wC)^2), stays small
xrfilter iref nfilter vss sky130_fd_pr__res_high_po_0p35 l=1094
xcfilter nfilter vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6
* Transmission gate across the resistor while settle is high, so that the diode recharges the
* filter within tens of ns after enable instead of the filter's 11 us
xmsettlen iref settle nfilter vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmsettlep iref settleb nfilter vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmsettleip settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsettlein settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.6 ps=1.6

* Switch only the tail gate and leave the diode and filter biased while en is low, so that the
* reference current keeps its path and the filter does not discharge. The switch is wide because
* its channel noise reaches the tail gate unfiltered.
xmpass nfilter en nbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=1.65 as=3.1 pd=10.3 ps=20.6
xmoff nbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Varactor pair
* Coupling MIM of 8.2 pF, near the varactor's largest capacitance, so the gate sees about half the
* tank swing in inversion. A larger coupling widens the span at ss_cold most per fF of tank, and the
* gate-to-body peak at ff_cold limits it. Six 25.95 um units.
xccp outp gatep sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95 m=6
xccn outn gaten sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95 m=6
* Gates held at vss through 2 kOhm, which puts the C-V step near vdd/2 and settles in about 30 ns
xrgp gatep vss vss sky130_fd_pr__res_high_po_0p35 l=1.2
xrgn gaten vss vss sky130_fd_pr__res_high_po_0p35 l=1.2
* 7.9 pF in inversion, two drawn devices of 41 fingers, sized for a 2% span above vdd/2 at ss_cold and
* code 31, where the C-V step sits highest and the bank dilutes it most
xmvp vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=82 mult=82 ad=3.71 as=3.71 pd=25.9 ps=25.9
xmvn vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=25 l=0.5 m=82 mult=82 ad=3.71 as=3.71 pd=25.9 ps=25.9

* Bank drivers
* Divider of 19 equal poly units sets the bank's two rails as fractions of vdd. bias (8/19) holds an off
* switch's nodes mid-way in the window where the swing at code 0 stays below the supply and above vss at
* both ss_cold and ff_cold. high (17/19) is the on switch's gate level, kept below vdd by the switch
* nodes' 2nd-harmonic ripple, which the gate follows.
* Units of 540 Ohm draw 175 uA at 1.8 V, so that the bias rail's 2.5 kOhm source holds it while the swing
* builds up and pumps the switch nodes' mean
xru1 vss nbias1 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru2 nbias1 nbias2 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru3 nbias2 nbias3 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru4 nbias3 nbias4 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru5 nbias4 nbias5 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru6 nbias5 nbias6 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru7 nbias6 nbias7 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru8 nbias7 bias vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru9 bias nhigh1 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru10 nhigh1 nhigh2 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru11 nhigh2 nhigh3 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru12 nhigh3 nhigh4 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru13 nhigh4 nhigh5 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru14 nhigh5 nhigh6 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru15 nhigh6 nhigh7 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru16 nhigh7 nhigh8 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru17 nhigh8 high vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru18 high nvdd1 vss sky130_fd_pr__res_high_po_1p41 l=1.24
xru19 nvdd1 vdd vss sky130_fd_pr__res_high_po_1p41 l=1.24
* 1.8 pF a rail holds it while a bit's nodes charge and against the gates' ripple
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchigh high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bit drivers
xbd0 vdd vss high bias code0 on0 off0 honlo_core_driver
xbd1 vdd vss high bias code1 on1 off1 honlo_core_driver
xbd2 vdd vss high bias code2 on2 off2 honlo_core_driver
xbd3 vdd vss high bias code3 on3 off3 honlo_core_driver
xbd4 vdd vss high bias code4 on4 off4 honlo_core_driver

* Bank bit 0
* Unit MIM of 130 fF a side, switch of 12.88 um a unit for a bank Q near 40,
* bias resistors scaled with the bit to settle within the 4-cycle code wait
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63
xc0n outn b0 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63
xs0 a0 on0 b0 vss sky130_fd_pr__nfet_01v8 w=12.88 l=0.15 ad=2.67 as=2.67 pd=19.0 ps=19.0
xr0a a0 off0 vss sky130_fd_pr__res_high_po_0p35 l=153
xr0b b0 off0 vss sky130_fd_pr__res_high_po_0p35 l=153

* Bank bit 1
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=2
xc1n outn b1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=2
xs1 a1 on1 b1 vss sky130_fd_pr__nfet_01v8 w=12.88 l=0.15 m=2 mult=2 ad=2.85 as=1.52 pd=19.0 ps=9.53
xr1a a1 off1 vss sky130_fd_pr__res_high_po_0p35 l=76
xr1b b1 off1 vss sky130_fd_pr__res_high_po_0p35 l=76

* Bank bit 2
xc2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=4
xc2n outn b2 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=4
xs2 a2 on2 b2 vss sky130_fd_pr__nfet_01v8 w=12.88 l=0.15 m=4 mult=4 ad=2.19 as=1.52 pd=14.3 ps=9.53
xr2a a2 off2 vss sky130_fd_pr__res_high_po_0p35 l=37.6
xr2b b2 off2 vss sky130_fd_pr__res_high_po_0p35 l=37.6

* Bank bit 3
xc3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=8
xc3n outn b3 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=8
xs3 a3 on3 b3 vss sky130_fd_pr__nfet_01v8 w=12.88 l=0.15 m=8 mult=8 ad=1.85 as=1.52 pd=11.9 ps=9.53
xr3a a3 off3 vss sky130_fd_pr__res_high_po_0p35 l=18.4
xr3b b3 off3 vss sky130_fd_pr__res_high_po_0p35 l=18.4

* Bank bit 4
xc4p outp a4 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=16
xc4n outn b4 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=7.63 m=16
xs4 a4 on4 b4 vss sky130_fd_pr__nfet_01v8 w=12.88 l=0.15 m=16 mult=16 ad=1.68 as=1.52 pd=10.7 ps=9.53
xr4a a4 off4 vss sky130_fd_pr__res_high_po_0p35 l=8.8
xr4b b4 off4 vss sky130_fd_pr__res_high_po_0p35 l=8.8

.ends honlo_core

* Bank bit driver
.subckt honlo_core_driver vdd vss high bias bit on off
* Inverse of the bit
xmp1 nbit bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmn1 nbit bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Switch gate between vss and high, sized to charge bit 4's gate in about a nanosecond. The n-well
* sits on vdd, which keeps the pfet off while nbit is at vdd
xmp2 on nbit high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmn2 on nbit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Resistor end at bias while the bit is off and at vss while it is on. An nfet passes bias with
* about 1 V of gate drive, where a pfet would have less than its threshold at ss_cold. 2 um is
* enough, because the bias rail's own recovery sets the settling after a code change
xmn3 off nbit bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmn4 off bit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends honlo_core_driver
