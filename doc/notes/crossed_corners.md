# Crossed corners

The locked corners pair slow transistors with slow passives at the cold end and the low supply, and fast with fast at the hot end and the high supply. The specification's ranges also allow the crossings, and `make crossed` runs each block's shortest bench there, outside CI. The corners are in `signoff/crossed.toml`:

| corner | transistors | resistors, capacitors, HBT | temperature | vdd |
|---|---|---|---|---|
| slow_cold_high | ss | wcs | 0 C | 1.32 V |
| fast_hot_low | ff | bcs | 70 C | 1.08 V |
| slow_passives_fast | ss | bcs | 0 C | 1.08 V |
| fast_passives_slow | ff | wcs | 70 C | 1.32 V |

`tests/design/crossed.tcl` runs every bench at every corner side by side, each `signoff sim` in an output folder of its own under `build/crossed/runs`, judges the figures against the specification's rows and the plan's budgets, prints every figure and writes `build/crossed/figures.md`. A bench that does not run, or a figure that is missing or garbled, makes it exit with an error. `tclsh tests/design/crossed.tcl BENCH ...` runs only the named benches.

| bench | checks |
|---|---|
| bias_startup | start within 5 us (row) |
| timing | lclk 250 to 800 ns after clk, one lclk edge per clk edge, no strobe with the bias off, strobe 30 to 200 ns wide |
| logic_clock | one logic step per lclk edge and per slow ramp |
| sensor_dc | sense window, step per 15% and drop held |
| sensor_loop | phase margin at 2 and 150 uA with a hold capacitor tracking (row) and with both holding (`sensor_loop_holding`) |
| settle | tracking capacitor settled within 0.5 mV from 0.4 V above and from vss |
| rect_mux | switch on-resistances and leakage |
| clamp | 1.4 V at 300 uA, 20 nA at 1.0 V |
| hold | droop within 0.5 mV at 70 C (row) |
| comparator | no wrong decision, monotonic levels, fine steps of at most 0.4 mV, fine range 4.5 mV and coarse range 20 mV each side |
| sensitivity | 1 uA at -13 dBm (row) |

## Results

Every bench was run at every crossing by `make crossed` with the cells of commit 42817e6 on the schematics (9 minutes of wall time and 46 minutes of CPU on this machine, with a search step run and `make layout` beside it). Every row is met. The sensor's figures are in the last table below. The clamp and the cascade PMOS of rect_mux were changed afterwards, and their rows below come from the clamp and rect_mux benches rerun at each crossing with the new cells (`signoff sim signoff/crossed.toml`, schematic). Two of the plan's budgets are missed, each at one crossing and each in a block of its own.

| figure | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow | limit |
|---|---|---|---|---|---|
| bias start-up, slowest start | 3.68 us | 3.08 us | 3.29 us | 3.51 us | 5 us (row) |
| hold droop over 20 us at 70 C | -0.025 mV | -0.337 mV | -0.032 mV | -0.277 mV | 0.5 mV (row) |
| sensitivity, current at -13 dBm | 5.28 uA | 9.87 uA | 5.28 uA | 9.78 uA | 1 uA (row) |
| lclk delay | 713 ns | 326 ns | 395 ns | 595 ns | 250 to 800 ns |
| lclk edges per clk edge, wrong logic steps | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| strobe width | 121 ns | 75 ns | 83 ns | 109 ns | 30 to 200 ns |
| switch resistance, cascade | 286 ohm | 269 ohm | 919 ohm | 168 ohm | 1000 ohm |
| switch leakage | 0.14 nA | 9.09 nA | 0.14 nA | 8.76 nA | 10 nA |
| clamp voltage at 300 uA | 1.259 V | 1.087 V | 1.259 V | 1.087 V | 1.4 V |
| clamp current at 1.0 V | 0.007 nA | 3.50 nA | 0.007 nA | 3.50 nA | 20 nA |
| comparator wrong decisions, levels monotonic | 0, yes | 0, yes | 0, yes | 0, yes | 0, yes |
| trim fine step, largest | 0.355 mV | 0.355 mV | 0.294 mV | 0.393 mV | 0.4 mV |
| trim fine range, smaller side | 5.08 mV | 5.05 mV | **4.18 mV** | 5.58 mV | 4.5 mV |
| trim coarse range, smaller side | 36.5 mV | 35.4 mV | 30.9 mV | 38.5 mV | 20 mV |

`make crossed` was run again with the cells of commit 29ba146, in which the comparator, the trim DAC and the sample and hold run from their extracted layouts with merged fingers (2 minutes 56 s of wall time and 19 minutes of CPU, alone). Every row is met again, and the bias, timing, logic clock, rect_mux and clamp figures are those of the table. The figures that the drawn cells change:

| figure | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow | limit |
|---|---|---|---|---|---|
| hold droop over 20 us at 70 C | 0.214 mV | 0.092 mV | 0.221 mV | 0.089 mV | 0.5 mV (row) |
| comparator wrong decisions, levels monotonic | 0, yes | 0, yes | 0, yes | 0, yes | 0, yes |
| trim fine step, largest | 0.304 mV | 0.302 mV | 0.228 mV | 0.363 mV | 0.4 mV |
| trim fine range, smaller side | **4.23 mV** | **4.18 mV** | **3.18 mV** | 5.07 mV | 4.5 mV |
| trim coarse range, smaller side | 39.0 mV | 37.3 mV | 30.9 mV | 43.6 mV | 20 mV |

The fine range is below the plan at three crossings, as at slow_cold and typical (`trim_fine_range`).

`make crossed` was run once more after the sensor loop's compensation change (`doc/notes/sensor_holding_margin.md`), on the extracted core cells (199 s of wall time, alone). Every row is met, and the comparator figures are those above. The sensor's figures:

| figure | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow | limit |
|---|---|---|---|---|---|
| sensor loop phase margin at 2 uA, tracking and holding | 63.2, 50.8 deg | 80.4, 70.8 deg | 61.3, 46.8 deg | 83.5, 77.0 deg | 45 deg (rows) |
| sensor loop phase margin at 150 uA, tracking and holding | 70.6, 60.2 deg | 81.7, 74.4 deg | 68.4, 56.4 deg | 85.0, 80.4 deg | 45 deg (rows) |
| sense at 2 and 150 uA | 0.304, 0.445 V | 0.107, 0.292 V | 0.298, 0.438 V | 0.121, 0.310 V | 0.05 to 0.45 V |
| sense step per 15%, smallest | 4.19 mV | 5.17 mV | 4.19 mV | 5.22 mV | 3.6 mV |
| sensor drop, largest | 16.4 mV | 15.8 mV | 18.9 mV | 12.0 mV | 20 mV |
| tracking capacitor error, worst of six | -0.05 mV | -0.11 mV | 0.05 mV | **-1.67 mV** | 0.5 mV |

At fast_passives_slow the tracking capacitor ends 0.95 to 1.67 mV low from 0.4 V above and 0.22 to 0.72 mV low from vss.

What failed:

- **Tracking capacitor at fast_passives_slow** (ff, wcs, 70 C, 1.32 V). From 0.4 V above it ends 0.95 to 1.67 mV low, and from vss 0.22 to 0.72 mV low. The slew boost releases late and leaves sense 19 to 29 mV below its operating point at 2.5 us, and the loop, whose tracking crossover is only 0.11 to 0.14 MHz at this corner, brings it back with a time constant of about 1.2 us (`doc/notes/sensor.md`). It needs the boost to turn off before sense reaches its operating point, and it is listed in `signoff/pending`.
- **Switch leakage at fast_hot_low** was 13.6 nA against the plan's 10 nA with the earlier cell. At 1.08 V the off cascade PMOS has its gate only 80 mV above its source, and its channel carried 6.4 nA beside the 6.4 nA of the cascade NMOS. A longer cascade PMOS (w=80u l=0.3u, with the earlier gate area) brings it to 9.09 nA. The attempts and the current split are in the rectifier notes (Rectifier, switches and clamp, section Leakage at low supply).
- **Trim fine range** at slow_passives_fast, 4.18 mV, as at slow_cold (`trim_fine_range`), because the step follows n U_T and the pair's current.

The lclk delay is set by an RC delay and follows the resistor corner more than the transistors: fast transistors with slow passives give 595 ns, and slow transistors with fast passives 395 ns. The slowest strobe (slow_cold_high) ends 232 ns after its clock edge, and the trim bench reads a compare's decision 0.3 us after the clock edge that starts its strobe.
