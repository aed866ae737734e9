Design review
=============

The plan of Honlo was reviewed before design work by reading and hand arithmetic on the kit's model parameters. A second review of the plan added three cases (S1 to S3). This table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Where the test is not built yet, the row says so, and the matching item stands in ``signoff/pending``.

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
     - The inductor bench prints Q at every corner. The startup bench prints the 100 ns and settled amplitudes at codes 16 and 31. The phase-noise bench prints each source's share.
   * - R4
     - A model that computes 1/sqrt(LC) misses the lossy tank's lower resonance, 1% at ss_hot.
     - Blocks model_agreement
     - The model computes the lossy resonance from the kit's resistor at the corner.
     - Not built yet. The model and its unit test at Q = 7 are listed in ``signoff/pending``.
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
     - The logic's directed unit test holds div low from enable, stops it in window 3 and toggles en inside a window. The model-based logic bench and the Icarus reset test are not built yet and are listed.
   * - S1
     - When run falls as div rises, the divider's held state can cut div's last pulse short, so a binary counter may catch it in some flops and read 384 or 511 instead of 447 or 448.
     - Picks a wrong code or fails on occasional power-ups
     - The logic counts div in Gray code, so a short last pulse changes one bit at most and the error is one count. The divider's held state is div low.
     - The logic's unit test checks the Gray counter's read. No simulation here shows the short pulse itself, because d_cosim turns it into a whole edge.
   * - S2
     - A first-decision threshold raised above 1.84 GHz for clearance leaves fast silicon out of the later steps' reach, about 1.6% off.
     - Misses the residual-error row on parts inside the spread
     - The thresholds of decisions 1 and 2 never exceed 46 counts, and elaboration stops if they do. Both are 45 counts (1.78 GHz, because a count rounds to the nearest division), and the fixed MIM places the bank so that the whole circuit clears 1.78 GHz by at least 1.1% in both decisions at every corner.
     - The first_decisions bench prints each window's frequency and count at every corner, and the design notes keep the table. The spread walk with the final targets belongs to the model-based logic bench, which is not built yet and is listed.
   * - S3
     - Rows that must be extracted would be judged on the schematic core.
     - A schematic pass hides a miss of about 1 dB at ss_hot
     - The startup, phase-noise, tuning and model benches take the core's netlist extracted from the layout of the same build once the core is drawn, and fail if it is missing.
     - Not built yet. The core is not drawn, so these rows are simulated on the schematic core, and the rule stands in ``signoff/pending`` under extracted-core-benches until the drawn core's netlist replaces it.
