# didymorect

didymorect is a 915 MHz RF energy-harvesting macro on IHP SG13G2. Twelve Dickson rectifier units are regrouped by switches into 2, 3, 4, 6 or 12 series stages, and a hill-climbing search picks the grouping that delivers the most current into the host's storage node, which the host holds near 1.0 V during a search. The output current returns through a wide NMOS in weak inversion whose drain-source voltage a loop holds at about 16 mV, so its gate voltage is logarithmic in the current. Two 1 pF hold capacitors keep the present and the previous sample, and a trimmed PMOS-input StrongARM latch compares them. The search logic is SystemVerilog, run in ngspice through d_cosim.

```
 50 ohm port -- L-match (off-chip, inductor Q = 30) -- rf
                                                        |
            +----------------- rectifier ---------------+---- vstore (host, ~1.0 V) -- clamp
            |  12 rect_unit, 7 rect_mux, rect_drive (sel[3:0])
          rgnd (about -16 mV during a search)
            |
          sensor --- sense --- sample_hold --- comparator + trim_dac --- decision
            |        bypass     phase, both      strobe, trim[4:0]
           vss                        timing (strobe, lclk)   bias
          search_logic: lclk, rst_n, search, trim_test, decision -> sel, phase, both, bias_on, bypass, busy, cfg
```

## Results

The rows are the specification's, judged by `signoff run signoff/didymorect.toml` in clean-clone CI runs on this machine (`.ci/run`), on the schematics with estimated wire loads. A dash marks a part that is not built. The figures come from the run of commit 9cc56aa (4780 s). The comparator, the trim DAC and the integration nodes' wire estimate have been resized since for the drawn cells (`doc/notes/core.md`), and the rows of the sampling core (supply, hold, trimmed offset, search) have not yet been run again in CI.

| row | limit | worst figure | corner of the worst | from |
|---|---|---|---|---|
| sensitivity: current into 1.0 V at -13 dBm | at least 1 uA | 5.26 uA | slow_cold | schematic |
| supply current of bias, sensor, timing, sample-and-hold, comparator | at most 0.4 uA | 0.140 uA | typical only | schematic |
| bias start-up, slower of power-down, all-zero and power-up starts | at most 5 us | 4.06 us | slow_cold | schematic |
| sensor loop phase margin at 2 and 150 uA | at least 45 deg | 62.5 deg | slow_cold, 2 uA | schematic |
| hold droop over 20 us at 70 C | within 0.5 mV | -0.34 mV | fast_hot | schematic (the extracted sample and hold alone gives -0.117 mV, below) |
| trimmed offset at typical, 30 samples | within 1 mV | -0.32 mV | typical, sample 24 | schematic (the drawn comparator and trim DAC miss their own rows when extracted, below) |
| trimmed offset at every corner, 90 samples | within 2 mV | -0.55 mV | slow_cold, sample 23 | schematic |
| search step at -15 and -5 dBm | correct | correct at every corner and power (6 runs, each from the upper end of the pair closest above 15%) | every corner | schematic with the logic |
| whole search from reset at -10 dBm | at least 92% | 100% (0 0 1 2 3 4 4, as the ideal search) | typical | schematic with the logic |
| logic reset test, unknown outputs | 0 | 0 | | Icarus |
| logic routed, violations | 0 | 0 | | stock OpenROAD flow |
| logic setup and hold slack with a 5% derate | at least 0 ns | hold 0.080 ns | fast | stock OpenROAD flow |
| accuracy at -15, -10, -5 dBm, model against transistors, logic bench | | - | | model not built |

An earlier CI run (commit 13cedb8) failed the three search rows: the decision latch drove the decision pin's 1 pF through its weak pull-up and could not raise it, so every decision read as "probe better" (`doc/notes/core.md`). The comparator now drives the pin through an output inverter, and the comparator and trim benches load the pin with 1 pF. The search runs are listed in `doc/notes/search.md`.

Block figures that no row holds, all from the schematics:

| figure | value | run |
|---|---|---|
| output current into 1.0 V at -10 dBm, best configuration (2 stages), typical | 23.7 uA | rect_config, `doc/notes/rectifier.md` |
| peak efficiency into 1.0 V, typical (stretch row of the model, 25%) | 24.2% at -5 dBm | rect_config |
| sensor drop held, 2 to 150 uA, every corner | 11.9 to 17.7 mV | sensor_dc in `make test` |
| sensor step per 15%, 0.5 to 150 uA, every corner | 4.2 to 7.5 mV | sensor_dc in `make test` |
| tracking capacitor settled from 0.4 V above and from vss in 5 us, every corner | within 0.32 mV | settle in `make test` |
| clamp voltage at 300 uA | 1.21 V typical, 1.26 V slow_cold | clamp bench, `doc/notes/rectifier.md` |
| highest lv oxide voltage at -5 dBm, fast_hot | 1.39 V | stress bench, `doc/notes/rectifier.md` |
| untrimmed offset sigma, 30 samples at typical, slow_cold, fast_hot | 0.70, 0.70, 0.80 mV | trim in the CI run of commit 9cc56aa |
| trim DAC levels at fast_hot: largest fine step, fine range, coarse range | 0.373 mV, +-5.30 mV, +-35.2 mV | comparator bench, `doc/notes/core.md` |
| trim DAC fine range at slow_cold | +-3.27 mV (open, plan 4.5 mV) | comparator bench |
| comparator regeneration, slowest, slow_cold | 67.6 ns | comparator bench |

A schematic figure comes from ngspice on the xschem netlists with the kit's junction areas and estimated wire loads. The real-number model does not exist yet. Every row that is not met, and every part that is not built, is listed in `signoff/pending` with its reason.

## Using it

You need the tools of the `chip` machine: ngspice 45 with the kit's OSDI models and the `ivlng` shim for Icarus, xschem, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a whole search at typical, from reset at -10 dBm, with its progress printed:

```
make search
```

It builds the netlists and the logic, runs the `search_whole` bench through `signoff sim`, reports the simulated time every half minute, and ends with the configuration that the transistors chose in each period beside the ideal search. It takes more than an hour on one core (the whole-circuit run took 73 minutes in the last CI run).

Run the project's tests:

```
make test
```

They are the logic's sequence and reset benches in Icarus, a short deck in which the timing cell's lclk and slow ramps clock the logic through its input bridge, the tests of the search and flow measurements, the block budgets that no specification row holds (stress, clamp, switches, timing, sensor and tracking-capacitor settling at every corner, comparator decisions into the pin's 1 pF and the trim DAC's levels at slow_cold and fast_hot), the tests of the figure reader, and the trim procedure's tests. `.ci/run` installs what is missing, builds every netlist and the logic from source, runs `make test` beside `signoff run signoff/didymorect.toml`, prints `signoff/pending`, and ends with a line `N passed, N failed`. `signoff run` also applies four planted faults (a start-up capacitor on the wrong node, a reversed probe phase in the logic, a two-threshold logic bridge, and a decision latch that drives the pin without its buffer) and checks that each is caught. `.ci/run` signs off the three drawn cells in their own configurations beside it.

`make crossed` runs each block's shortest bench at four crossed corners (slow transistors at 0 C and 1.32 V, fast ones at 70 C and 1.08 V, and each process with the opposite passives), outside CI, and writes its figures to `build/crossed/figures.md`. Every row is met there, and the misses of the plan's budgets are in `doc/notes/crossed_corners.md` and `signoff/pending`.

`make all` also draws the sampling core's three cells (comparator, trim_dac and sample_hold) with `layout/core.tcl` in Magic, into `build/layout/`. Each drawn cell has a sign-off configuration of its own, which `.ci/run` runs: DRC in the kit's KLayout deck, LVS, extraction with coupling capacitance, and one row on the cell alone, simulated on the extracted cell (`doc/notes/layout.md`). These are the only figures from an extracted layout so far, and the specification's rows still run on the schematics.

| configuration | row | worst figure | corner | from |
|---|---|---|---|---|
| signoff/sample_hold.toml | droop over 20 us at 70 C, with the strobed comparator attached, within 0.5 mV | -0.117 mV | fast_hot | extracted sample and hold, SIGNOFF PASS |
| signoff/comparator.toml | charge per decision, at most 500 fC | 449.6 fC, and no regeneration within the strobe at 0.45 V | fast_hot, slow_cold | extracted comparator, open |
| signoff/trim_dac.toml | level of code 31 and of code 0, at least 20 mV each side | +23.02 and -22.81 mV | slow_cold | extracted trim DAC, SIGNOFF PASS |

All three pass DRC and LVS. The two drawn cells put about 37 fF of wiring on each integration node, which slowed the integration and divided the trim steps, so the comparator's latch devices and the DAC's units were resized for the drawn loads and the schematics now carry 39.5 fF on each integration node. The extracted comparator draws at most 450 fC a decision but still misses the strobe at slow_cold and 0.45 V. A tail switch strong enough to meet it broke the trim on the schematic, so a longer strobe or less integration capacitance is needed (`doc/notes/layout.md`). The trim DAC's configuration also plants a layout fault (a bit line slip in its device table), which LVS catches. `make layout` runs the project's own DRC and LVS scripts and writes snapshots, outside CI.

![drawn core cells: comparator, trim DAC, sample and hold](doc/figures/core_layout.png)

The picture is written by `make doc/figures/core_layout.png` (`layout/snapshot.py` in KLayout) from the drawn cells.

The whole circuit holds 210 MOS instances: 60 in the rectifier, 8 in the clamp, 8 in the bias, 19 in the sensor, 16 in the timing cell, 83 in the sampling core and 16 in the kit inverters that drive the logic's outputs.

A clean-clone CI run of commit 9cc56aa, alone on this machine's 8 cores, took 4780 s (80 minutes) and 527 minutes of CPU (user and system time of `.ci/run`), and ended "5 passed, 0 failed". `signoff run` took 4409 s for its rows and 362 s for its faults, the drawn cells' configurations ran beside it for their first 14 minutes, and `make test` (104 passed, 0 failed) for its first 12. The six whole-circuit step runs ended after 40 to 42 minutes and the 90 trim samples after 64. The critical path is the whole search from reset, which runs at a higher priority and ended after 73 minutes (63.6 us at 120 ps). The verdict was SIGNOFF OPEN with 16 of 25 rows met, every miss a model row in `signoff/pending`, and faults 4 of 4 caught. The run before it, of commit 285e30d, failed only because the sensitivity bench's first run, which starts beside some forty others, overran its 8 minutes (it took 10.4 minutes in the passing run). Both miss the 75 minutes aimed at (`ci_wall_time` in `signoff/pending`), and the measurements behind them are in `doc/notes/integration.md`.

## Project layout

| folder | contents |
|---|---|
| cells | leaf cells, xschem schematics |
| spice | assemblies: rectifier, core, top level, logic binding |
| rtl | search logic |
| flow | the logic's configuration for the kit's stock OpenROAD flow |
| benches | ngspice decks, shared bench includes, the search and flow bench scripts (Tcl) and the ideal-plant logic bench |
| trim | trim procedure and its command bench (Python) |
| layout | the core's Magic script, its LVS script and snapshot script, and their make targets |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests, test cases and planted faults |
| doc | design review and the design notes of each block |
