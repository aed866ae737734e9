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
     - extracted core with the buffer load, bench startup. The bench now stops its noise at 50 ns, with which the CI run of commit 17cf85e gave 1.111, 0.655, 1.119 and 1.627 (see Calibration step and start-up noise in the design notes)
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
     - 0.175 (code 16)
     - -
     - -
     - -
     - whole circuit on transistors, bench calibration, run at the default charge tolerance and a 6 ps cap. The bench now also sets reltol 2e-3 and caps the step at 12 ps, with which the CI run of commit 17cf85e gave 0.087% (code 16, 1.79844 GHz). The 12 ps step reads the VCO about 0.3% low, which the search takes up (see Calibration step and start-up noise in the design notes)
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

The present core's curves have not been plotted, so this section gives its layout alone, and the tables above and below give its figures. You plot the curves with ``make plots RUNS="FOLDER build/kvco"``, where FOLDER is the output folder of a ``signoff run`` of signoff/honlo.toml and build/kvco that of ``make kvco``. ``doc/plot_datasheet.py`` then writes frequency against code, fine tuning at code 16, the phase-noise shares, phase noise against offset, KVCO against vtune and the calibration sequence into doc/.

.. figure:: honlo_core_layout.png

   The drawn core, made by ``layout/render_core.py`` from the GDS that ``make layout`` builds.

You set the loop gain of a PLL around Honlo from KVCO at the calibrated code. The kvco bench runs the extracted core with its inductor and tank load for 145 ns at each point and counts 25 whole cycles after 120 ns, once the varactor gates have settled, with a 10 ps step that reads about 0.1% low. KVCO falls toward the ends of the vtune range, where the varactor's C-V step flattens. At -40 C the curve can turn over in the lowest step of the range with every process, where the varactor's gate rises into accumulation, so a loop around Honlo should hold vtune above vdd/2 - 0.32 V at -40 C. Of the four corners of the run below, it turns over at ss_cold, where KVCO in that step is +41 to +55 MHz/V at codes 0, 16 and 31, and the smallest magnitude in the table is that positive slope. The run is ``make kvco JOBS=4`` (``signoff sim signoff/honlo.toml kvco --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/kvco``) on commit 1dc72a8, with the 2.0 nH inductor.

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

The sweeps are too long for CI. Each is a make target that prints its progress, writes a table under ``build/`` and fails if a run fails.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

``make sweep-supply-temperature`` runs a full search on the model at vdd of 1.7, 1.8 and 1.9 V and at -40, 27 and 85 C, at the process and res and cap of tt, ss_hot and ff_cold (ss_cold has the process and res and cap of ss_hot, so with vdd and temp set it would repeat them). Each point makes its own parameters from block simulations of the extracted core there, so no point leans on the model's first-order terms. The table is ``build/sweep_supply_temperature.md``.

Every one of the 27 searches raised done after 14 µs without fail. The largest error from 1.8 GHz was 0.355% (ss_hot at 1.7 V and 85 C), under the residual-error row's 0.8%, and the codes found ran from 11 to 21. Before the search, code 16 was 0.007 to 3.63% from 1.8 GHz. The run was ``make sweep-supply-temperature JOBS=3`` on commit 1dc72a8 with the 2.0 nH inductor, 27 runs that took about 15 minutes with other runs on the machine, nearly all of it in the block simulations. Each point's block simulations leave out the supply, temperature and tail runs, because the search runs at the point itself. The model's agreement with the transistors is only checked at the four corners.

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
     - 0.2067
     - 2.3572
     - 0
   * - tt
     - 1.8
     - -40
     - 18
     - 0.2021
     - 1.1686
     - 0
   * - tt
     - 1.9
     - -40
     - 16
     - 0.1341
     - 0.1341
     - 0
   * - tt
     - 1.7
     - 27
     - 17
     - 0.2268
     - 0.9022
     - 0
   * - tt
     - 1.8
     - 27
     - 16
     - 0.0340
     - 0.0340
     - 0
   * - tt
     - 1.9
     - 27
     - 15
     - 0.2812
     - 0.9184
     - 0
   * - tt
     - 1.7
     - 85
     - 15
     - 0.0074
     - 0.6566
     - 0
   * - tt
     - 1.8
     - 85
     - 14
     - 0.2055
     - 1.5013
     - 0
   * - tt
     - 1.9
     - 85
     - 12
     - 0.3142
     - 2.2716
     - 0
   * - ss_hot
     - 1.7
     - -40
     - 18
     - 0.2342
     - 1.7566
     - 0
   * - ss_hot
     - 1.8
     - -40
     - 17
     - 0.0676
     - 0.6700
     - 0
   * - ss_hot
     - 1.9
     - -40
     - 16
     - 0.2648
     - 0.2648
     - 0
   * - ss_hot
     - 1.7
     - 27
     - 16
     - 0.2272
     - 0.2272
     - 0
   * - ss_hot
     - 1.8
     - 27
     - 15
     - 0.0216
     - 0.7623
     - 0
   * - ss_hot
     - 1.9
     - 27
     - 14
     - 0.2455
     - 1.7190
     - 0
   * - ss_hot
     - 1.7
     - 85
     - 14
     - 0.3554
     - 1.8724
     - 0
   * - ss_hot
     - 1.8
     - 85
     - 12
     - 0.2651
     - 2.7859
     - 0
   * - ss_hot
     - 1.9
     - 85
     - 11
     - 0.1603
     - 3.6276
     - 0
   * - ff_cold
     - 1.7
     - -40
     - 21
     - 0.1220
     - 3.1062
     - 0
   * - ff_cold
     - 1.8
     - -40
     - 19
     - 0.2371
     - 1.6562
     - 0
   * - ff_cold
     - 1.9
     - -40
     - 17
     - 0.1347
     - 0.4892
     - 0
   * - ff_cold
     - 1.7
     - 27
     - 18
     - 0.0407
     - 1.2445
     - 0
   * - ff_cold
     - 1.8
     - 27
     - 16
     - 0.1478
     - 0.1478
     - 0
   * - ff_cold
     - 1.9
     - 27
     - 15
     - 0.1534
     - 0.7342
     - 0
   * - ff_cold
     - 1.7
     - 85
     - 16
     - 0.1852
     - 0.1852
     - 0
   * - ff_cold
     - 1.8
     - 85
     - 15
     - 0.0448
     - 0.6215
     - 0
   * - ff_cold
     - 1.9
     - 85
     - 14
     - 0.1925
     - 1.3363
     - 0

Frequency drift
~~~~~~~~~~~~~~~

``make sweep-drift`` runs the tuning bench at -40 and 85 C at vdd = 1.8 V for the tt, ss and ff processes (the corners tt, ss_hot and ff_cold with their temperature and supply overridden) and writes each code's drift per degree, taken about the mean of the two frequencies, to ``build/drift_table.md``. It has not been run on the present core, and the table of the core before the varactor redraw was withdrawn with that core. The first_decisions and model benches place every code at each corner's temperature, and the supply and temperature sweep above covers calibration from -40 to 85 C, but nothing here covers drift after calibration at one temperature.

Phase noise over the codes
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-noise-codes`` runs the phase_noise bench at every code at tt on the extracted core and writes ``build/sweep_noise_codes.md``. It has not been run on the present core, about 30 CPU minutes a code, and the table of the core before the varactor redraw was withdrawn with that core. On the present core the phase_noise bench gives -117.98 dBc/Hz at code 16 at tt, the calibrated code (results above).
