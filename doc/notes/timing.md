# Timing

The timing cell makes two signals from each clk edge. The strobe is a pulse of about 100 ns that starts about 50 ns after every rising clk edge and is timed by bias-starved delays. The logic clock lclk follows clk in both directions about 500 ns later and is timed by an RC ramp from vdd alone, so the logic still gets its clock while the bias is off.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| clk | input | 100 kHz search clock |
| nbias | input | not used, kept for the common bias bus |
| pbias | input | gate of the PMOS starving devices |
| strobe | output | comparator strobe, high for the pulse |
| lclk | output | logic clock, clk delayed on both edges |

## Strobe

The first delay node (delay1) is reset low while clk is low and charges from four unit PMOS mirrors (M3) into a 2.5 um by 2.5 um cap_cmim once clk rises. A weak inverter with long devices turns its slow ramp into early_b and early. The second node (delay2) starts charging from three unit mirrors when early rises, and its inverters make late. The NOR of early_b and late is the strobe, which ends when late rises.

The delays are starved from pbias, not nbias. With the bias off, nbias sits at vss and a long lv NMOS leaks about 2.5 nA per unit at fast_hot, enough to discharge an NMOS-starved delay node within the 5 us that clk is high and to fire a strobe with no bias. A long lv PMOS with its gate at vdd leaks 30 pA at fast_hot, so the reset NMOS (M5, 0.6 um wide) outleaks it and the delay nodes stay low.

## Logic clock

An inverter drives clk_b into an 800 um rhigh (R1, about 2.4 Mohm) with a 3 um by 3 um cap_cmim at its end. Most of the ramp capacitance is the resistor's own, distributed along it. A Schmitt trigger with long input devices squares the ramp, and its hysteresis keeps a slow or noisy ramp from giving two lclk edges. A 50 um header and footer (M29, M30) limit the current that flows through the Schmitt while the ramp passes between its thresholds. Three inverters of growing strength drive lclk.

## Results

timing runs the real bias cell, enabled from power-down at 0.5 us through 1 kohm, and a 100 kHz clk through 1 kohm with 2 ns edges. strobe is loaded with 30 fF and lclk with 50 fF. The delays are measured in the second period between vdd/2 crossings. The current is the average of the timing cell's own supply over one full period. A second run keeps the bias off for a whole period and reports the highest strobe voltage.

| corner | strobe delay | strobe width | lclk rise | lclk fall | lclk edges per clk edge | strobe with bias off | average current | wall time |
|---|---|---|---|---|---|---|---|---|
| typical | 53.9 ns | 99.7 ns | 519 ns | 489 ns | 1 | 0.04 mV | 83 nA | 40 s |
| slow_cold | 85.9 ns | 129.6 ns | 696 ns | 616 ns | 1 | 0.03 mV | 52 nA | 37 s |
| fast_hot | 26.9 ns | 56.4 ns | 370 ns | 383 ns | 1 | 0.06 mV | 199 nA | 39 s |

The strobe width stays within 30 to 200 ns and the lclk delay within 250 to 800 ns at every corner. The strobe ends at least 280 ns before lclk rises.

## Open issue: supply current

The cell draws 83 nA at typical against a budget of 20 nA. Runs of the lclk path alone at typical split it as follows.

| part | current |
|---|---|
| clk_b inverter and RC ramp (charge of the ramp, switching) | 14 nA |
| Schmitt trigger while the ramp crosses its thresholds | 28 nA |
| lclk inverters | 13 nA |
| strobe path | 25 nA |

Only the ramp charge is switching in the C V f sense. The rest is crowbar current in gates driven by slow ramps. A weaker header and footer (100 to 300 um) lengthened the Schmitt's own edge and raised the buffer current more than it saved, and a stronger one or short input devices changed the total by less than 5 nA. At fast_hot the strobe path alone leaks about 60 nA through its short devices. Added to the bias (38.5 nA), the sensor loop (54.8 nA) and the other blocks at their budget values (45 nA), the sensing path comes to about 0.22 uA at typical against the specification's 0.4 uA. This sum is arithmetic, not a run of the supply bench.
