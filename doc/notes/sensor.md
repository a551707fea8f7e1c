# Sensor

The output current returns from vss to rgnd through a wide lv NMOS (M1, 400 um by 0.15 um in 40 fingers) with its drain on vss, its source on rgnd and its gate on sense. A loop holds its drain-source voltage at about 16 mV, so M1 stays in weak inversion and sense follows n U_T ln(I) over 2 to 150 uA. The short channel keeps the threshold high enough that sense stays above 0.05 V at fast_hot, and the width keeps it below 0.45 V at slow_cold.

The cell has 13 MOS instances, one over its budget of 12. The thirteenth (M13) parks sense while the bypass is closed, and the reason is under Trim and bypass.

## Loop

A replica diode (M4, four 1 um by 8 um units) and a common-gate NMOS (M6, two units) share their gate. Each is fed from pbias through a half-unit PMOS (M3, M5, 1 um by 8 um). M6's source is rgnd, so the loop settles where M6 carries its feed current, which puts rgnd U_T ln 2 below vss (16 mV at typical). Both bodies are at vss, so M1's drain factor exp(V_DS/U_T) - 1 equals 1 at every temperature and only the gate term carries the current.

The common-gate output (drive) sets the gate of a small PMOS (M8) that pulls sense up, and two unit NMOS mirrors (M9) pull it down. A weak PMOS diode (M7) on drive limits that node's gain, so its pole lies above the crossover set by the sense node (M1's gate, the hold capacitor and M8's output).

## Drop

The drop is 16.8 mV at typical and stays between 11.9 and 17.7 mV over 2 to 150 uA at every corner. It is lowest at fast_hot, where the first cut held 14.7 mV with a bias running 96% above typical instead of the present 39%. A 15% pair ranked at 1.016 V instead of 1.00 V moves by about 2%, scaled from up to 5% at a 40 mV drop. A smaller drop was not taken for two reasons. The pair ratio would fall to about 1.5, where the drain-induced shift of M6 (its drain sits near 0.9 V and the replica's at 0.2 V) is a larger part of the offset, and at fast_hot the drop already sags below 12 mV at 2 uA.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| rgnd | inout | rectifier return |
| sense | output | M1's gate, to the sample-and-hold |
| bypass | input | high shorts vss to rgnd through M2 (40 um by 0.13 um) |
| trim | input | high drives sense to about 0.28 V from a bias-fed diode |
| nbias, pbias | input | bias bus |

## Trim and bypass

With trim high, M10 (four unit PMOS mirrors whose source is the trim input itself) feeds sense, and M12 connects the source of the diode-connected M11 (2 um by 0.13 um) to vss. M11 takes the two units that the pull-down leaves, so sense sits at 0.28 V at typical, 0.36 V at slow_cold and 0.19 V at fast_hot. With trim low, M10's source is at vss and its gate at pbias, so it is off with no switch of its own. The trim driver therefore supplies the 80 nA feed in trim mode. The loop's output stage is off in trim mode without a switch either. The logic keeps the bypass closed in trim_test, rgnd then equals vss, the common-gate stage carries half its feed, and drive rises to vdd, which turns M8 off.

M13 connects the diode's source to vss while the bypass is closed, which outside a search is also while the bias is off. Without it sense floats up on M8's leakage, to about 0.65 V at typical, and in that run sense was still 0.15 V above its operating point 12 us after the bypass opened, because only the two-unit pull-down brings it down. With M13, sense waits near vss and the search start settles in 4.6 us at typical. M12 and M13 in parallel cost one instance over the budget. Gating the diode by bypass alone would meet the budget, but trim high with the bypass open would then leave M10's feed with no diode to land on, and sense would rise to vdd.

## Results

sensor_dc runs the real bias cell and models the rectifier as a current sink from rgnd to -1 V with 2 pF on rgnd. sense carries 1 pF for the tracking hold capacitor. The steps are sense at 1.15 times the current minus sense at the current. The settling time is for a 15% step from 2 uA at 5 us, to within 2% of the step. The search start enables the bias from power-down and opens the bypass together at 2 uA, and its settling time runs to within 0.5 mV of the final sense. Trim mode is read with the bypass closed and no output current, as in trim_test.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sense at 2 uA | 0.202 V | 0.299 V | 0.111 V |
| sense at 150 uA | 0.363 V | 0.439 V | 0.294 V |
| step at 2 uA | 4.92 mV | 4.17 mV | 5.45 mV |
| step at 150 uA | 6.41 mV | 5.83 mV | 7.48 mV |
| drop at 2 uA | 16.8 mV | 16.0 mV | 11.9 mV |
| drop at 150 uA | 17.7 mV | 16.7 mV | 13.6 mV |
| settling of a 15% step at 2 uA | 2.8 us | 2.5 us | 4.3 us |
| search start settling at 2 uA | 4.6 us | 4.7 us | 4.0 us |
| lowest rgnd during the search start | -90 mV | -138 mV | -36 mV |
| loop supply current at 2 uA | 53.8 nA | 39.2 nA | 73.3 nA |
| bypass drop at 150 uA | 2.33 mV | 2.78 mV | 2.32 mV |
| sense in trim mode | 0.276 V | 0.363 V | 0.187 V |
| wall time | 3.7 s | 4.6 s | 4.8 s |

Below 2 uA the same run gives the following. The log law holds down to 0.5 uA at every corner, and at fast_hot sense reaches 0.060 V at 0.5 uA.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sense at 1 uA | 0.178 V | 0.279 V | 0.084 V |
| step at 1 uA | 4.93 mV | 4.18 mV | 5.21 mV |
| sense at 0.5 uA | 0.153 V | 0.258 V | 0.060 V |
| step at 0.5 uA | 5.03 mV | 4.21 mV | 4.77 mV |

sensor_loop breaks the loop at rgnd with three copies of the cell on one bias. A closed-loop copy gives the operating point. A second copy has rgnd driven at that voltage with the ac source and gives the path to sense with the hold capacitor on it. A third has sense driven and gives the path to rgnd with the rectifier's capacitor, the current sink and the common-gate input on rgnd. The loop gain is minus the product of the two.

| corner | output current | phase margin | unity-gain frequency | dc loop gain | wall time |
|---|---|---|---|---|---|
| typical | 2 uA | 78.7 deg | 171 kHz | 35.7 dB | 1.4 s |
| typical | 150 uA | 81.0 deg | 144 kHz | 35.1 dB | 1.4 s |
| slow_cold | 2 uA | 75.8 deg | 172 kHz | 38.7 dB | 1.4 s |
| slow_cold | 150 uA | 79.2 deg | 135 kHz | 37.5 dB | 1.6 s |
| fast_hot | 2 uA | 87.2 deg | 118 kHz | 22.7 dB | 1.4 s |
| fast_hot | 150 uA | 85.9 deg | 105 kHz | 29.3 dB | 1.3 s |

The unity-gain frequency at fast_hot fell from about 190 kHz in the first cut to 118 kHz, which follows the lower bias current there. That is why the 15% step settles in 4.3 us at fast_hot, against 2.5 us before.

## Notes from the design

- With the common-gate pair at 2 um length, M6's drain near 0.9 V raised its current against the replica's and cancelled the ratio offset. The drop was 4 mV at typical and 0 at fast_hot, where the loop ran sense to the rail. The pair was lengthened to 8 um.
- With only a current source on drive, the loop had 14 deg of phase margin at 2 uA, because drive's gain of about 100 put its pole below the crossover. The diode M7 fixed it.
- The loop pulls sense down only with the mirror current. When a hold capacitor 100 mV above sense began to track, sense was still 15 mV high 5 us later at typical with a one-unit pull-down. Halving the replica and common-gate currents paid for a second unit, and in a private run with an ideal switch that joins a precharged 1 pF at 5 us the error after 5 us fell to 0.5 mV at typical.
- In the first cut the hold mode used a NOR of trim and bypass, an inverter, a parking switch on drive, a switched feed and a switched diode, eleven devices in all. The new cell gets the same levels from M10 to M13.
- A version that shorted sense to the replica's gate in trim mode, to use the replica as the diode, latched with sense at 1 V. The common-gate stage's gate then follows sense, so M8 pulls sense up harder the higher it goes.
- At the search start the current sink pulls rgnd down while M1 is still off. A private run with the same start at 150 uA took rgnd briefly to -0.30 V at typical and -0.39 V at slow_cold, and sense settled within 0.1 mV by 7 us after the enable. A real rectifier loses current as rgnd falls, so the dip should be smaller there.
- The bias has a zero-current operating point while en is held high, so both benches give nbias and pbias a nodeset and stop with an error if the bias did not start.
