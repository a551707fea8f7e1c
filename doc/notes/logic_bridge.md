# Logic clock seen twice

The first whole-circuit step runs took two decisions on every rising edge of lclk. From configuration 1 at -15 dBm at typical the transistors went 1, 2, 1 where the ideal search goes 1, 0, 2.

The cause was the adc_bridge in front of the logic's inputs. Its two thresholds, at 0.45 and 0.55 of the supply, read the band between them as x. The lclk edge from the timing cell crosses that band over a few time steps, and Icarus takes both the 0-to-x and the x-to-1 change as a rising edge, so `always_ff @(posedge clk)` ran twice.

The bridge now has one threshold at half the supply, so an input never reads as x. A ramp from 0 to 1.2 V in 100 ns then gives one clean change at its midpoint.
