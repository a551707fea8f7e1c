# Logic clock seen twice

The whole-circuit step runs took two decisions on every rising edge of lclk. From configuration 1 at -15 dBm at typical the transistors went 1, 2, 1 where the ideal search goes 1, 0, 2, and the whole search from reset at -10 dBm delivered 25.8% of the best configuration's current.

The cause is the adc_bridge in front of the logic's inputs (`logic_in` in `spice/didymorect.spice`). Its two thresholds, at 0.45 and 0.55 of the supply, read the band between them as x. The lclk edge from the timing cell crosses that band over a few time steps, and Icarus takes both the 0-to-x and the x-to-1 change as a rising edge, so `always_ff @(posedge clk)` runs twice.

The fix is one threshold at half the supply (`in_low` and `in_high` both `{0.5*vdd}`), so that an input never reads as x. In a small deck, a ramp from 0 to 1.2 V in 100 ns through such a bridge gave one clean change at its midpoint. The fix is not applied yet. The whole-circuit benches take about an hour, and the runs with the fix in place could not finish before the end of the work that found the fault, so the search rows stay open with this note as their reason.

With the fix in place (commit 88a467e), `signoff run --only spec --items=search_step_m15` and `--items=search_step_m5` ran every corner. Four of the six corner and power cases then matched the ideal search in both runs. Three runs still took a wrong decision on a pair 15% or more apart, so both step rows would stay open after the fix:

| case | run | pair and currents | transistors | ideal |
|---|---|---|---|---|
| slow_cold, -15 dBm | from_upper | start 3 (1.18 uA), probe 2 (1.54 uA) | 3, 2, 4 | 3, 2, 1 |
| typical, -15 dBm | from_lower | start 0 (1.52 uA), probe 1 (2.53 uA) | 0, 1, 0 | 0, 1, 2 |
| slow_cold, -5 dBm | from_upper | start 3 (51.8 uA), probe 2 (40.5 uA) | 3, 2, 1 | 3, 2, 4 |

The whole search from reset was not run to its end with the fix.
