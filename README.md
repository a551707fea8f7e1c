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

The rows are the specification's, judged by `signoff run signoff/didymorect.toml` in the clean-clone CI run of commit 0552c7d on this machine (`.ci/run`, 2217 s), whose circuits and benches are those of this commit. The comparator, the trim DAC and the sample and hold run from their extracted layouts (capacitance with coupling, parallel fingers merged) in every bench that uses them, and the other blocks run as schematics with the kit's junction areas and estimated wire loads. "Extracted core" below means exactly that. A dash marks a part that is not built.

| row | limit | worst figure | corner of the worst | from |
|---|---|---|---|---|
| sensitivity: current into 1.0 V at -13 dBm | at least 1 uA | 5.26 uA | slow_cold | schematic |
| supply current of bias, sensor, timing, sample-and-hold, comparator, with 5 fF on decision | at most 0.4 uA | 0.194 uA, and the comparator also supplies the host pin's charge, its capacitance times vdd at each rising decision | typical only | schematic blocks, extracted core |
| bias start-up, slower of power-down, all-zero and power-up starts | at most 5 us | 4.06 us | slow_cold | schematic |
| sensor loop phase margin at 2 and 150 uA, a hold capacitor tracking | at least 45 deg | 63.1 deg | slow_cold, 2 uA | schematic |
| sensor loop phase margin at 2 and 150 uA, both hold capacitors holding (the project's row) | at least 45 deg | 50.6 deg | slow_cold, 2 uA | schematic sensor, extracted core |
| hold droop over 20 us at 70 C, strobed comparator attached, with sense at the held level | within 0.5 mV | 0.189 mV | slow_cold at 70 C | extracted core |
| trimmed offset at typical, 30 samples | within 1 mV | 0.43 mV | typical, sample 5 | extracted core |
| trimmed offset at every corner, 90 samples | within 2 mV | 0.74 mV | fast_hot, sample 29 | extracted core |
| search step at -15 and -5 dBm | correct | correct at every corner and power (6 runs, each from the upper end of the pair closest above 15%) | every corner | extracted core, schematic blocks, logic |
| whole search from reset at -10 dBm | at least 92% | 100% (0 0 1 2 3 4 4, as the ideal search) | typical | extracted core, schematic blocks, logic |
| logic reset test, unknown outputs | 0 | 0 | | Icarus |
| logic routed, violations | 0 | 0 | | stock OpenROAD flow |
| logic setup and hold slack with a 5% derate | at least 0 ns | hold 0.080 ns | fast | stock OpenROAD flow |
| accuracy at -15, -10, -5 dBm, model against transistors, logic bench | | - | | model not built |

signoff labels every transistor row "met on the schematic", because each of these benches also holds blocks that are not drawn.

An earlier CI run (commit 13cedb8) failed the three search rows: the decision latch drove the decision pin's 1 pF through its weak pull-up and could not raise it, so every decision read as "probe better" (`doc/notes/core.md`). The comparator now drives the pin through an output inverter, and the comparator and trim benches load the pin with 1 pF. The search runs are listed in `doc/notes/search.md`.

Block figures that no row holds, from the schematics unless marked:

| figure | value | run |
|---|---|---|
| output current into 1.0 V at -10 dBm, best configuration (2 stages), typical | 23.7 uA | rect_config, `doc/notes/rectifier.md` |
| peak efficiency into 1.0 V, typical (stretch row of the model, 25%) | 24.2% at -5 dBm | rect_config |
| sensor drop held, 2 to 150 uA, every corner | 12.7 to 19.1 mV | sensor_dc in `make test` |
| sensor step per 15%, 0.5 to 150 uA, every corner | 4.2 to 7.7 mV | sensor_dc in `make test` |
| tracking capacitor settled from 0.4 V above and from vss in 5 us, every corner | within 0.13 mV (-0.128 mV at fast_hot, extracted sample and hold) | settle in `make test` |
| clamp voltage at 300 uA | 1.21 V typical, 1.26 V slow_cold | clamp bench, `doc/notes/rectifier.md` |
| highest lv oxide voltage at -5 dBm, fast_hot | 1.39 V | stress bench, `doc/notes/rectifier.md` |
| untrimmed offset sigma, 30 samples at typical, slow_cold, fast_hot | 0.93, 0.78, 1.17 mV (extracted core, aim 1.2 mV) | trim in the CI run of commit 0552c7d |
| change of the trimmed offset between the 0.05 and 0.45 V common modes, 90 samples | at most 0.28 mV (extracted core, aim 0.3 mV) | trim in the CI run of commit 0552c7d |
| trim DAC levels at fast_hot: largest fine step, fine range, coarse range | 0.363 mV, +5.10 and -5.27 mV, +43.8 and -44.0 mV (extracted core) | comparator bench, `doc/notes/core.md` |
| trim DAC fine range and coarse range at slow_cold | +3.17 and -3.26 mV (open, plan 4.5 mV), +-30.8 mV (extracted core) | comparator bench |
| comparator regeneration, slowest, slow_cold | 44.0 ns (extracted core) | comparator bench |

The trim procedure refuses a part whose offset at 27 C and 1.2 V lies beyond the trim DAC's fine segment (4.18 and 4.35 mV at typical on the extracted core), because no code between the end of the fine segment and the coarse level trims it (`doc/notes/trim.md`).

A schematic figure comes from ngspice on the xschem netlists with the kit's junction areas and estimated wire loads. The real-number model does not exist yet. Every row that is not met, and every part that is not built, is listed in `signoff/pending` with its reason.

## Using it

You need the tools of the `chip` machine: ngspice 45 with the kit's OSDI models and the `ivlng` shim for Icarus, xschem, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a whole search at typical, from reset at -10 dBm, with its progress printed:

```
make search
```

It builds the netlists and the logic, runs the `search_whole` bench through `signoff sim`, reports the simulated time every half minute, and ends with the configuration that the transistors chose in each period beside the ideal search. It takes about half an hour on one core of this machine (the whole-circuit run ended after 32 minutes in the last CI run).

Run the project's tests:

```
make test
```

They are the logic's sequence and reset benches in Icarus, a short deck in which the timing cell's lclk and slow ramps clock the logic through its input bridge, the tests of the search and flow measurements, the block budgets that no specification row holds (stress, clamp, switches, timing, sensor and tracking-capacitor settling at every corner, comparator decisions into the pin's 1 pF and the trim DAC's levels at slow_cold and fast_hot), the tests of the figure reader, and the trim procedure's tests. `.ci/run` installs what is missing, builds every netlist and the logic from source, runs `make test` beside `signoff run signoff/didymorect.toml`, prints `signoff/pending`, and ends with a line `N passed, N failed`. `signoff run` also applies four planted faults (a start-up capacitor on the wrong node, a reversed probe phase in the logic, a two-threshold logic bridge, and a decision latch that drives the pin without its buffer) and checks that each is caught. `.ci/run` signs off the three drawn cells in their own configurations beside it.

`make crossed` runs each block's shortest bench at four crossed corners (slow transistors at 0 C and 1.32 V, fast ones at 70 C and 1.08 V, and each process with the opposite passives), outside CI, and writes its figures to `build/crossed/figures.md`. Every row is met there, and the misses of the plan's budgets are in `doc/notes/crossed_corners.md` and `signoff/pending`.

`make all` also draws the sampling core's three cells (comparator, trim_dac and sample_hold) with `layout/core.tcl` in Magic, into `build/layout/`, and merges the parallel fingers of each extracted device (`layout/merge.tcl`) into the netlists that the main configuration simulates (`doc/notes/layout.md`). Each drawn cell also has a sign-off configuration of its own, which `.ci/run` runs: DRC in the kit's KLayout deck, LVS, Magic's extraction with coupling capacitance, and one row on the cell alone, simulated on Magic's extracted cell with the other cell of the pair as a schematic. The figures are from the CI run of commit 0552c7d:

| configuration | row | worst figure | corner | verdict |
|---|---|---|---|---|
| signoff/sample_hold.toml | droop over 20 us at 70 C, with the strobed comparator attached and sense at the held level, within 0.5 mV | -0.121 mV | fast_hot | SIGNOFF PASS |
| signoff/comparator.toml | charge per decision, at most 500 fC | 500.4 fC | fast_hot | SIGNOFF OPEN (`comparator:spec:charge`) |
| signoff/trim_dac.toml | level of code 31 and of code 0, at least 20 mV each side | +30.36 and -29.99 mV | slow_cold | SIGNOFF PASS |

All three pass DRC and LVS. Drawn, the two cells put about 37 fF of wiring on each integration node, which slowed the integration and divided the trim steps, so the comparator's tail, pair load and latch devices and the DAC's units were resized for the drawn loads, and the comparator's xp and xn got shielded tracks of their own after the extraction showed them coupled to two different switching nets. The tail that lets the comparator decide within the trim bench's short strobe at slow_cold puts the charge 0.4 fC over its row (`doc/notes/core.md`). The trim DAC's configuration also plants a layout fault (a bit line slip in its device table), which LVS catches. `make layout` runs the project's own DRC and LVS scripts and writes snapshots, outside CI.

![drawn core cells: comparator, trim DAC, sample and hold](doc/figures/core_layout.png)

The picture is written by `make doc/figures/core_layout.png` (`layout/snapshot.py` in KLayout) from the drawn cells.

The whole circuit holds 211 MOS instances: 60 in the rectifier, 8 in the clamp, 8 in the bias, 19 in the sensor, 16 in the timing cell, 84 in the sampling core (its merged extracted netlists, one of them the input pair's dummies) and 16 in the kit inverters that drive the logic's outputs.

A clean-clone CI run of commit 0552c7d, alone on this machine's 8 cores, took 2217 s (37 minutes) and 283 minutes of CPU (user and system time of `.ci/run`), and ended "5 passed, 0 failed". `signoff run` took 2185 s for its rows and 28 s for its faults. The drawn cells' configurations and `make test` (119 passed, 0 failed) ran beside it. The six whole-circuit step runs ended after 17.6 minutes at most, the whole search from reset, which runs at a higher priority, after 32.2 minutes, and the 90 trim samples after 35.3 minutes, which makes them the critical path since their compares track for 0.5 us (`doc/notes/trim.md`). The verdict was SIGNOFF OPEN with 17 of 26 rows met, every miss a model row in `signoff/pending`, and faults 4 of 4 caught. The run of commit 2405873 before it took 2053 s and failed the trimmed offset at the corners (`doc/notes/trim_short_tracking.md`), and the runs of commits 8f64a3e (2276 s) and da676d9 (2181 s) were green. This machine ran the same whole-circuit deck about twice as fast as the one of the earlier CI runs in `doc/notes/integration.md`, where a clean-clone run of commit 9cc56aa took 4780 s, and the CI machine ran commit 4c8f9ff in 4676 s.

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
