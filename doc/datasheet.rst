Honlo datasheet
===============

Honlo is a self-calibrating 1.8 GHz complementary LC VCO on SKY130 for the local oscillator of a sub-GHz transceiver, which divides it by two to its band. A cross-coupled NMOS and PMOS core with a PMOS tail mirror drives a lumped tank inductor, a 5-bit binary bank of MIM capacitors with nfet switches and an inversion-mode pfet varactor. A differential-to-CMOS buffer gives the LO, and a TSPC divide-by-16 gives div. At every power-up the calibration logic, written in SystemVerilog, searches the bank by counting div against a 40 MHz reference, so process spread and wiring are taken up by the bank and the varactor only has to cover a few percent.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted core (the core drawn in Magic and extracted with its capacitance, each group of parallel fingers simulated as copies of one finger). The inductor, buffer, divider and the standard cells at the logic's pins are always schematics. Phase noise is an estimate from ``.noise`` and impulse injection, because ngspice has no periodic noise analysis.

Ports
-----

.. list-table:: Ports of honlo_top
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - iref
     - input
     - reference current of 200 µA drawn out of the pin (ideal and noiseless in every bench)
   * - en
     - input
     - enable; low resets the logic and switches the core and buffer off. Hold en low until the supply is within its range. The logic has no power-on reset, so a part powered up with en high may never calibrate.
   * - vtune
     - input
     - fine tuning voltage, from vdd/2 - 0.43 V to vdd/2 + 0.43 V
   * - ref
     - input
     - 40 MHz reference clock
   * - lo, lob
     - output
     - CMOS LO to the transceiver
   * - div
     - output
     - VCO divided by 16, held low while run is low
   * - code4 to code0
     - output
     - bank code after the standard-cell drivers
   * - done, fail
     - output
     - calibration status
   * - cal_*
     - logic side
     - the pins of ``honlo_cal``, which the benches connect to the logic through d_cosim

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - Supply
     - 1.7 to 1.9 V
     - corners at 1.7 V (ss), 1.8 V (tt) and 1.9 V (ff)
   * - Temperature
     - -40 to 85 C
     - corners at -40, 27 and 85 C
   * - Reference current
     - 200 µA
     - mirrored 1 to 25 into the tail
   * - Reference clock
     - 40 MHz
     - fed through 200 Ohm with 200 ps edges in the benches
   * - Tuning voltage
     - vdd/2 ± 0.43 V
     - a wider range takes the varactor's gate-to-body voltage past 1.8 V at ff_cold
   * - LO load
     - the transceiver's divider, a 4 µm MIM a side in the benches
     -

Calibration sequence
--------------------

While en is low the code is 16, run is low and div is held low. When en rises the logic waits 8 reference cycles for the oscillator to start, with its settle output closing the switch across the tail filter's resistor. It then makes six decisions and a final comparison. Each window is the time that run is high, and the divider counts from its held state only inside it. A count at or above the target means that the VCO is too fast, so the code rises by the step. Each code change is followed by 4 reference cycles of settling, and each count is read 2 reference cycles after its window closes.

.. list-table:: Search
   :header-rows: 1

   * - Decision
     - Step
     - Window (reference cycles)
     - Target count
     - Threshold (N - 0.5 counts)
   * - 1
     - ±8 from 16
     - 16
     - 46
     - 1.82 GHz
   * - 2
     - ±4
     - 16
     - 46
     - 1.82 GHz
   * - 3
     - ±3
     - 32
     - 90
     - 1.790 GHz
   * - 4
     - ±2
     - 64
     - 180
     - 1.795 GHz
   * - 5
     - ±1
     - 64
     - 180
     - 1.795 GHz
   * - 6
     - ±1
     - 160
     - 450
     - 1.798 GHz
   * - final
     - the nearer of the last two codes
     - 160
     - 450
     - 1.798 GHz

done rises 560 reference cycles (14 µs) after en, whatever the VCO does, because no wait depends on div. fail rises with done when the count of the chosen code (the nearer of the last two codes to 450) departs from 450 by more than 3 counts (0.67%), or when a window counts nothing, which keeps the nearest code seen. A search that ends within 0.67% of 1.8 GHz never raises fail, and one that ends more than 0.89% away always does, so a tank that the bank cannot reach ends at code 0 or 31 with fail high. After done, run stays high and the divider runs freely. Lowering en at any time returns the logic to its reset state.

Results
-------

Every row of the specification is listed at every corner that it judges, with the netlist and the bench that gave it. A dash marks a corner that the row does not judge. Every figure in the table was printed by the sign-off run of commit 1dc72a8 (``make signoff`` on 8 cores), which ran each row at each of its corners. Every transistor figure comes from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 10 24

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source and run
   * - startup, smallest amplitude at 100 ns of 10 mismatch samples (V)
     - at least 0.6
     - 1.109
     - 0.653
     - 1.117
     - 1.624
     - extracted core with the buffer load, bench startup
   * - phase_noise, estimate at 1 MHz (dBc/Hz)
     - at most -112
     - -117.98
     - -122.72
     - -121.84
     - -118.41
     - extracted core at the calibrated code (16, 13, 18, 16), bench phase_noise
   * - phase_noise_typical, stretch (dBc/Hz)
     - at most -118
     - -117.98, not met
     - -
     - -
     - -
     - as above
   * - fine_tuning, smallest span up or down over the codes (%)
     - at least 2
     - 4.66
     - 4.71
     - 2.09
     - 3.22
     - extracted core, bench tuning
   * - first_decisions, match with the model
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted core with the logic, and the model from its own block simulations, bench first_decisions
   * - first_decisions_time (µs)
     - at most 2
     - 1.226
     - 1.226
     - 1.226
     - 1.226
     - as above
   * - calibration, error from 1.8 GHz (%)
     - at most 0.8
     - 0.209 (code 16, 1.7962 GHz)
     - -
     - -
     - -
     - whole circuit on transistors, bench calibration at the default charge tolerance and a 6 ps cap, which read 0.022% higher than the fixture's tolerance (see the design notes)
   * - power (mW)
     - at most 14
     - 9.69
     - -
     - -
     - -
     - extracted core, buffer and divider, bench power
   * - residual_error, after calibration on the model (%)
     - at most 0.8
     - 0.034
     - 0.355
     - 0.234
     - 0.135
     - model, bench model
   * - initial_error, code 16 on the model, printed (%)
     - none
     - 0.034
     - 1.872
     - 1.757
     - 0.489
     - as above
   * - model_agreement, largest error over the codes (%)
     - at most 0.5
     - 0.308
     - 0.326
     - 0.595, not met
     - 0.708, not met
     - model against the free-running extracted core at a 4 ps step, as above
   * - reach_slow, project row, largest slow tank spread that the search on the model still takes within 0.8% (%)
     - at least 8
     - 10.9
     - 10.8
     - 14.7
     - 10.1
     - model, bench model
   * - reach_fast, project row, the same for a fast tank (%)
     - at least 8
     - 9.7
     - 12.0
     - 9.1
     - 8.4
     - as above
   * - logic_bench, failed checks
     - 0
     - 0
     - -
     - -
     - -
     - model and logic in Verilator, 1627 cases, bench logic
   * - logic_reset, unknown outputs
     - 0
     - 0
     - -
     - -
     - -
     - logic in Icarus, 2517 samples, bench reset
   * - reset_scenarios, project row, scenario errors of the reset test
     - 0
     - 0
     - -
     - -
     - -
     - as above
   * - flow_violations
     - 0
     - 0
     - -
     - -
     - -
     - sky130hd stock flow, bench flow
   * - flow_setup_slack, slow and fast corners with a 5% derate (ns)
     - at least 0
     - 1.158
     - -
     - -
     - -
     - as above
   * - flow_hold_slack, slow and fast corners with a 5% derate (ns)
     - at least 0
     - 0.191
     - -
     - -
     - -
     - as above
   * - device_rating, worst excess over the supply (V)
     - at most 0
     - -0.089
     - -0.069
     - -0.019
     - -0.067
     - extracted core, bench tuning
   * - bank_trough, lowest off-switch node (V)
     - at least 0
     - 0.082
     - 0.095
     - 0.017
     - 0.075
     - as above
   * - varactor_gate_body (V)
     - at most 1.8
     - 1.710
     - 1.622
     - 1.681
     - 1.786
     - as above
   * - bank_steps, largest departure of a code's step from the mean step (steps)
     - at most 0.5
     - 0.294
     - 0.269
     - 0.268
     - 0.323
     - extracted bank from AC at 1.8 GHz, at code 8 at every corner, bench bank_steps
   * - device_rating_mismatch, code 0, 5 samples (V)
     - at most 0
     - -
     - -
     - -
     - -0.072
     - extracted core, bench bank_rating
   * - inductor_q at 1.8 GHz, printed
     - none
     - 9.96
     - 6.33
     - 9.97
     - 18.18
     - schematic, bench inductor
   * - divider_toggle (GHz)
     - at least 2.5
     - 3.6
     - 3.6
     - 3.2
     - 3.6
     - schematic, bench div16
   * - divider_first_edge (VCO periods)
     - 8
     - 8
     - 8
     - 8
     - 8
     - as above
   * - buffer_input_capacitance (fF)
     - at most 100
     - 4.43
     - 4.35
     - 3.55
     - 4.68
     - schematic, bench buffer

The phase-noise estimate is highest at tt (-117.98 dBc/Hz), 5.98 dB inside the binding -112, and misses the -118 dBc/Hz stretch row there by 0.02 dB. The tank place's flicker noise, mostly the nfet pair's, gives 46 to 70% of it, and the pushing at the calibrated code is -7.6 to -22.6 MHz/mA. The model's agreement is missed at ss_cold, where the model reads up to 0.60% low, and at ff_cold, where it reads up to 0.71% high (see VCO model in the design notes, where five attempts are recorded). Both stand in ``signoff/pending``.

Curves
------

The plots are made by ``doc/plot_datasheet.py`` with ``make plots RUNS="FOLDER..."``, where each folder is the output folder of a ``signoff run`` or ``signoff sim``. The frequency, fine-tuning, phase-noise and calibration plots below come from the CI run of commit a9758cc, and the KVCO plot from the kvco runs named under it (``make plots RUNS="FOLDER build/runs/kvco_tt build/runs/kvco_corners"``).

.. figure:: datasheet_frequency_code.png

   Frequency against bank code at vtune = vdd/2 at the four corners, extracted core, tuning bench (10 ps step, which reads about 0.07% low).

.. figure:: datasheet_fine_tuning.png

   Frequency at code 16 at the ends and middle of the vtune range, extracted core, tuning bench.

.. figure:: datasheet_phase_noise.png

   Share of each place and band in the phase-noise estimate at 1 MHz at the calibrated code, extracted core, phase_noise bench.

.. figure:: datasheet_phase_noise_offset.png

   Phase-noise estimate from 100 kHz to 10 MHz offset at the calibrated code at the four corners, extracted core, phase_noise bench. The baseband densities are read with ``.noise`` at each offset, so the 1/f^3 region and the tail filter's roll-off come from the devices themselves.

.. figure:: datasheet_kvco.png

   Frequency and KVCO against vtune at nine points over the vtune range at codes 0, 16 and 31 at the four corners, extracted core, kvco bench (``make kvco``).

.. figure:: datasheet_calibration.png

   Code and count of each decision against time after enable, whole circuit at typical, calibration bench.

.. figure:: honlo_core_layout.png

   The drawn core, made by ``layout/render_core.py`` from the GDS that ``make layout`` builds.

You set the loop gain of a PLL around Honlo from KVCO at the calibrated code. The kvco bench runs the extracted core with its inductor and tank load for 145 ns at each point and counts 25 whole cycles after 120 ns, once the varactor gates have settled, with a 10 ps step that reads about 0.1% low. KVCO falls toward the ends of the vtune range, where the varactor's C-V step flattens. At ss_cold the curve turns over in the lowest step of the range, where the varactor's gate rises into accumulation, and KVCO there is +41 to +55 MHz/V at codes 0, 16 and 31, against a negative KVCO everywhere else. A loop around Honlo should therefore hold vtune above vdd/2 - 0.32 V at the cold slow corner, where its gain would change sign. The smallest magnitude in the table below is that positive slope at ss_cold. The run is ``make kvco JOBS=4`` (``signoff sim signoff/honlo.toml kvco --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/kvco``) on commit 1dc72a8, with the 2.0 nH inductor.

.. list-table:: Frequency (GHz) at vtune = vdd/2, and KVCO (MHz/V) there with its smallest and largest magnitude over the vtune range, extracted core, kvco bench
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 2.025, -376 (159 to 384)
     - 1.800, -306 (115 to 308)
     - 1.646, -259 (85 to 260)
   * - ss_hot
     - 2.027, -436 (158 to 441)
     - 1.762, -349 (105 to 362)
     - 1.577, -290 (79 to 304)
   * - ss_cold
     - 2.117, -360 (55 to 444)
     - 1.839, -282 (42 to 344)
     - 1.657, -232 (40 to 296)
   * - ff_cold
     - 2.011, -303 (75 to 337)
     - 1.799, -233 (62 to 252)
     - 1.661, -194 (52 to 208)

Sweeps
------

The two sweeps are too long for CI. Each is a make target that prints its progress, writes a table under ``build/`` and fails if a run fails.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

``make sweep-supply-temperature`` runs a full search on the model at vdd of 1.7, 1.8 and 1.9 V and at -40, 27 and 85 C, at the process and res and cap of tt, ss_hot and ff_cold (ss_cold has the process and res and cap of ss_hot, so with vdd and temp set it would repeat them). Each point makes its own parameters from block simulations of the extracted core there, so no point leans on the model's first-order terms. The table is ``build/sweep_supply_temperature.md``.

Every one of the 27 searches raised done after 14 µs without fail. The largest error from 1.8 GHz was 0.353% (ss_hot at 1.9 V and 85 C), under the residual-error row's 0.8%, and the codes found ran from 12 to 19. Before the search, code 16 was 0.13 to 2.68% from 1.8 GHz. The run was ``make sweep-supply-temperature JOBS=6`` on commit 74d56fd with the 2.77 nH inductor and the present model, 27 runs that took 8 minutes on the machine, nearly all of it in the block simulations. Each point's block simulations leave out the supply, temperature and tail runs, because the search runs at the point itself. The model's agreement with the transistors is only checked at the four corners.

.. list-table:: Full searches on the model, ``make sweep-supply-temperature`` (build/sweep_supply_temperature.md)
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Temperature (C)
     - Code
     - Error (%)
     - Error at code 16 (%)
     - fail
   * - tt
     - 1.7
     - -40
     - 19
     - 0.1860
     - 1.9423
     - 0
   * - tt
     - 1.8
     - -40
     - 17
     - 0.1335
     - 0.8233
     - 0
   * - tt
     - 1.9
     - -40
     - 16
     - 0.1554
     - 0.1554
     - 0
   * - tt
     - 1.7
     - 27
     - 17
     - 0.1031
     - 0.5560
     - 0
   * - tt
     - 1.8
     - 27
     - 16
     - 0.3000
     - 0.3000
     - 0
   * - tt
     - 1.9
     - 27
     - 14
     - 0.2052
     - 1.0662
     - 0
   * - tt
     - 1.7
     - 85
     - 15
     - 0.1700
     - 0.8062
     - 0
   * - tt
     - 1.8
     - 85
     - 14
     - 0.2388
     - 1.5017
     - 0
   * - tt
     - 1.9
     - 85
     - 13
     - 0.2328
     - 2.1183
     - 0
   * - ss_hot
     - 1.7
     - -40
     - 18
     - 0.2105
     - 1.7550
     - 0
   * - ss_hot
     - 1.8
     - -40
     - 17
     - 0.0312
     - 0.7176
     - 0
   * - ss_hot
     - 1.9
     - -40
     - 16
     - 0.1264
     - 0.1264
     - 0
   * - ss_hot
     - 1.7
     - 27
     - 16
     - 0.3476
     - 0.3476
     - 0
   * - ss_hot
     - 1.8
     - 27
     - 15
     - 0.2765
     - 0.4686
     - 0
   * - ss_hot
     - 1.9
     - 27
     - 14
     - 0.2539
     - 1.2308
     - 0
   * - ss_hot
     - 1.7
     - 85
     - 14
     - 0.1929
     - 1.3308
     - 0
   * - ss_hot
     - 1.8
     - 85
     - 13
     - 0.2437
     - 2.0362
     - 0
   * - ss_hot
     - 1.9
     - 85
     - 12
     - 0.3526
     - 2.6806
     - 0
   * - ff_cold
     - 1.7
     - -40
     - 19
     - 0.2834
     - 2.2156
     - 0
   * - ff_cold
     - 1.8
     - -40
     - 17
     - 0.1544
     - 0.7753
     - 0
   * - ff_cold
     - 1.9
     - -40
     - 15
     - 0.2469
     - 0.3727
     - 0
   * - ff_cold
     - 1.7
     - 27
     - 17
     - 0.2513
     - 0.3376
     - 0
   * - ff_cold
     - 1.8
     - 27
     - 15
     - 0.0830
     - 0.6723
     - 0
   * - ff_cold
     - 1.9
     - 27
     - 13
     - 0.2379
     - 1.4783
     - 0
   * - ff_cold
     - 1.7
     - 85
     - 15
     - 0.0996
     - 0.4687
     - 0
   * - ff_cold
     - 1.8
     - 85
     - 14
     - 0.0093
     - 1.1366
     - 0
   * - ff_cold
     - 1.9
     - 85
     - 13
     - 0.0490
     - 1.7137
     - 0

Frequency drift
~~~~~~~~~~~~~~~

``make sweep-drift`` runs the tuning bench at -40 and 85 C at vdd = 1.8 V for the tt, ss and ff processes (the corners tt, ss_hot and ff_cold with their temperature and supply overridden) and writes each code's drift per degree, taken about the mean of the two frequencies, to ``build/drift_table.md``. Every code falls as the die warms. The drift is largest at code 0 and at the ss process, where code 16 moves by 3.8% from -40 to 85 C, which the residual-error row does not cover once the part has been calibrated at one temperature. The run was ``signoff sim signoff/honlo.toml tuning --corner tt,ss_hot,ff_cold --at vdd=1.8 --at temp=-40,85 -j 3 --out build/drift`` on commit 736cb63, followed by the target's table script, all six runs finishing.

.. list-table:: Drift of each code's frequency from -40 to 85 C at vdd = 1.8 V and vtune = vdd/2 (ppm/C), extracted core, ``make sweep-drift`` (build/drift_table.md)
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - 0
     - -337.4
     - -366.1
     - -279.2
   * - 1
     - -327.2
     - -359.2
     - -268.1
   * - 2
     - -316.1
     - -352.3
     - -256.1
   * - 3
     - -308.4
     - -346.9
     - -247.3
   * - 4
     - -298.6
     - -341.5
     - -235.9
   * - 5
     - -291.4
     - -337.0
     - -226.5
   * - 6
     - -284.6
     - -332.5
     - -219.3
   * - 7
     - -278.7
     - -329.3
     - -211.9
   * - 8
     - -272.0
     - -325.5
     - -202.8
   * - 9
     - -266.2
     - -322.6
     - -195.3
   * - 10
     - -260.5
     - -319.5
     - -187.2
   * - 11
     - -256.1
     - -316.7
     - -181.1
   * - 12
     - -252.1
     - -314.6
     - -176.1
   * - 13
     - -248.1
     - -312.3
     - -169.9
   * - 14
     - -244.3
     - -310.0
     - -164.3
   * - 15
     - -241.2
     - -308.5
     - -159.9
   * - 16
     - -237.6
     - -306.8
     - -154.5
   * - 17
     - -234.2
     - -305.1
     - -148.8
   * - 18
     - -231.3
     - -304.1
     - -143.4
   * - 19
     - -228.6
     - -302.7
     - -139.6
   * - 20
     - -226.0
     - -301.7
     - -134.4
   * - 21
     - -223.6
     - -300.9
     - -130.1
   * - 22
     - -221.8
     - -300.1
     - -126.6
   * - 23
     - -219.8
     - -299.0
     - -123.5
   * - 24
     - -218.1
     - -298.9
     - -121.0
   * - 25
     - -216.2
     - -298.4
     - -117.2
   * - 26
     - -214.8
     - -298.0
     - -113.7
   * - 27
     - -213.2
     - -297.6
     - -110.9
   * - 28
     - -212.1
     - -297.8
     - -109.0
   * - 29
     - -210.7
     - -297.7
     - -106.0
   * - 30
     - -209.5
     - -297.6
     - -103.8
   * - 31
     - -208.6
     - -297.4
     - -101.4

Phase noise over the codes
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-noise-codes`` runs the phase_noise bench at every code at tt on the extracted core. The table is ``build/sweep_noise_codes.md``.

The estimate ran from -113.14 dBc/Hz (code 0, 2.010 GHz) to -116.89 dBc/Hz (code 31, 1.646 GHz), inside the binding -112 at every code, and it improves as the bank adds capacitance. At code 15, the code that the bench finds at tt, it is -114.69 dBc/Hz, the figure of the results above. The tank place's flicker noise gave 57 to 66% of it at every code, and the pushing ran from -25 to -46 MHz/mA. All 32 runs finished. The runs were the command of ``make sweep-noise-codes JOBS=6`` on the sources of commit 30adfa7, the core with the 2.77 nH inductor and the centred bank. The phase_noise bench has since changed only in how it finds the calibrated code and in taking that code's run as its reference, and at tt it gave the same figures to the last digit afterwards. To use idle cores, codes 26 to 31 were run in a second ``signoff sim`` call of the same bench, their runs in the first call were stopped, and the table was made from the 32 finished runs with the target's own table script. Each code took 23 to 30 minutes with eight or nine runs on the 8 cores.

.. list-table:: Phase-noise estimate at every code at tt, extracted core, ``make sweep-noise-codes`` (build/sweep_noise_codes.md)
   :header-rows: 1

   * - Code
     - f (GHz)
     - Amplitude (V)
     - Pushing (MHz/mA)
     - Estimate (dBc/Hz)
     - Tank flicker (%)
   * - 0
     - 2.01037
     - 1.4809
     - -45.7379
     - -113.14
     - 59.38
   * - 1
     - 1.99528
     - 1.4677
     - -45.7537
     - -113.45
     - 59.51
   * - 2
     - 1.97779
     - 1.4525
     - -45.5918
     - -113.54
     - 57.35
   * - 3
     - 1.96471
     - 1.4419
     - -45.3055
     - -113.25
     - 58.73
   * - 4
     - 1.94647
     - 1.4260
     - -44.7567
     - -113.18
     - 59.44
   * - 5
     - 1.93335
     - 1.4149
     - -44.2898
     - -113.36
     - 59.40
   * - 6
     - 1.91914
     - 1.4036
     - -43.6239
     - -113.57
     - 59.47
   * - 7
     - 1.90769
     - 1.3946
     - -43.0689
     - -113.79
     - 58.45
   * - 8
     - 1.89007
     - 1.3795
     - -42.0765
     - -113.96
     - 59.38
   * - 9
     - 1.87762
     - 1.3689
     - -41.3430
     - -114.02
     - 59.49
   * - 10
     - 1.86312
     - 1.3566
     - -40.4481
     - -114.20
     - 59.62
   * - 11
     - 1.85226
     - 1.3481
     - -39.7503
     - -114.16
     - 60.94
   * - 12
     - 1.83948
     - 1.3386
     - -38.8585
     - -114.38
     - 60.52
   * - 13
     - 1.82847
     - 1.3296
     - -38.1191
     - -114.49
     - 60.32
   * - 14
     - 1.81645
     - 1.3203
     - -37.2826
     - -114.63
     - 60.98
   * - 15
     - 1.80679
     - 1.3130
     - -36.6168
     - -114.69
     - 61.46
   * - 16
     - 1.79312
     - 1.3025
     - -35.6373
     - -114.86
     - 61.75
   * - 17
     - 1.78219
     - 1.2934
     - -34.8483
     - -115.08
     - 61.31
   * - 18
     - 1.77003
     - 1.2835
     - -33.9151
     - -115.26
     - 61.71
   * - 19
     - 1.76051
     - 1.2761
     - -33.2488
     - -115.24
     - 62.59
   * - 20
     - 1.74690
     - 1.2647
     - -32.2086
     - -115.27
     - 62.96
   * - 21
     - 1.73729
     - 1.2570
     - -31.4783
     - -115.50
     - 62.95
   * - 22
     - 1.72728
     - 1.2496
     - -30.7693
     - -115.65
     - 63.37
   * - 23
     - 1.71882
     - 1.2433
     - -30.1330
     - -115.76
     - 63.63
   * - 24
     - 1.70771
     - 1.2350
     - -29.3388
     - -115.99
     - 63.77
   * - 25
     - 1.69837
     - 1.2275
     - -28.6470
     - -116.10
     - 64.15
   * - 26
     - 1.68795
     - 1.2191
     - -27.8461
     - -116.29
     - 63.61
   * - 27
     - 1.67977
     - 1.2130
     - -27.2787
     - -116.40
     - 64.04
   * - 28
     - 1.66999
     - 1.2057
     - -26.5318
     - -116.54
     - 64.88
   * - 29
     - 1.66161
     - 1.1991
     - -25.9500
     - -116.62
     - 65.28
   * - 30
     - 1.65295
     - 1.1927
     - -25.3043
     - -116.77
     - 65.21
   * - 31
     - 1.64562
     - 1.1872
     - -24.8093
     - -116.89
     - 66.07

