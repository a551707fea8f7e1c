# Crossed corners

The locked corners pair slow transistors with slow passives at the cold end and the low supply, and fast with fast at the hot end and the high supply. The specification's ranges also allow the crossings, and `make crossed` runs each block's shortest bench there, outside CI. The corners are in `signoff/crossed.toml`:

| corner | transistors | resistors, capacitors, HBT | temperature | vdd |
|---|---|---|---|---|
| slow_cold_high | ss | wcs | 0 C | 1.32 V |
| fast_hot_low | ff | bcs | 70 C | 1.08 V |
| slow_passives_fast | ss | bcs | 0 C | 1.08 V |
| fast_passives_slow | ff | wcs | 70 C | 1.32 V |

`tests/design/crossed.tcl` runs each bench's corners one after the other and the benches side by side, judges the figures against the specification's rows and the plan's budgets, prints every figure and writes `build/crossed/figures.md`. A bench that does not run, or a figure that is missing or garbled, makes it exit with an error. `tclsh tests/design/crossed.tcl BENCH ...` runs only the named benches.

| bench | checks |
|---|---|
| bias_startup | start within 5 us (row) |
| timing | lclk 250 to 800 ns after clk, one lclk edge per clk edge, no strobe with the bias off, strobe 30 to 200 ns wide |
| logic_clock | one logic step per lclk edge and per slow ramp |
| sensor_dc | sense window, step per 15% and drop held |
| sensor_loop | phase margin at 2 and 150 uA (row) |
| settle | tracking capacitor settled within 0.5 mV from 0.4 V above and from vss |
| rect_mux | switch on-resistances and leakage |
| clamp | 1.4 V at 300 uA, 20 nA at 1.0 V |
| hold | droop within 0.5 mV at 70 C (row) |
| comparator | no wrong decision, monotonic levels, fine steps of at most 0.4 mV, fine range 4.5 mV and coarse range 20 mV each side |
| sensitivity | 1 uA at -13 dBm (row) |

## Results

Only the timing cell has been run at the crossed corners so far (`tclsh tests/design/crossed.tcl timing` with the cells of commit b62b227, schematic). Every budget is met:

| corner | lclk delay | lclk edges per clk edge | strobe with the bias off | strobe width | strobe delay | average current |
|---|---|---|---|---|---|---|
| slow_cold_high | 713 ns | 1 | 0.58 mV | 121 ns | 111 ns | 25.3 nA |
| fast_hot_low | 326 ns | 1 | 0.44 mV | 75 ns | 46 ns | 26.6 nA |
| slow_passives_fast | 395 ns | 1 | 0.55 mV | 83 ns | 97 ns | 16.7 nA |
| fast_passives_slow | 595 ns | 1 | 0.35 mV | 109 ns | 55 ns | 45.9 nA |

The lclk delay is set by an RC delay and follows the resistor corner more than the transistors: fast transistors with slow passives give 595 ns, and slow transistors with fast passives 395 ns. The slowest strobe (slow_cold_high) ends 232 ns after its clock edge, so in the trim bench the strobe after the 0.75 us edge ends by 0.98 us, and that bench reads its decision at 1.05 us.

The other ten benches have not been run at these corners yet; `crossed_corners` in `signoff/pending` keeps the item open.
