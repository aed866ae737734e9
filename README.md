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

The figures below come from the CI run of `make test` on commit 35056e8 (`.ci/run` in a fresh clone with an empty HOME), in which `signoff run signoff/honlo.toml` and `signoff run signoff/honlo_core.toml` simulated the drawn core as Magic extracted it, with its parallel fingers merged (see Extracted netlist for simulation in `doc/design_notes.rst`). The inductor, buffer, divider and standard cells around the core are schematics, marked so in the Netlist column. Each row is taken at vtune = vdd/2 where it doesn't sweep it. The phase noise is an estimate from `.noise` and impulse injection, because ngspice has no periodic noise analysis. A dash marks a corner that the row doesn't judge.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| startup, smallest amplitude of 10 mismatch samples (V) | at least 0.6 | 1.165 | 0.809 | 1.156 | 1.618 | extracted core, schematic buffer | startup |
| startup, core alone, 10 mismatch samples (V) | at least 0.6 | 1.165 | 0.808 | 1.155 | 1.618 | extracted core | startup in `signoff/honlo_core.toml` |
| phase_noise at 1 MHz, estimate (dBc/Hz) | at most -112, at tt at most -118 (stretch) | -114.23 | -116.77 | -118.16 | -113.87 | extracted core | phase_noise |
| fine_tuning, smallest span over the codes (%) | at least 2 | 3.48 | 3.18 | 2.31 | 3.93 | extracted core | tuning |
| first_decisions_time (us) | at most 2 | 1.226 | 1.226 | 1.226 | 1.226 | extracted core | first_decisions |
| first_decisions, match with the model | at least 1 | not built | not built | not built | not built | none yet | none yet |
| calibration, error from 1.8 GHz (%) | at most 0.8 | 0.130 (code 8, 1.7977 GHz) | - | - | - | extracted core | calibration |
| power (mW) | at most 14 | 8.37 | - | - | - | extracted core | power |
| residual_error, initial_error, model_agreement | see the specification | not built | not built | not built | not built | none yet | none yet |
| device_rating, worst excess over the supply (V) | at most 0 | -0.084 | -0.072 | -0.017 | -0.070 | extracted core | tuning |
| device_rating_mismatch, code 0, 5 samples (V) | at most 0 | - | - | - | -0.112 | extracted core | bank_rating |
| bank_trough, lowest off-switch node (V) | at least 0 | 0.111 | 0.120 | 0.051 | 0.108 | extracted core | tuning |
| varactor_gate_body (V) | at most 1.8 | 1.706 | 1.626 | 1.683 | 1.782 | extracted core | tuning |
| inductor_q at 1.8 GHz (printed) | none | 9.96 | 6.33 | 9.97 | 18.18 | schematic | inductor |
| divider_toggle (GHz) | at least 2.5 | 3.6 | 3.6 | 3.2 | 3.6 | schematic | div16 |
| divider_first_edge (VCO periods) | 8 | 8 | 8 | 8 | 8 | schematic | div16 |
| divider_held_low (V) | at most 0.1 | 5.0e-7 | 1.4e-6 | 1.2e-7 | 2.4e-7 | schematic | div16 |
| buffer_input_capacitance (fF) | at most 100 | 4.43 | 4.35 | 3.55 | 4.68 | schematic | buffer |

The drawn core passes DRC and LVS in `signoff/honlo_core.toml`, and a plot of it is in `doc/honlo_core_layout.png`. The table that `signoff` writes for `signoff/honlo.toml` (`build/signoff/honlo/spec/table.md`) marks every row "on the schematic". The netlists that its runs simulated (`cells.spice` in each run folder) hold the extracted core, as the Netlist column above says.

The logic bench, the reset test and the OpenROAD flow rows are not built yet. The first two decisions on the extracted core, the bank bias, the crossings, the phase-noise attempts and the CPU time of each bench are in `doc/design_notes.rst`. That CI run took 71 minutes on 8 cores and 330 CPU minutes, over the 30-minute aim (listed as `ci-time` in `signoff/pending`).

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Set-up and use

The project needs the `signoff` command installed on the machine, with ngspice 45, Verilator, Icarus Verilog and the sky130A kit in `$PDK_ROOT`. `signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the whole-circuit calibration at typical on transistors with the logic in the loop. It installs the Python packages and builds the logic's co-simulation library on first use, then prints the code that the logic found and the error from 1.8 GHz (about 70 minutes on one thread, 68.7 in the CI run):

```
make calibrate
```

Run the tests, which do the same set-up, draw the core, run the project's own tests and then `signoff run` on each configuration in `signoff/`, and print the pending list:

```
make test
```

While designing, run one bench at one corner with `make BENCH CORNER=tt` (for example `make startup`), which calls `signoff sim signoff/honlo.toml BENCH --corner tt`.

## Ports of honlo_top

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| iref | input | reference current of 200 uA drawn out of the pin (ideal and noiseless in the benches) |
| en | input | enable; low resets the logic and switches the core and buffer off |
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
| 1 | 8 from 16 | 16 | 45 |
| 2 | 4 | 16 | 46 |
| 3 | 3 | 32 | 90 |
| 4 | 2 | 64 | 180 |
| 5 | 1 | 64 | 180 |
| 6 | 1 | 160 | 450 |
| final | choose the nearer of the last two codes | 160 | 450 |

The divider's first edge comes half a division after run rises, so a count of N over 16 reference cycles stands for (N - 0.5) times 40 MHz. Decision 1's target of 45 counts sits at 1.78 GHz and decision 2's target of 46 counts at 1.82 GHz. On the extracted core code 16 clears 1.78 GHz and the code after decision 1 (8 at every corner) clears 1.82 GHz by at least 1.1% (see Wiring capacitance in `doc/design_notes.rst`).

The logic's settle output is high from the moment en rises until the first window opens, and low otherwise. It closes the switch across the core's tail-filter resistor, so that the reference diode charges the 10 pF filter directly while the oscillator starts. The filter's own time constant is about 11 µs, and with the switch open its 1.1 MOhm resistor keeps the diode's noise off the tail gate.

A window that counts nothing, or a final count more than 10% from 450, raises fail and keeps the nearest code seen. Every wait is bounded in reference cycles. After done, run stays high and the divider runs freely. The targets of decisions 1 and 2 must never exceed 46 counts (1.82 GHz), and elaboration stops with an error if they do.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `honlo_top` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `layout/` | the Magic script that draws the core, the finger merge of its extraction and the script that plots it |
| `benches/` | ngspice decks and the measurement scripts of the benches |
| `sizer/` | the geometric-program sizer, its device sweep and the generated device fit |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | the design review table and the design notes |
