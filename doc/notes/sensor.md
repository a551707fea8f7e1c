# Sensor

The output current returns from vss to rgnd through a wide lv NMOS (M1, 350 um by 0.15 um in 35 fingers) with its drain on vss, its source on rgnd and its gate on sense. A loop holds its drain-source voltage near U_T ln 2, so M1 stays in weak inversion and sense follows n U_T ln(I) over 0.5 to 150 uA. The short channel keeps the threshold high enough that sense stays above 0.05 V at fast_hot, and the width keeps it below 0.45 V at slow_cold.

The loop pulls sense up through a PMOS and down through a class-A mirror of about 45 nA. A slew boost adds a pull-down of 0.6 to 1.3 uA while the pull-up is off, which is the state the loop is in when a tracking hold capacitor connects above sense. A capacitor 0.4 V above sense or at vss then settles within 0.13 mV in its 5 us track window at every corner (see Results). A 0.75 pF MIM capacitor on sense (C5) keeps the loop stable while both hold capacitors are off.

The cell has 19 MOS instances, seven over its budget of 12, and one MIM capacitor. M13 parks sense while the bypass is closed (see Trim and bypass), and M14 to M19 form the slew boost.

## Loop

A replica diode (M4, five 1 um by 8 um units) and a common-gate NMOS (M6, two units) share their gate. M3 (1 um by 6.8 um) feeds the replica and M5 (1 um by 7 um) feeds M6 with about 3% less current. M6's source is rgnd, so the loop settles where M6 carries its feed plus the current of M7, which puts rgnd near U_T ln 2 below vss. Both bodies are at vss, so M1's drain factor exp(V_DS/U_T) - 1 is close to 1 at every temperature and only the gate term carries the current.

The common-gate output (drive) sets the gate of a small PMOS (M8, 0.5 um by 0.25 um) that pulls sense up, and three unit NMOS mirrors (M9) pull it down. A weak PMOS diode (M7, 0.15 um by 5 um) on drive sets that node's gain. It carries a twentieth to a thirty-second of M8's current across the corners (1.8, 1.1 and 3.3 nA at typical, slow_cold and fast_hot, 2 uA). The small share keeps the loop gain up, and it leaves M5 spare current to lift drive when rgnd returns to vss, which the slew boost needs at fast_hot.

### Compensation

The loop has two states in every search period. While a hold capacitor tracks, sense carries 1 pF more than while both hold. The dominant pole is at sense and the second at drive, set by M7's current on about 8 fF. Without C5 the crossover with both holds open would lie near 0.85 MHz at slow_cold and typical, close to the pole of drive. C5 (22.3 um by 22.3 um) holds it at 0.32 to 0.50 MHz, and the third class-A unit raises M8's current and, through the mirror, M7's, which moves the pole of drive up and keeps the tracking crossover at 0.17 to 0.29 MHz. M7's length keeps its share of M5's feed small, and M3 and M5 set the drop near U_T ln 2. The design failure note on this margin gives the runs and the attempts.

## Slew boost

M14 is a copy of M8 at 0.44 of its size on the same gate, and M15 sinks a third of a bias unit from their common node, pull_up_copy. While M8 carries its class-A current, M14 holds pull_up_copy at vdd. When a tracking capacitor above sense connects, M1 is driven far on, rgnd returns to vss, M6 loses up to half its current and drive rises. Once M8's current falls below about a quarter of its operating value, M15 pulls pull_up_copy low. M17 then passes the current of M16 into the diode M18, and M19 (five copies of M18) pulls sense down. When sense reaches its operating point, rgnd dips below its regulated level, M8 conducts again, pull_up_copy returns to vdd and M17 turns off.

The pull-down current comes from the hold capacitor. From vdd the boost draws its reference through M16 (65 to 125 nA) only while it acts, and in regulation only M15's current through M14 (5.1 nA at typical). No device of the boost touches rgnd. The sensor's own feed into rgnd, which sets the floor at low current, is M6's current: 12.8 nA at typical, 9.3 nA at slow_cold and 18.0 nA at fast_hot (operating point at 2 uA).

M16's gate is on bypass, so the boost is off in trim mode and whenever the bypass is closed. In both cases rgnd equals vss and drive rises to vdd, which would otherwise fire it.

| device | size | reason |
|---|---|---|
| M14 | lv PMOS 0.22u/0.25u | 0.44 copy of M8 on drive |
| M15 | lv NMOS 0.45u/16u, gate nbias | a third of a bias unit (5.1, 3.8 and 6.6 nA), so the boost trips at about a quarter of M8's three-unit current. This length tracks the unit across the corners, and shorter or narrower ones did not. A wider M15 trips closer to the operating point, and at 0.7 um one mismatch sample at slow_cold kept the boost half on in regulation |
| M16 | lv PMOS 0.15u/40u, gate bypass | limits the boost reference and turns it off with the bypass closed |
| M17 | lv PMOS 0.15u/0.5u, gate pull_up_copy | switches the reference. At 0.13 um its leakage lifted boost_bias to 30 mV at fast_hot, at 0.5 um to 7 mV |
| M18 | lv NMOS 0.3u/0.2u, diode | mirror input. The short channel keeps M19's leakage at zero gate voltage to about 2 nA at fast_hot |
| M19 | lv NMOS 0.3u/0.2u, m=5 | pulls sense down with 0.57, 0.93 and 1.30 uA at slow_cold, typical and fast_hot |

The M19 currents are from an operating point with sense forced to 0.6 V at 2 uA, and the M15 currents from the operating point of the sensor_loop bench at 2 uA (schematic).

### Choice of the fix

Four ways to settle the capacitor were weighed.

- A class-AB output needs an NMOS gate that rises with drive and rests at a defined level near nbias. drive is referenced to vdd and moves by 0.1 to 0.3 V. A gate coupled to drive through a capacitor and tied to nbias through a pseudo-resistor rests at a level set by leakage for tens of microseconds at slow_cold, and the class-A current depends exponentially on that level. A gate set by M5's spare current mirrored up has only a few nanoamperes to work with at fast_hot and needs a ratio near 100, whose gate cannot move in a microsecond at that current.
- A second common-gate detector on rgnd was built and failed (see Notes from the design). rgnd moves by only 12 mV at fast_hot, so the detector's current changes by a factor of 1.5, and its feed adds to the current into rgnd.
- Discharging the capacitor before it tracks needs the sample-and-hold or a clock input in the sensor.
- M8's current falls by orders of magnitude whenever sense sits above its operating point, at every corner, and the detector compares it with a fraction of the same bias unit that sets M9. This one was taken.

## Drop

The drop is 18.4 to 19.1 mV at typical, 18.2 to 18.6 mV at slow_cold and 12.7 to 14.0 mV at fast_hot over 2 to 150 uA (U_T ln 2 is 17.9, 16.3 and 20.5 mV). It is lowest at fast_hot, where the replica's gate sits at 40 mV and the replica conducts less than a saturated copy would. A larger drop at fast_hot lowers sense there, and at 0.5 uA sense is only 9 mV above the bottom of the window. A 15% pair ranked at 1.018 V instead of 1.00 V moves by about 2%, scaled from up to 5% at a 40 mV drop.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| rgnd | inout | rectifier return |
| sense | output | M1's gate, to the sample-and-hold |
| bypass | input | high shorts vss to rgnd through M2 (40 um by 0.13 um) and turns the slew boost off |
| trim | input | high drives sense to about 0.28 V from a bias-fed diode |
| nbias, pbias | input | bias bus |

## Trim and bypass

With trim high, M10 (five unit PMOS mirrors whose source is the trim input itself) feeds sense, and M12 connects the source of the diode-connected M11 (2 um by 0.13 um) to vss. M11 takes the two units that the three-unit pull-down leaves, so sense sits at 0.28 V at typical, 0.36 V at slow_cold and 0.18 V at fast_hot. With trim low, M10's source is at vss and its gate at pbias, so it is off with no switch of its own. The trim driver therefore supplies the feed in trim mode, 95 nA at typical, 70 nA at slow_cold and 128 nA at fast_hot. The loop's output stage is off in trim mode without a switch either. The logic keeps the bypass closed in trim_test, rgnd then equals vss, the common-gate stage carries half its feed, and drive rises to vdd, which turns M8 off. M16 keeps the slew boost off, and M19's leakage (about 2 nA at fast_hot) is small against M10's feed.

M13 connects the diode's source to vss while the bypass is closed, which outside a search is also while the bias is off. Without it sense floats up on M8's leakage, to about 0.65 V at typical, and in that run sense was still 0.15 V above its operating point 12 us after the bypass opened, because only the class-A pull-down brings it down. With M13, sense waits near vss. M12 and M13 in parallel cost one instance over the budget. Gating the diode by bypass alone would meet the budget, but trim high with the bypass open would then leave M10's feed with no diode to land on, and sense would rise to vdd.

## Results

All figures are from the schematic with estimated wire loads (20 fF on sense, 50 fF on rgnd, 2 fF on drive and on pull_up_copy), run with `signoff sim signoff/didymorect.toml BENCH --corner CORNER`.

### Settling of a tracking capacitor

The settle bench runs the real bias cell, the sensor and the sampling core (`sample_hold` with the comparator and trim DAC attached, no strobe), with the rectifier modelled as a current sink from rgnd to -1 V with 2 pF on rgnd. Hold capacitor ha starts 0.4 V above the settled sense, or at vss, while clk is high. clk falls at 0.5 us through 200 ohm with a 5 ns edge, ha tracks for 5 us, and the bench reads ha as the rising edge begins. The error is that reading minus the sense of the operating point at the same current. The switch pedestal after the edge is the same for both capacitors and is left out. The bench fails if ha did not start at its precharge, which happens when the operating point falls back to a transient one.

| error at the end of the window | typical | slow_cold | fast_hot |
|---|---|---|---|
| from 0.4 V above, 0.5 uA | -0.030 mV | -0.106 mV | -0.027 mV |
| from 0.4 V above, 2 uA | -0.021 mV | 0.034 mV | -0.023 mV |
| from 0.4 V above, 150 uA | -0.031 mV | 0.078 mV | -0.128 mV |
| from vss, 0.5 uA | -0.004 mV | 0.024 mV | -0.010 mV |
| from vss, 2 uA | -0.005 mV | -0.001 mV | -0.010 mV |
| from vss, 150 uA | -0.009 mV | -0.011 mV | -0.034 mV |
| smallest drop at the end of the window | 18.18 mV | 18.02 mV | 11.60 mV |
| wall time | 25.5 s | 33.2 s | 27.5 s |

The first cut in the same bench stayed 143 to 172 mV high at typical, 186 to 213 mV at slow_cold and 99 to 120 mV at fast_hot from 0.4 V above, with rgnd within 3.5 mV of vss at the end of the window. From vss it ended 0.555 mV low at fast_hot and 150 uA.

### Transfer and loop

sensor_dc runs the real bias cell and models the rectifier as a current sink from rgnd to -1 V with 2 pF on rgnd. sense carries 1 pF for the tracking hold capacitor. The steps are sense at 1.15 times the current minus sense at the current. The settling time is for a 15% step from 2 uA at 5 us, to within 2% of the step. The search start enables the bias from power-down and opens the bypass together at 2 uA, and its settling time runs to within 0.5 mV of the final sense. Trim mode is read with the bypass closed and no output current, as in trim_test.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sense at 2 uA | 0.203 V | 0.298 V | 0.113 V |
| sense at 150 uA | 0.365 V | 0.438 V | 0.300 V |
| step at 2 uA | 4.95 mV | 4.19 mV | 5.60 mV |
| step at 150 uA | 6.54 mV | 5.90 mV | 7.75 mV |
| drop at 2 uA | 18.4 mV | 18.2 mV | 12.7 mV |
| drop at 150 uA | 19.1 mV | 18.6 mV | 14.0 mV |
| settling of a 15% step at 2 uA | 1.2 us | 2.2 us | 2.2 us |
| search start settling at 2 uA | 3.4 us | 3.8 us | 2.6 us |
| lowest rgnd during the search start | -78 mV | -121 mV | -42 mV |
| loop supply current at 2 uA | 76.6 nA | 55.7 nA | 105.8 nA |
| bypass drop at 150 uA | 2.33 mV | 2.78 mV | 2.32 mV |
| sense in trim mode | 0.278 V | 0.365 V | 0.187 V |
| wall time | 5.0 s | 4.3 s | 4.0 s |

Below 2 uA the same run gives the following.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sense at 1 uA | 0.178 V | 0.278 V | 0.085 V |
| step at 1 uA | 4.98 mV | 4.20 mV | 5.48 mV |
| sense at 0.5 uA | 0.153 V | 0.257 V | 0.059 V |
| step at 0.5 uA | 5.05 mV | 4.23 mV | 5.24 mV |

sensor_loop breaks the loop at rgnd with four copies of the cell on one bias. A closed-loop copy gives the operating point. Two copies have rgnd driven at that voltage with the ac source and give the path to sense: one with a tracking hold capacitor (1 pF) on sense, and one with the sampling core attached while both hold capacitors hold (clk high, phase and both low, trim code 16), so that sense carries only its wiring and the core's off switches. A fourth copy has sense driven and gives the path to rgnd with the rectifier's capacitor, the current sink and the common-gate input on rgnd. The loop gain of each state is minus the product of its path to sense and the path to rgnd. The bench stops if a driven copy is more than 5 mV off the closed loop's sense, which happens when the operating point falls back to a transient one.

| corner | output current | phase margin, tracking | crossover, tracking | phase margin, holding | crossover, holding | dc loop gain |
|---|---|---|---|---|---|---|
| typical | 2 uA | 68.9 deg | 290 kHz | 56.5 deg | 503 kHz | 39.3 dB |
| typical | 150 uA | 74.1 deg | 245 kHz | 64.1 deg | 424 kHz | 38.1 dB |
| slow_cold | 2 uA | 63.1 deg | 287 kHz | 50.6 deg | 471 kHz | 42.4 dB |
| slow_cold | 150 uA | 69.9 deg | 232 kHz | 59.3 deg | 384 kHz | 40.7 dB |
| fast_hot | 2 uA | 80.7 deg | 205 kHz | 71.5 deg | 386 kHz | 27.3 dB |
| fast_hot | 150 uA | 82.4 deg | 174 kHz | 75.6 deg | 319 kHz | 31.5 dB |

The bench takes 9 to 12 s a corner for both currents. At 0.5 uA (`--at iout_ua=0.5`), below the row's currents, it gives 64.8 and 49.8 deg at typical, 59.0 and 44.2 deg at slow_cold, and 87.3 and 77.4 deg at fast_hot (tracking and holding).

The supply bench (bias, timing, sensor and core during a search with 20 uA out of rgnd and 5 fF on decision) gives 0.194 uA at typical (62 s of wall time).

### Mismatch

The benches run no mismatch. With the sample header that signoff writes (the kit's mismatch sections and `.option seed=N`, `signoff sim ... settle --samples 6`, seeds 1 to 6 at each corner), 17 of 18 samples settled within 0.5 mV in all six cases. Slow_cold seed 6 ended +1.50 mV off at 0.5 uA from above, +0.84 mV at 2 uA and +0.68 mV at 150 uA. In that sample the boost pulled down at about a quarter of its nominal current, so it released only at 3.7 us, and the loop recovered from a 39 mV undershoot late in the window. M18 and M19 are small (0.3 um by 0.2 um) and their mismatch sets the boost current. `sensor_settle_mismatch` in `signoff/pending` keeps the item open.

### Settling at the crossed corner fast_passives_slow

At ff, wcs, 70 C and 1.32 V (`make crossed`) a tracking capacitor ends 0.95 to 1.67 mV low from 0.4 V above and 0.22 to 0.72 mV low from vss (`doc/notes/crossed_corners.md`). The boost releases only after sense has passed its operating point and leaves it 19 to 29 mV low at 2.5 us (0.5 and 150 uA from above). The loop, whose tracking crossover is only 0.11 to 0.14 MHz at this corner, then brings sense back with a time constant of about 1.2 us (a private deck from the settle bench at this corner, schematic sensor, extracted sample and hold).

Attempts on the loop before its compensation change (two class-A units, M7 3.5 um long, no C5), on private copies of the netlist with the settle bench and a diagnostic deck at 150 uA (schematic), when the worst case from above was -2.17 mV:

| change | from above, 150 uA | from vss, 150 uA | other effect |
|---|---|---|---|
| none | -2.17 mV (13 mV below at its lowest) | -1.38 mV | |
| M14 and M15 twice as wide, same trip ratio | +0.77 mV, no undershoot | -1.35 mV | 0.5 and 2 uA unchanged, 2 to 3 nA more, phase margin 61.7 deg at slow_cold |
| M9 with three units instead of two | +0.36 mV | -0.18 mV | every case within 0.5 mV except -0.60 mV at 0.5 uA from above, but the drop rises to 21.4 mV at typical, 150 uA (budget 20 mV) and the loop draws 12 to 20 nA more |
| M7 7 um long, M5 7.1 um | -0.03 mV (84 mV below at its lowest) | -0.00 mV | phase margin 37.5 deg at slow_cold |
| M7 5 um long, M5 7.7 um | -1.67 mV | -0.33 mV | phase margin 50.1 deg |
| M19 with three units | -1.37 mV | -1.54 mV | less leakage slows the tail |

The third class-A unit, with the drop brought back under 20 mV by M3 and M5, is now part of the loop (see Compensation) and took the worst case from -2.56 to -1.67 mV on the extracted sample and hold. The wider detector (M14 and M15 twice as wide, same trip ratio) has not been tried on this loop. `crossed_settle` in `signoff/pending` keeps the item open.

## Notes from the design

- With the common-gate pair at 2 um length, M6's drain near 0.9 V raised its current against the replica's and cancelled the ratio offset. The drop was 4 mV at typical and 0 at fast_hot, where the loop ran sense to the rail. The pair was lengthened to 8 um.
- With only a current source on drive, the loop had 14 deg of phase margin at 2 uA, because drive's gain of about 100 put its pole below the crossover. The diode M7 fixed it.
- In the first cut the loop pulled sense down only with the mirror current, about 41 mV/us on a tracking 1 pF. A hold capacitor left high by an earlier search was still 99 to 213 mV high at the end of its window, with rgnd at vss and the sensor out of regulation (see Results). The slew boost fixes it.
- In the first cut the hold mode used a NOR of trim and bypass, an inverter, a parking switch on drive, a switched feed and a switched diode, eleven devices in all. M10 to M13 give the same levels.
- A version that shorted sense to the replica's gate in trim mode, to use the replica as the diode, latched with sense at 1 V. The common-gate stage's gate then follows sense, so M8 pulls sense up harder the higher it goes.
- At the search start the current sink pulls rgnd down while M1 is still off. A private run with the same start at 150 uA took rgnd briefly to -0.30 V at typical and -0.39 V at slow_cold in the first cut. A real rectifier loses current as rgnd falls, so the dip should be smaller there.
- The bias has a zero-current operating point while en is held high, so the benches give nbias and pbias a nodeset and stop with an error if the bias did not start.
- A second common-gate detector on rgnd (three units fed with half a bias unit) switching a 16-unit mirror onto sense left the capacitor 30 mV high at typical and 150 uA, and 96 to 118 mV high at fast_hot. Its drain rose at about 1 nA and reached the switch threshold after 2 us, and at fast_hot it never fired, because rgnd moves by only 12 mV there.
- The M8-copy detector on the first-cut loop missed at fast_hot and 150 uA (-1.05 mV). M7 carried about the share of M6's current that returns to vss with rgnd, so drive rose by only 60 mV and the boost fired about 1 us after the edge. The smaller M7 fixed it, with the replica at five units to restore the drop.
- A 2 um by 2 um MIM capacitor from sense to drive fired the boost at the clock edge, but the falling sense pulled drive back down through it and released the boost 70 mV early at fast_hot (+27 mV at the end). It was removed.
- Feeding the boost back onto pull_up_copy as a latch gave the cell a second operating point with the boost on, and the settled sense at typical and 150 uA came out 64 mV away from the transient. It was removed.
- With M7 at 0.15 um by 4 um and M8 still 1 um by 1 um, the phase margin at slow_cold and 2 uA was 41 deg and the 0.5 uA case rang to 8 mV at the end of the window. Smaller gates on drive (M8 at 0.5 um by 0.5 um) brought it to 54 to 61 deg. The 2 fF wire estimate on drive then took it to 48.5 deg (M7 at 5 um) and the slow_cold 0.5 uA case to -2.5 mV, and M8 at 0.25 um length with M7 at 3.5 um gave 62.5 deg.
- M19 and M18 at 1 um length let M19 leak 8 to 12 nA at fast_hot with its gate at vss. The leak raised M8's current and the drop, and sense at 0.5 uA fell to 0.045 V. At 0.2 um the leak is about 2 nA.
- A clamp on drive (a PMOS from drive to vss with its gate on pbias) held drive below the trip point at fast_hot, where drive rests only 30 mV above pbias, and the boost never fired there. It was removed.
- In the settle bench an operating point that fails falls back to a transient one and drops the hold capacitor's initial condition, which once read as a settled capacitor at slow_cold. The bench raises the iteration limit and checks ha's starting level.
