Design review
=============

The plan of Honlo was reviewed before design work by reading and hand arithmetic on the kit's model parameters. A second review of the plan added three cases (S1 to S3). The first circuit on transistors was then read netlist by netlist and bench by bench, with the doubtful points simulated at one corner (C1 to C6), and the changed plan was read once more by hand (C7 to C10). A later look at the benches' time step added C11. The first drawn core, its benches and the model were then read netlist by netlist, with the doubtful points checked on a CI run (D1 to D6). The varactor's fault, found on the extraction simulated finger by finger, is D7. This table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Where the test is not built yet, the row says so, and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The MIM corners move code 16 by about 2%, so at ss_hot, ss_cold and ff_cold a 16-cycle count lands within one count of the 1.8 GHz threshold and the first two decisions depend on where div happens to be when the window opens.
     - Blocks first_decisions
     - The divider takes ``run`` and holds ``div`` low outside each window, so a count depends on frequency alone to within one VCO period. The targets of decisions 1 and 2 come from the corner table in the design notes.
     - The corner table in the design notes and the first_decisions bench at every corner, which prints each decision's margin in counts. The same bench with ``ref`` delayed by half a div period is the bench ``first_decisions_delayed``, run outside CI and recorded in the design notes.
   * - R2
     - At 1 uA/um the pairs' overlap and junction capacitance takes most of a 3.1 pF tank, leaving too little for the bank, varactor, buffer and wiring.
     - Blocks fine_tuning, residual_error and startup
     - The pairs run at minimum length and 2 to 4 uA/um, and the sizer counts their capacitance in the tank budget.
     - The sizer prints each capacitance's share of the tank and rejects the 1 uA/um case in its tests. The startup bench runs at ss_cold with 10 samples, and the tuning bench runs codes 0 and 31 at every corner.
   * - R3
     - The inductor's met5 loss rises with the res corner and with temperature, so Q falls well below 10 at ss_hot and amplitude, loop gain and phase noise lose margin.
     - Blocks startup, costs phase-noise margin
     - The sizer uses the per-corner Q that the kit's resistor gives, holds loop gain at codes 0 and 31, and sets the typical amplitude to at least 1.05 V.
     - The inductor bench prints Q at every corner. The startup bench prints the 100 ns amplitudes at codes 16 and 31, and the tuning bench the steady amplitudes there at every corner. The phase-noise bench prints each source's share.
   * - R4
     - A model that computes 1/sqrt(LC) misses the lossy tank's lower resonance, 1% at ss_hot.
     - Blocks model_agreement
     - The model computes the lossy resonance from the kit's resistor at the corner.
     - The model bench runs all 32 codes against the free-running extracted core at every corner (row model_agreement), and ``tests/test_honlo_vco.py`` checks the model's resonance against ω0 sqrt(1 - 1/Q²) at Q = 7. The row is met at tt and ss_hot and missed at ss_cold (0.78%, model low) and ff_cold (0.85%, model high), where the pairs' block leaves out the varactor network's load and the tank's harmonics. After four recorded attempts it stands in ``signoff/pending``.
   * - R5
     - The whole-circuit calibration transient could outrun its time limit.
     - Costs margin, a time-out fails the row
     - Decision 5 uses a 64-cycle window, the whole-circuit benches save only the nodes they measure, and the calibration bench's time limit is set from the measured rate.
     - The first_decisions bench prints CPU seconds per simulated microsecond, and the README records each whole-circuit bench's time.
   * - R6
     - With the varactor's gate biased near 0.1 V, the peak gate-to-body voltage reaches about 2.15 V at ff_cold.
     - Costs reliability, no row catches it
     - The coupling ratio, gate bias and vtune range are chosen together so that the peak stays at or below 1.8 V.
     - The tuning bench prints the peak gate-to-body voltage at the top of the vtune range, held by a project goal of at most 1.8 V.
   * - R7
     - The coupled varactor gate is still settling from the enable step when the first window opens.
     - Costs margin on first_decisions and calibration
     - The gate node settles within the 8-cycle start-up wait.
     - The first_decisions bench prints the gate-node voltage at each window's opening, and the calibration bench shows the error at typical.
   * - R8
     - A divider that never toggles could hang the logic's handshake.
     - Costs the fail flag's promise
     - The run-gated divider removes the return crossing, every wait is bounded in reference cycles, and a window that counts nothing ends in fail.
     - The logic's directed unit test holds div low from enable, stops it in window 3 and toggles en inside a window. The self-checking logic bench on the model (``logic``) holds div low from enable and stops the VCO in window 3, and expects fail within 560 reference cycles in both, toggles en in the start-up wait, in every window, in a read, in a settling wait and after done, and holds ref absent. The Icarus reset test (``reset``) counts unknown outputs after reset and after an en toggle mid-search. Rows logic_bench and logic_reset.
   * - S1
     - When run falls as div rises, the divider's held state can cut div's last pulse short, so a binary counter may catch it in some flops and read 384 or 511 instead of 447 or 448.
     - Picks a wrong code or fails on occasional power-ups
     - The logic counts div in Gray code, so a short last pulse changes one bit at most and the error is one count. The divider's held state is div low.
     - The logic's unit test checks the Gray counter's read. No simulation here shows the short pulse itself, because d_cosim turns it into a whole edge.
   * - S2
     - A first-decision threshold raised above 1.84 GHz for clearance leaves fast silicon out of the later steps' reach, about 1.6% off.
     - Misses the residual-error row on parts inside the spread
     - The thresholds of decisions 1 and 2 never exceed 46 counts, and elaboration stops if they do. Decision 1's is 45 counts (1.78 GHz, because a count rounds to the nearest division). On the extracted core decision 2's is 46 counts (1.82 GHz), and the whole circuit clears both by at least 1.1% at every corner.
     - The first_decisions bench prints each window's frequency and count at every corner, and the design notes keep the table. The logic bench walks the tank spread from -8% to +8% in 0.01% steps with the final targets and counts, for every window, the cases on each side of its rounding point, and fails if one side is empty or a reachable search ends more than 0.8% from 1.8 GHz.
   * - S3
     - Rows that must be extracted would be judged on the schematic core.
     - A schematic pass hides a miss of about 1 dB at ss_hot
     - The startup, phase-noise, tuning and model benches take the core's netlist extracted from the layout of the same build once the core is drawn, and fail if it is missing.
     - The core is drawn, and ``signoff/honlo.toml`` gives honlo_core its layout key, so every bench that instantiates it (startup, phase_noise, tuning, first_decisions, calibration, model and the rest) simulates the extracted netlist of the same build, and fails if it is missing.
   * - C1
     - The phase-noise bench put the tail mirror's reference diode into the tank's place, where its noise has no differential path and counts as nothing. Counted in the tail, the estimate at typical is -111.55 dBc/Hz against the binding -112, with the diode's flicker noise 63% of it.
     - Blocks phase_noise at typical
     - The bench assigns every noisy device of the netlists it simulates to the tank or the tail by its connections and fails if one is left over. The tail gate is filtered from the diode by a poly resistor and a MIM array to vdd.
     - phase_noise prints the devices counted in each place and every share at every corner, and tests/test_noise_places.py keeps a netlist with a stray resistor that must fail. The phase_noise row at every corner in CI, on the extracted core.
   * - C2
     - At code 0 an off switch's drain and source sat at vdd through the bias resistors and carried most of the single-ended swing on top, up to 2.65 V at typical and 2.93 V at ff_cold against a gate at 0 V.
     - Costs reliability, no row caught it
     - The bank's off state is biased from a fraction of vdd, so that the switch node's peak stays at or below the supply and its trough above vss.
     - The tuning bench prints ``rating_excess_v`` over all 32 codes at every corner, held at or below zero by the project row device_rating, with bank_trough at or above zero.
   * - C3
     - Flicker noise moves the amplitude, and the varactor and the pairs' capacitance turn that into frequency. The sizer's phase noise had no flicker term, so it could not trade the NMOS pair's length against tank capacitance.
     - Costs the stretch row and most of the margin
     - The bench prints the pushing and each source's share. The sizer carries a flicker term with the kit's flicker coefficient and the bench's Γdc, and chooses the NMOS pair's length against the bank's tank budget.
     - phase_noise prints ``pushing_mhz_per_ma`` and each source's share at every corner. The sizer's tests check that its flicker term returns the bench's figure at the bench's point. The stretch row's attempts stand in the design notes and the pending list.
   * - C4
     - The noise densities came from .noise on the closed loop at its unstable operating point, where the transfer to the tank passes through a negative resistance.
     - Departs from the specification's method
     - The .noise runs open the cross-coupling, hold each pair gate at its operating-point voltage, and refer the densities to the tank through the open-loop transfer.
     - phase_noise prints the densities of the open-loop runs, and tests/test_noise_places.py keeps a referral with a known answer, both synthetic and from an ngspice ``.noise`` run.
   * - C5
     - CI took 58 minutes on 8 cores, and the 33-minute calibration started 12 minutes into the sign-off.
     - Costs CI's 30-minute aim and headroom under its limit
     - The lock lists the longest rows first. Each bench's time is recorded from the CI run, and a faster bench must give the same figure within its row's resolution. The calibration bench solves with KLU, 12% faster on the same steps, at the same calibrated frequency within 0.0005%.
     - The design notes' table of bench times and CPU time from the CI run. In the latest fresh-clone CI run, of commit bd58cf2, CI took 79.0 minutes and 399 CPU minutes, with the calibration (73.8 minutes from its start to its end) as its critical path. The 75-minute ceiling in that run, the 30-minute aim and the CPU total stand unmet in ``signoff/pending`` as ``ci-time``.
   * - C6
     - The README needed three commands to set up, and four benches each wrote out the top level's tank load.
     - Costs the two-command promise, keeps copies in step by hand
     - ``make calibrate`` and ``make test`` each install what they need, and every bench includes the tank load from ``benches/tank_load.inc``.
     - The two README commands in CI's fresh clone with an empty HOME, which run ``make test``.
   * - C7
     - While en is low the tail gates sit at vdd and a 10 pF filter capacitor about 1.15 V lower. At enable they share charge, and the tail recovers only with the filter's microsecond time constant, which fails start-up at ss_hot.
     - Blocks startup at ss_hot
     - A transmission gate driven by the logic's ``settle`` output shorts the filter resistor from en rising until the first window opens.
     - startup at every corner with 10 samples, on the core alone in ``signoff/honlo_core.toml`` and with the buffer load in ``signoff/honlo.toml``. first_decisions prints ``tail_first_ma`` and ``tail_last_ma``.
   * - C8
     - At ff_cold and code 0 the switch node rises 1.03 V above its mean and falls 0.74 V below it, so the off-state bias must lie between about 0.74 and 0.87 V. vdd/2 misses that window.
     - Blocks the device-rating row
     - The bias is set from the measured excursions and checked at code 0 at ff_cold with mismatch.
     - device_rating at every corner, and device_rating_mismatch on the bank_rating bench at code 0 at ff_cold with 5 samples.
   * - C9
     - The kit's MIM generator draws at most 30 um a side and clamps a larger request with only a warning, so the 45.3 um coupling capacitors would come out 1.8 pF instead of 4.1 pF.
     - Blocks LVS
     - The coupling capacitors are arrays of equal units in both the schematic and the layout, and every device lies within its generator's limits.
     - LVS of honlo_core in ``signoff/honlo_core.toml``. ``layout/honlo_core.tcl`` stops with an error on any request past a generator's limits.
   * - C10
     - Pairs drawn as two-finger units would turn the whole circuit's 170 MOS instances into about 400 and take the calibration past its time limit.
     - Costs the CI budget, risks time-outs
     - Each pair device is four multi-finger devices in an ABBA pattern, and the CPU rate is measured on the extracted first_decisions before the benches' time limits are set.
     - The design notes give the extracted MOS count (334 fingers, merged into 49 devices for simulation) and the CPU rate of first_decisions on the extracted core at every corner.
   * - C11
     - The core at typical and code 16 ran at 1.8212, 1.8228 and 1.8236 GHz with maximum steps of 10, 5 and 2.5 ps, so a transient at 10 ps reads about 0.15% low.
     - Costs model-agreement and clearance margin
     - A bench that reports a frequency for agreement or clearance uses a converged step or states the bias of its step.
     - The tuning bench prints ``f16_ghz`` at its 10 ps step beside ``f16_half_step_ghz`` and ``step_bias_pct`` at 5 ps, and the design notes record the bias.
   * - D1
     - The wiring lowered every code by about 6% and the bank was left there, so 1.8 GHz sat at code 8 at typical. On the model a tank 7% slow ended at code 0 and 1.11% off, and the slow reach was 6.6% at typical and near 5% at ff_cold.
     - Costs the bank's purpose
     - The tank inductor centres the bank on the extracted core (2.0 nH since D7's redraw, Q = 10 kept), and the fixed MIM is dropped. Both early targets are 46 counts (1.82 GHz), which f(16) clears by about 1% at every corner. The sizer carries the extracted wiring and chooses the inductance. Its own point (2.5 nH with a larger bank and pairs) is not drawn, and stands in ``signoff/pending`` as ``tank-redraw``.
     - ``reach_slow`` and ``reach_fast`` on the model bench, at least 8% at every corner, and first_decisions at every corner. The tuning table at the four corners is in the design notes under Varactor redraw.
   * - D2
     - In D1's cases done rose with fail low at 1.11% and 2.18% error, because fail needed the final count more than 10% from 450.
     - Costs reliability
     - fail is judged on the count of the chosen code, the nearer of the last two, and rises beyond 3 counts (0.67%).
     - The logic bench expects fail in every walk case that ends more than 0.8% off and in none inside the bank's range. The logic's unit test holds 3 and 4 counts off on both sides and T3's case of a final window 4 counts off with the chosen code at 450. The reset test runs a search that must end in fail and clears it with en.
   * - D3
     - The free-running waveforms carried a third harmonic of 8.6% at ff_cold and code 0, whose reactive-power balance lowers the frequency by about 1%, yet the model without such a term read within 0.17% at typical, so another of its terms was off the other way.
     - Costs model_agreement at ff_cold and trust at the others
     - Attempt 5 drove the whole core in place through a third-harmonic trap and added the shift of Groszkowski from the trap's harmonic currents and the tank's AC. It read 0.45 to 1.44% low at tt, ss_hot and ss_cold, and at ff_cold its trapped block could not hold the core at its drive frequency, so the fourth attempt's form was restored. model_agreement stays unmet and listed.
     - model_agreement at every corner on the model bench. The design notes under VCO model give attempt 5's errors with their signs at every corner and code. Its harmonic term and that term's unit test against a hand case (8% of third harmonic gives 0.853%) left the tree with the attempt and stand in commit 2d5d2af.
   * - D4
     - At typical the tail's Γdc equalled 2π times the pushing, so the tail's noise and the common-mode half of the nfet pair's flicker noise reached the phase through the pushing.
     - Costs the stretch row and most of the margin
     - The pushing at code 16 at tt was swept against vtune and stays between -29.4 and -43.5 MHz/mA from 0 to vdd, about -30 of it from the pairs and harmonics. No level of the varactor's gate return and no coupling ratio that the rows allow changes its sign, so the varactor network is kept and the pairs' sizing, which goes with the tank's redraw, is left as the lever. Both stand in ``signoff/pending`` (``pushing-null`` and ``tank-redraw``).
     - The pushing bench outside CI, recorded in the design notes under Pushing with the candidates and the stretch row's fourth attempt. The phase_noise bench prints the pushing and the shares at every corner.
   * - D5
     - The datasheet gave phase noise at 1 MHz only and fine tuning at three points of vtune, and its sweeps were made with the model before it carried the varactor's loss.
     - Costs the datasheet's use
     - The phase_noise bench prints the estimate from 100 kHz to 10 MHz offset, the kvco bench gives frequency and KVCO at nine points of vtune at codes 0, 16 and 31, and ``make sweep-drift`` gives each code's drift per degree.
     - The datasheet's curves and tables, each naming its run. ``make sweep-supply-temperature`` was rerun on the present model. ``make sweep-noise-codes`` was last run on the core before D7's redraw (sources of commit 30adfa7), all 32 codes.
   * - D6
     - The model read its parameters as arrays indexed by arithmetic, so its tank equation could not be checked against the notes without a table of offsets.
     - Costs maintenance
     - The model reads each parameter by name into a named variable, and its tank, gate-network, pair, amplitude and resonance equations are written as the design notes give them.
     - The model's unit tests, and the model bench at tt before and after the change, which gave the same figures and the same parameter file.
   * - D7
     - The nf-form merge halved the varactor's accumulation capacitance, so ss_cold's upward span read 2.39% against 1.47% drawn.
     - Blocks fine_tuning
     - Copies of one finger, and the varactor network redrawn.
     - The merge's unit test and fine_tuning.
