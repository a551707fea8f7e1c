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

The rows are the specification's, judged by `signoff run signoff/didymorect.toml` in a CI run of commit d384aec on this machine (`.ci/run`, 3720 s), on the schematics with estimated wire loads. A dash marks a part that is not built.

| row | limit | worst figure | corner of the worst | from |
|---|---|---|---|---|
| sensitivity: current into 1.0 V at -13 dBm | at least 1 uA | 5.26 uA | slow_cold | schematic |
| supply current of bias, sensor, timing, sample-and-hold, comparator | at most 0.4 uA | 0.139 uA | typical only | schematic |
| bias start-up, slower of power-down, all-zero and power-up starts | at most 5 us | 4.06 us | slow_cold | schematic |
| sensor loop phase margin at 2 and 150 uA | at least 45 deg | 75.8 deg | slow_cold, 2 uA | schematic |
| hold droop over 20 us at 70 C | within 0.5 mV | -0.23 mV | fast_hot | schematic (layout not drawn) |
| trimmed offset at typical, 30 samples | within 1 mV | 1.78 mV, 7 samples outside | typical | schematic (layout not drawn), open |
| trimmed offset at every corner, 90 samples | within 2 mV | -7.02 mV, 4 samples outside | fast_hot | schematic (layout not drawn), open |
| search step at -15 and -5 dBm | correct | see below | every corner | schematic with the logic |
| whole search from reset at -10 dBm | at least 92% | see below | typical | schematic with the logic |
| logic reset test, unknown outputs | 0 | 0 | | Icarus |
| logic routed, violations | 0 | 0 | | stock OpenROAD flow |
| logic setup and hold slack with a 5% derate | at least 0 ns | hold 0.080 ns | fast | stock OpenROAD flow |
| accuracy at -15, -10, -5 dBm, model against transistors, logic bench | | - | | model not built |

In that run the search rows failed (step decisions 0 at every corner and power, whole search 25.8%) because the logic was clocked twice on every lclk edge; see `doc/notes/logic_bridge.md`. The fix is known and not yet run on the whole circuit, so the three search rows are open.

Block figures that no row holds, all from the schematics:

| figure | value | run |
|---|---|---|
| output current into 1.0 V at -10 dBm, best configuration (2 stages), typical | 23.7 uA | rect_config, `doc/notes/rectifier.md` |
| peak efficiency into 1.0 V, typical (stretch row of the model, 25%) | 24.2% at -5 dBm | rect_config |
| sensor drop held, 2 to 150 uA, every corner | 11.9 to 17.7 mV | sensor_dc in `make test` |
| sensor step per 15%, 0.5 to 150 uA, every corner | 4.2 to 7.5 mV | sensor_dc in `make test` |
| clamp voltage at 300 uA | 1.37 V typical, 1.56 V slow_cold (open) | clamp in `make test` |
| highest lv oxide voltage at -5 dBm, fast_hot | 1.47 V | stress in `make test` |
| untrimmed offset sigma, 30 typical samples | 1.41 mV | trim in the CI run |
| trim DAC span at typical | -4.94 to +5.00 mV (open) | comparator bench, `doc/notes/core.md` |

A schematic figure comes from ngspice on the xschem netlists with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the real-number model does not exist yet. Every row that is not met, and every part that is not built, is listed in `signoff/pending` with its reason.

## Using it

You need the tools of the `chip` machine: ngspice 45 with the kit's OSDI models and the `ivlng` shim for Icarus, xschem, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a whole search at typical, from reset at -10 dBm, with its progress printed:

```
make search
```

It builds the netlists and the logic, runs the `search_whole` bench through `signoff sim`, reports the simulated time every half minute, and ends with the configuration that the transistors chose in each period beside the ideal search. It takes about an hour on one core.

Run the project's tests:

```
make test
```

They are the logic's sequence and reset benches in Icarus, the tests of the search and flow measurements, the block budgets that no specification row holds (stress, clamp, switches, timing and sensor at every corner), and the trim procedure's tests. `.ci/run` installs what is missing, builds every netlist and the logic from source, runs `make test`, runs `signoff run signoff/didymorect.toml` whole, prints `signoff/pending`, and ends with a line `N passed, N failed`.

A whole CI run took 3720 s (62 minutes) on this machine's 8 cores, of which `signoff run` took 58 minutes and `make test` about 5. The critical path is search_whole, about 53 s of CPU per simulated microsecond for 64 us, with the 12 whole-circuit step runs, the 90 trim samples and the rectifier runs beside it at a lower priority. The 30-minute aim is missed, and a machine with 2 cores would need about three hours, past CI's limit.

## Project layout

| folder | contents |
|---|---|
| cells | leaf cells, xschem schematics |
| spice | assemblies: rectifier, core, top level, logic binding |
| rtl | search logic |
| flow | the logic's configuration for the kit's stock OpenROAD flow |
| benches | ngspice decks, shared bench includes, the search and flow bench scripts (Tcl) and the ideal-plant logic bench |
| trim | trim procedure and its command bench (Python) |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests, test cases and planted faults |
| doc | design review and the design notes of each block |
