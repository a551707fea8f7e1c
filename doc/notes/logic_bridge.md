# Logic clock seen twice

The whole-circuit step runs took two decisions on every rising edge of lclk. From configuration 1 at -15 dBm at typical the transistors went 1, 2, 1 where the ideal search goes 1, 0, 2, and the whole search from reset at -10 dBm delivered 25.8% of the best configuration's current.

The cause is the adc_bridge in front of the logic's inputs (`logic_in` in `spice/didymorect.spice`). Its two thresholds, at 0.45 and 0.55 of the supply, read the band between them as x. The lclk edge from the timing cell crosses that band over a few time steps, and Icarus takes both the 0-to-x and the x-to-1 change as a rising edge, so `always_ff @(posedge clk)` runs twice.

The fix is one threshold at half the supply (`in_low` and `in_high` both `{0.5*vdd}`), so that an input never reads as x. The logic, its bridges and the kit inverters behind it now sit in one subcircuit (`search_io` in `spice/search_logic.spice`), which the top level and the short decks share.

Two short decks hold the fix. `logic_clock` clocks the logic with the timing cell's real lclk (a 250 kHz clk, so that eight periods take 34 us), and `logic_ramp` with 1 us ramps. In both the decision follows the complement of phase, so every probe is better and the sweep from reset steps exactly once per edge, and the decks count the wrong configuration or busy readings after eight edges. `make test` runs both at every corner (tests/logic/clock.test), about 10 s of CPU per run. With the old thresholds of 0.45 and 0.55 of the supply both decks read 5 wrong steps of 8 at typical, and the planted fault `bridge_two_thresholds` puts them back to show that the test catches it.

The whole-circuit runs print "Error: time reversal in Icarus Shim VPI" once, just after the reset edge at 0.2 us, when ngspice backs up a step by about 10 fs after the logic has taken an input change. The shim only reports it and keeps the later time, so the logic sees that input 10 fs late.

With the fix in place (commit 88a467e), `signoff run --only spec --items=search_step_m15` and `--items=search_step_m5` ran every corner. Four of the six corner and power cases then matched the ideal search in both runs. Three runs still took a wrong decision on a pair 15% or more apart, so both step rows would stay open after the fix:

| case | run | pair and currents | transistors | ideal |
|---|---|---|---|---|
| slow_cold, -15 dBm | from_upper | start 3 (1.18 uA), probe 2 (1.54 uA) | 3, 2, 4 | 3, 2, 1 |
| typical, -15 dBm | from_lower | start 0 (1.52 uA), probe 1 (2.53 uA) | 0, 1, 0 | 0, 1, 2 |
| slow_cold, -5 dBm | from_upper | start 3 (51.8 uA), probe 2 (40.5 uA) | 3, 2, 1 | 3, 2, 4 |

The whole search from reset was not run to its end with the fix.
