# Search benches

The search benches run the whole macro on transistors, with the search logic compiled from `rtl/search_logic.sv` and run by Icarus through d_cosim, and compare what it does with an ideal search fed with the same rectifier currents. Both are command benches written in Tcl (`benches/search/`), because each one first runs the rectifier alone in every configuration to know which configuration really delivers more.

## Rectifier currents

`rect_config.sp` runs the rectifier alone into the host store at 1.0 V with the bypass closed (rgnd on vss), from the computed start of `rect_start.inc`, and averages the output current over the last microsecond of 3 us. The five configurations run as parallel jobs, one ngspice thread each, in folders of their own. These currents are the truth that every decision is judged against, so a ranking error of the sensor, the hold or the comparator shows as a wrong decision.

## Ideal search

`benches/rtl/search_ideal.sv` runs the unchanged RTL with an ideal plant. Each rising clock edge holds the measured current of the configuration applied in the low half into the capacitor that the logic selects, and the decision 50 ns later is the ideal comparison. The logic clock follows the clock by 400 ns, as the timing cell's does. The bench prints the configuration in each period, read where the transistor bench reads it.

## search_whole

A whole search from reset at -10 dBm at typical. Reset, a search request at 1 us, and clock edges from 2 us on, every 10 us. The configuration pins are read 1.5 us after each rising clock edge, once the logic clock (at most 0.8 us after the edge) has applied the next configuration, seven periods in all (warm-up, five samples and the end of the sweep), so the run stops at 63.6 us. The chosen configuration is the one on the pins in the last period, and `delivered_pct` is its current over the best configuration's current, both from the rectifier runs. The log of the whole-circuit run also prints sense and both held voltages just before each clock edge. At -10 dBm at typical every step of the sweep goes to a better neighbour, so a decision stuck at "better" still ends in the best configuration; the step runs, in which one of the two runs expects a "worse" decision, are the ones that catch it (doc/notes/core.md).

## search_step

One search step at the power that the row sets, from a settled configuration. The bench takes the neighbouring pair whose currents differ by the smallest ratio at or above 1.15 and runs the whole circuit once for three periods (start, probe, decision), started from the configuration of the pair with fewer stages (`from_upper`). The search probes the neighbour with more stages first, so the decision is on the chosen pair.

Up to commit b62b227 a second run started from the other end of the pair. Its first probe went one step further in stage count, so it decided another pair, and it was left out to bring CI within its time limit. The decisions expected by the remaining runs are mixed: in the CI run of b62b227 the runs from the upper end stayed at typical and fast_hot at -15 dBm and at every corner at -5 dBm, and moved at slow_cold at -15 dBm. A decision stuck at "probe worse" therefore fails search_step_m15 at slow_cold and search_whole_typical, whose every step moves, and a decision stuck at "probe better" fails the other step runs.

Each run starts in the warm-up period of a search from a settled configuration: the rectifier settled in the starting configuration (`rect_start.inc`) and the logic placed by `benches/rtl/search_logic_preset.sv` in its warm-up state (bias on, bypass open). An early clock pulse from 10 ns to 1 us ends the warm-up as a real search does, and its falling edge boosts the gate of the switch that tracks the starting sample. The first regular clock edge follows at 6 us. Without the early pulse the hold switch saw no falling clock edge, its gate was never boosted, and at slow_cold a capacitor starting at 0.45 V was still at 0.44 V after 6 us. The hold capacitors start from the worst state that an earlier search can leave. The capacitor that will hold the worse of the start and the probe starts at the top of the sense window (0.45 V) and the other at the bottom (0.05 V), so a capacitor that does not settle within its window makes the worse configuration look better. Both capacitors track for exactly one 5 us window. The start is read at 5 us, and the probe and the decision 1.5 us after the first and the second clock edge, so a run stops at 17.6 us. The warm-up from reset and the bias start from power-down are covered by search_whole and bias_startup. The reverse probe on transistors, with its starting sample held for 20 us, is not run by this bench, because a fourth period costs 10 us of whole-circuit simulation at every corner and power. The RTL sequence bench covers its logic and the hold bench its droop over 20 us.

The start and probe periods must match the ideal search. The decision must match it when the pair differs by 15% or more, and is not judged otherwise. A run whose decision would not be judged, known from the rectifier currents before it starts, is not run, and the bench then prints `correct = 0`. `correct` is 1 when the judged decision matches. `pair_ratio` and `decisions_judged` are printed with it.

## Simulation settings and cost

Trapezoidal integration with a 100 ps step limit, chosen on the ratio of neighbouring configurations' currents (`integration.md`). The rectifier runs that give the true currents use 50 ps. The whole circuit has 210 MOS instances: 60 in the rectifier, 8 in the clamp, 8 in the bias, 19 in the sensor, 16 in the timing cell, 83 in the sampling core (14 in sample_hold, 35 in the comparator, 34 in the trim DAC) and 16 in the kit inverters that drive the logic's outputs into the analog blocks. With the first-cut core (163 MOS) it cost 5.5 to 8 ms of CPU per time point, depending on the load of the machine. The whole search from reset runs at 120 ps (`integration.md`).

## Results

Runs of `signoff run signoff/didymorect.toml` in the clean-clone CI run of commit 62ae169 on this machine, on the schematics. The held voltages are those just before the decision's clock edge at 16 us; ha holds the start and hb the probe. The wall time of a step run is that of its whole-circuit run, after its rectifier runs.

| bench | corner | power | pair and ratio | whole circuit | ideal | result | ha, hb at 16 us | wall time |
|---|---|---|---|---|---|---|---|---|
| search_whole | typical | -10 dBm | | 0 0 1 2 3 4 4 | 0 0 1 2 3 4 4 | 100% delivered | | 90.6 min |
| search_step | typical | -15 dBm | 0 and 1, 1.670 | 1 0 2 | 1 0 2 | correct (stays) | 0.2080, 0.1930 V | 33 min |
| search_step | slow_cold | -15 dBm | 2 and 3, 1.306 | 3 2 1 | 3 2 1 | correct (moves) | 0.2718, 0.2842 V | 32 min |
| search_step | fast_hot | -15 dBm | 1 and 2, 1.218 | 2 1 3 | 2 1 3 | correct (stays) | 0.1466, 0.1411 V | 34 min |
| search_step | typical | -5 dBm | 2 and 3, 1.282 | 3 2 4 | 3 2 4 | correct (stays) | 0.3334, 0.3239 V | 37 min |
| search_step | slow_cold | -5 dBm | 2 and 3, 1.280 | 3 2 4 | 3 2 4 | correct (stays) | 0.4100, 0.4010 V | 36 min |
| search_step | fast_hot | -5 dBm | 2 and 3, 1.283 | 3 2 4 | 3 2 4 | correct (stays) | 0.2632, 0.2535 V | 36 min |

The clean-clone CI run of commit 9cc56aa, with the redrawn clamp and the resized rect_mux cascade PMOS, gave the same sequences in every run, and its whole search took 73 minutes. The wall times were taken with the rest of the CI run on the machine's 8 cores, the step runs at a lower priority. The closest decision, at fast_hot and -15 dBm, compared 5.5 mV on the hold capacitors. The CI run of b62b227 also ran the start from the lower end of each pair, and every one of those decisions was correct (slow_cold at -15 dBm was not judged).

In the CI run of commit 13cedb8, before the output buffer, the same held voltages gave the wrong decision wherever the probe was worse (typical -15 dBm from 1, fast_hot -15 dBm from both ends, every -5 dBm case), because the decision latch could not raise the pin (`doc/notes/core.md`), and the whole search went 0 0 1 2 1 1 1 (48.2%).
