# Honlo

Honlo is a self-calibrating 1.8 GHz complementary LC VCO on SKY130 for the local oscillator of a sub-GHz transceiver, which divides it by two to its band. It runs from 1.7 to 1.9 V and from -40 to 85 C. At every power-up its SystemVerilog logic searches a 5-bit MIM bank by counting the VCO divided by 16 against a 40 MHz reference, so process spread and wiring are taken up by the bank and the varactor only has to cover a few percent. Its main figure is phase noise at 1 MHz offset after calibration.

```
                 vdd
                  |
      iref --> [tail mirror, PMOS] <-- en
                  | tail
          [PMOS cross-coupled pair]
   outp ----+-----------+-----------+---- outn      honlo_inductor between outp and outn
            | bank 5 b  | varactor  |
            | MIM + nfet| I-MOS pfet|<-- vtune
          [NMOS cross-coupled pair]
                  |
                 vss
   outp, outn --> [honlo_buffer] --> lo, lob --> transceiver
                        |
                  [honlo_div16] <-- run
                        |
                       div
                        |
   ref (40 MHz) --> [honlo_cal] --> code[4:0] --> bank
   en -------------------^      --> run, done, fail
```

## Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification at every corner with the netlist and the run that made it, the calibration sequence, the KVCO table and the long sweeps that have been run on the present core. Its curves have not been plotted for the present core. The table below gives each row's worst corner from it. Transistor figures come from the drawn core as Magic extracted it, each group of parallel fingers simulated as copies of one finger; the inductor, buffer, divider and standard cells are schematics. Phase noise is an estimate from `.noise` and impulse injection, because ngspice has no periodic noise analysis.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| startup, 10 mismatch samples (V) | at least 0.6 | 0.653, and 0.655 with the bench's noise stopped at 50 ns in the CI run of commit 17cf85e | ss_hot | extracted core |
| phase_noise at 1 MHz (dBc/Hz) | at most -112 | -117.98 | tt | extracted core, estimate |
| phase_noise_typical, stretch (dBc/Hz) | at most -118 | -117.98, not met | tt | extracted core, estimate |
| fine_tuning (%) | at least 2 | 2.09 | ss_cold | extracted core |
| first_decisions, match with the model | 1 | 1 at every corner | | extracted core and model |
| first_decisions_time (µs) | at most 2 | 1.226 | every corner | extracted core |
| calibration, error from 1.8 GHz (%) | at most 0.8 | 0.175 (code 16), and 0.087 (code 16) at the bench's present 12 ps step cap in the CI run of commit 17cf85e | tt | whole circuit on transistors |
| power (mW) | at most 14 | 9.69 | tt | extracted core |
| residual_error (%) | at most 0.8 | 0.355 | ss_hot | model |
| model_agreement (%) | at most 0.5 | 0.708, not met | ff_cold | model against extracted core |
| reach_slow, project row (%) | at least 8 | 10.1 | ff_cold | model |
| reach_fast, project row (%) | at least 8 | 8.4 | ff_cold | model |
| bank_steps, largest departure from the mean step (steps) | at most 0.5 | 0.323 (code 8) | ff_cold | extracted bank |
| logic_bench, failures | 0 | 0 | | model and logic |
| logic_reset, unknown outputs, and reset_scenarios | 0 and 0 | 0 and 0 | | logic |
| flow violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 1.158, 0.191 | slow and fast Liberty | sky130hd stock flow |

The drawn core passes DRC and LVS in `signoff/honlo_core.toml`. The table that `signoff` writes for `signoff/honlo.toml` (`build/signoff/honlo/spec/table.md`) marks every row "on the schematic", but the netlists that its runs simulated (`cells.spice` in each run folder) hold the extracted core. The design notes, `doc/design_notes.rst`, keep the corner table, the model's attempts, the logic bench's cases, the flow's settings, the CPU time of each bench and each design failure. Rows that are not met are listed in `signoff/pending` with their reasons.

## Set-up and use

The project needs the `signoff` command installed on the machine, with ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` and the sky130A kit in `$PDK_ROOT`. `signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the whole-circuit calibration at typical on transistors with the logic in the loop. It installs the Python packages and builds the logic on first use, prints each decision as the logic makes it (the reference cycle after en, the count of the window and the new code), and ends with the code found and its error from 1.8 GHz. It takes about 45 minutes on one thread beside seven other runs, and twice that on a machine that runs ngspice at half the speed:

```
make calibrate
```

The calibration bench of the CI run of commit 17cf85e printed these decisions, and ended at 1.79844 GHz, 0.087% from 1.8 GHz:

```
decision 1 cycle 28 count 45 code 8
decision 2 cycle 50 count 47 code 12
decision 3 cycle 88 count 92 code 15
decision 4 cycle 158 count 181 code 17
decision 5 cycle 228 count 179 code 16
decision 6 cycle 394 count 450 code 17
decision final cycle 560 count 447 code 16 done 1 fail 0
```

Run the same search on the model at a corner. It makes the model's parameters from block simulations of the extracted core at that corner (about 5 minutes), then searches in seconds. With a parameter file that you already have, it runs the search alone in seconds:

```
make calibrate-model CORNER=ss_hot
make calibrate-model PARAMETERS=tests/cases/honlo_vco_tt.parameters VDD=1.8 TEMPERATURE=27
```

Run the tests, which do the same set-up, draw and extract the core, start `signoff run` on each configuration in `signoff/`, run the project's own tests beside it (their log is build/logs/unit.log, printed at the end), and print the pending list:

```
make test
```

While designing, run one bench at one corner with `make BENCH CORNER=tt` (for example `make startup`), which calls `signoff sim signoff/honlo.toml BENCH --corner tt`. The sweeps that are too long for CI are `make sweep-supply-temperature`, `make sweep-noise-codes` and `make sweep-drift` (`JOBS=3` runs at a time), which write their tables under `build/`. `make kvco` gives frequency and KVCO against vtune at codes 0, 16 and 31 at the four corners, and `make pushing` the pushing against vtune at code 16. The datasheet gives the results of `make kvco` and `make sweep-supply-temperature` on the present core, and says which of the others have not been run on it.

## Ports of honlo_top

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| iref | input | reference current of 200 uA drawn out of the pin (ideal and noiseless in the benches) |
| en | input | enable; low resets the logic and switches the core and buffer off. Hold en low until the supply is within its range. The logic has no power-on reset, so a part powered up with en high may never calibrate. |
| vtune | input | fine tuning voltage, from vdd/2 - 0.43 V to vdd/2 + 0.43 V |
| ref | input | 40 MHz reference clock |
| lo, lob | output | CMOS LO to the transceiver |
| div | output | VCO divided by 16, low while run is low |
| code4 to code0 | output | bank code after the standard-cell drivers |
| done, fail | output | calibration status |
| cal_* | logic side | the calibration logic's own pins, which the bench connects to `honlo_cal` through d_cosim |

## Calibration logic

`rtl/honlo_cal.sv` holds the search. While en is low the code is 16 and run is low. After en rises the logic waits 8 reference cycles, then makes six decisions and a final comparison. Each window is the time that run is high, and the divider counts from its held state only while run is high. A count at or above the target means the VCO is too fast, so the code rises by the step. The counter is clocked by div and counts in Gray code, so a last div pulse cut short when run falls changes at most one bit.

| Decision | Step | Window (reference cycles) | Target count |
|---|---|---|---|
| 1 | 8 from 16 | 16 | 46 |
| 2 | 4 | 16 | 46 |
| 3 | 3 | 32 | 90 |
| 4 | 2 | 64 | 180 |
| 5 | 1 | 64 | 180 |
| 6 | 1 | 160 | 450 |
| final | choose the nearer of the last two codes | 160 | 450 |

The divider's first edge comes half a division after run rises, so a count of N over 16 reference cycles stands for (N - 0.5) times 40 MHz, and both early targets of 46 counts sit at 1.82 GHz. On the extracted core the first window reads 1.803, 1.767, 1.845 and 1.801 GHz at tt, ss_hot, ss_cold and ff_cold in the sign-off run of commit 1dc72a8, so decision 1 goes to code 8, or to 24 at ss_cold, with at least 0.9% between the window and the threshold, and the second window clears it by at least 3.7% (see Varactor redraw in `doc/design_notes.rst`).

The logic's settle output is high from the moment en rises until the first window opens, and low otherwise. It closes the switch across the core's tail-filter resistor, so that the reference diode charges the 10 pF filter directly while the oscillator starts. The filter's own time constant is about 11 µs, and with the switch open its 1.1 MOhm resistor keeps the diode's noise off the tail gate.

The d_cosim wrapper, `rtl/honlo_cal_cosim.sv`, counts div itself while run is high and prints each decision once the logic has read the count and set the new code, so `make calibrate` shows the search as it runs. These lines come from the wrapper, which is simulation-only, and not from the logic that the flow synthesises.

The final code is whichever of the last two codes counted nearer to 450 in its 160-cycle window. fail rises with done when that chosen count is more than 3 counts (0.67%) from 450, which happens when the bank cannot bring the VCO within about 0.8% of 1.8 GHz, and the code is then the nearer end code. A window that counts nothing also raises fail and keeps the nearest code seen. Every wait is bounded in reference cycles. After done, run stays high and the divider runs freely. The targets of decisions 1 and 2 must never exceed 46 counts (1.82 GHz), and elaboration stops with an error if they do.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `honlo_top` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `model/` | the real-number model of the VCO, the behavioural divider and the search harness on them |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `layout/` | the Magic script that draws the core, the finger merge of its extraction and the script that plots it |
| `benches/` | ngspice decks, the command benches and their measurement scripts, the logic bench and the reset test |
| `sizer/` | the geometric-program sizer, its device sweep and the generated device fit |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | the datasheet with the layout plot and the script for its curves, the design review table and the design notes |
