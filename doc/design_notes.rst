Design notes
============

These notes keep the corner table behind the bank and the first two search targets, the measured CPU time of the whole-circuit benches, and each design failure met on the way with its cause and fix. Every figure names the run that made it. All come from the schematic unless they are said to come from the extracted core.

Corner table
------------

This section keeps the tables of the first circuit, whose bank was placed for targets of 45 counts. The centred bank of the drawn core and the present targets of 46 counts for both early decisions are under Tank re-budget.

The first two decisions count div over 16 reference cycles (400 ns). The divider leaves its held state on run's rising edge and gives its first rising edge after 8 VCO periods, half a division, so a count of N stands for a VCO frequency of (N - 0.5) times 40 MHz. A target of 45 counts therefore sits at 1.78 GHz. The targets of decisions 1 and 2 must never exceed 46 counts, so that the later steps (3, 2, 1, 1) can still reach the right code from either side.

The bank is placed so that f(16) clears 1.78 GHz by at least 1% at every corner, and so does the code after decision 1. With code 16 above the threshold everywhere, decision 1 always goes to code 24, and f(24) must then stay at least 1% below 1.78 GHz. Both targets are 45 counts.

The first estimate comes from the sizer (``make sizer``), which scales every MIM-borne capacitance by the kit's MIM corner and takes the pairs from the corner fit.

.. list-table:: Sizer estimate, f(code) in GHz at vtune = vdd/2
   :header-rows: 1

   * - Corner
     - f(0)
     - f(8)
     - f(16)
     - f(24)
     - f(31)
   * - tt
     - 2.092
     - 1.943
     - 1.821
     - 1.720
     - 1.644
   * - ss_hot
     - 1.988
     - 1.839
     - 1.719
     - 1.620
     - 1.546
   * - ss_cold
     - 1.993
     - 1.845
     - 1.726
     - 1.627
     - 1.553
   * - ff_cold
     - 2.203
     - 2.052
     - 1.929
     - 1.825
     - 1.747

The tuning bench (``signoff sim signoff/honlo.toml tuning --corner CORNER``, on the schematic core with the buffer and the top level's wire estimate on the tank) gives these figures. Each of its runs starts from the operating point with the tank nodes held apart, so the bank's nodes and rails start settled. The runs are /tmp/bank/tun3_tt, tun3_ss_hot, tun3_ss_cold and tun3_ff_cold, made with the core of the bank-bias section below.

.. list-table:: Tuning bench, f(code) in GHz at vtune = vdd/2, and the smallest fine-tuning span
   :header-rows: 1

   * - Corner
     - f(0)
     - f(8)
     - f(16)
     - f(24)
     - f(31)
     - Span (%)
   * - tt
     - 2.082
     - 1.937
     - 1.818
     - 1.718
     - 1.643
     - 3.88
   * - ss_hot
     - 2.086
     - 1.928
     - 1.795
     - 1.682
     - 1.596
     - 3.39
   * - ss_cold
     - 2.231
     - 2.033
     - 1.878
     - 1.753
     - 1.661
     - 2.85
   * - ff_cold
     - 2.087
     - 1.947
     - 1.832
     - 1.735
     - 1.663
     - 4.45

An earlier form of the bench started every run with uic, so the bank's nodes were still charging through their bias resistors while it measured. With the previous core it read f(0) at typical as 2.119 GHz, against 2.098 GHz for the same core started from the operating point (run /tmp/bank/old_tt, a copy of the previous core under another name).

The sizer's corner estimates miss by up to 9% (ss_cold). The sizer holds the varactor at its typical C-V point and scales it with the MIM, but at ss_cold the varactor's threshold rises and it sits lower on its C-V curve, which raises every code. The bank is therefore placed from the whole circuit, not from the estimate.

The whole circuit decides on the frequency that it runs in each window, which the first_decisions bench prints as ``f_ghz_1`` and ``f_ghz_2`` (``signoff sim signoff/honlo.toml first_decisions --corner CORNER``).

.. list-table:: First two decisions of the whole circuit
   :header-rows: 1

   * - Corner
     - f(16) in window 1 (GHz)
     - Count 1
     - f(24) in window 2 (GHz)
     - Count 2
     - Clearance 1 (%)
     - Clearance 2 (%)
   * - tt
     - 1.820
     - 45
     - 1.720
     - 43
     - 2.2
     - 3.4
   * - ss_hot
     - 1.803
     - 45
     - 1.689
     - 42
     - 1.3
     - 5.1
   * - ss_cold
     - 1.880
     - 47
     - 1.756
     - 44
     - 5.6
     - 1.3
   * - ff_cold
     - 1.833
     - 46
     - 1.736
     - 43
     - 3.0
     - 2.5

The runs are /tmp/bank/fd3_tt, fd3_sshot, fd3_sscold and fd3_ff, with the core of the bank-bias section below. The clearance is the window's frequency against 1.78 GHz. The smallest, 1.3% at ss_hot in decision 1 and at ss_cold in decision 2, is above the 1% that the bank placement needs. The 10 ps step reads every frequency about 0.15% low, so decision 2 at ss_cold really clears by about 1.2%.

The lower gate drive of the bank-bias change raised f(24) at ss_cold by 0.2% and took its clearance to 0.94% (run /tmp/bank/fd2_sscold). The fixed MIM therefore went from 53 to 91 fF a side, which lowers every code by about 0.4% and evens the two smallest clearances.

Bank bias
---------

Each bank bit is a pair of MIM capacitors from the tank to the switch nodes (the drain and source of the bit's nfet). While the bit is off, the switch nodes carry about 87% of the tank's single-ended swing, so their DC level decides whether the switch stays inside its rating. The first core held them at vdd, and at code 0 they reached 2.97 V at ff_cold (switch_excess_v of 1.07 V in a run of the previous core through the present tuning bench, /tmp/bank/t2).

The core now makes two rails from one divider of 19 equal res_high_po_1p41 units between vss and vdd. The rail bias (8/19 of vdd) feeds the bias resistors of every off bit, and the rail high (17/19 of vdd) is the gate level of every on switch. Each bit's driver connects its resistors to bias while the bit is off and to vss while it is on, so an on switch still has its channel at vss. The divider draws 175 µA at 1.8 V, and each rail has a 1.8 pF MIM to vss.

The off-state level comes from the measured excursions at code 0, where every switch is off and the swing is largest. The bank_rating bench (``signoff sim signoff/honlo.toml bank_rating --corner CORNER --samples 0``, run /tmp/bank/br3_all) steps vtune over its range and prints the largest voltage across any switch and the lowest switch node. The swing is lopsided, because the junction capacitance grows as the node falls. Rise is the largest voltage across a switch less the bias, and fall is the bias less the lowest node. A bias inside the window keeps the largest voltage at or below the supply and the lowest node above vss.

.. list-table:: Switch excursions at code 0 about the bias, worst over the vtune range
   :header-rows: 1

   * - Corner
     - Bias (V)
     - Rise (V)
     - Fall (V)
     - Window (V)
     - Window (fraction of vdd)
   * - tt
     - 0.758
     - 0.852
     - 0.701
     - 0.701 to 0.948
     - 0.389 to 0.527
   * - ss_hot
     - 0.716
     - 0.649
     - 0.647
     - 0.647 to 1.051
     - 0.380 to 0.618
   * - ss_cold
     - 0.716
     - 0.864
     - 0.704
     - 0.704 to 0.836
     - 0.414 to 0.492
   * - ff_cold
     - 0.800
     - 1.076
     - 0.756
     - 0.756 to 0.824
     - 0.398 to 0.434

The four windows overlap from 0.414 to 0.434 of vdd, and 8/19 (0.421) sits near the middle. At vtune = vdd/2 alone the ff_cold window is 0.728 to 0.863 V, and the top of the vtune range narrows it because the swing grows there. A stacked or thick-oxide switch remains the fallback if the core's swing grows further.

The on switches set the gate level. Their channel carries the tank's second-harmonic common-mode ripple (about 0.15 V at ff_cold and code 31), and the gate follows part of it through the channel capacitance. With the gates at vdd, the largest voltage across a switch reached 2.04 V at ff_cold and code 31. With the gates at 0.93 and 0.90 of vdd it was 1.90 and 1.85 V. These three figures come from copies of the core with ideal rail sources, which are not kept in the project. 17/19 (0.895) leaves 0.18 V less gate drive on an on switch at 1.7 V.

The bias rail's source resistance is 2.5 kOhm. While the oscillation builds up, the switch nodes' mean rises and pumps the rail, which at ff_cold and code 0 stood 6 mV above its operating point 25 to 50 ns after the start and settled within 100 ns. A divider of four times the resistance (res_high_po_0p35 units) let the rail stand 23 mV high and settle in about 200 ns, which took a third of the ff_cold window.

The tuning bench prints the largest voltage above the supply between any two terminals of any bank switch, any pair device and the varactor, over every code and the vtune range (``rating_excess_v``), and the lowest off switch node (``bank_trough_v``). The rows device_rating and bank_trough hold them at or below zero and at or above zero. The runs are those of the tuning table.

.. list-table:: Device rating on the tuning bench
   :header-rows: 1

   * - Corner
     - rating_excess_v (V)
     - Set by
     - bank_trough_v (V)
   * - tt
     - -0.061
     - a bank switch
     - 0.057
   * - ss_hot
     - -0.058
     - the varactor
     - 0.069
   * - ss_cold
     - -0.010
     - the varactor
     - 0.012
   * - ff_cold
     - -0.024
     - a bank switch
     - 0.044

At ff_cold and code 0 with mismatch, the device_rating_mismatch row (5 samples, seed 1, run /tmp/bank/br3_ff) gave rating_excess_v from -0.025 to -0.021 V and the lowest switch node from 0.042 to 0.047 V. The same samples took the varactor's gate-to-body voltage up to 1.7996 V at the top of the vtune range, 0.4 mV under the varactor_gate_body row's limit, which has no mismatch run.

The lower off-state bias leaves the switch junctions at 0.76 V of reverse bias in place of 1.8 V, so the off bits add a little capacitance. At tt, against the previous core in the same bench and both with the 53 fF fixed MIM (runs /tmp/bank/old_tt and /tmp/bank/tun2_tt), f(0) fell by 0.24% and f(31) rose by 0.12% from the lower gate drive, while f(16) did not move. The bank's capacitance ratio (f(0)/f(31)) squared minus one went from 62.4% to 61.3%, and the smallest fine-tuning span from 3.90% to 3.91%. The amplitude at code 31 fell by 0.8%, and the supply current rose by the divider's 0.17 mA. The power bench now reads 8.43 mW at tt (run /tmp/bank/pw3_tt).

The bank_settle bench (outside CI, run /tmp/bank/bs3) changes the code from 16 to 8 at 60 ns, which turns bit 4 off and charges its nodes from the bias rail. The rail dips by 0.17 V at tt and 0.21 V at ff_cold. The frequency is within 0.051% (tt) and 0.010% (ff_cold) of its settled value 50 ns after the change and within 0.002% 100 ns after it, when the logic's 4-cycle wait ends.

Crossings
---------

The crossings configuration (``signoff/crossings/crossings.toml``) includes the project's configuration and adds three corners: ff_hot (ff transistors with low res and cap at 85 C and 1.7 V), tt_rc_high (tt transistors at 27 C and 1.8 V with high res and cap) and tt_rc_low (the same with low res and cap). ss transistors at -40 C and 1.7 V are the ss_cold corner itself. ``make crossings`` runs the shortest bench of each block once at the three corners, without mismatch, and is not part of CI. The startup bench runs once at each corner with ``--samples 0``, so its row's 10 mismatch samples are not repeated there.

Every figure below is from the schematic. Inductor, buffer and div16 come from run build/crossings (``make crossings``). Tuning, startup and power come from runs build/crossings2a and build/crossings2b, the same command repeated for those three benches after the fixed MIM change. The whole-circuit first_decisions bench at ff_hot is run /tmp/bank/fd3_ffhot.

.. list-table:: Figures at the crossings, schematic
   :header-rows: 1

   * - Figure
     - Row limit
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - inductor q_1g8
     - printed
     - 11.54
     - 7.60
     - 13.86
   * - buffer cin_ff (fF)
     - at most 100
     - 4.72
     - 4.71
     - 4.16
   * - buffer duty_pct (%)
     - none
     - 52.6
     - 50.5
     - 51.4
   * - div16 fmax_ghz (GHz)
     - at least 2.5
     - 3.6
     - 3.6
     - 3.6
   * - div16 first_edge_periods
     - 8
     - 8
     - 8
     - 8
   * - div16 held_out_v (V)
     - at most 0.1
     - 4.9e-5
     - 5.0e-7
     - 5.0e-7
   * - tuning span_min_pct (%)
     - at least 2
     - 2.91
     - 3.87
     - 3.89
   * - tuning f16_ghz (GHz)
     - none
     - 1.797
     - 1.802
     - 1.832
   * - tuning f24_ghz (GHz)
     - none
     - 1.710
     - 1.690
     - 1.739
   * - tuning vgb_peak_v (V)
     - at most 1.8
     - 1.644
     - 1.717
     - 1.721
   * - tuning rating_excess_v (V)
     - at most 0
     - -0.056
     - -0.065
     - -0.055
   * - tuning bank_trough_v (V)
     - at least 0
     - 0.030
     - 0.077
     - 0.038
   * - startup amplitude_v (V)
     - at least 0.6
     - 1.249
     - 0.989
     - 1.460
   * - power total_mw (mW)
     - at most 14
     - 7.80
     - 8.48
     - 8.14

Every block works and meets its rows at the three crossings. The closest figure is f(16) at ff_hot, near the 1.78 GHz threshold of the first decision. The whole circuit at ff_hot ran 1.7988 GHz in window 1 and counted 45, a clearance of 1.06%, and 1.7116 GHz in window 2 with a count of 43, a clearance of 3.8%, so both decisions were right (run /tmp/bank/fd3_ffhot).

Reference phase
---------------

The bench ``first_decisions_delayed`` repeats first_decisions at typical with ref delayed by 4.4 ns, half a div period. It runs outside CI (``signoff sim signoff/honlo.toml first_decisions_delayed --corner tt``). At typical it counted 46 and then 43, the same decisions as with ref in phase, so the codes again went 16, 24, 20, and the two decisions took 1.23 µs as before.

Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so the phase_noise bench builds the estimate from the impulse sensitivity function, in the form of the phase noise model of Design and optimization of LC oscillators, section 5. It injects 5 fC at 16 equal phases of the calibrated cycle, across the tank and into the tail node, once with each sign, and keeps half the difference of the two phase shifts. It weights each device's noise density from ``.noise`` by its effective ISF. For the pair devices that ISF is multiplied by a noise modulation, the square root of the device's transconductance over the cycle against its value at the operating point, sampled at 256 phases.

Two things about the measured ISF are not what a textbook LC tank gives.

* A pulse of zero charge alone moved the phase by about a tenth of the ISF's peak, the same for either sign. The breakpoints of the pulse change ngspice's steps. Half the difference of the two signs cancels it.
* After a pulse at the peak of the swing, where a lossless tank would gain no phase, the phase went on moving for about 40 ns. The amplitude kick reaches the frequency through the varactor, and the varactor's gate bias settles through its 2 kOhm resistors. The bench reads the phase 40 to 60 ns after the pulse, so that noise at 1 MHz, which is far slower, sees the whole response.

The pushing was tried against the varactor's gate bias with a copy of the core whose gate resistors returned to a fixed level instead of vss, at typical and code 18, with the bench's own pushing runs. At 0.3 V the pushing was -49.2 MHz/mA and at 0.6 V -49.6 MHz/mA, against -35.4 MHz/mA with the gates at vss, and f(18) rose by about 5% and 7%. The present bias is therefore the best of the three, and a lower pushing needs another bias network rather than a higher level.

Noise places
~~~~~~~~~~~~

Every device of the simulated blocks (core, inductor, buffer and the tank load) is assigned to one of two places, the tank (outp and outn) or the tail (the PMOS pair's common source), and the bench stops if one is left over. The assignment uses connections only, so it serves the schematic and a flat extracted core alike, whatever the devices are called:

* A MOS device with a drain or source on outp or outn belongs to the tank. These are the pairs.
* Every other device takes the place whose node it reaches through fewer nets. Neither search crosses a supply or the other place's node. The tank's search crosses only the blocks' own nets, because the blocks meet elsewhere only through the bench's sources. The tail's search stays inside the core. Plain capacitors stand for wiring and join nothing, so an extracted coupling capacitance cannot move a device.

The pairs' common source node is found the same way, as the one source node of the PMOS devices whose drain and gate are the two tank nodes. Each ``.noise`` vector must belong to a placed device, and each placed MOS device and resistor must make noise, so a poly resistor that ngspice turns silent stops the bench. At typical the schematic gives 66 noisy devices in the tank place and 9 in the tail place. The tail place holds the reference diode, the tail device, the enable switches, the filter resistor and capacitor, and the settle switch with its inverter.

The ``.noise`` runs open the cross-coupling. A copy of the core holds every pair gate at the voltage of the closed core's operating point (0.780 V at typical and code 18), and the densities are referred to a test current at the place through this open-loop transfer. The tank runs at f0 (white) and 1 MHz (flicker band), the tail runs at 2 f0 and 1 MHz. The pushing, the frequency change per change of tail current, is taken from two transients with 200 µA added to and taken from the tail node.

Tail filter
~~~~~~~~~~~

The reference diode's flicker noise reached the tail multiplied by 21 squared, and with the diode counted the estimate at typical was -111.55 dBc/Hz, over the binding -112. The tail gate is therefore fed from the diode through a 1.1 MOhm res_high_po_0p35 resistor, with a 10.2 pF MIM array (six units of 29 µm) from the filtered node to vdd, which puts the corner near 14 kHz. The resistor's own noise on the gate falls as 4kT/(R(ωC)²) above the corner. The enable switch sits between the filtered node and the tail gate, so that the diode keeps the filter capacitor at its bias while en is low. It is 20 µm wide because its channel noise reaches the tail gate unfiltered.

At enable the tail gates (about 1.8 pF at vdd) share charge with the filter capacitor. A transmission gate across the resistor, driven by the logic's settle output, closes from en rising until the first window opens, so that the diode recharges the node within tens of nanoseconds instead of the filter's 11 µs. After the switch opens the node carries no current, so it holds its level through the search.

The bench (``signoff sim signoff/honlo.toml phase_noise --corner CORNER -j 1``, schematic core, every device counted) gives these estimates at 1 MHz offset.

.. list-table:: Phase-noise estimate at the calibrated code
   :header-rows: 1

   * - Corner
     - Code
     - f (GHz)
     - Amplitude (V)
     - Phase noise (dBc/Hz)
     - Flicker of the nfet pair (share)
     - Filter resistor (share)
     - Tail device (share)
     - Pushing (MHz/mA)
   * - tt
     - 18
     - 1.797
     - 1.37
     - -115.31
     - 58%
     - 11%
     - 16%
     - -35.4
   * - ss_hot
     - 16
     - 1.806
     - 1.03
     - -116.32
     - 57%
     - 3%
     - 14%
     - -26.9
   * - ss_cold
     - 21
     - 1.796
     - 1.32
     - -118.64
     - 52%
     - 0.5%
     - 27%
     - -37.5
   * - ff_cold
     - 19
     - 1.800
     - 1.76
     - -117.12
     - 54%
     - 21%
     - 14%
     - -24.4

Every corner meets the binding -112 dBc/Hz with 3.3 dB or more to spare on the schematic, and typical is the worst. The stretch row, -118 dBc/Hz at typical, is missed by 2.7 dB and stands in ``signoff/pending``. The nfet pair's flicker noise, up-converted through the mean of its effective ISF, leads at every corner, so the stretch row needs a longer nfet channel, which the sizer must weigh against the bank span. The filter resistor's share is largest at ff_cold, where the resistor is at its low corner. At ss_cold the tail device runs out of saturation and its gate noise hardly reaches the tail current. The reference diode itself gives less than 0.1% at every corner. The pushing is negative at every corner, because a larger amplitude raises the varactor's mean capacitance. The bench modulates flicker noise like white noise, by the square root of the transconductance. Flicker noise that followed the transconductance itself would lower the nfet pair's term by about 2 dB at typical, so the figures above lean to the pessimistic side.

The startup bench raises settle with en, as the logic does, and holds it through its 150 ns. With the filter in place the smallest amplitude 100 ns after enable over the 10 mismatch samples was 1.209 V at tt, 0.830 V at ss_hot, 1.171 V at ss_cold and 1.695 V at ff_cold (``signoff sim signoff/honlo.toml startup --corner CORNER``), against the row's 0.6 V. The power bench, which also raises settle with en, gave 8.06 mW at typical.

At typical the first_decisions bench (``signoff sim signoff/honlo.toml first_decisions --corner tt``) made the same decisions as before the filter, 46 and 43 counts, codes 24 and 20, the second decision 1.226 µs after en. The tail carried 3.911 mA in the first window and 3.942 mA in the second, and the tail gate moved by -0.43 mV between them. At the other corners the bench gave the same counts and decisions as the table of first decisions above, with window frequencies within 0.15% of it. The tail changed by -0.06% at ss_hot, +0.48% at ss_cold and +2.65% at ff_cold between the two windows, with the gate moving by -0.63, -0.86 and -1.14 mV. At typical that movement is an artefact of the whole-circuit benches' 10 ps time step. The core alone with the filter switch open, from its operating point at typical and code 18, shows the gate falling by 0.7 mV/µs at 10 ps but rising by 0.26 mV/µs at 2.5 ps. The rise is the expected recovery from the 3 mV kick that the tail node's step at oscillation start couples through the tail device's gate-drain capacitance, with the filter's 11 µs time constant. In the whole circuit that kick comes while settle is high, so the diode absorbs it. The 10 ps step's error current, about 10 nA, was absorbed by the diode before the filter, and now it charges the filter capacitor. Extrapolated over a whole search at 10 ps, with the filter's time constant, it would raise the tail by a few percent and pull the frequency down by up to about 0.3% (the pushing is -35 MHz/mA). The calibration bench was not rerun, so that estimate is not measured.

Whole-circuit CPU time
----------------------

The whole-circuit benches run ngspice on one thread with d_cosim and the Verilator library of the logic. The rate is ngspice's own total analysis time over the simulated time, printed by the bench as ``cpu_s_per_us``. The figures below come from the ``signoff sim`` runs named above, made while other benches shared the 8 cores.

.. list-table:: CPU time of the whole-circuit benches, one ngspice thread
   :header-rows: 1

   * - Bench
     - Corner
     - Rate (CPU s per simulated µs)
     - Simulated time (µs)
   * - first_decisions
     - tt
     - 194
     - 1.6
   * - first_decisions
     - ss_hot
     - 161
     - 1.6
   * - first_decisions
     - ss_cold
     - 187
     - 1.6
   * - first_decisions
     - ff_cold
     - 311
     - 1.6
   * - first_decisions_delayed
     - tt
     - 189
     - 1.6
   * - calibration
     - tt
     - 112
     - 14.5

In the CI run of ``signoff run``, with all 8 cores busy, first_decisions ran at 127, 100, 126 and 189 CPU s per µs (tt, ss_hot, ss_cold, ff_cold) and the calibration at 123, and the whole of CI took 42 minutes. The first_decisions bench therefore takes 3 to 9 minutes at each corner, and the calibration bench about 27 minutes of CPU time at typical (33 minutes on the clock, with five other runs on the machine). At typical the logic found code 18 at 1.799 GHz, 0.056% from 1.8 GHz, and raised done at 13.98 µs; before the search, code 16 was 1.45% away. The bench's time limit in ``signoff/honlo.toml`` (``minutes``) leaves room for a machine with every core busy.

The table and the paragraph above come from the schematic core, before the tail filter and its settle switch.

Charge tolerance and solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since the tail filter, the whole-circuit fixture sets ``chgtol=1e-15`` (see Design failures). With it the calibration bench on the extracted core took 113 CPU minutes at typical, 439 CPU s per µs (``signoff sim signoff/honlo.toml calibration --corner tt`` on commit 6ef24fc). To find where the time goes, the first 1 µs of the same deck at typical was run with one setting changed at a time, two to five runs side by side on the machine.

.. list-table:: Analysis time of the first 1 µs of the calibration deck at tt
   :header-rows: 1

   * - Netlist and settings
     - Analysis time (s)
     - Time points, of which rejected
   * - extracted core, as in the benches
     - 390
     - 227552, 62928
   * - schematic core, same settings
     - 347
     - 244802, 72900
   * - extracted core, wiring capacitances under 1 fF moved to vss
     - 384
     - 226607, 62093
   * - extracted core, maximum step 20 ps
     - 388
     - 228045, 65270
   * - extracted core, default chgtol (1e-14)
     - 211
     - 119950, 10990
   * - extracted core, default chgtol and KLU
     - 187
     - 119920, 10966

The extraction costs about 12% and the charge tolerance a factor of 1.85, so the slower rates of the extracted core in the first-decision table above come mostly from the tolerance, which arrived with it. The default tolerance cannot stand in, for two reasons.

* With it first_decisions stops at ss_hot and ss_cold 12.5 ns after en, at the reference's third falling edge (64.5 ns), with a time step of 1.25e-23 s, one rounding unit of the time. A tolerance of 5e-15, trtol 7 (through ngspice's ``xtrtol``) and ``minbreak=1e-13`` stop there at both corners, and method gear at ss_cold. A tolerance of 2e-15 completes both but saves only about 10%.
* At typical, where the calibration runs, the default tolerance completes the search on the same code (8), with done at the same 13.976 µs, but reads the calibrated VCO at 1.7965 GHz against 1.7976 GHz, 0.062% lower. That is three times a frequency row's resolution of 0.02%. Its steps are longer, 9.2 ps on average against 6.1 ps, and the trapezoidal rule reads an oscillator low by about (ωh)²/12, 0.090% at 9.2 ps against 0.040% at 6.1 ps.

The calibration bench therefore keeps the tolerance and solves with KLU, which changes only the rounding of each solution. Two copies of the CI run's calibration deck, cut to 1 µs and run side by side, one with the sparse solver and one with KLU, took 227552 and 227497 time points, 62928 and 62888 of them rejected, in 259 and 229 s of analysis, so KLU is 12% faster on the same steps. In the CI run the calibration found the same code with done at the same time, and its calibrated frequency moved by 0.0005%, well within 0.02%. KLU accounts for 12% of the fall in rate from 439 to 283 CPU s per µs. The rest is likely the load on the machine, which changes ngspice's analysis time. The same 1 µs deck took 390 s among more runs in the table above and 259 s here, so rates from different runs compare only under the same load.

.. list-table:: Calibration at tt on the extracted core, before and after each change
   :header-rows: 1

   * - Settings
     - Code
     - Done (µs)
     - Calibrated frequency (GHz)
     - Error from 1.8 GHz (%)
     - Rate (CPU s per µs)
   * - chgtol 1e-15, SPARSE (before)
     - 8
     - 13.976
     - 1.79765
     - 0.131
     - 439
   * - default chgtol, SPARSE (not adopted)
     - 8
     - 13.976
     - 1.79653
     - 0.193
     - 253
   * - chgtol 1e-15, KLU (adopted until the attempt below, CI run of commit 35056e8)
     - 8
     - 13.976
     - 1.79765
     - 0.130
     - 283

A later attempt looked for a time-step control that gives back most of the tolerance's cost. The calibration deck of the CI run of commit 82a0768 was cut to 2.3 µs and run with six settings side by side, one ngspice thread each, with KLU throughout. The frequency was read from div's rising edges from 1.45 to 2.25 µs, where every run held code 4.

.. list-table:: First 2.3 µs of the calibration deck at tt, six runs side by side
   :header-rows: 1

   * - Charge tolerance, maximum step
     - Analysis time (s)
     - Accepted time points
     - Mean step from 1.45 to 2.25 µs (ps)
     - Frequency (GHz)
   * - 1e-15, 10 ps (the bench before)
     - 578
     - 409706
     - 5.2
     - 1.851716
   * - 2e-15, 10 ps
     - 492
     - 356467
     - 6.0
     - 1.851671
   * - 1e-14 (default), 6 ps
     - 404
     - 387496
     - 5.9
     - 1.851444
   * - 1e-14 (default), 10 ps
     - 330
     - 262572
     - 8.4
     - 1.851049
   * - 1e-14 (default), 5 ps
     - stopped at 277.5 ns
     -
     -
     -
   * - 1e-15, 2 ps
     - stopped at 677.5 ns
     -
     -
     -

Both stops were a time step too small at an edge of run, which rises at 277.7 ns and falls at 677.7 ns to open and close the first window. The default tolerance with a 6 ps cap was then run over the whole search (``signoff sim signoff/honlo.toml calibration --corner tt``, build/runs/calibration), and the 2e-15 tolerance at 10 ps as a copy of the same deck, side by side.

.. list-table:: Whole calibration at tt on the extracted core
   :header-rows: 1

   * - Charge tolerance, maximum step
     - Code, done (µs)
     - Calibrated frequency (GHz)
     - Error from 1.8 GHz (%)
     - Tail drift over the search (%)
     - Tail gate drift (mV)
     - Rate (CPU s per µs)
   * - 1e-15, 10 ps (CI run of commit 82a0768)
     - 8, 13.976
     - 1.79765
     - 0.130
     - 0.48
     - -2.04
     - 303
   * - 2e-15, 10 ps
     - 8, 13.976
     - 1.79778
     - 0.124
     - 0.28
     - -1.58
     - 223
   * - 1e-14, 6 ps (adopted)
     - 8, 13.976
     - 1.79805
     - 0.108
     - 0.08
     - -1.17
     - 179

Every setting made the same decisions with done at the same moment. The calibrated frequency moves with the tolerance because the tail filter's slow node does. Its gate drifts less as the tolerance loosens. At the pushing of about -30 MHz/mA, the 0.016 mA between the tail currents of the first and last rows in the last window moves the frequency by about 0.027%, close to the 0.022% between their frequencies. The filter's drift is therefore not converged in the tolerance even at 1e-15, and the calibration figure carries about 0.02% from it, against the row's 0.8%. The bench now sets the default tolerance and a 6 ps cap, which gave the whole search in 43 CPU minutes where the fixture's settings took 68 to 73. The first row's rate was taken in CI at a load of up to 16 and the other two at a load of about 4, so only the two later rows compare directly.

CI time
~~~~~~~

The figures below come from one run of ``.ci/run`` in a fresh clone of commit 35056e8 with an empty HOME, on this machine's 8 cores. ``make test`` built the logic's library, drew and extracted the core and ran the unit tests in the first 1.6 minutes. It then ran ``signoff run signoff/honlo.toml`` and, beside it at nice 10, ``signoff run signoff/honlo_core.toml``. Starts and ends are minutes after CI began, read from the files of each run folder. CPU minutes are ngspice's own analysis time where the bench prints it. The other benches print none, so their wall time stands in, taken while the main configuration's runs shared the cores.

.. list-table:: Bench times in the CI run of commit 35056e8
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
     - Wall of one run (min)
     - CPU (min)
   * - honlo, calibration
     - 1 (tt)
     - 1.6 to 70.3
     - 68.7
     - 68.5
   * - honlo, phase_noise
     - 4 corners
     - 1.6 to 36.4
     - 34.1 to 34.8
     - not printed
   * - honlo, first_decisions
     - 4 corners
     - 1.6 to 21.1
     - 7.5 to 12.0
     - 7.4 to 11.9, 38.3 in all
   * - honlo, startup
     - 40 samples
     - 11.2 to 33.1
     - 1.2 to 1.6
     - not printed
   * - honlo, tuning
     - 4 corners
     - 32.0 to 40.3
     - 4.6 to 4.9
     - not printed
   * - honlo, div16
     - 4 corners
     - 36.4 to 38.7
     - 1.8 to 1.9
     - not printed
   * - honlo, power, inductor, bank_rating (5 samples) and buffer
     - 14
     - 35.9 to 38.2
     - under 0.3
     - not printed
   * - honlo_core, DRC, LVS and extraction
     - 1 each
     - within 1.6 to 39.5
     - 1.6, 0.1 and 0.1
     - not printed
   * - honlo_core, startup
     - 40 samples
     - 1.6 to 39.3
     - 0.9 to 9.6 at nice 10
     - not printed

The whole of CI took 71.0 minutes and 330 CPU minutes (327.4 user and 2.6 system, from ``time``). The first_decisions runs went at 357, 276, 357 and 445 CPU s per µs (tt, ss_hot, ss_cold, ff_cold), and the calibration at 283, its logic finding code 8 with done at 13.976 µs.

CI stays 4 minutes under its 75-minute ceiling, misses its 30-minute aim and uses far more than the about 200 CPU minutes that a 2-core machine could finish within 120 minutes. Both stand in ``signoff/pending`` as ``ci-time``. The calibration sets the run's length. It is one sequential 14.5 µs transient of the whole circuit on transistors on one ngspice thread, and it starts first, so CI cannot end before it. Three attempts to shorten it are recorded above (Charge tolerance and solver). The default charge tolerance moves its frequency by three times a frequency row's resolution, a tolerance of 2e-15 saves about 10%, and KLU is adopted. What would shorten CI further, none of it tried here:

* Calibration. Only a time-step control that halves the cost per µs while holding the calibrated frequency within 0.02% would shorten the critical path. The specification lets a calibration record too long for CI use the model, but the locked row asks for the whole circuit on transistors.
* Start-up. honlo and honlo_core each run the same 40 mismatch samples of the extracted core, with and without the buffer's load, for their two locked rows.

The phase_noise bench, the largest share of the CPU, has since been halved. Each corner ran 34 minutes on a core, most of it in 64 injected transients of 100 ns at a 2 ps step, 16 phases of both signs into the tank and into the tail. By the core's symmetry the tank's ISF changes sign half a cycle later and the tail's repeats, so the bench now injects at the 8 phases of the first half cycle, mirrors them into the second, and injects once more at the first phase of the second half to print how far the drawn core is from that symmetry (``isf_mirror_tank_pct`` and ``isf_mirror_tail_pct``, in percent of each ISF's RMS). That is 36 injected transients in place of 64. At typical on the extracted core (``signoff sim signoff/honlo.toml phase_noise --corner tt``, on the sources committed as 96d2db2) the estimate was -114.22 dBc/Hz at code 8, against -114.23 with all 16 phases in the CI run of commit 35056e8, and the mirror checks gave 1.66% (tank) and 3.22% (tail). The run took 16 minutes on a machine at a load of about 4.

A fresh-clone ``.ci/run`` of commit 82a0768, with the model, the logic bench, the reset test, the flow and the new faults, is over the 75-minute ceiling. Its calibration alone ran from 1.7 to 75.3 minutes after CI began (73.7 minutes against 68.7 in the run of commit 35056e8), and the spec check of signoff/honlo.toml ended OPEN with 21 of 22 rows passed, the failure being model_agreement at ss_cold, which is listed. Read from the run folders as above, every other bench had ended 48 minutes after CI began: phase_noise ran 20 minutes a corner, first_decisions 12.0 to 22.5 (its whole circuit and the model's block simulations), model 12.2 to 13.9, startup 40 samples of 1.3 to 2.1, tuning 5.8 to 6.5, the flow 6.8 and the logic bench 1.6, while honlo_core's 40 start-up samples at nice 10 ran from 1.7 to 43.9. For those 48 minutes the calibration shared the machine with up to 16 runnable processes and got about 85% of a core. signoff runs the faults after the rows, so the first_decisions fault, which reruns the whole circuit and the model, came after the calibration, and it was still running 86 minutes after CI began, when these notes were written. What would bring CI under its ceiling, none of it tried here: a fault aimed at a shorter bench that the model's weights still reveal, and the second configuration's start-up samples moved out of the calibration's way.

Two of those changes were then made. The calibration runs at the default charge tolerance with a 6 ps cap (see Charge tolerance and solver), and the bank-bit fault is aimed at the bank_steps row, which takes about 12 s a corner. Running the second configuration at nice 19 was tried in the Makefile and taken back before any CI run, because its start-up samples could then wait out their 60-minute limit behind the main run's. A fresh-clone ``.ci/run`` of commit 6892b7a, with an empty HOME on 8 cores, exited 0 after 58.1 minutes and 345 CPU minutes (345.2 user and 3.7 system, from ``time``). signoff/honlo.toml ended SIGNOFF OPEN with 22 of 23 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 115 s. signoff/honlo_core.toml ended SIGNOFF PASS.

.. list-table:: Bench times in the CI run of commit 6892b7a, minutes after CI began
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
     - Wall of one run (min)
   * - honlo, calibration
     - 1 (tt)
     - 1.7 to 56.2
     - 54.5, at 224 CPU s per µs
   * - honlo, first_decisions
     - 4 corners
     - 1.7 to 36.2
     - 16.2 to 18.2
   * - honlo, phase_noise
     - 4 corners
     - 1.7 to 24.6
     - 22.7 to 22.9
   * - honlo, startup
     - 40 samples
     - 19.0 to 32.6
     - 1.2 to 1.7
   * - honlo, tuning
     - 4 corners
     - 31.3 to 37.3
     - 4.6 to 5.4
   * - honlo, model
     - 4 corners
     - 32.6 to 48.3
     - 11.9 to 12.3
   * - honlo, flow, logic, div16 and the short benches
     - 1 to 5 each
     - 36.2 to 43.7
     - 6.9, 2.3, 2.4 and under 0.3
   * - honlo_core, DRC, LVS, extraction and 40 start-up samples at nice 10
     - 1 each and 40
     - 1.7 to 44.5
     - 5.1 to 11.3 a sample

The calibration is still the critical path. It ran at 224 CPU s per µs, against 179 on a machine at a load of about 4, and got about 80% of a core while both configurations had runs waiting. Once the other benches had ended at 48 minutes, it ran alone for its last 8 minutes. The faults then took 2 minutes. CI is now 17 minutes under its ceiling but still misses its 30-minute aim and the total of about 200 CPU minutes, which stay in ``signoff/pending`` as ``ci-time``. The calibration alone takes 43 CPU minutes, more than the aim, so only a shorter search on transistors or a faster solver would meet it.

A second fresh-clone ``.ci/run``, of commit 5af4aab, whose only code changes share the model's varactor averaging and the bank decks' tank copies without changing a figure, exited 0 after 53.5 minutes and 331 CPU minutes with the same figures, SIGNOFF OPEN for signoff/honlo.toml (only model_agreement failing, listed) and SIGNOFF PASS for signoff/honlo_core.toml.

The startup bench of ``signoff/honlo.toml`` now ends each transient at 105 ns, its last measure, in place of 150 ns, where it used to print a settled amplitude that no row reads (the tuning bench prints the steady amplitudes at codes 16 and 31 at every corner). Two samples at tt (``signoff sim signoff/honlo.toml startup --corner tt --samples 2``, the old deck in a copy of the tree beside the new one, both running at once) gave the same figures to the last digit, 1.16724 and 1.16844 V, and took 1.5 minutes a sample against 1.9 before. The phase_noise bench's eight added ``.noise`` runs for the curve against offset take about a second each.

The first_decisions bench and ``make sweep-supply-temperature`` (through the model_search bench) now make the model from the corner's own point only. They search at the very supply and temperature of their block simulations, so the supply, temperature and tail runs that give the model's first-order terms are left out, every such term is written as zero, and the parameter file's range shrinks to 1 mV and 0.01 C about the point, so that the model refuses any other point. The model bench keeps every run, because it prints the model's pushing. At tt, on the first_decisions run's own netlists (build/runs/fd), the block simulations took 126 s in place of 260 s, every nominal parameter came out identical, and the search made the same decisions (45 counts to code 8, then 47 counts to code 12).

A fresh-clone ``.ci/run`` of commit a9758cc, with the centred bank, the shorter start-up transients and the first decisions' shorter block simulations, exited 0 after 68.0 minutes and 379 CPU minutes (375.7 user and 3.2 system, from ``time``), on 8 cores with an empty HOME. signoff/honlo.toml ended SIGNOFF OPEN with 25 of 26 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 101 s. signoff/honlo_core.toml ended SIGNOFF PASS. An earlier run of commit 44aa760 gave the same figures but counted the reset fault as not caught (see Reset test).

.. list-table:: Bench times in the CI run of commit a9758cc, minutes after CI began
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
     - Wall of one run (min)
   * - honlo, calibration
     - 1 (tt)
     - 2.2 to 66.4
     - 64.2, at 264 CPU s per µs
   * - honlo, phase_noise
     - 4 corners
     - 2.2 to 27.3
     - 24.9 to 25.2
   * - honlo, first_decisions
     - 4 corners
     - 2.2 to 28.0
     - 10.2 to 15.6
   * - honlo, startup
     - 40 samples
     - 14.4 to 30.5
     - 1.0 to 1.2
   * - honlo, model
     - 4 corners
     - 30.5 to 49.2
     - 13.0 to 14.2
   * - honlo, tuning
     - 4 corners
     - 29.4 to 33.4
     - 3.6 to 4.0
   * - honlo, flow, logic, div16 and the short benches
     - 1 to 5 each
     - 36.3 to 44.2
     - 6.1, 1.0, 2.7 to 3.0 and under 0.4

The start-up samples took 1.0 to 1.2 minutes each against 1.2 to 1.7 in the run of commit 6892b7a, and first_decisions 10.2 to 15.6 minutes against 16.2 to 18.2. The total still rose, from 345 to 379 CPU minutes, and the calibration, still the critical path, ran at 264 CPU s per µs against 224, while up to 16 processes were runnable for its first 45 minutes. The phase_noise runs took about 2 minutes longer a corner at the centred codes. CI stays 7 minutes under its 75-minute ceiling and misses its 30-minute aim and the total of about 200 CPU minutes, which stay in ``signoff/pending`` as ``ci-time``.

Shorter start-up, first-decision and phase-noise runs
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Three benches were then shortened, each checked against its own figures before the change. The runs below were made on an otherwise idle machine, or beside ``make sweep-noise-codes`` where a time is given as shared.

The start-up benches of both configurations drew the seeded noise across the tank every 10 ps. Each draw is a breakpoint, after which ngspice shortens its step, so a sample took about 80 s of CPU at tt although the print step is also 10 ps. They now draw every 30 ps, which keeps the noise density and still reaches well past 1.8 GHz and its second harmonic, and the linear steps between draws take 1% off the noise power at 1.8 GHz. The crest of a 1.8 GHz sine can fall up to 5 ps from a 10 ps print point, so the amplitude that the bench reads has a resolution of about 0.16%.

.. list-table:: Start-up sample 1 at tt, one deck run by hand with the draw interval changed
   :header-rows: 1

   * - Noise draws every
     - Smaller amplitude, code 31 (V)
     - CPU (s)
   * - 10 ps (the bench before)
     - 1.16844
     - 68
   * - 20 ps
     - 1.16883
     - 43
   * - 30 ps (adopted)
     - 1.16963
     - 33
   * - 50 ps
     - 1.17024
     - 32
   * - no noise source
     - 1.17126
     - 21

All 10 samples at ss_hot, the corner where the row is nearest its limit, rose by 0.09 to 0.12% at both codes (``signoff sim signoff/honlo.toml startup --corner ss_hot``, on the deck of commit 30adfa7 and on the new one). The row's worst sample is still sample 4, at 0.804128 V before and 0.804956 V after. A sample took 63 to 68 s against 121 to 162 s, both shared with six phase-noise runs.

The first_decisions transient now ends at 1.35 µs in place of 1.6 µs. The reference paces both decisions, so the second comes 1.278 µs after the start at every corner, and the run ends 70 ns later. ngspice takes the same steps up to 1.35 µs either way, and at tt (``signoff sim signoff/honlo.toml first_decisions --corner tt``, on both decks) every figure came out the same to the last digit (45 counts to code 8, 47 counts to code 12, 1.22559 µs, f 1.79653 and 1.89388 GHz, tail drift -0.569577%), with match 1. The transient is 16% shorter.

The phase_noise bench found the calibrated code by bisection from code 16, which ran five or six codes, and then ran the chosen code once more as its reference, with the pairs' transconductance saved. It now guesses the code from code 16's frequency and a bank step of 0.6% a code, walks one code at a time to the two codes either side of 1.8 GHz and takes the nearer, and every code run saves the transconductance, so the chosen code's run is the reference. Because the bank's frequency falls as the code rises, the walk ends on the same code as the bisection, and every other run is the same deck as before. At tt it ran codes 16 and 15 in place of 16, 8, 12, 14 and 15 and the reference, 53 ngspice runs in place of 57, and every figure that it prints, each device's share among them, came out the same to the last digit (-114.69 dBc/Hz at code 15, ``signoff sim signoff/honlo.toml phase_noise --corner tt`` on the sources of commit 30adfa7 and on the new ones). Its unit tests check the code over a bank moved from 12% slow to 12% fast, three runs at most from a good guess, the nearer of unequal neighbours in both orders, the bank's ends, and a bank whose frequency does not fall.

Two faster forms were tried and not adopted:

* The phase_noise bench with a 3 or 4 ps step in place of 2 ps, all of it at tt (``signoff sim signoff/honlo.toml phase_noise --corner tt`` in copies of commit 30adfa7 with the step changed). Both move the estimate by more than its resolution, and both spoil the symmetry check of the tail's ISF, so the 2 ps step stays.
* The model bench's free-running runs ended at 45 ns in place of 60 ns, read from the 60 ns runs of ``signoff sim signoff/honlo.toml model --corner tt``. The frequency between 30 and 45 ns differs from the one between 30 and 60 ns by -0.0205% at code 31 to +0.0177% at code 0, because the varactor gates are still settling, and that passes the 0.02% resolution of a frequency at codes 30 and 31.

.. list-table:: phase_noise at tt with three time steps
   :header-rows: 1

   * - Step
     - Estimate at 1 MHz (dBc/Hz)
     - At 100 kHz (dBc/Hz)
     - f at code 15 (GHz)
     - Tail ISF mirror check (%)
     - CPU (min)
   * - 2 ps (the bench)
     - -114.69
     - -82.96
     - 1.80679
     - 5.32
     - 25.1
   * - 3 ps
     - -114.59
     - -82.84
     - 1.80660
     - 8.75
     - 16.4
   * - 4 ps
     - -114.76
     - -82.77
     - 1.80634
     - 14.94
     - 12.6

A fresh-clone ``.ci/run`` of commit bd58cf2, with these three changes, exited 0 after 79.0 minutes and 399 CPU minutes (395.5 user and 3.6 system, from ``time``), on 8 cores with an empty HOME. signoff/honlo.toml ended SIGNOFF OPEN with 25 of 26 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 134 s. signoff/honlo_core.toml ended SIGNOFF PASS. Every figure was the same as in the CI run of commit a9758cc except the start-up rows, whose worst corners moved by 0.06 to 0.15% (signoff/honlo.toml at tt, ss_hot, ss_cold and ff_cold: 1.1618, 0.804956, 1.14764 and 1.6134 V against 1.161, 0.804, 1.147 and 1.611, and signoff/honlo_core.toml 1.16048, 0.803441, 1.14603 and 1.61087 V).

The CPU time of each bench below was read every 2 s from /proc for every process whose run folder lay under ``build/signoff``, so a process shorter than 2 s is missed. Starts and ends are minutes after CI began.

.. list-table:: Bench CPU in the CI run of commit bd58cf2
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
     - CPU (min)
   * - honlo, phase_noise
     - 4 corners
     - 2.9 to 32.8
     - 102.7
   * - honlo, calibration
     - 1 (tt)
     - 2.9 to 76.7
     - 70.0, at 303 CPU s per µs by ngspice's own account
   * - honlo, model
     - 4 corners
     - 32.6 to 52.4
     - 54.6
   * - honlo, first_decisions
     - 4 corners
     - 2.9 to 33.1
     - 52.3
   * - honlo, tuning
     - 4 corners
     - 29.5 to 40.4
     - 30.2
   * - honlo_core, startup
     - 40 samples
     - 2.9 to 38.0
     - 25.9
   * - honlo, startup
     - 40 samples
     - 16.9 to 29.7
     - 21.9
   * - honlo, div16
     - 4 corners
     - 41.0 to 46.4
     - 10.0
   * - honlo, flow
     - 1
     - 39.0 to 44.8
     - 7.0
   * - honlo, faults
     - 3
     - 76.8 to 79.0
     - 6.3
   * - the other benches, DRC, LVS and extraction
     - 1 to 5 each
     - 2.6 to 45.7
     - 4.6

The benches add up to 385.5 CPU minutes, and the build, the unit tests and the layout before them make up the rest of the 399. The start-up samples took 47.8 CPU minutes for both configurations, where 80 samples at the 80 s that one took at tt before the change would have taken about 107. The total did not fall, because every long run went slower on this machine: the calibration ran at 303 CPU s per µs against 264 in the run of commit a9758cc, and it ran alone for its last 24 minutes, after every other bench had ended 52.4 minutes after CI began. CI is 4 minutes over its 75-minute ceiling in this run, and it misses its 30-minute aim and the total of about 200 CPU minutes. All three stay in ``signoff/pending`` as ``ci-time``. The critical path is now the calibration alone, so only a shorter search on transistors, a faster solver or a calibration started with the machine to itself would bring CI under its ceiling with margin. The phase_noise, model and tuning benches are the largest part of the total.

What would shorten CI further, none of it tried here:

* Phase noise. Each injected transient spends 40 ns starting the oscillator before its pulse and 60 ns after it. Several pulses in one transient, with signs in a Hadamard pattern, would share that, but each pulse would then land on a phase already moved by the earlier ones, and that second-order error is about 1% of the ISF at the present 5 fC.
* Start-up. Code 31 gave the smaller amplitude in every sample above, by about 0.11 V at tt and 0.16 V at ss_hot, so the run at code 16 sets no row figure. It is kept, because code 16 is the code at which the logic enables the core.

Calibration's cost, and shorter tuning, divider, model and phase-noise runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration deck was cut to its first 0.1 to 0.5 µs at tt and run with one setting changed at a time, on the netlist that ``signoff sim signoff/honlo.toml calibration --corner tt`` writes. Every step sits at the 6 ps cap. In the first 0.1 µs ngspice took 2.68 Newton iterations a time point, and loading the devices took 68% of the analysis time, factoring the matrix 13% and the truncation test 6%. Diagnostic copies with the standard-cell drivers replaced by ideal buffers, or with the divider removed, ran 15% and 10% faster, so the core and the buffer hold most of the cost. The calibration's rate is thus set by its device count and its step.

.. list-table:: Calibration deck at tt, cut short, one setting changed at a time
   :header-rows: 1

   * - Setting
     - Analysis time against the deck as it is
     - Divided frequency against the deck as it is
     - Adopted
   * - ``bypass=1``
     - 24% less (0.5 µs)
     - -0.14%
     - no
   * - ``set xtrtol=7`` (ngspice lowers trtol to 1 for the XSPICE devices)
     - 5% less (0.5 µs), within the load's spread
     - 0.000%
     - no, the steps are at the cap either way
   * - 7 ps cap
     - 10% less (0.3 µs, run side by side)
     - -0.020%
     - no
   * - 8 ps cap
     - stopped at 27 ns, time step too small at the enable source
     - none
     - no
   * - ``reltol=2e-3``
     - 11% less (0.3 µs, run side by side)
     - -0.005%
     - no, see below
   * - 7 ps cap and ``reltol=2e-3``
     - 18% less (0.3 µs, run side by side)
     - -0.028%
     - yes, on the redrawn core (below)

The whole calibration with ``reltol=2e-3`` (``signoff sim signoff/honlo.toml calibration --corner tt`` in a copy of commit 6f660a3 with that option added) ended on the same code 16 with done at the same 13.976 µs, but read the calibrated VCO at 1.7959 GHz against 1.79624 GHz in the CI run of commit bd58cf2 (-0.019%), the error at 0.2255% against 0.2089% and the initial error at 0.2090% against 0.2000%. Those are at a frequency row's 0.02% resolution, for about 11% less time, so the deck kept the default tolerance. On the redrawn core the calibration took 77 minutes of the sign-off run of commit 1dc72a8 at the 6 ps cap, over CI's ceiling, so the bench now caps the step at 7 ps with ``reltol=2e-3``.

The same 0.2 µs deck took 53.7 s alone on this machine, 268 CPU s per µs, against about 180 in earlier runs (see Charge tolerance and solver), and eight copies at once took 58 to 70 s each. The calibration thus takes about 65 CPU minutes on this machine at best, and a busy machine adds about 20%.

first_decisions was also run at ss_hot and ss_cold with the calibration's settings, the default charge tolerance and a 6 ps cap. Both completed, unlike the default tolerance with the 10 ps cap, but ss_hot's first count rose from 44 to 45 and its first frequency by 0.03%, at 349 and 348 CPU s per µs, which is no faster than the fixture's tolerance. The bench keeps the fixture's settings.

The calibration therefore stays as it is, and CI now starts it sooner and leaves it more of the machine.

* ``make test`` draws and extracts the core first and starts the sign-off at once. The unit tests run beside it, and their log (build/logs/unit.log) is printed at the end. In the CI run of commit bd58cf2 the calibration started 170 s after CI began, after the unit tests.
* The second configuration ran on one core (``signoff run -j 1``) at nice 10, so that at most eight runs shared the eight cores. It now runs on two (see CI on a slower machine).

The tuning, div16 and model benches were shortened, each with its figures before and after.

* div16 read its 1.8 GHz check from a second run of the first 40 ns, which gave the first run's rises to 7 digits at every corner, so the check now reads the first run. Each check at a higher frequency ends 46 input periods after run rises in place of at 40 ns, and is run again to 40 ns only if it stopped before a rise that could still have passed, so every verdict is the one a 40 ns run gives. Its time points fell from 298188 to 186023, and at tt it took 103.5 CPU s against 179.4 s for the old deck run beside it. Every figure is the same at all four corners as in the CI run of commit bd58cf2 (for example tt 296.673 ps first delay and 3.6 GHz top frequency). tests/test_div16_check.py runs the deck's control section on an ideal divider.
* tuning ends each run 27 periods past 25 ns, at 97% of the previous code's frequency at the same tuning voltage, in place of at 50 ns. The largest fall from one code to the next in that CI run was 1.42% (ss_cold, lowest vtune). Code 0 and the two runs that read the amplitude and the current keep 50 ns, and the peaks are read up to each run's end. Its time points fell by 18% (490898 to 401024 at tt), and it took 12 to 17% less CPU than the old deck beside it. Every figure at tt, ss_hot and ss_cold is the same to the last digit, and at ff_cold every figure but the worst excess over the supply, which moved from -0.0694 to -0.06957 V. The 25 ns wait stays, because an off switch's node creeps up with a time constant of about 20 ns, and reading from 20 ns moved frequencies by up to 0.032%. No unit test covers the deck's stop time, and the four corner runs are its only check.
* model runs each driven copy of its block simulations in its own deck, 63 decks a corner in place of 5, because ngspice's time per copy grew with the copies in one deck (2.5 s alone against about 8.9 s each in a deck of 14), while a copy's waveform stays the same to 6e-8 V. The driven and free-running decks solve with KLU, and the model's sweep is built without optimization, which halves its build. At tt the bench took 574 CPU s against 817 s for the CI run's own decks replayed beside it (30% less, before the old build's 23 s), with the driven runs at 145 s against 387 s. Every frequency at tt, ss_hot, ss_cold and ff_cold is within 0.0006% of the CI run, the agreement error within 0.0002 points, the reach figures the same, and the pushing within 0.04%. model_search at tt and ss_cold, which makes the model as first_decisions does, made the same decisions as that CI run's first_decisions.
* phase_noise settles once and resumes every injection run from that state. Its 36 injection runs were the same deck up to their pulses, so one run now settles from the initial condition to 1 ns before the first pulse and saves ngspice's state with ``snsave``, and each injection run loads it (``snload``) and simulates only from there to 100 ns. The code runs and the pushing runs still start at zero. Each resumed run must step exactly onto its pulse's peak and stay within 1 mV of the reference run before its pulse, or the bench stops. At tt and ss_cold every figure that it prints, each share among them, came out the same as in the CI run of commit bd58cf2 to the last digit (-114.69 and -118.90 dBc/Hz), and no ISF sample moved by more than 1.2e-7 of itself. At ss_cold the old and new benches, run side by side, took 1652 and 1216 CPU s (26% less). tests/test_phase_noise_resume.py resumes an RC and diode circuit at -40 C and checks it against the same run from the start.

Three traps of ngspice's snapshots had to be worked round, and the bench's own check caught the second.

* ``snload`` runs only with no circuit loaded, which batch mode never allows, so the resumed runs go through ngspice's pipe mode (``ngspice -p``).
* A loaded snapshot sets its devices up at 27 C. The resumed circuit therefore holds a resistor from ground to ground with a model of its own, and changing that model (``altermod``) has ngspice set every device up again at the run's temperature. In a first resumed version without it, ss_cold left the reference by 0.279 V before its pulse, and the check stopped the bench.
* The snapshot holds ngspice's table of breakpoints, and a resumed run takes the saved one. The table's one pending entry, the first pulse's corner, is moved in the saved bytes to each phase's own corner, read as ngspice's parser reads the number. The settle stops after a count of time points and not at a time, because a stop at a time adds a breakpoint there. ngspice calls its snapshots experimental, so a change of ngspice version can break them, and the move then fails rather than guessing.

Two other forms of the injections were tried at tt and not adopted. Every phase and place in one transient, with the signs of a 20-run Hadamard pattern, moved the estimate by -0.12 dB, brought the tank's mirror check from 5.25 to 1.20% and moved ISF samples by up to 5%. Tank and tail pulses at the same moment, three runs a phase, moved samples by up to 3% before the run was stopped. Several pulses 60 ns apart in one run were not run through, because the period still drifts after 100 ns (553.97 ps at 39 ns, 552.97 ps at 95 ns and 552.88 ps at 600 ns), so later pulses could not be placed from the 100 ns reference.

A fresh-clone ``.ci/run`` of commit 3209cbe, with every change above, exited 0 after 67.4 minutes and 295 CPU minutes (292.4 user and 3.0 system, from ``time``), on 8 cores with an empty HOME. signoff/honlo.toml ended SIGNOFF OPEN with 25 of 26 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 73 s. signoff/honlo_core.toml ended SIGNOFF PASS. The calibration started 0.8 minutes after CI began, ran at 268 CPU s per µs by ngspice's own account and ended at 66.2 minutes, with the same code 16, done at 13.9756 µs and 0.2089% error as in the CI run of commit bd58cf2. Every other bench of signoff/honlo.toml had ended 33.9 minutes after CI began, and signoff/honlo_core.toml's 40 start-up samples on one core at 44.1 minutes, so the calibration ran alone for its last 22 minutes.

Every figure that the two runs print is the same, except the worst excess over the supply at ff_cold (-0.06957 V against -0.0694 V, from the shorter tuning runs), the model's agreement at ss_cold and ff_cold (0.8955 and 0.7760% against 0.8953 and 0.7762%), its initial error at ss_cold (1.7549% against 1.7550%) and its pushing (by at most 0.04%, from the driven copies run one at a time), and div16's last third-rise time at ss_cold, an intermediate of its search that ``may_fail`` lists, because the shortened trial at 3.6 GHz ends before a third rise.

The CPU time of each bench below was read every 2 s from /proc, as for the run of commit bd58cf2.

.. list-table:: Bench CPU in the CI run of commit 3209cbe, against the run of commit bd58cf2
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
     - CPU (min)
     - CPU in the run of commit bd58cf2 (min)
   * - honlo, phase_noise
     - 4 corners
     - 0.8 to 20.2
     - 67.6
     - 102.7
   * - honlo, calibration
     - 1 (tt)
     - 0.8 to 66.2
     - 64.3, at 268 CPU s per µs
     - 70.0, at 303 CPU s per µs
   * - honlo, first_decisions
     - 4 corners
     - 0.8 to 21.9
     - 37.8
     - 52.3
   * - honlo, model
     - 4 corners
     - 20.3 to 33.9
     - 24.4
     - 54.6
   * - honlo, startup
     - 40 samples
     - 10.7 to 20.3
     - 21.5
     - 21.9
   * - honlo, tuning
     - 4 corners
     - 20.0 to 25.8
     - 20.7
     - 30.2
   * - honlo_core, startup
     - 40 samples, one at a time
     - 3.0 to 44.1
     - 18.1
     - 25.9
   * - honlo, flow
     - 1
     - 25.5 to 31.2
     - 6.9
     - 7.0
   * - honlo, div16
     - 4 corners
     - 26.9 to 30.3
     - 6.7
     - 10.0
   * - honlo and honlo_core, faults
     - 5
     - 44.4 to 67.4
     - 3.9
     - 6.3
   * - the other benches, DRC, LVS and extraction
     - 1 to 5 each
     - 0.6 to 29.4
     - 4.5
     - 4.6

The benches add up to 276.9 CPU minutes. first_decisions, whose deck did not change, took 28% less CPU than in the run of commit bd58cf2, and the start-up samples of signoff/honlo_core.toml 30% less, so a bench's CPU moves by that much with the machine and its load, and the changes of this section are judged by the side-by-side runs above. CI is now 7.6 minutes under its 75-minute ceiling. It still misses its 30-minute aim, and its total of 295 CPU minutes is far from the about 200 that a 2-core machine could finish within 120 minutes: on 2 cores the calibration's 64 CPU minutes would share the machine with about 230 more, about 150 minutes in all. Both stay in ``signoff/pending`` as ``ci-time``. The calibration alone, one sequential transient that this section could not make cheaper without moving its figures, is about a fifth of the total, and phase_noise, first_decisions and the two start-up benches take most of the rest.

CI on a slower machine
~~~~~~~~~~~~~~~~~~~~~~

Fresh-clone runs of ``.ci/run`` of commits e1b228d and 0ad8c17, which changed no bench, deck or circuit after commit 91a9d31 (CI passed in 53 minutes), took 115 and 104 minutes and 792 and 740 CPU minutes on a machine that ran ngspice at about half the speed of the earlier one. In both the calibration stopped at its 100-minute limit after decision 6, at 9.85 µs. The figures that were compared with the sign-off run of commit 1dc72a8 (phase noise, start-up, fine tuning, power, residual error, reach, the ratings and the bank steps) were the same.

The machine's speed also varied from hour to hour. The calibration deck cut to 0.6 µs ran at 272 CPU s per µs, and cut to 2.5 µs 40 minutes later at 400, with 452 000 and 465 000 Newton iterations per µs. The whole calibration (``signoff sim signoff/honlo.toml calibration --corner tt``, stopped after decision 5) reached decision 4 within 37 CPU minutes and decision 5 within 53, near 550 CPU s per µs with up to six runs beside it. The model bench took 38.5 minutes at tt, against 12 to 14 minutes a corner in CI on the earlier machine, and the phase_noise bench at tt reached the sixth of its nine phases after 35 minutes.

Iteration counts do not depend on the machine, so the settings below were compared by them. Each row is the calibration deck cut to 0.45 or 0.6 µs at tt with one setting changed, and its frequency is the tank's from 0.3 µs to the end.

.. list-table:: Calibration deck at tt, cut short, one setting changed at a time, on the redrawn core
   :header-rows: 1

   * - Setting
     - Newton iterations against the deck as it is
     - Tank frequency against the deck as it is
     - Adopted
   * - ``bypass=1``
     - the same, with 17% less load time per iteration
     - falls to 1.9% below by 0.6 µs, while the amplitude rises from 1.28 to 1.57 V against a steady 1.27 V
     - no
   * - 9 ps cap
     - 17% fewer
     - -0.066%
     - no
   * - 10 ps cap
     - stopped at 64.5 ns, time step too small at the enable source
     - none
     - no
   * - 12 ps cap
     - 32% fewer
     - -0.15%
     - no
   * - ``vntol=1e-4``
     - 2% fewer
     - 0.000%
     - no
   * - ``vntol=1e-4`` and ``abstol=1e-10``
     - 6% fewer
     - -0.003%
     - no

The last row's option line also repeated reltol at 5e-3, which ngspice did not apply: with that repeat alone the deck gave the same iterations and frequency as before. None halves the cost while it holds the frequency within a frequency row's 0.02%, so the deck stays as it is. The frequency follows the square of the step, as the trapezoidal rule's does: the tank ran at 1.8030, 1.8018 and 1.8002 GHz with the 7, 9 and 12 ps caps, which puts the 7 ps reading about 0.08% below a run with no step error.

CI therefore waits for the calibration on such a machine. The long benches' limits were raised so that it finishes them, and the second configuration runs on two cores, because on one its 40 start-up samples took 94 minutes in a CI run of commit 0ad8c17.

.. list-table:: Limits of the long benches, minutes
   :header-rows: 1

   * - Bench
     - Before
     - Now
   * - calibration
     - 100
     - 170
   * - phase_noise
     - 90
     - 150
   * - model
     - 60
     - 120
   * - first_decisions
     - 45
     - 90
   * - flow
     - 20
     - 45

A fresh-clone ``.ci/run`` of commit db165b5, with these limits, exited 0 on that machine after 111.4 minutes and 748 CPU minutes (742.0 user and 5.8 system, from ``time``), on 8 cores with an empty HOME. signoff/honlo.toml ended SIGNOFF OPEN with 25 of 26 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 99 s. signoff/honlo_core.toml ended SIGNOFF PASS. Each row's worst figure other than the calibration's, read from the run's table, is the one that the README gives from the sign-off run of commit 1dc72a8. The calibration, the first with the 7 ps cap and ``reltol=2e-3`` on the redrawn core, ended at code 16 with done at 13.976 µs, at 1.80231 GHz, 0.1285% from 1.8 GHz, against 0.175% in the run of commit 1dc72a8 at the 6 ps cap and the default tolerance.

.. list-table:: Bench times in the CI run of commit db165b5, minutes after CI began, read from the files of each run folder
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Start to end (min)
   * - honlo, calibration
     - 1 (tt)
     - 1.2 to 109.7, 107.7 CPU minutes at 446 CPU s per µs
   * - honlo, phase_noise
     - 4 corners
     - 1.2 to 54.2
   * - honlo, first_decisions
     - 4 corners
     - 1.2 to 39.9
   * - honlo, startup
     - 40 samples
     - 23.5 to 41.9
   * - honlo, tuning
     - 4 corners
     - 41.6 to 83.4
   * - honlo, model
     - 4 corners
     - 52.9 to 103.7
   * - honlo, flow, logic, div16 and the short benches
     - 1 to 5 each
     - 70.5 to 84.6
   * - honlo_core, 40 start-up samples at nice 10 on two cores
     - 40
     - 1.3 to 92.4

The second configuration's start-up samples on two cores at nice 10 still took 91 minutes, about as long as the 94 on one core, because a nice 10 process gets little of a full machine. They ended before the calibration. The calibration still sets the length of CI, but the model bench, which signoff starts after the rows before it, ended only 6 minutes earlier. On such a machine a calibration at half its cost would therefore leave CI near 104 minutes unless the model bench also ran sooner or shorter. CI is 36 minutes over its 75-minute ceiling there, which stays in ``signoff/pending`` as ``ci-time``.

Calibration step and start-up noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A CI run of commit 93afc4d, whose benches are those of commit db165b5, did not finish within its 120 minutes, so the calibration and the two start-up decks were made cheaper. On the machine used for the runs below, the calibration deck cut short ran at 205 to 272 CPU s per µs, alone and beside seven other runs, so there CI is bound by the total CPU of its benches about as much as by the calibration.

The calibration deck was cut to 0.47 µs at tt, where code 16 holds throughout, and run with one setting changed at a time, in two batches of eight and six runs side by side. The frequency is read from the 200th to the 700th rising zero crossing of the tank.

.. list-table:: Calibration deck at tt cut to 0.47 µs
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Tank frequency (GHz)
   * - 3.5 ps cap
     - 395484
     - 1.805216
   * - 7 ps cap (the bench before)
     - 210082
     - 1.804028
   * - 9 ps cap
     - 173588
     - 1.802717
   * - 12 ps cap
     - 142315
     - 1.801112
   * - 8 ps and 10 ps caps
     - stopped at 27 ns and 64.5 ns, a time step too small at a reference edge
     -
   * - method gear, order 2, 7 ps cap
     - 210275
     - 1.801341
   * - method gear, orders up to 3 and 4, 12 ps cap
     - 180141 and 183185
     - 1.796968 and 1.796994
   * - reltol 5e-3 and 1e-2, 7 ps cap
     - 203855 and 200453
     - 1.804010 and 1.804016

Every run took about three Newton iterations a time point, whatever the tolerance, so only the step cap moves the cost. The trapezoidal rule reads an oscillator low by the square of the step, so the 3.5 and 7 ps runs put the tank at 1.80562 GHz with no step error, 0.088% above the 7 ps reading and 0.25% above the 12 ps one. Gear integration reads lower still for the same cost.

The whole search was then run at 9 and 12 ps as copies of the bench's deck, side by side with each other and up to six other runs. They took 3446 and 2703 s of analysis, 238 and 186 CPU s per µs.

.. list-table:: Whole calibration at tt on the extracted core
   :header-rows: 1

   * - Step cap
     - Counts of the seven windows
     - Code, done (µs)
     - Calibrated frequency (GHz)
     - Error from 1.8 GHz (%)
   * - 7 ps, CI run of commit db165b5
     - 45, 48, 93, 182, 179, 451, 448
     - 16, 13.976
     - 1.80231
     - 0.1285
   * - 9 ps
     - 45, 48, 92, 182, 179, 450, 447
     - 16, 13.976
     - 1.80074
     - 0.041
   * - 12 ps, adopted
     - 45, 47, 92, 181, 179, 450, 447
     - 16, 13.976
     - 1.79844
     - 0.087

Every cap took the search through the same codes to code 16. A larger step lowers every frequency alike, which the search takes up as it would a slightly larger tank, so the row's error is that of the circuit as simulated, and the 12 ps figure carries about 0.3% of step error against a run with no step error. That is well inside the row's 0.8%, and 12 ps took 22% less time than 9 ps beside it, so the bench now caps the step at 12 ps. first_decisions keeps the fixture's tolerance and its 10 ps cap, because it compares its counts with the model's and its first count at ss_cold sits on its target. With the calibration's settings and a 12 ps cap it ran at 232 to 253 CPU s per µs at tt, ss_hot and ss_cold, against 380 to 476 with its own settings in runs at other times, but its second count at tt fell from 48 to 47, against the model's 48.

Both start-up decks drew noise over the whole 105 ns of each run. Every draw is a breakpoint, after which ngspice restarts at first order, so a run took 21008 time points at tt, against 12515 with the noise stopped at 20 ns, and the first-order steps damp the tank a little. The noise now stops at 50 ns. At ss_cold, the slowest start, the swing at code 31 had then reached 13.8 to 34.7 mV in the 10 samples, over a hundred times the tank's kT/C noise voltage of about 30 µV. The decks print no amplitude if either code is still under 5 mV when the noise stops, so that the row fails rather than reads a run that the noise did not start. A stop at 30 ns was tried first, and this check stopped ss_cold, where code 31 had reached only 0.3 to 1.4 mV. tests/test_startup_noise_stop.py runs both decks' control sections on a tank stand-in with a set swing at each code, 4 and 8 mV at the stop among them.

.. list-table:: Start-up in signoff/honlo.toml, smallest amplitude at 100 ns of 10 mismatch samples (V)
   :header-rows: 1

   * - Noise
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - throughout, sign-off run of commit 1dc72a8
     - 1.109
     - 0.653
     - 1.117
     - 1.624
   * - to 50 ns, CI run of commit 17cf85e
     - 1.1109
     - 0.6547
     - 1.1188
     - 1.6273

Every amplitude rose by 1.5 to 3.3 mV, which is likely the damping of the first-order steps taken away, since the noise itself is far smaller. signoff/honlo_core.toml's start-up row moved in the same way, from 0.655 to 0.657 V at ss_hot and from 1.110 to 1.112 V at tt, with 1.119 V at ss_cold and 1.629 V at ff_cold.

Two other changes were measured and not made. KLU in the tuning deck gave the same 17 figures at tt and took 4.5% less time than the deck beside it. KLU in phase_noise cannot reach the injection runs, which are 88% of the bench. ngspice solves a circuit loaded from a snapshot with Sparse 1.3 even when its deck sets KLU, and the first resumed run failed when the snapshot came from a run with KLU. ngspice's .noise does not run with KLU either.

A fresh-clone ``.ci/run`` of commit 17cf85e, with the 12 ps cap and the noise stop, exited 0 after 62.5 minutes and 422 CPU minutes (417.6 user and 4.2 system, from ``time``), on 8 cores with an empty HOME, on the machine of the runs above. signoff/honlo.toml ended SIGNOFF OPEN with 25 of 26 rows passed, the failure being model_agreement, which is listed, and all four faults caught in 73 s. signoff/honlo_core.toml ended SIGNOFF PASS. The calibration and the start-up rows gave the figures above, and every other row's worst figure is the one that the README gives from the sign-off run of commit 1dc72a8. The calibration ran from 0.7 to 47.7 minutes after CI began, at 193 CPU s per µs. The model bench, which signoff starts after the rows before it, ran from 29.4 to 61.2 minutes and set the length of the run, its last corner running almost alone after the calibration ended.

The model bench therefore runs its 33 free-running runs two at a time, each ngspice run on one thread. At tt, run alone, it printed the same figures as in that CI run, every code's frequency among them, and took 17.6 minutes and 28.7 CPU minutes.

Layout
------

The core is drawn by ``layout/honlo_core.tcl``, a Magic batch script that places the kit's device generators and draws straight metal between them. You build it with ``make layout``, which writes ``build/layout/honlo_core.gds``. The configuration ``signoff/honlo_core.toml`` runs the kit's KLayout deck and Magic's full rules on it, matches it in netgen against ``spice/honlo_core.spice``, extracts its capacitance and holds the start-up row on the extracted core.

.. image:: honlo_core_layout.png

The plot is generated by ``layout/render_core.py`` from the built GDS.

The floorplan is symmetric about a vertical axis, with outp on the left and outn on the right. From the bottom edge up it holds the bit drivers next to the code pins, the bias resistors as series segments, the five bank switches side by side, the bank array, the NMOS pair, the PMOS pair, the tail mirror and the tail-gate filter's MIM. The varactors and their coupling MIMs sit on both sides of the pairs. The rail divider of the bank's off-state bias, its two rail MIMs and the settle inverter sit in the bottom right corner beside the drivers, and the filter resistor beside the mirror on the right. The tank nodes run on met5 from the bank to two labelled pins at the top edge, where the inductor connects.

.. list-table:: Drawn devices
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn as
   * - NMOS pair
     - W = 130 µm a side
     - four devices a side of 5 fingers of 6.5 µm, ABBA and BAAB in two rows, a dummy at each row end
   * - PMOS pair
     - W = 925 µm a side
     - four devices a side of 10 fingers of 23.125 µm, ABBA and BAAB in two rows, each in its own n-well on the tail node
   * - Tail mirror
     - 50 fingers of 10 µm by 0.5 µm, and the diode of 2
     - six devices of 9, 8, 8, 8, 8 and 9 fingers, the diode in the middle, a dummy at each end
   * - Varactors
     - 82 fingers of 25 µm by 0.5 µm a side
     - two devices a side of 41 fingers, stacked outside the coupling MIMs
   * - Coupling MIMs
     - six 25.95 µm units a side
     - a 3 by 2 array a side, mirrored
   * - Bank
     - 1, 2, 4, 8 and 16 units of 8.22 by 7.63 µm a side
     - two mirrored halves of 5 by 7 units in one orientation, each bit's centroid on the centre row, four inner dummies and a ring of dummies on vss
   * - Bank switches
     - W = 12.88 µm times 1 to 16
     - fingers of 12.88 µm, 1 to 16 a switch
   * - Bias resistors
     - 153 to 8.8 µm
     - 7, 3, 3, 1 and 1 equal segments in series for bits 0 to 4
   * - Bit drivers
     - six devices a bit
     - single-finger devices in three columns a bit, with the vss, vdd, high and bias rails between the rows
   * - Rail divider
     - 19 units of res_high_po_1p41, two 30 µm MIMs
     - one row of units joined end to end, the MIMs beside it
   * - Filter resistor
     - 1094 µm
     - 27 equal segments in series
   * - Filter MIM
     - six 29 µm units
     - a 3 by 2 array above the mirror, bottom plates joined on vdd

The switches sit under the array rather than between its halves, so that the bit lines leave the array without crossing the switches' own tracks. Every device lies within its generator's limits, and the script stops with an error when a request would be clamped.

Magic extracts one transistor per finger, so the extracted MOS count follows the number of fingers, not the number of drawn devices. Wide fingers keep it at 424.

.. list-table:: Sign-off of the drawn core
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic's full rules)
     - 0 errors
   * - LVS (netgen against the schematic)
     - match
   * - Extraction
     - capacitance only, 4462 fF of wiring in all, 397 by 298 µm
   * - Start-up amplitude at 100 ns, 10 mismatch samples a corner
     - 0.655 V at ss_hot, the worst corner, at the worse code (31) in the worst sample, against 0.6 V, and 1.110 V at tt. With the noise stopped at 50 ns, 0.657 and 1.112 V in the CI run of commit 17cf85e

The start-up figures come from the sign-off run of ``signoff/honlo_core.toml`` beside the sign-off run of commit 1dc72a8 (``make signoff``), on the extracted core with its fingers written as copies (below).

Extracted netlist for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes one transistor per finger, and ngspice's time per step follows the device count. ``make extract`` therefore runs ``signoff extract`` on the drawn core into ``build/magic/`` and ``layout/merge_fingers.py`` writes ``build/merged/honlo_core.spice``, which both configurations name as the core's extracted netlist. The script groups fingers that share model, length, gate, body and channel nets, writes each group as one finger with m set to the number of fingers and mult set to the same number, shares the group's areas and perimeters equally among the copies on the nets that they touch, and drops shorted dummies. mult is the kit's own parameter for the mismatch of a multiplied device, so a group draws the mismatch of its whole area. Every wiring capacitance is kept. A group that matches exactly one schematic device takes its name and its drain and source order, so that benches probe the tail as ``xmtail`` on either netlist. sign-off matches the merged netlist against the schematic before any bench uses it.

The merge turns Magic's 424 MOS devices, 20 of them shorted dummies, into 49 groups, and drops 84 shorted dummies in all (64 MIM units and the 20 MOS dummies). The groups are never written as one device with nf above 1: ngspice gives such a sky130 device about half of its gate capacitance in accumulation at 1.8 GHz, which the varactor's gate reaches every cycle. In the merge's unit test, 41 varactor fingers of 25 µm by 0.5 µm at tt with the gate 0.4 V above the body read 3.66 pF as separate devices and as copies, and 1.92 pF as one device with nf = 41. The schematic writes its multi-finger devices the same way.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

This section and Tank re-budget record the first drawn core and its centring, simulated from the finger merge in the nf form, which gave the varactor about half of its capacitance in accumulation. Varactor redraw below gives the present core. The first drawn core's extraction held 3660 fF of wiring. Each tank node carried about 630 fF of it: 186 fF to the PMOS pair's tail node, 141 fF to vss, 112 fF to its varactor gate in parallel with the coupling MIMs, 68 fF to bit 4's plates and 47 fF to the other tank node. That moved every code down by about 6% at typical:

.. list-table:: Tuning bench at tt, vtune = vdd/2, 10 ps step
   :header-rows: 1

   * - Netlist
     - f(0) (GHz)
     - f(8) (GHz)
     - f(16) (GHz)
     - f(24) (GHz)
     - f(31) (GHz)
   * - extracted, merged
     - 1.913
     - 1.799
     - 1.707
     - 1.626
     - 1.567

The run is ``signoff sim signoff/honlo.toml tuning --corner tt`` on the extracted core. 1.8 GHz is still inside the bank at every corner, and the fine-tuning span there is 3.48% at its smallest code. At 5 ps the same run gives f(16) = 1.7082 GHz against 1.7070 GHz at 10 ps, so the 10 ps step reads 0.066% low on the extracted core (``step_bias_pct``).

With the bank 6% lower, every corner takes decision 1 down to code 8, and decision 2 compares f(8) with its threshold. With both thresholds at 45 counts (1.78 GHz), ``signoff sim signoff/honlo.toml first_decisions`` on the extracted core gave these windows:

.. list-table:: First decisions on the extracted core, both targets 45 counts
   :header-rows: 1

   * - Corner
     - f(16) (GHz)
     - Count 1
     - f(8) (GHz)
     - Count 2
     - Clearance 1 (%)
     - Clearance 2 (%)
   * - tt
     - 1.709
     - 43
     - 1.799
     - 45
     - 4.0
     - 1.1
   * - ss_hot
     - 1.691
     - 42
     - 1.800
     - 45
     - 5.0
     - 1.1
   * - ss_cold
     - 1.754
     - 44
     - 1.870
     - 47
     - 1.5
     - 5.1
   * - ff_cold
     - 1.695
     - 42
     - 1.779
     - 44
     - 4.8
     - 0.1

Decision 2 at ff_cold sat 0.08% below 1.78 GHz, where its count depends on div's phase at the window's opening. A shift of the whole bank cannot help, because f(8) at tt lies 1.2% above f(8) at ff_cold and both are near the threshold, and decision 1 at ss_cold leaves only 0.5% of room upwards. The fixed MIM therefore stays at 91 fF a side, and decision 2's target is 46 counts (1.82 GHz), the highest that the search allows. Against 1.82 GHz the same frequencies clear by 1.1% (tt and ss_hot), 2.8% (ss_cold) and 2.3% (ff_cold).

With decision 2's target at 46 counts, ``signoff sim signoff/honlo.toml first_decisions`` on the extracted core made these decisions, all four corners run side by side with other benches on the machine:

.. list-table:: First decisions on the extracted core, targets 45 and 46 counts
   :header-rows: 1

   * - Corner
     - Count 1
     - Code after 1
     - Count 2
     - Code after 2
     - Clearance 2 from 1.82 GHz (%)
     - Tail, first and last window (mA)
     - Rate (CPU s per simulated µs)
   * - tt
     - 43
     - 8
     - 45
     - 4
     - 1.1
     - 3.944, 3.922
     - 380
   * - ss_hot
     - 42
     - 8
     - 45
     - 4
     - 1.1
     - 3.942, 3.940
     - 291
   * - ss_cold
     - 44
     - 8
     - 47
     - 12
     - 2.8
     - 3.804, 3.783
     - 367
   * - ff_cold
     - 42
     - 8
     - 44
     - 4
     - 2.3
     - 3.773, 3.722
     - 478

The second decision came 1.226 µs after en at every corner. The tail current moved by at most 1.35% between the two windows (ff_cold), with the tail gate 1.0 mV lower. At the pushing that phase_noise prints (about -25 to -40 MHz/mA), 1% of the tail moves the frequency by about 0.1%. These runs are 1.5 to 2 times slower than the schematic before the tail filter (194, 161, 187 and 311 CPU s per µs in the table below), mostly because of the charge tolerance that came with the filter (see Charge tolerance and solver), so the bench's time limit is 40 minutes.

Tank re-budget
~~~~~~~~~~~~~~

The first drawn core left 1.8 GHz at code 8 at typical, so a slow tank ran out of bank. The tank is now budgeted with the extracted wiring as a known term, and the bank is centred with the inductor, which lies outside the drawn core.

Where the wiring sits
    The 186 fF from each tank node to the PMOS pair's tail node lies inside the PMOS pair's own rows. A copy of the layout script that draws only the two PMOS rows, flattened and extracted in Magic with ``ext2spice cthresh 0`` (folder /tmp/pfetonly), gave 92.6 fF from each of outp and outn to the pair's n-well, which is tied to the tail, in each row, so 185 fF a node. It is the gate poly and the drain strips over the n-well. The tank buses run at 50 to 60 um from the axis, 15 um clear of the tail mirror's row and 30 um clear of the PMOS rows, and no tail metal lies under them, so rerouting the buses would not move this term. Only a smaller PMOS pair or one drawn with less poly over its well would.

The fixed MIM
    The 91 fF a side of fixed MIM evened the first two decisions' clearances on the off-centre bank. With the bank centred, both decisions clear their thresholds by more than 1% without it, so it is dropped from the schematic and the layout.

The sizer
    ``make sizer`` now carries the drawn core's wiring, 630 fF a tank node, as a fixed capacitance, lets the tail take up to 5.6 mA (about 11 mW at typical with the buffer and divider), and keeps the inductance free from 2.5 to 3 nH at Q = 10 (its series resistance scales with it). With the wiring counted, its model put the drawn core at 3 nH at 1.7135 GHz, where the tuning bench read 1.7082 GHz on the extraction, so code 16 is placed at 1.803 GHz in the model. The sizer's varactor span, a budget of its own, went from 0.18 to 0.14 of the largest tank. The drawn core held 0.163, and its smallest fine-tuning span read 2.39% (ss_cold) in the nf form but 1.47% finger by finger, so the sizer's varactor budget does not keep that row (see Varactor redraw). At 0.18 no inductance from 2.5 to 3 nH was feasible with the wiring counted.

.. list-table:: The sizer's point with the wiring counted, against the drawn core
   :header-rows: 1

   * - Quantity
     - Sizer
     - Drawn core
   * - Inductance (nH)
     - 2.50, at its lower bound
     - 2.77
   * - Tail current (mA)
     - 4.82
     - 4.2
   * - nfet pair, width by length (um)
     - 157 by 0.157
     - 130 by 0.15
   * - pfet pair width (um)
     - 1059
     - 925
   * - Bank unit, differential step (fF)
     - 114
     - 93
   * - Varactor, largest capacitance (pF)
     - 3.93
     - 4.13
   * - Estimate at 1 MHz, typical (dBc/Hz)
     - -120.9 (sizer's own estimate)
     - -114.22 (phase_noise, extracted, CI run of commit 6892b7a)

The capacitance that the lower inductance returns goes to the bank, which the specification asks to cover about ±12%, and to the varactor. The sizer leaves the nfet pair's channel at 0.157 um, so the longer channel of the stretch row's third attempt (see Sizer flicker term) does not fit the budget once the wiring is counted. The drawn core has not been redrawn to the sizer's point. Its bank covers about ±10% at typical (f(0) 2.016 GHz and f(31) 1.645 GHz), which is enough for the ±8% reach. The redraw stands in ``signoff/pending`` as ``tank-redraw``.

The inductor
    At 2.75 nH with the fixed MIM dropped, the tuning bench read f(16) = 1.8011 GHz at typical, 1.0% under the first decision's 1.82 GHz threshold. The inductor is therefore 2.77 nH (two halves of 1.385 nH and 172.7 um of met5 for Q = 9.96 at typical), which puts f(16) 0.3% under 1.8 GHz and 1.3% under the threshold.

.. list-table:: Tuning bench on the extracted core with the 2.77 nH inductor, vtune = vdd/2, 10 ps step
   :header-rows: 1

   * - Corner
     - f(0) (GHz)
     - f(8) (GHz)
     - f(16) (GHz)
     - f(16) at 5 ps (GHz)
     - f(24) (GHz)
     - f(31) (GHz)
     - Smallest span (%)
   * - tt
     - 2.016
     - 1.893
     - 1.794
     - 1.796
     - 1.708
     - 1.645
     - 3.56
   * - ss_hot
     - 2.030
     - 1.887
     - 1.771
     - 1.772
     - 1.670
     - 1.596
     - 3.24
   * - ss_cold
     - 2.134
     - 1.969
     - 1.842
     - 1.843
     - 1.734
     - 1.657
     - 2.39
   * - ff_cold
     - 1.991
     - 1.875
     - 1.784
     - 1.786
     - 1.706
     - 1.650
     - 4.15

The run is ``signoff sim signoff/honlo.toml tuning inductor --corner tt,ss_cold,ff_cold,ss_hot -j 4 --out build/runs/tuning_l277``. 1.8 GHz lies 0.24% above f(16) at typical, where a step is about 0.65%. From the bank's ends, a tank 8% slow still reaches within 0.8% of 1.8 GHz at every corner (f(0) of 1.991 GHz at ff_cold reaches 10.3%), and so does one 8% fast (f(31) of 1.657 GHz at ss_cold reaches 9.5%). The model bench prints both reaches from the search itself. In the CI run of commit a9758cc it gave a slow reach of 10.5, 10.9, 14.6 and 10.2% and a fast reach of 9.4, 9.6, 9.0 and 9.0% at tt, ss_hot, ss_cold and ff_cold, and the search on the model ended 0.30, 0.19, 0.21 and 0.25% from 1.8 GHz at codes 16, 14, 18 and 15. Every rating figure of the run holds (largest excess over the supply -0.017 V at ss_cold), and the inductor's Q is 9.96, 6.33, 9.97 and 18.2 at tt, ss_hot, ss_cold and ff_cold.

With both targets at 46 counts, ``signoff sim signoff/honlo.toml first_decisions --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/runs/fd`` on commit 0e04ff1 (the model as it stood before its fifth attempt) made these decisions. The whole circuit and the model agreed at every corner.

.. list-table:: First decisions on the extracted core with the centred bank, targets 46 and 46 counts
   :header-rows: 1

   * - Corner
     - f in window 1 (GHz)
     - Count 1, code after
     - f in window 2 (GHz)
     - Count 2, code after
     - Model's counts
     - Rate (CPU s per simulated µs)
   * - tt
     - 1.7965
     - 45, 8
     - 1.8939
     - 47, 12
     - 45, 47
     - 336
   * - ss_hot
     - 1.7794
     - 44, 8
     - 1.8954
     - 47, 12
     - 44, 47
     - 249
   * - ss_cold
     - 1.8485
     - 46, 24
     - 1.7405
     - 44, 20
     - 46, 43
     - 331
   * - ff_cold
     - 1.7831
     - 45, 8
     - 1.8724
     - 47, 12
     - 45, 47
     - 453

Against 1.82 GHz the windows clear by 1.3% (tt), 2.2% (ss_hot), 1.6% (ss_cold, upwards) and 2.0% (ff_cold) in decision 1, and by 2.9 to 4.4% in decision 2.

Varactor redraw
~~~~~~~~~~~~~~~

Simulated finger by finger, the core of Tank re-budget spans only 1.47% above vdd/2 at ss_cold and code 31, and 1.88% at ff_cold, in the tuning bench's window, against the specification's 2%. At -40 C the varactor's C-V step sits above vdd/2, so at vdd/2 its gate already spends most of each cycle near the depletion floor, and lowering vtune gains little. Every downward span was above 3.1%.

The candidates were tried on a scratch copy of the tuning deck, with the varactor network edited in the finger-by-finger netlist of that core, at codes 0, 16 and 31 of the four corners. None of the scratch files is kept in the project.

.. list-table:: Candidates on the earlier core, tuning deck's window, code 31, 2.77 nH unless named
   :header-rows: 1

   * - Change
     - Span up, ss_cold (%)
     - Smallest span down (%)
     - Gate-to-body peak, ff_cold (V)
   * - none
     - 1.47
     - 3.13 (ss_hot)
     - 1.788
   * - varactor 1.5 times (61 fingers)
     - 1.61
     - not run
     - 1.709
   * - coupling MIM 1.5 times
     - 1.85
     - not run
     - 1.863
   * - varactor at 0.2 µm, 100 fingers
     - 2.03
     - 1.60 (ss_hot)
     - 1.773
   * - both 1.75 times, bank 1.2 times, 2.27 nH
     - 2.46
     - 4.52 (tt)
     - 1.779

A shorter channel moves the step down and takes the downward span at the hot corners with it. A larger coupling MIM widens the span most for each femtofarad that it adds to the tank, but raises the gate-to-body peak at ff_cold. The varactor's own size helps least, because its smallest capacitance grows with it. Every candidate that meets the span adds capacitance, so the bank's range shrinks, and the bank, the inductor and the tail had to follow to keep the ±8% reach and the start-up amplitude. On a drawn candidate (coupling 1.75 times, varactor 2 times, bank 1.3 times, 2.08 nH) the span at ss_cold read 2.27% in the window and 1.99% once the gates had settled, so the tuning bench now reads from 120 ns (see Design failures).

The chosen core doubles the coupling MIM and the varactor, and moves the bank, the tail and the inductor with them.

.. list-table:: The core before and after the varactor redraw
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Coupling MIM, a side
     - four 22.65 µm units, 4.1 pF
     - six 25.95 µm units, 8.2 pF
   * - Varactor, a side
     - 41 fingers of 25 µm by 0.5 µm, 4.0 pF in inversion at tt
     - 82 fingers, 7.9 pF
   * - Bank unit
     - 6.69 µm square, 93 fF, switch finger 9.2 µm
     - 8.22 by 7.63 µm, 130 fF, switch finger 12.88 µm
   * - Tail
     - 21 units, 4.2 mA
     - 25 units, 5.0 mA
   * - Inductor
     - 2.77 nH
     - 2.0 nH, Q = 10 kept
   * - Die
     - 364 by 298 µm
     - 397 by 298 µm

Each tank node now carries about 751 fF of wiring: 207 fF to its varactor gate in parallel with the coupling MIM, 186 fF to the tail node, 138 fF to vss, 82 fF to bit 4's plates and 47 fF to the other tank node.

The tables below come from the sign-off run of commit 1dc72a8 (``make signoff``), on the extracted core with each group of fingers written as copies. The tuning bench reads each frequency from 120 ns.

.. list-table:: Tuning bench on the redrawn core, vtune = vdd/2, 10 ps step
   :header-rows: 1

   * - Corner
     - f(0) (GHz)
     - f(8) (GHz)
     - f(16) (GHz)
     - f(16) at 5 ps (GHz)
     - f(24) (GHz)
     - f(31) (GHz)
     - Smallest span (%)
   * - tt
     - 2.025
     - 1.901
     - 1.800
     - 1.802
     - 1.711
     - 1.646
     - 4.66
   * - ss_hot
     - 2.027
     - 1.882
     - 1.762
     - 1.764
     - 1.656
     - 1.577
     - 4.71
   * - ss_cold
     - 2.117
     - 1.960
     - 1.839
     - 1.840
     - 1.734
     - 1.657
     - 2.09
   * - ff_cold
     - 2.011
     - 1.892
     - 1.799
     - 1.800
     - 1.718
     - 1.661
     - 3.22

The smallest span is upward at code 31 at ss_cold and ff_cold. At ss_cold the frequency turns over in the lowest 0.11 V of the vtune range, where the varactor's gate rises into accumulation (KVCO +41 to +55 MHz/V there at codes 0, 16 and 31, ``make kvco JOBS=4`` on commit 1dc72a8), so the upward span is read at the range's end, just below the curve's peak.

.. list-table:: First decisions on the redrawn core, targets 46 and 46 counts
   :header-rows: 1

   * - Corner
     - f in window 1 (GHz)
     - Count 1, code after
     - f in window 2 (GHz)
     - Count 2, code after
     - Model's counts
     - Rate (CPU s per simulated µs)
   * - tt
     - 1.8029
     - 45, 8
     - 1.9025
     - 48, 12
     - 45, 48
     - 381
   * - ss_hot
     - 1.7672
     - 44, 8
     - 1.8873
     - 47, 12
     - 44, 47
     - 257
   * - ss_cold
     - 1.8445
     - 46, 24
     - 1.7395
     - 44, 20
     - 46, 43
     - 362
   * - ff_cold
     - 1.8010
     - 45, 8
     - 1.8944
     - 47, 12
     - 45, 48
     - 521

The first window sits 0.9% (tt), 2.9% (ss_hot), 1.3% (ss_cold, upwards) and 1.0% (ff_cold) from the 1.82 GHz threshold, and the second window 3.7 to 4.5% from it. The whole circuit and the model made the same decisions at every corner.

.. list-table:: Other rows on the redrawn core
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - startup, worst of 10 samples (V)
     - 1.109
     - 0.653
     - 1.117
     - 1.624
   * - phase_noise at 1 MHz (dBc/Hz), code
     - -117.98, 16
     - -122.72, 13
     - -121.84, 18
     - -118.41, 16
   * - amplitude at the calibrated code (V)
     - 1.28
     - 0.96
     - 1.32
     - 1.74
   * - reach_slow and reach_fast (%)
     - 10.9, 9.7
     - 10.8, 12.0
     - 14.7, 9.1
     - 10.1, 8.4
   * - residual_error (%)
     - 0.034
     - 0.355
     - 0.234
     - 0.135
   * - model_agreement (%)
     - 0.308
     - 0.326
     - 0.595
     - 0.708
   * - varactor_gate_body (V)
     - 1.710
     - 1.622
     - 1.681
     - 1.786

The start-up amplitude at ss_hot fell from 0.805 V to 0.653 V with the lower inductance, and the fast reach at ff_cold from 9.0 to 8.4%, both inside their rows. The phase-noise estimate improved at every corner, by 3.3 dB at tt against the core before the redraw. The bench reads each injected phase 80 to 100 ns after its pulse, because the larger gate network still carries phase after 60 ns. With the former read, 40 to 60 ns after the pulse, the same core gave -118.54 dBc/Hz at tt, 0.56 dB better than the -117.98 of the later read (``signoff sim signoff/honlo.toml phase_noise --corner tt`` in a copy of commit 1dc72a8 with the former read). How much of the improvement comes from the finger-by-finger netlist and how much from the new tank was not separated. Power at typical is 9.69 mW (bench power).


Phase noise on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of ``make test`` on commit ff11874 ran phase_noise on the extracted core at every corner. The bench placed 115 noisy devices in the tank place and 35 in the tail place (the extraction splits the filter resistor into 27 segments and brings the filter MIM units in), and left none over.

.. list-table:: Phase-noise estimate at 1 MHz, extracted core, CI run
   :header-rows: 1

   * - Corner
     - Code
     - f (GHz)
     - Amplitude (V)
     - Pushing (MHz/mA)
     - Estimate (dBc/Hz)
     - nfet pair flicker
     - Tail place, white and flicker
   * - tt
     - 8
     - 1.796
     - 1.38
     - -40.1
     - -114.23
     - 58.5%
     - 31.4%
   * - ss_hot
     - 8
     - 1.795
     - 1.08
     - -26.8
     - -116.77
     - 57.7%
     - 21.0%
   * - ss_cold
     - 12
     - 1.800
     - 1.36
     - -38.5
     - -118.16
     - 55.9%
     - 27.2%
   * - ff_cold
     - 6
     - 1.804
     - 1.75
     - -31.5
     - -113.87
     - 66.1%
     - 28.5%

Every corner meets the binding -112 dBc/Hz, with 1.9 dB to spare at ff_cold, the worst. The extracted core reads 0.9 dB (tt) to 3.3 dB (ff_cold) worse than the schematic did. The wiring moved the calibrated code from 16 to 19 down to 6 to 12, and the merged multi-finger nfet devices carry their own flicker densities. Which of the two costs more was not separated.

Sizer flicker term
------------------

The sizer's phase-noise objective now counts the nfet pair's flicker noise beside the white terms. The flicker coefficient comes from the kit, not from a guess. ``sizer/device_sweep.sp`` runs ``.noise`` on a 10 um by 0.15 um copy of each device near the pair's density and takes the drain density at 1 MHz less its floor at 1 GHz. ``sizer/fit_devices.py`` turns it into a gate-referred coefficient K = S_id f W L / gm^2, which was 1.73e-9 V^2 um^2 for the nfet and 5.3e-11 V^2 um^2 for the pfet at typical. A separate ngspice run of one nfet at 0.2 um and the same density gave 1.36e-9 V^2 um^2, so the form K / (W L f) holds to about 20% over the lengths the sizer may choose.

The effective ISF mean (Γdc) is taken from the phase_noise bench at typical on the schematic: the nfet pair's flicker gave 67% of -115.91 dBc/Hz at code 18 and 1.36 V amplitude, in a 2.52 pF tank. Referred to that charge, Γdc is 0.231. The sizer's unit tests check that the term returns the bench's figure at the bench's point.

With the term counted and the nfet pair's length free, the sizer chooses 0.179 um and 156 um at the same 16 uA/um per square, because the tank budget at code 16 then leaves nothing for the fixed MIM. The sizer's white terms alone already choose that length, so the tank budget, not the flicker term, sets it. At constant density the flicker density falls with the square of the length, so the nfet pair's flicker term would drop by 1.5 dB, and the whole estimate at typical by about 0.9 dB with the nfet pair at 58% of it.

The sizer's choice was simulated as the stretch row's third attempt: ``signoff sim signoff/honlo.toml phase_noise --corner tt --schematic`` on a copy of the project whose nfet pair is 156 um by 0.18 um (26 fingers), everything else as drawn. It gave -116.09 dBc/Hz at code 16 and 1.802 GHz, 1.37 V amplitude and -36.6 MHz/mA of pushing, 0.78 dB better than the second attempt (-115.31 dBc/Hz) and 1.9 dB short of -118.

.. list-table:: Largest shares of the third attempt, tt, schematic
   :header-rows: 1

   * - Source
     - Share
   * - nfet pair, flicker (both devices)
     - 48.0%
   * - filter resistor, flicker
     - 12.7%
   * - tail device, white
     - 10.6%
   * - tail device, flicker
     - 9.3%
   * - nfet pair, white
     - 5.6%
   * - enable switch (xmpass), flicker and white
     - 5.0%
   * - inductor loss, white
     - 2.5%

The core keeps the nfet pair at 130 um by 0.15 um, which ``sizer/sizes.json`` no longer holds. The longer channel adds about 63 fF of differential pair capacitance (sizer figure) to a tank that the drawn core's wiring has already filled (see Wiring capacitance), and its 0.8 dB does not close the stretch row. The sources other than the nfet pair's flicker add up to -118.9 dBc/Hz on their own, so even a pair with no flicker noise would leave less than 1 dB of margin. The stretch row stays unmet and listed with its three attempts.


Pushing
-------

The pushing is the change of frequency per change of tail current. The phase_noise bench measures it by adding 200 µA to the tail node and taking it away, and reads each frequency 60 to 100 ns after the start. At typical on the extracted core the tail's Γdc equals 2π times the pushing (-2.231e11 rad/C against 2π times -35.83 MHz/mA, 2.251e11 rad/C, in the tt run of the corner table below), so the tail's noise and the common-mode half of the nfet pair's flicker noise reach the phase through it. A varactor whose swing is centred on the middle of its C-V step has a large-signal capacitance that does not change with the amplitude (AM-to-PM conversion in varactor-tuned oscillators, Levantino and colleagues), so the varactor's bias network was examined as a way to null the pushing at the calibrated point.

Pushing against vtune
~~~~~~~~~~~~~~~~~~~~~

The pushing bench (outside CI) runs the phase_noise bench's own pushing measurement at code 16 at nine levels of vtune from 0 to vdd, each in a folder of its own. It prints ``null_vtune_v`` where the pushing changes sign, and says so when it does not. ``--at vtune=V`` runs it at one level. The table comes from ``signoff sim signoff/honlo.toml pushing --corner tt`` on the extracted core of commit 2df84ac (run folder build/runs/push_base), with the varactor gates on vss through 2 kOhm and the coupling MIM equal to the varactor's largest capacitance.

.. list-table:: Pushing against vtune at code 16, tt, extracted core
   :header-rows: 1

   * - vtune (V)
     - f (GHz)
     - Pushing (MHz/mA)
   * - 0
     - 1.8939
     - -30.17
   * - 0.225
     - 1.8969
     - -38.97
   * - 0.45
     - 1.8822
     - -43.54
   * - 0.675
     - 1.8429
     - -42.27
   * - 0.9
     - 1.7861
     - -34.84
   * - 1.125
     - 1.7366
     - -29.38
   * - 1.35
     - 1.7124
     - -30.04
   * - 1.575
     - 1.7055
     - -30.54
   * - 1.8
     - 1.7031
     - -30.57

The pushing never changes sign. From 1.35 V up the varactor stays inverted over its whole swing and its capacitance is flat, and the pushing stays between -30.0 and -30.6 MHz/mA. That part does not come from the varactor, so it belongs to the pairs' capacitance and the tank's harmonics, which the varactor's network does not reach. Lower down the varactor adds a negative part, largest near 0.45 V (-13.5 MHz/mA), where the calibrated point sits on the lower half of the C-V step. It adds a positive part only between about 1.08 and 1.35 V, and at most about 0.7 MHz/mA. At vdd/2 it adds -4.8 MHz/mA to the pairs' -30. The lowest pushing that the varactor can give is therefore about -29.4 MHz/mA, with the calibrated point near vtune = 1.1 V on this curve.

Note also that the frequency rises from 0 to 0.225 V. Below about 0.2 V the gate swings above the body and the varactor turns towards accumulation, so its C-V curve has a minimum there.

Bias network candidates
~~~~~~~~~~~~~~~~~~~~~~~

The varactor's state follows vtune less the gate's DC level, so a gate held at a level Vg moves the sweep's curve by Vg towards higher vtune. Moving the calibrated point up the curve, towards 1.1 V, needs the gate about 0.2 V below vss. The gate already returns to vss, the lowest level in the core, and every tap of the bank's 19-unit divider raises it, which moves the calibrated point down the step, where the pushing is larger. Taps near vdd/2 put the calibrated point near 0 V on the curve, where the frequency moves by less than 0.8% from 0 to 0.45 V and not in one direction, and taps above vdd/2 move the varactor onto its accumulation side, which reverses the sign of the tuning that the calibration and the model rely on.

The coupling ratio changes both the varactor's swing and the tank's total capacitance, against which the pairs' own capacitance change is weighed. Each candidate was drawn in a copy of the project under build/cand (tap2, cc75 and cc112), extracted with ``make layout extract``, and run with ``signoff sim signoff/honlo.toml pushing --corner tt --at vtune=0.9`` and ``signoff sim signoff/honlo.toml tuning --corner tt`` in that copy. The phase-noise column comes from ``signoff sim signoff/honlo.toml phase_noise --corner tt`` at the code that the bench calibrates.

.. list-table:: Varactor network candidates, code 16, tt, extracted core
   :header-rows: 1

   * - Candidate
     - Pushing at vdd/2 (MHz/mA)
     - f(16) at vdd/2 (GHz)
     - Smallest span (%)
     - Varactor gate-to-body peak (V)
     - Phase noise (dBc/Hz)
   * - Gates on vss, coupling MIM 4 x 22.65 µm (as drawn)
     - -34.84
     - 1.7861
     - 3.50
     - 1.705
     - -114.79 at code 15
   * - Gates on the divider's 2/19 tap (0.19 V)
     - -40.30
     - 1.8313
     - 2.48
     - 1.522
     - not run
   * - Coupling MIM 4 x 19.6 µm (0.75 of the area)
     - -36.46
     - 1.8070
     - 2.86
     - 1.657
     - not run
   * - Coupling MIM 4 x 24 µm (1.12 of the area)
     - -34.20
     - 1.7783
     - 3.75
     - 1.725
     - -114.92 at code 14

The tap behaves as the sweep predicts. At 0.19 V it reads -40.30 MHz/mA, against -41 on the sweep at 0.71 V, and it raises f(16) by 2.5%, which undoes the bank's centring. A smaller coupling MIM makes the pushing larger, because the pairs' capacitance change is then weighed against a smaller tank, and it costs span. A larger one helps by only 0.64 MHz/mA, which is at most 0.16 dB of phase noise even if every noise source acted through the pushing. The 24 µm units also break the kit's MIM spacing rule (capm.2a in Magic's check) in the present floorplan, so that candidate was simulated only to show the trend. It also raises the varactor's gate-to-body peak, to 1.802 V at ff_cold against the 1.8 V of the varactor_gate_body row, and to 0.5 mV under the supply at ss_cold (tuning bench in the same copy, runs tune_ff_cold and tune_ss_cold). The phase noise of the tap and of the smaller MIM was not run, because both make the pushing larger and the span smaller.

Choice and its figures
~~~~~~~~~~~~~~~~~~~~~~

No candidate nulls the pushing, and none lowers it by more than 2%, so the core keeps its network as drawn: the varactor gates return to vss through 2 kOhm, and the coupling MIM equals the varactor's largest capacitance. Neither spice/honlo_core.spice nor the layout changes, and the start-up row was not rerun. Even the best point on the sweep (-29.4 MHz/mA) would gain at most 1.3 dB at tt if every share but the tank's white noise scaled with the square of the pushing, about -116.1 dBc/Hz, which still leaves the stretch row short. The remaining -30 MHz/mA comes from the pairs and the harmonics, so only the pairs' sizing can lower it further.

The figures of the core as drawn at every corner come from ``signoff sim signoff/honlo.toml phase_noise --corner CORNER`` and ``signoff sim signoff/honlo.toml tuning --corner CORNER`` on the extracted core of commit 2df84ac (run folders build/runs/pn_base_CORNER and build/runs/tune_base_CORNER). The code is the one that the phase_noise bench calibrates. The span, the gate-to-body peak and the rating excess are the tuning bench's figures over every code and the vtune range.

.. list-table:: Core as drawn, extracted, every corner
   :header-rows: 1

   * - Corner
     - Code
     - f (GHz)
     - Amplitude (V)
     - Pushing (MHz/mA)
     - Phase noise (dBc/Hz)
     - Smallest span (%)
     - Gate-to-body peak (V)
     - Rating excess (V)
   * - tt
     - 15
     - 1.7982
     - 1.305
     - -35.83
     - -114.79
     - 3.50
     - 1.705
     - -0.084
   * - ss_hot
     - 13
     - 1.8059
     - 1.016
     - -20.24
     - -118.20
     - 3.19
     - 1.625
     - -0.070
   * - ss_cold
     - 18
     - 1.7987
     - 1.298
     - -33.58
     - -118.99
     - 2.33
     - 1.682
     - -0.018
   * - ff_cold
     - 14
     - 1.7951
     - 1.698
     - -32.93
     - -114.33
     - 4.11
     - 1.780
     - -0.072

Every corner meets the binding -112 dBc/Hz, with 2.3 dB to spare at ff_cold, the worst. The fine tuning is narrowest at ss_cold (2.33% against 2%), where the varactor also comes closest to its rating (18 mV under the supply), and the gate-to-body peak is highest at ff_cold (20 mV under 1.8 V). These margins leave the network little room in either direction.

Fourth attempt at the stretch row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row's fourth attempt is the coupling MIM of 4 x 24 µm, the only candidate that lowered the pushing at code 16. ``signoff sim signoff/honlo.toml phase_noise --corner tt`` in its copy (run folder build/runs/pn_tt there) calibrated code 14 at 1.7993 GHz, with 1.305 V of amplitude and -35.85 MHz/mA of pushing, and estimated -114.92 dBc/Hz. That is 0.13 dB better than the core as drawn (-114.79 dBc/Hz at code 15), a gain that the change of code alone can explain, and 3.1 dB short of -118. The pushing at the calibrated code did not move. The candidate is not adopted, because it breaks the MIM spacing rule and the varactor_gate_body row at ff_cold.

.. list-table:: Shares of the fourth attempt and of the core as drawn, tt, extracted core
   :header-rows: 1

   * - Source
     - Fourth attempt
     - As drawn
   * - nfet pair, flicker (both devices)
     - 60.4%
     - 60.1%
   * - filter resistor, flicker (27 segments)
     - 10.8%
     - 10.8%
   * - tail device, white
     - 7.3%
     - 7.5%
   * - tail device, flicker
     - 7.3%
     - 7.4%
   * - pairs, white (four devices)
     - 7.4%
     - 7.2%
   * - enable switch (xmpass), flicker and white
     - 3.8%
     - 3.9%
   * - inductor loss, white
     - 1.9%
     - 1.9%
   * - tank place, white and flicker
     - 9.69% and 61.55%
     - 9.39% and 61.27%
   * - tail place, white and flicker
     - 8.78% and 19.98%
     - 8.95% and 20.40%

The stretch row stays unmet and listed. Its fourth attempt shows that the varactor's network cannot carry the pushing's null, and that the nfet pair's flicker noise, about 60% of the estimate, is still the largest share.


First decisions against the model
---------------------------------

The first_decisions bench is a command bench (``benches/first_decisions.py``). It writes the whole-circuit deck of ``benches/first_decisions.sp`` with the corner's models and the extracted core, runs it on one ngspice thread with KLU, and takes the first two decisions from the pins as before. It then makes the model's parameters from its own block simulations at the same corner and runs the search on the model, and prints ``match`` = 1 only where both decisions leave the code where the model's do. KLU, which the calibration bench already used, ran through the whole circuit at every corner here, including ss_hot and ss_cold.

.. list-table:: First decisions, extracted core and model, ``signoff sim signoff/honlo.toml first_decisions --corner tt,ss_hot,ss_cold,ff_cold -j 4`` (build/runs/first_decisions, commit e7b2978)
   :header-rows: 1

   * - Corner
     - Counts on transistors
     - Counts on the model
     - Codes after decisions 1 and 2
     - match
     - Time to decision 2 (µs)
   * - tt
     - 43, 45
     - 43, 45
     - 8, 4
     - 1
     - 1.226
   * - ss_hot
     - 42, 45
     - 42, 45
     - 8, 4
     - 1
     - 1.226
   * - ss_cold
     - 44, 47
     - 43, 46
     - 8, 12
     - 1
     - 1.226
   * - ff_cold
     - 42, 44
     - 43, 45
     - 8, 4
     - 1
     - 1.226

The closest call is the model's second count at ss_cold, 46 against a target of 46, where the model reads low (see VCO model). The table's model was that of attempt 3. The present model, with the varactor's loss, counted 43 and 45 at tt, 42 and 45 at ss_hot, 44 and 46 at ss_cold and 43 and 45 at ff_cold in the model bench's searches (build/runs/model_CORNER, commit 951945e), so it leaves the same codes at every corner. The four runs shared the machine with about ten other runs, so their rates (433, 263, 370 and 584 CPU s per µs) do not compare with the CI run's.

With ``tests/faults/bank_bit3_units.patch`` applied to a clone and the core drawn and extracted again, the bench at tt (``signoff sim signoff/honlo.toml first_decisions --corner tt`` in the clone) counted 43 and then 46 on transistors, so code 8, which has lost 4 units a side, cleared the second decision's threshold and the code rose to 12. The model, which keeps the designed weights, counted 43 and 45 and went to code 4, so the bench printed match = 0 and the row failed. The fault entry is now aimed at the bank_steps row (see Planted fault of the model).

VCO model
---------

The real-number model (``model/honlo_vco.sv``) gives the frequency, the fundamental's amplitude and the core's supply current against code, vtune, vdd and temperature. It reads a parameter file that ``benches/model_blocks.py`` writes from block simulations of the extracted core at the corner. Each line is a name with its value or table, and the model takes it by name into a variable of the same meaning, for example ``inductance_h`` into ``inductance`` and ``bank_unit_on_capacitance_f`` into ``bank_on_capacitance``. A name that the model does not know, a name given twice or left out, a value that is not a whole decimal number and a table whose length differs from its axis each stop the model with the file's name and line. Those parameters are never taken from the free-running transients that the agreement row compares with.

At each evaluation the model moves every passive part to the working point's supply and temperature by its slopes, and then solves these equations, where n is the number of units that are on and A the differential amplitude of the fundamental.

.. list-table:: Equations of the model
   :header-rows: 1

   * - Quantity
     - Equation
   * - Tank capacitance
     - C = C_fixed + n C_on + (31 - n) C_off + C_gate(A) + C_pairs(A, n)
   * - Tank conductance
     - G = G_fixed + n G_on + (31 - n) G_off + G_gate(A) + G_pairs(A, n) + r/(r² + ω²L²)
   * - Gate network
     - Y_gate = Y_gate_tank + Y_c Y_l/(Y_c + Y_l), with Y_l = Y_shunt + Y_varactor(a)/2 and the gate's swing a, which is A/2 times the magnitude of Y_c/(Y_c + Y_l)
   * - Pairs
     - C_pairs = (n/31) C_31(A) + (1 - n/31) C_0(A), and the same for G
   * - Amplitude
     - G(A) = 0, by bisection within the pair table
   * - Frequency
     - ω² = 1/(LC) - (r/L)², which is ω0 sqrt(1 - 1/Q²)

The parts come from these block simulations.

* The bank uses its designed weights of 1, 2, 4, 8 and 16 units, with a unit's on and off admittance from AC of the core at codes 31 and 0 and without its bank.
* The fixed part is the passive core without its bank, from AC. It holds the extracted wiring, the buffer's load and the bank's bias network.
* The varactors' C-V and G-V come from AC at 1.8 GHz and are turned into the first-harmonic capacitance and conductance at the gate's swing, (1/π)∫C(a cos θ - vtune) sin²θ dθ and the same for G. The conductance is scaled with the square of the frequency, because the varactor's loss is its channel resistance in series with its charge. The gate network is a lumped π from a two-port AC (Y_c, Y_shunt and Y_gate_tank), and the gate's mean sits at vss, because its resistor to vss carries no mean current.
* The pairs come from the core without its varactor network, driven by a sine at each amplitude at codes 0 and 31, less the same core's AC admittance. Each end code is driven at the frequency where its tank meets its loss, found in a first pass at 1.8 GHz.
* The inductor's inductance and series loss come from AC and the kit's resistor at the corner.
* vdd and temperature enter through first-order slopes from the same block runs 0.1 V and 20 C toward typical. The model stops with an error more than 0.1 V or 20 C from its corner, or with vtune outside vdd/2 ± 0.5 V.

The amplitude output is the fundamental's, not the waveform's peak. At tt and code 0 the two differ by about 5%.

You run the model bench with ``signoff sim signoff/honlo.toml model --corner CORNER``. It runs the free-running extracted core with its inductor and tank load at all 32 codes at vtune = vdd/2, with a 3 ps maximum step, and counts whole cycles from 120 to 150 ns, after the varactor gates have settled from the start-up's offset. Halving the step moved f(16) by 0.003 to 0.013% in the sign-off run of commit 1dc72a8, under the 0.02% that a frequency figure may carry. A 4 ps step moved it by 0.023% at ff_cold on a candidate of the varactor redraw. The model's pushing is printed from two copies with 200 µA added to and taken from the tail.

Spread reach
~~~~~~~~~~~~

The bench also prints how far the tank may spread before the search misses 1.8 GHz. It runs the search on the model at the corner's parameters with the tank's L times C scaled by 1/(1 + s)², which moves a lossless tank's frequency by the factor 1 + s. The model applies the factor to its inductance alone (the plusarg ``+tank_scale`` of the search harness), so the inductor's series resistance stays as it is, and its loss r/(r² + ω²L²), the varactor's loss and the amplitude follow the new inductance and frequency. The scan steps s by 0.1% from 0, once toward the slow side and once toward the fast side, out to 25%. ``reach_slow_pct`` and ``reach_fast_pct`` are the largest spreads up to which every step ends within 0.8% of 1.8 GHz. A step at which the model cannot run, because the amplitude of a code leaves the pair table, ends the scan as a miss would, and the bench says which ended it. The project rows reach_slow and reach_fast hold both at 8% or more. The scan takes about 6 s a corner.

.. list-table:: Model bench on the extracted core with the 2.75 nH tank, the present model (commit 83a244b)
   :header-rows: 1

   * - Corner
     - Agreement (%), code
     - Residual (%)
     - Initial error (%)
     - Pushing (MHz/mA)
     - Slow reach (%)
     - Fast reach (%)
   * - tt
     - 0.2938, 31 (model low)
     - 0.1246
     - 0.7564
     - -30.91
     - 9.9
     - 9.7
   * - ss_hot
     - 0.3718, 24 (model high)
     - 0.3327
     - 1.9280
     - -16.67
     - 10.2
     - 10.2
   * - ss_cold
     - 0.8678, 7 (model low), not met
     - 0.3901
     - 1.1154
     - -28.48
     - 13.8
     - 9.4
   * - ff_cold
     - 0.7254, 10 (model high), not met
     - 0.2390
     - 0.8452
     - -19.62
     - 9.6
     - 9.3

Every reach is 8% or more, so both rows are met at every corner. The smallest are 9.4% fast at ss_cold and 9.3% fast at ff_cold. At ss_hot the fast scan ended at 10.3%, where code 31's amplitude falls below the pair table's 0.7 V and the model stops, so 10.2% is the model's limit there and not the search's. Every other scan ended at the first step where the search missed 1.8 GHz by more than 0.8%.

The runs are ``signoff sim signoff/honlo.toml model --corner CORNER --out build/runs/model_s2_CORNER`` in a clean copy of commit 83a244b (``git archive``, then ``make build extract``), at most two at a time on a machine shared with other runs. Each took 9.2 to 10.6 minutes on one thread, 3.7 to 4.6 minutes of it in the block simulations and about 6 s in the reach scan. Reading the parameters by name changed no figure. At tt the bench printed the same 32 frequencies, amplitudes and currents, agreement (0.2938% at code 31), residual (0.1246%), initial error (0.7564%) and pushing (-30.9105 MHz/mA) on commit 73114a9 (build/runs/model_ref2_tt, from a clean copy) as on commit 83a244b (build/runs/model_s2_tt), with every per-code line the same. The block simulations wrote the same parameter file in both runs. The model sweep built from both commits printed the same lines on that file and on the earlier typical file, there also at 1.75 V, 40 C and vtune 0.2 V above vdd/2, and so did the search harness on that file, but for its first line, which now names the tank's scale. The free-running frequency still rose about 0.02% per 15 ns at 60 ns in an earlier run at tt, so the transistor figures may read up to about 0.015% low, an estimate from one code.

The agreement row is met at tt and ss_hot and missed at ss_cold, where the model reads 0.43 to 0.87% low across the codes, and at ff_cold, where it reads from 0.11% low to 0.73% high. Five attempts are recorded. The first four were made with the 3.0 nH tank.

1. The pairs were driven by a sine at 1.8 GHz at code 31, with the common mode held by 20 pF, and the off units took their large-signal value from a drive at code 0 (commit c565c63). Agreement was 0.887% at tt (code 0, model high) and 0.976% at ss_hot (code 31, model low). At code 0 at tt the free-running waveform carries a 6.6% third harmonic, because the swing nears the supply.
2. The third and fifth harmonics that the inductor and the varactor network return were found by Newton passes with a free common mode. The harmonic currents did not converge in three passes, and against the first attempt's transistor frequencies the model read 0.959% low at tt and code 1. This form was not committed.
3. Each end code was driven at its own frequency with a free common mode, and the pairs were taken between codes 0 and 31 (commit 04cd79e). The row was met at tt (0.4945%), ss_hot (0.4056%) and ff_cold (0.4906%) and missed at ss_cold (1.4635% at code 7), where the model read 0.8 to 1.3% low across the codes.

4. The model's parts were set one by one against block simulations of the extracted core at code 7, each driven at the free-running core's frequency and fundamental amplitude. These runs only located the errors, and no parameter was taken from them.

   .. list-table:: Fundamental admittance at code 7 in the diagnostic runs, C (fF) and G (µS)
      :header-rows: 1

      * - Block
        - ss_cold
        - tt
        - ff_cold
      * - Whole core, sine drive
        - 2330.5, -2581
        - 2508.0, -2738
        - 2582.4, -1050
      * - Core without its varactor network, sine drive
        - 1686.9, -3137
        - 1764.6, -3013
        - 1887.5, -1628
      * - Varactor network alone, sine drive
        - 686.1, +509
        - 778.4, +262
        - 722.9, +318
      * - Whole core less its two parts
        - -42.5, +47
        - -35.0, +13
        - -28.0, +260
      * - Gate network in the model of attempt 3
        - 697.0, +108
        - 789.1, +92
        - not run
      * - Gate network with the G-V
        - 697.4, +479
        - 789.2, +240
        - 734.6, +288
      * - What the inductor needs at that frequency
        - 2344.9, -2660
        - 2531.9, -2874
        - 2608, -1623

   Three errors made up the ss_cold miss of attempt 3. The varactor's own loss was missing (AC puts it at 1.35 mS a varactor at ss_cold against 0.45 mS at tt), so the model's amplitude read up to 0.075 V high at ss_cold and its pairs' capacitance with it. The varactor network loads the common mode at twice the frequency, which takes 28 to 43 fF off the pairs' capacitance in the whole core, and the pairs were driven without it. The third harmonic that the tank returns adds 15 to 26 fF and makes the conductance more negative. At tt the last two nearly cancelled.

   The varactor's G-V (commit 951945e, the present model) gave the table above. Three further forms were run and not kept. Taking the bank's units from AC at every code read up to 1.03% low at ss_cold, because the bank at rest bows by about half a unit at mid codes, which the oscillating core does not show, and the bits alone add up to 32.5 to 33 units, not 31, because they share the switches' bias rail. Driving the whole core, varactor network and inductor in place, through a trap at the third harmonic in each drive leg met the row at tt (0.4294%), ss_hot (0.3964%) and ss_cold (0.3412%), missed it at ff_cold (1.0276% at code 10, model high), and doubled the block simulations to about 15 minutes a corner, which the model and first_decisions benches both run in CI. A second trap at the fifth harmonic gave 0.9547% at ff_cold. At ff_cold the swing nears the supply and the third harmonic is 8% of the fundamental, and no form of the pairs' block tried here follows it within 0.5%.

5. The whole core, varactor network and inductor in place, was driven at each end code through a trap at the third harmonic in each drive leg, and the model lowered its frequency by the harmonic shift, Δω/ω = -½ Σ (n² - 1)/n · (V_n/V_1)² over n = 3 and 5 (commit 2d5d2af). A third harmonic of 8% gives 0.85% and a fifth of 5% gives 0.6%, and the model's unit test at that commit checked both cases.

   * Each trap was 0.5 nH in parallel with the capacitance that tunes it to three times the drive's frequency and with 50 Ω. In trial runs of the blocks outside the bench, traps of 1 nH with 300 Ω and with 100 Ω let a mode in which the trap's inductance resonates with the tank near 2.9 GHz run at code 0 and 0.7 V, because the pairs' conductance there is about -9 mS. The block failed a copy whose zero crossings ran more than 0.1% off its drive's frequency.
   * The drive landed up to a tenth off its amplitude, because the trap carries the fundamental current, so each end code's figures were moved to the pair table's amplitudes by linear interpolation in the amplitudes that the drives reached.
   * The first pass that finds each end code's frequency kept the core without its varactor network and inductor, because an end code driven at 1.8 GHz, far from its resonance, pulled the trapped drive up to 18% off its amplitude.
   * The pairs' table was the driven admittance less the inductor's, less the gate network as the model takes it, less the passive core's AC admittance.
   * The harmonic voltage of the free-running tank was taken as V_n = V_n,block - I_n,leg / Y(nω), where V_n,block and I_n,leg are the block's harmonic voltage and the trap legs' harmonic current, and Y(nω) is the tank's admittance at the harmonic from AC of the core without its pairs, with its inductor and tank load, from 4 to 11 GHz, plus the pairs' capacitance at that amplitude. V_n/V_1 was tabled against amplitude at codes 0 and 31 and taken between them by the share of units that are on, like the pairs.

   .. list-table:: Attempt 5 against the present model, ``signoff sim signoff/honlo.toml model --corner CORNER`` (build/runs/model_a5_CORNER from a clean copy of commit 2d5d2af, build/runs/model_s2_CORNER from commit 83a244b)
      :header-rows: 1

      * - Corner
        - Attempt 5, worst (%), code
        - Attempt 5, range over the codes (%)
        - Present, worst (%), code
        - Present, range over the codes (%)
        - Block simulations, present and attempt 5 (min)
      * - tt
        - -1.019, 31
        - -1.019 to -0.452
        - -0.294, 31
        - -0.294 to +0.069
        - 4.1 and 4.5
      * - ss_hot
        - -1.442, 3
        - -1.442 to -0.996
        - +0.372, 24
        - -0.210 to +0.372
        - 3.7 and 4.9
      * - ss_cold
        - -1.115, 31
        - -1.115 to -0.567
        - -0.868, 7
        - -0.868 to -0.431
        - 4.6 and 6.2
      * - ff_cold
        - stopped in the block simulations
        - none
        - +0.725, 10
        - -0.106 to +0.725
        - 4.2 and not finished

   The errors are the model less the transistors, so a negative figure means that the model reads low. At tt the harmonic shift that the model printed was -0.51% at code 0, -0.23% at code 16 and -0.09% at code 31, from V3/V1 of 6.0% and 1.9% at the end codes' amplitudes. Without it the same parameters read +0.02% at code 0, -0.45% at code 16 and -0.93% at code 31 (the bench's model frequencies divided by one plus the printed shift). This suggests that at code 0 the trapped block's fundamental admittance, measured with the third harmonic on the tank, already holds the harmonic shift, so that the term adds it a second time, and that at code 31, where the third harmonic is under 2%, the trapped block reads low on its own. One cause of the second may be the varactor gates, whose 2 kΩ settles in about 15 ns, so that in a 7 ns drive they may still carry the kick of the common mode's rise. A variant that held the gates at vss through a switch in the fixture until 1.5 ns and read from 4 ns put code 0 about 2% high at tt in a trial run of its trapped block outside the bench, and it was neither run through the bench nor committed.

   At ff_cold attempt 5 gave no figure. Its trapped block stopped because the drive of code 0 at 0.7 V ran at 1.9778 GHz, not its 1.9830 GHz, so the mode between the trap and the tank ran there even with 50 Ω. At the three corners that ran it read low at every code, by 0.45 to 1.44%, and its worst corner (1.442% at ss_hot) is worse than the present form's (0.8678% at ss_cold). The fourth attempt's model and blocks were therefore restored (commit 15b8c2c), and the harmonic term left the model with them. Attempt 5's block simulations took 4.5 to 6.2 minutes a corner against 3.7 to 4.6 minutes for the present form on the same shared machine, which would have added 0.4 to 1.7 minutes to each model and first_decisions run in CI.

.. list-table:: Model less transistors at every code (%), the present form (commit 83a244b) and attempt 5 (commit 2d5d2af), ``signoff sim signoff/honlo.toml model --corner CORNER`` (build/runs/model_s2_CORNER and build/runs/model_a5_CORNER); attempt 5 stopped in its block simulations at ff_cold
   :header-rows: 1

   * - Code
     - tt, present
     - ss_hot, present
     - ss_cold, present
     - ff_cold, present
     - tt, attempt 5
     - ss_hot, attempt 5
     - ss_cold, attempt 5
     - ff_cold, attempt 5
   * - 0
     - -0.093
     - -0.135
     - -0.692
     - +0.540
     - -0.487
     - -1.323
     - -0.601
     - stopped
   * - 1
     - -0.151
     - -0.200
     - -0.784
     - +0.519
     - -0.553
     - -1.402
     - -0.687
     - stopped
   * - 2
     - -0.067
     - -0.100
     - -0.705
     - +0.631
     - -0.481
     - -1.317
     - -0.602
     - stopped
   * - 3
     - -0.182
     - -0.210
     - -0.859
     - +0.529
     - -0.607
     - -1.442
     - -0.753
     - stopped
   * - 4
     - -0.013
     - +0.001
     - -0.653
     - +0.709
     - -0.452
     - -1.250
     - -0.567
     - stopped
   * - 5
     - -0.091
     - -0.059
     - -0.735
     - +0.639
     - -0.544
     - -1.326
     - -0.670
     - stopped
   * - 6
     - -0.092
     - -0.022
     - -0.729
     - +0.632
     - -0.558
     - -1.309
     - -0.687
     - stopped
   * - 7
     - -0.221
     - -0.128
     - -0.868
     - +0.499
     - -0.699
     - -1.432
     - -0.850
     - stopped
   * - 8
     - -0.006
     - +0.151
     - -0.631
     - +0.700
     - -0.500
     - -1.176
     - -0.637
     - stopped
   * - 9
     - -0.049
     - +0.119
     - -0.671
     - +0.656
     - -0.555
     - -1.202
     - -0.701
     - stopped
   * - 10
     - +0.032
     - +0.204
     - -0.578
     - +0.725
     - -0.488
     - -1.100
     - -0.631
     - stopped
   * - 11
     - -0.066
     - +0.092
     - -0.676
     - +0.613
     - -0.598
     - -1.217
     - -0.752
     - stopped
   * - 12
     - -0.045
     - +0.122
     - -0.643
     - +0.593
     - -0.591
     - -1.194
     - -0.741
     - stopped
   * - 13
     - -0.107
     - +0.055
     - -0.704
     - +0.513
     - -0.665
     - -1.266
     - -0.823
     - stopped
   * - 14
     - -0.103
     - +0.067
     - -0.691
     - +0.488
     - -0.674
     - -1.262
     - -0.833
     - stopped
   * - 15
     - -0.213
     - -0.048
     - -0.800
     - +0.352
     - -0.797
     - -1.382
     - -0.963
     - stopped
   * - 16
     - -0.084
     - +0.112
     - -0.657
     - +0.441
     - -0.681
     - -1.232
     - -0.842
     - stopped
   * - 17
     - -0.099
     - +0.107
     - -0.665
     - +0.401
     - -0.709
     - -1.245
     - -0.871
     - stopped
   * - 18
     - -0.031
     - +0.197
     - -0.579
     - +0.437
     - -0.654
     - -1.163
     - -0.806
     - stopped
   * - 19
     - -0.100
     - +0.134
     - -0.643
     - +0.336
     - -0.736
     - -1.233
     - -0.892
     - stopped
   * - 20
     - +0.069
     - +0.349
     - -0.433
     - +0.464
     - -0.575
     - -1.029
     - -0.703
     - stopped
   * - 21
     - +0.008
     - +0.322
     - -0.465
     - +0.391
     - -0.627
     - -1.064
     - -0.756
     - stopped
   * - 22
     - -0.020
     - +0.337
     - -0.458
     - +0.339
     - -0.647
     - -1.058
     - -0.770
     - stopped
   * - 23
     - -0.126
     - +0.261
     - -0.538
     - +0.214
     - -0.755
     - -1.141
     - -0.868
     - stopped
   * - 24
     - -0.071
     - +0.372
     - -0.468
     - +0.227
     - -0.712
     - -1.040
     - -0.796
     - stopped
   * - 25
     - -0.104
     - +0.330
     - -0.491
     - +0.178
     - -0.757
     - -1.039
     - -0.821
     - stopped
   * - 26
     - -0.062
     - +0.352
     - -0.431
     - +0.205
     - -0.728
     - -0.996
     - -0.795
     - stopped
   * - 27
     - -0.144
     - +0.235
     - -0.504
     - +0.116
     - -0.821
     - -1.094
     - -0.900
     - stopped
   * - 28
     - -0.122
     - +0.244
     - -0.460
     - +0.111
     - -0.811
     - -1.067
     - -0.888
     - stopped
   * - 29
     - -0.174
     - +0.165
     - -0.502
     - +0.048
     - -0.876
     - -1.127
     - -0.961
     - stopped
   * - 30
     - -0.198
     - +0.120
     - -0.512
     - +0.003
     - -0.912
     - -1.154
     - -1.001
     - stopped
   * - 31
     - -0.294
     - -0.004
     - -0.597
     - -0.106
     - -1.019
     - -1.260
     - -1.115
     - stopped

The present model has the best worst-corner figure of the five attempts, 0.8678% at ss_cold with the 2.75 nH tank, and the row stands in ``signoff/pending`` with that figure.

With the present model and the 2.75 nH tank, ``signoff sim signoff/honlo.toml first_decisions --corner tt`` in the clean copy of commit 83a244b (build/runs/first_decisions_s2_tt) counted 45 and 43 on transistors and on the model from its own block simulations, so both went to codes 24 and 20 and the bench printed match = 1. It took 13.2 minutes. The first count equals the first target of 45 (margin_1 = 0), and f(16) on transistors was 1.788 GHz, 0.45% above the 1.78 GHz at which that count rounds down. At ss_cold the same bench (build/runs/first_decisions_s2_ss_cold) counted 46 and 43 on both sides, went to codes 24 and 20 and printed match = 1. ss_hot and ff_cold were not run with this tank.

Planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/bank_bit3_units.patch`` gives bank bit 3 the four unit capacitors a side of bit 2 in place of its eight, in the schematic and in the drawn core alike, so LVS still matches (``signoff run signoff/honlo_core.toml --only lvs`` on a patched copy passed). Its fault entry rebuilds the layout and the extraction. The model keeps the designed binary weights, so at every code with bit 3 set the transistors run faster than the model says.

Two rows see it. On the transistors code 8 clears the second decision's 1.82 GHz threshold, so the first_decisions row's code rises where the model's falls (match 0 at tt, in a run of the fault by hand, and at 3 of 4 corners in the fault run of the CI run of commit 82a0768). The bank_steps row (see Bank steps) sees the bank's capacitance fall from code 7 to code 8 and jump from code 15 to code 16. The fault entry is aimed at bank_steps, because signoff reruns a fault's whole row at every corner after the other rows, and first_decisions costs about 23 minutes there against under a minute for bank_steps. On a patched copy (``make layout extract``, then ``signoff sim signoff/honlo.toml bank_steps --corner tt``) bank_steps printed 5.36 of a mean step at code 16, against 0.36 on the drawn bank. In the CI run of commit 6892b7a the fault gave 5.31 to 5.41 at the four corners, against 0.32 to 0.39 on the drawn bank.

Bank steps
~~~~~~~~~~

Both the binary search and the model take the bank as binary. The bank_steps bench (``benches/bank_steps.py``) checks the drawn bank against that. It puts the extracted core without its pairs and varactor network at every code in one deck, holds its tank at the rest level that the model's blocks find, and reads the differential capacitance at 1.8 GHz from AC. It prints each code's step over the code below in units of the mean step from code 0 to code 31, and the largest departure from the mean step as ``dnl_lsb`` with its code and sign. The project row bank_steps holds it at 0.5 or less, which keeps every step between half and one and a half mean steps.

At tt (``signoff sim signoff/honlo.toml bank_steps --corner tt``, on commit 1af3bf4) the bank spans 1326 fF from code 0 to code 31. The largest departure is +0.356 of a mean step at code 8, where bit 3 turns on, and the smallest step is 0.79 at code 31. The steps alternate about the mean, because each bit's switch and wiring add their own off-state capacitance, so the bank holds about a third of a step of differential nonlinearity that the model's binary weights leave out. The bench runs two ngspice decks and takes about 12 s a corner.

Logic bench on the model
------------------------

The search is checked on the model by a self-checking Verilator testbench (``benches/logic_bench.sv``, run by ``benches/logic.py`` as the command bench ``logic``). It puts ``honlo_cal``, ``honlo_vco`` with the typical parameter file (``tests/cases/honlo_vco_tt.parameters``, generated by the model's block simulations), a behavioural divide-by-16 and a 40 MHz reference together, and compiles from the project's sources at every run, so a planted logic fault reaches it. The parameter file comes from the model bench at tt on the centred core with the 2.77 nH inductor (``signoff sim signoff/honlo.toml model --corner tt --out build/runs/model_tt``). The bench reads the bank's reach from whatever file it is given.

The divider model (``model/honlo_div16_model.sv``) holds div low while run is low, gives its first rising edge 8 VCO periods after run rises and then one every 16, and drops div at once when run falls. It integrates the VCO phase from the model's frequency, so a code change or a stopped VCO (a frequency of 0) is followed exactly. A window of W reference cycles therefore counts round(f W 25 ns / 16) div edges.

At every window the testbench integrates the same phase on its own, compares the count with it, and repeats the decision that the logic must take. After a wrong decision it takes up the logic's code, so that each later decision is judged on its own.

The final comparison keeps whichever of the last two codes counted nearer to 450 in its 160-cycle window, and fail rises when that chosen count is more than 3 counts (0.67%) from 450. The final window alone would be the wrong judge, because it counts the code after decision 6, which need not be the chosen one. The testbench takes the chosen count from its own reference search and checks fail against it in every walk case. Where 1.8 GHz lies between f(31) and f(0), the search must end without fail. Where it does not, the search must end at the nearer end code, and fail must be high if that code is more than 0.8% from 1.8 GHz. The model's count is the rounded phase, so fail rises from about 0.78% (3.5 counts). An end code that lies just beyond 1.8 GHz, within 0.78%, therefore meets the residual-error limit and ends without fail, and one between 0.78% and 0.8% ends with it.

.. list-table:: Cases of the logic bench
   :header-rows: 1

   * - Kind
     - Cases
     - Expected
   * - spread_walk
     - 1601, tank spread from -8% to +8% in steps of 0.01%
     - done, and within 0.8% of 1.8 GHz without fail where the bank reaches it. Otherwise the nearer end code, with fail where that code is more than 0.8% from 1.8 GHz. In every case fail as the chosen count gives it
   * - outside_walk
     - 6, spread of -25, -16, -12, +12, +16 and +25%
     - as for the walk
   * - stopped_vco
     - 2, div held low from enable
     - fail at the first read
   * - stopped_in_window_3
     - 3, VCO stopped in the middle of window 3
     - fail at the window's read
   * - enable_toggle
     - 12, en low in the start-up wait, in each window, in a read, in a settling wait, for 4 ns, and after done
     - reset state (code 16, run, done and fail low) while en is low, then the same code as without the toggle
   * - reference_absent
     - 2, ref held low and held high
     - nothing moves for 700 reference periods

Every search with ref running must raise done within 560 reference cycles of en. This is the sum of every wait in the logic: 2 edges of the enable synchroniser, the 8-cycle start-up wait, the seven windows (512 cycles), seven 2-cycle reads and six 4-cycle settling waits. No wait depends on div, so a dead VCO or divider can only shorten the search.

The walk's step of 0.01% is a fifth of the half count of the longest window (0.11%), so each decision is seen on both sides of its rounding point. The bench counts, for each window, the cases within half a count below and above the rounding point under the target (``window_N_rounded_down``, ``window_N_rounded_up``), and a window that misses either side counts as a failure. It also prints the walk cases out of the bank's reach (``walk_cases_out_of_reach``) and those that ended with fail (``walk_cases_with_fail``).

With the parameter file of the centred core, ``signoff sim signoff/honlo.toml logic --out build/runs/logic`` passed all 1627 cases and 66686 checks. No walk case lay out of the bank's reach and none ended with fail, and the worst error from 1.8 GHz was 0.423%. With the earlier file of the off-centre core, in the run ``signoff sim signoff/honlo.toml logic --corner tt --out build/runs/logic`` (commit 5a57610, both early targets 46 counts), all 1627 cases and 66611 checks passed. 205 walk cases lay out of the bank's reach, all on the slow side, and 132 of them ended with fail. These are every case whose end code was more than 0.8% from 1.8 GHz (130) and the two between 0.78% and 0.8%. No case within reach raised fail. Every window was seen at least 82 times on each side, and the worst error from 1.8 GHz within reach was 0.4771%. The bench took about two minutes of CPU, 10 s of it to compile.

The planted fault ``tests/faults/logic_fast_comparison.patch`` writes the fast test as count > target. Applied with ``git apply`` to a copy of the tree in /tmp and run there with the same command (``--out build/runs/logic_fault``), the logic bench failed 1272 checks, and its worst error within reach rose to 1.2073%. Two more faults were tried the same way and not kept. Inverting the final choice of the nearer code failed 1669 checks. Judging fail on the final window's count in place of the chosen code's failed 81, three in each of 27 walk cases within reach that ended 0.01 to 0.11% from 1.8 GHz with fail high.

Search on the model
-------------------

``build/model/honlo_search`` (built by ``make build``) runs one search on the model and prints each decision as it is taken::

    build/model/honlo_search +vco_parameters=tests/cases/honlo_vco_tt.parameters +vdd=1.8 +temperature=27

.. list-table:: Plusargs of honlo_search
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Default
   * - ``+vco_parameters=FILE``
     - model parameter file
     - required
   * - ``+vdd=V``
     - supply
     - required
   * - ``+temperature=C``
     - temperature
     - required
   * - ``+vtune=V``
     - tuning voltage
     - vdd/2
   * - ``+spread=FRACTION``
     - relative shift of the model's frequency
     - 0
   * - ``+tank_scale=FACTOR``
     - factor on the tank's L times C, applied to the model's inductance
     - 1

Each decision prints ``decision N cycle C count K code M`` (N from 1 to 6, then ``final``), where C counts reference edges from en and M is the code after the decision. The search ends with ``code``, ``frequency_hz``, ``error_pct`` (the magnitude of the error from 1.8 GHz), ``initial_frequency_hz`` and ``initial_error_pct`` at code 16 before the search, ``done_cycle`` and ``fail``. The program exits with an error if done has not risen 560 reference cycles after en. That exit has not been seen, because the logic always finishes in time.

Reset test
----------

The reset test (``benches/honlo_cal_reset.sv``, run by the ``reset`` bench in Icarus) samples code, run, done, fail and settle 1 ns after every edge of ref and counts each output that is unknown (X or Z). en is held low for 8 reference cycles, raised for 70 cycles (the search is then in its third window at code 4 with run high), lowered for 5 cycles and raised again until done, with 20 cycles after that. The divider in this part runs at a fixed 112.5 MHz, so the chosen count is 450 and the search ends without fail. The codes that it reaches mean nothing, and only defined outputs are judged.

The test then covers fail. en is lowered for 5 cycles while the divider slows to 108.7 MHz (1.739 GHz, 3.4% slow at every code), and the search that follows must end at done with fail high. After 20 more cycles en is lowered once more, and 1 ns later fail, done and run must be low and the code back at 16. The test counts a scenario error if the search is not under way at the toggle, if done does not rise within 700 reference cycles, if the slow search ends without fail, or if en low leaves any of those outputs set, and it prints the count as ``scenario_errors`` beside ``unknown_outputs``. The project row ``reset_scenarios`` holds it at 0. A scenario error no longer stops the test, because a run that stops gives signoff no figure, and a fault that makes both figures wrong must still show on the locked row.

Sampling starts at the first rising edge of ref. With en low from time zero and no edge on it, ``enable_sync`` clears only at that edge, so code, run, done and fail are unknown in simulation until then. settle is gated by en and is low from time zero.

``signoff sim signoff/honlo.toml reset --corner tt --out build/runs/reset`` (commit 5a57610) gave no unknown output in 2517 samples. The planted fault ``tests/faults/reset_fail_unassigned.patch`` drops the reset of fail. Applied with ``git apply`` to a copy of the tree in /tmp and run there with the same command (``--out build/runs/reset_fault``), it gave 1286 unknown samples, and en low left fail high after the failed search. The bench then exited with an error, so the row had no value, and the CI run of commit 44aa760 counted the fault as not caught. With the scenario error counted as a figure, the same patch on a copy of the tree gave ``unknown_outputs`` 1286 and ``scenario_errors`` 1, and both rows missed (``signoff sim signoff/honlo.toml reset`` in that copy). Unpatched, the bench gives 0 and 0 in 2517 samples (``--out build/runs/reset2``).

OpenROAD flow
-------------

``flow/run_flow.sh`` runs honlo_cal through the stock ORFS flow in ``$FLOW_HOME`` on sky130hd in the bench's own folder, on 2 threads, and ``flow/flow_figures.py`` reads its reports.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Slow corner
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
   * - Fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - Derate
     - 0.95 early, 1.05 late, at every stage
   * - ref, div
     - 25.0 ns, 7.048 ns (2.27 GHz over 16)
   * - Outputs
     - 12.5 ns max, 0 min, against ref
   * - Hold repair margin
     - 0.2 ns
   * - Adder map
     - none, the increment is left to ABC

The slow corner is cold because sky130hd's ss cells at 1.60 V are slower at -40 C than at 100 C. A netlist that closed at ss_100C_1v60 with +0.36 ns missed by 2.06 ns at ss_n40C_1v60. With the platform's half-adder map, the div counter's Gray-to-binary increment became a ripple chain that missed setup by 0.81 ns at the cold corner. Without it, the counter closes with +1.158 ns in the run below. The div clock is 2.27 GHz over 16, above the 2.133 GHz that the tuning bench prints at ss_cold, code 0 and the lowest vtune on the extracted core.

The count crosses from div to ref with one reference period and no hold check, because it is read two reference cycles after run falls while the divider holds div low. counter_clear_n crosses to div's asynchronous clears with one reference period and no removal check, because it is released one reference cycle before run rises. en is false-pathed, because it reaches the registers only through the reset synchroniser. Clock uncertainty and jitter on ref are not modelled.

In the ``flow`` bench (``signoff sim signoff/honlo.toml flow --corner tt --out build/runs/flow`` on the logic of commit 58e20ac, with fail judged on the chosen count, placed and routed, extracted with OpenRCX) the worst setup slack is +1.158 ns (div, slow corner) and the worst hold slack +0.191 ns (asynchronous group, fast corner). There are no routing DRC, antenna, slew, capacitance or fanout violations. The design has 4391 instances with fill and taps, and 11158 µm² of cells at 41% utilisation. The run took about 4.5 minutes on 2 threads.

.. list-table:: Worst slack of the flow run, ns
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - Slow (ss, -40 C, 1.60 V)
     - +1.158 (div)
     - +0.525 (asynchronous)
   * - Fast (ff, -40 C, 1.95 V)
     - +5.457 (div)
     - +0.191 (asynchronous)

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The hand estimate of the tank put code 16 at 2.07 GHz.
     - The pairs' own capacitance had been left out of the tank.
     - The sizer counts the pairs' capacitance in its tank budget.
   * - The tuning curve stepped near vtune = 0.7 V.
     - The varactor's C-V step sat inside the vtune range.
     - The coupling MIM and the gate bias move the step near vdd/2.
   * - An oversized varactor broke the ss_cold span.
     - The C-V step moves by about 0.2 V over temperature, so a varactor centred at typical runs out of span at ss_cold.
     - The varactor is sized for a 2% span at ss_cold, where the step sits highest.
   * - The first core's fine-tuning span was negative at ss_cold (first recorded attempt at the fine_tuning row).
     - Same cause as above, with the first core's gate bias.
     - The second core holds the gates at vss through 2 kOhm and sizes the varactor for ss_cold. The smallest span is now 2.56% (ss_cold).
   * - The first core's amplitude at ss_hot and code 31 was low.
     - The inductor's Q falls with frequency and temperature (6.3 at ss_hot), and the tail current was sized at typical.
     - The sizer holds the amplitude at ss_hot and code 31, which sets a 4.2 mA tail.
   * - With en low, the iref pin was pulled to -0.64 V.
     - The enable switch cut the reference diode off, so the bench's current source had no path.
     - The reference diode stays on, and only the tail gate is switched.
   * - A count of 45 read 1.78 GHz, not 1.80 GHz.
     - The divider's first edge comes half a division after run rises, so counts round to the nearest, not down.
     - The corner table and the clearances are taken against (N - 0.5) times 40 MHz.
   * - The tuning bench read f(16) about 1% below the whole circuit, and with its table decision 2 at ss_cold cleared its threshold by 0.6%.
     - The bench loaded each tank node with 130 fF for the buffer and wiring, but the buffer's input is about 5 fF.
     - The tuning bench loads the tank with honlo_buffer and the top level's wire estimate, and the bank is placed from the whole circuit's windows.
   * - The phase-noise estimate left out every resistor, the inductor's loss among them.
     - ngspice names a resistor's noise vectors with an underscore (onoise_r.PATH_thermal) and a MOSFET's with a dot, and only the dotted form was read.
     - Both forms are read, bench sources are left out, and a unit test holds the selection.
   * - The phase-noise estimate gave two of the four pair devices far more noise than their mirror images, and which two changed from corner to corner.
     - The bench wrote the pairs' transconductance with wrdata without saving it first, and ngspice then writes a device probe's last value at every time point. Each device's noise modulation was a constant, zero for the devices that were off at the end of the run.
     - The bench saves the probes before the transient and fails when a transconductance does not vary over the cycle. It samples the modulation at 256 phases and carries the ISF to them by its Fourier series.
   * - The injected ISF was not odd over half a cycle, and it was read before the phase had settled.
     - A pulse's breakpoints alone move ngspice's phase, the same for either sign of charge, and the varactor's gates settle for about 40 ns after a pulse, while the phase was read 4 to 12 ns after it.
     - The bench injects both signs and keeps half the difference, and it reads the phase 40 to 60 ns after the pulse.
   * - The corrected phase-noise estimate missed the stretch row at typical by 2.1 dB (-115.91 against -118 dBc/Hz), the first recorded attempt at it.
     - The nfet pair runs at the shortest channel, 0.15 um, and its flicker noise gives two thirds of the total.
     - Open. A longer nfet channel lowers that flicker noise, but its capacitance takes tank budget from the bank, so the sizer must weigh the two before the core changes.
   * - The varactor gate read 0.2 to 0.4 V at a window's opening.
     - The bench sampled a node that carries half the tank swing at one instant.
     - The bench averages the gate node over the 10 ns before each window.
   * - The buffer's input bias sat about 0.15 V low.
     - An nfet alone switched the bias resistor, and it clipped the top of the swing.
     - A transmission gate switches the resistor.
   * - The divider's first stage could glitch on the VCO edges that keep arriving while run is low.
     - q1's pull-down stayed active in the held state.
     - An nfet on run in series with the pull-down, and a1 held high while run is low.
   * - The b nodes of stages 2 to 4 floated while run was low.
     - Their clocks then sit high, so nothing drives b.
     - Each b is held low while run is low.
   * - An empty window selected the nearest code.
     - The logic compared a zero count like any other.
     - A window that counts nothing raises fail.
   * - With the reference diode counted, the estimate at typical was -111.55 dBc/Hz, over the binding -112.
     - The bench had put into the tail place only the PMOS devices whose gate was the tail gate, so the diode fell into the tank place, where its noise has no path. Its flicker noise reaches the tail multiplied by 21 squared.
     - Every device is placed by its connections, and the bench stops on one left over. The tail gate is filtered from the diode (1.1 MOhm, 10.2 pF) with a settle switch across the resistor. At typical the estimate is now -115.31 dBc/Hz.
   * - The ``.noise`` densities were referred through the closed loop, at its unstable operating point.
     - The test current saw the pairs' negative resistance.
     - The ``.noise`` runs use a copy of the core with every pair gate held at the operating point's voltage.
   * - first_decisions stopped 12 ns after en with a time step too small, once the logic had its settle output.
     - Not isolated. The stop came with the new logic library even with settle tied low, and went away with ref 1 ns later, with a 350 ps logic delay, or with the earlier library, all on the same analog circuit.
     - The whole-circuit fixture gives every node 1 TOhm to ground and loosens the voltage tolerance to 10 µV (``.option rshunt=1e12 vntol=1e-5 chgtol=1e-15``). With the shunt alone the run completed at tt, and gave the typical figures in the tail filter section, but stopped the same way at ss_hot and ss_cold.
   * - On the extracted core every code ran about 6% lower than on the schematic, and decision 2 at ff_cold sat 0.08% below its 1.78 GHz threshold.
     - About 630 fF of wiring on each tank node, most of it to the tail node and vss under the tank buses.
     - Decision 2's target is 46 counts (1.82 GHz), which every corner clears by 1.1% or more. See Wiring capacitance.
   * - phase_noise stopped on the extracted core with no cross-coupled pairs found.
     - The merged PMOS device took its drain and source from Magic's first finger, the other way round from the schematic.
     - ``layout/merge_fingers.py`` gives a device that matches the schematic the schematic's name and drain and source order.
   * - ``signoff extract`` returned the merged netlist instead of Magic's.
     - With ``extracted`` set in the configuration, extract copies the project's own netlist.
     - ``make extract`` clears that entry (``-D merged=``) and writes Magic's netlist to ``build/magic/``.
   * - The start-up row cost 43 CPU minutes a corner on the extracted core.
     - Magic writes one transistor per finger, 334 in all.
     - The merged netlist has 49 devices and the same wiring, and the row takes 9 CPU minutes a corner.
   * - Tool traps in ngspice, vlnggen and Icarus.
     - Control-language variables named code or step fail, vectors are lost on reset, ``$&$name`` does not expand in foreach, ``<`` inside let is read as a redirection, ``rusage totaltime`` prints nothing, vlnggen names its output ``.so`` and exits 0 when Verilator fails, ``ref`` is a reserved word in SystemVerilog, Icarus's ``$error`` takes a plain string only, and a d_cosim instance that can't load its library prints an error while ngspice simulates on without the logic.
     - The decks use other names, carry values over in the const plot and avoid those forms. The build moves vlnggen's output by name, so a missing library stops it, and every make target that runs a bench builds the library first. The logic's clock port is ``ref_clk`` and its messages are plain strings.
   * - With the tail filter, the calibration bench on the extracted core took 113 CPU minutes at typical, more than CI's 75-minute ceiling on its own.
     - The charge tolerance of 1e-15 that the whole-circuit fixture needs nearly doubles the time points, and the default tolerance reads the calibrated frequency 0.062% low.
     - The bench solves with KLU, 12% faster on the same steps. In the CI run of commit 35056e8, where it ran alone for its last 30 minutes, it took 68.5 CPU minutes, and CI took 71 minutes. The 30-minute aim and the CPU total stay open in ``signoff/pending`` as ``ci-time`` (see CI time).
   * - On the drawn core 1.8 GHz sat at code 8 at typical, and on the model a tank 7% slow ended 1.11% off with done high and fail low.
     - The extracted wiring, about 630 fF a tank node, lowered every code by about 6%, and fail was judged on the final window against 10% of 450.
     - A 2.77 nH inductor centres the bank (see Tank re-budget), both early targets are 46 counts, and fail is judged on the chosen code's count against 3 counts.
   * - In the CI run of commit 44aa760 the planted reset fault counted as not caught.
     - The reset test stopped with an error when en low left fail set, so the bench gave signoff no figure, and a run without a figure does not count as a row going from pass to fail.
     - The test counts scenario errors as the figure ``scenario_errors``, held at 0 by the project row ``reset_scenarios``, and no longer stops on them (see Reset test).
   * - The fresh-clone CI run of commit bd58cf2 took 79.0 minutes, over the 75-minute ceiling, although its start-up samples took less than half their former CPU.
     - The whole-circuit calibration ran at 303 CPU s per µs against 264 in the run before, and it ran alone for its last 24 minutes, so it alone sets the length of CI.
     - CI starts the sign-off before the unit tests, runs the second configuration on one core, and runs shorter phase_noise, model, tuning and div16 benches with the same figures. The CI run of commit 3209cbe took 67.4 minutes. The 30-minute aim and the CPU total stay open in ``signoff/pending`` as ``ci-time`` (see CI time).
   * - On the drawn core simulated finger by finger, fine tuning spanned 1.47% above vdd/2 at ss_cold and 1.88% at ff_cold (code 31), against 2%, while the benches had read 2.39% and 4.15%.
     - The finger merge wrote each group as one device with nf, and ngspice gives a sky130 pfet written so about half of its gate capacitance in accumulation at 1.8 GHz, which the varactor's gate reaches every cycle. The schematic used the same form, so the varactor was sized on it. At -40 C the C-V step sits above vdd/2.
     - The merge writes each group as copies of one finger, and its unit test compares 41 varactor fingers merged and unmerged in accumulation. The coupling MIM and the varactor were doubled and the tank re-centred (see Varactor redraw).
   * - The tuning bench read the span at ss_cold about 0.3 points wider than the settled oscillator gives.
     - The larger gate network settles from the start-up's rectified offset with a time constant near 30 ns, and the bench read from 25 ns.
     - The tuning and kvco benches read from 120 ns, the model bench's free-running runs from 120 ns and phase_noise 80 to 100 ns after each pulse.
   * - The fresh-clone CI runs of commits e1b228d and 0ad8c17 failed, with the calibration stopped at its 100-minute limit after decision 6.
     - The machine ran ngspice at about half the speed of the one on which the limits were set, and the calibration is one 14.5 µs transient on one thread.
     - The long benches' limits were raised and the second configuration runs on two cores (see CI on a slower machine). CI on such a machine waits for the calibration, which stays in ``signoff/pending`` as ``ci-time``.
   * - A CI run of commit 93afc4d did not finish within its 120 minutes.
     - The calibration is one 14.5 µs transient on one thread, and the benches took about 750 CPU minutes in all on the slower machine of CI on a slower machine.
     - The calibration caps its step at 12 ps and the start-up decks stop their noise at 50 ns, which cut their time points by about a third (see Calibration step and start-up noise).
