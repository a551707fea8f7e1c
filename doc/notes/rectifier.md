# Rectifier, switches and clamp

The rectifier is twelve identical Dickson units on one rf bus. Seven rect_mux cells at the breaks 2/3, 3/4, 4/5, 6/7, 8/9, 9/10 and 10/11 either cascade two units or break the chain, tying the upper unit's output to vstore and the lower unit's input to rgnd. The five configurations give 12, 6, 4, 3 or 2 series stages in 1, 2, 3, 4 or 6 parallel chains. The breaks switch in four groups with one select line each, and one shared cell, rect_drive, makes the four complements. The clamp sits on vstore at the top level, outside spice/rectifier.spice.

| port | function |
|---|---|
| rf | input from the match |
| vstore | output, held near 1.0 V by the host |
| rgnd | return of the lowest unit of every chain |
| vdd, vss | supply of the select drivers, substrate |
| sel0, sel1, sel2, sel3 | group selects, high breaks every join of the group |

| select | breaks | high in |
|---|---|---|
| sel0 | 2/3, 10/11 | cfg 4 |
| sel1 | 3/4, 9/10 | cfg 3 |
| sel2 | 4/5, 8/9 | cfg 2 and 4 |
| sel3 | 6/7 | cfg 1, 3 and 4 |

Every select is low in cfg 0. The rectifier has 60 MOS instances, the 24 diodes of the units, four switches in each of the seven rect_mux cells and the eight devices of rect_drive.

## Cells

### rect_unit

| device | size | reason |
|---|---|---|
| M1 clamp diode, M2 peak diode | sg13_lv_nmos w=3u l=0.5u ng=2 | 0.5 um sits at the bottom of the threshold-against-length curve (0.31 V at 1 uA for w=1u, against 0.42 V at 0.13 um), and the gate load stays near 10 fF |
| C1 coupling | cap_cmim 10 um x 10 um, about 150 fF | about nine times the diode and wire capacitance at x, so x swings at 0.9 of rf |
| C2 storage | cap_cmim 18 um x 18 um, about 0.49 pF | about 20 mV of ripple at 10 uA per chain, fast enough to settle a reconfiguration |
| C3 | cparasitic 3 fF | wire load on x |

The diode bodies are on vss. Units high in a 12-stage chain therefore lose some threshold to body effect.

The array is almost purely resistive at rf, because the coupling capacitors only see the small diode capacitance at x. The table gives the parallel input model of the whole array in cfg 2 at typical, driven by an ideal sine.

| rf amplitude | power into the array | R_in | C_in | Q = omega C_in R_in |
|---|---|---|---|---|
| 0.60 V | 24 uW | 7.5 kohm | 0.131 pF | 5.7 |
| 0.65 V | 48 uW | 4.4 kohm | 0.134 pF | 3.4 |
| 0.70 V | 86 uW | 2.8 kohm | 0.138 pF | 2.3 |

At -13 dBm (50 uW) the input Q is about 3.4, inside the budget of 8.

### rect_mux

The ports are `a b vstore rgnd sel seln vss`, with seln from rect_drive.

| device | size | reason |
|---|---|---|
| M1 cascade NMOS | sg13_lv_nmos w=5u l=0.13u | short channel for the highest threshold and least leakage, carries the low part of the chain |
| M2 cascade PMOS | sg13_lv_pmos w=80u l=0.3u ng=8 | carries mid rail at slow_cold, where the NMOS is nearly off. Off, its gate is only 80 mV above vstore at vdd 1.08 V, and at 0.3 um it leaks less than half as much per unit of slow_cold conductance as at 0.2 um. The gate area is held at 24 um2 because it loads the chain node and slows the rise of cfg 0 |
| M3 break PMOS to vstore | sg13_lv_pmos w=10u l=0.13u | 285 ohm at slow_cold with about 1 V of drive |
| M4 break NMOS to rgnd | sg13_lv_nmos w=2.2u l=0.13u | 338 ohm at slow_cold, width bounded by its off leakage with rgnd 40 mV below its gate |

The cascade PMOS has its well on a, the node it passes, so it has no body effect.

### rect_drive

Four inverters, one per select group, with ports `vdd rgnd vss sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3`.

| device | size | reason |
|---|---|---|
| M1, M3, M5, M7 PMOS | sg13_lv_pmos w=1u l=0.13u | drive the seln gates of two muxes, about 60 fF |
| M2, M4, M6, M8 NMOS | sg13_lv_nmos w=0.5u l=0.13u | source on rgnd |

The NMOS sources are on rgnd, so in break the cascade NMOS of each mux sits at V_GS = 0 instead of +40 mV during a search, which by the subthreshold slope is worth about a factor of three in its leakage at fast_hot. A select changes once per configuration, so minimum inverters are fast enough.

### clamp

| device | size | reason |
|---|---|---|
| M1, M2 stack | sg13_hv_pmos w=1u l=1u each, diode-connected in series from vstore to g, each body on its own source | the stack's drop at M3's leakage, plus M4's threshold, sets the trip |
| M3 leak | sg13_lv_nmos w=1u l=0.3u, gate and source on vss | the stack's only load, about 2 pA at the slow_cold trip and 2.7 nA at the fast_hot trip |
| M4 comparator | sg13_hv_nmos w=0.6u l=0.45u, gate on g | its small gate keeps g light, so g can follow vstore on picoamps |
| M5 pull-up | sg13_hv_pmos w=0.15u l=150u, gate on vss | 5 to 7 nA at the trip at every corner, and it holds h at vstore from power-up |
| M6, M7 driver | sg13_hv_pmos w=2u l=0.45u, sg13_hv_nmos w=0.3u l=0.45u | inverter from h to the shunt gate k |
| M8 shunt | sg13_hv_nmos w=20u l=0.45u ng=4 | 1.5 mA at 1.4 V at slow_cold, so 300 uA flows within 1 mV of the trip |
| C1, C2 | 2 fF on g and h | wire load |

The stack conducts from vstore into g, and only M3's off-state leakage pulls g down, so g sits at vstore less the stack's drop at that leakage. The clamp trips when g is high enough for M4 to beat M5. h then falls, the inverter lifts k, and M8 sinks the excess. Below the trip the clamp draws M3's leakage and the little current that M4 still passes from M5 (3.5 nA at 1.0 V at fast_hot).

The trip is the stack's drop plus V_GS(M4), and both thresholds fall from slow_cold to fast_hot. M3's leakage rises about 1350 times over the same span, which raises the stack's drop at fast_hot by nearly as much as its thresholds fall. The trip therefore moves by 0.17 V across the corners, where the sum of two thresholds at a fixed current moved by 0.44 V. The clamp runs from vstore alone and uses no resistor, so vdd and the passive corners do not move it.

M3 is the clamp's only lv device. Its gate is on vss and its drain on g, which stays a stack drop below vstore (0.59 V at the slow_cold trip, 1.1 V with vstore at 1.8 V), so its oxide stays under 1.5 V.

## Switch and clamp figures

benches/rect_mux.sp drives seln from one group of rect_drive, holds the on-resistances at 10 mV across each switch and sweeps the cascade node from 5% to 95% of vstore in 5% steps, with rgnd at -40 mV. The leakage is the largest current through any off path, the cascade gate in break with 1.04 V across it included.

The table gives the rect_mux bench on the schematic at each corner. fast_hot_low is the crossing with ff transistors at 70 C and vdd 1.08 V, where the leakage is largest.

| corner | R_on to vstore | R_on to rgnd | R_on cascade, worst node | off leakage | budget |
|---|---|---|---|---|---|
| slow_cold | 285 ohm | 338 ohm | 919 ohm | 0.14 nA | 400, 400, 1000 ohm |
| typical | 244 ohm | 284 ohm | 288 ohm | 0.71 nA | |
| fast_hot | 199 ohm | 284 ohm | 168 ohm | 8.76 nA | 10 nA |
| fast_hot_low | 199 ohm | 347 ohm | 269 ohm | 9.09 nA | 10 nA |

Each corner runs in about 2 s of wall time.

benches/clamp.sp sweeps vstore from 0.8 to 1.8 V. The figures below are from the clamp bench on the schematic, the crossings with signoff/crossed.toml.

| corner | vstore at 300 uA | current at 1.0 V | budget |
|---|---|---|---|
| slow_cold | 1.259 V | 0.007 nA | 1.4 V |
| typical | 1.213 V | 0.11 nA | |
| fast_hot | 1.087 V | 3.50 nA | 20 nA at fast_hot |
| slow_cold_high | 1.259 V | 0.007 nA | 1.4 V |
| fast_hot_low | 1.087 V | 3.50 nA | 20 nA |
| slow_passives_fast | 1.259 V | 0.007 nA | 1.4 V |
| fast_passives_slow | 1.087 V | 3.50 nA | 20 nA |

Each corner runs in about 1 s of wall time. The previous clamp (a single hv PMOS diode on a long hv NMOS sink, an hv comparator and an hv PMOS shunt) gave 1.559, 1.371 and 1.115 V and 3.7, 6.5 and 14.9 nA at slow_cold, typical and fast_hot, and missed 1.4 V at slow_cold because its trip was the sum of two thresholds at a fixed current.

### Clamp attempts

Each attempt below was run as a netlist of its own in place of the cell in private decks: the clamp bench's sweep at slow_cold, typical and fast_hot, and transients into a 1 nF store. Every one keeps M3's leakage as the stack's load.

| attempt | vstore at 300 uA, slow_cold, typical, fast_hot | current at 1.0 V, fast_hot | why it was dropped |
|---|---|---|---|
| 1. two hv PMOS w=3u l=4u, leak w=3u l=0.13u, comparator w=0.3u l=1u against a 50 um pull-up, PMOS shunt on h | 1.334, 1.386, 1.309 V | 1.6 nA | meets both budgets, but 1.31 V at fast_hot would lift the stress figure past 1.5 V, which follows the peak of vstore |
| 2. as 1 with the comparator at w=3u l=0.5u and a 150 um pull-up | 1.186, 1.209, 1.094 V | 2.9 nA | h drove the 40 um shunt gate directly and recovered on a few nA. With 100 uA into 1 nF for 5 us and then none, vstore peaked at 1.24 V at fast_hot and was then drained to 0.35 V within 40 us |
| 3. as 2 with the inverter and an NMOS shunt | 1.165, 1.197, 1.081 V | 2.5 nA | h rose on the 150 um pull-up alone, so at slow_cold a start from 0 V with 5 uA into 1 nF stopped at 0.69 V with the shunt on. Moving the pull-up's gate to g did not help, because the large stack lifted g through its capacitance |
| 4. two hv PMOS w=0.5u l=1u, leak w=3u l=0.13u, comparator w=3u l=0.5u against a 40 um pull-up with its gate on vss, inverter and NMOS shunt | 1.179, 1.210, 1.105 V | 4.2 nA | the least spread, but at slow_cold the stack runs on less than 1 pA, and 50 uA into 1 nF from 0 V overshot to 1.74 V |
| 5. the cell as drawn (leak at l=0.3u, comparator w=0.6u) | 1.259, 1.213, 1.087 V | 3.5 nA | kept |

Two forms that came before the previous clamp failed at fast_hot. A stack of two diode-connected lv PMOS into a long lv NMOS sink, driving an lv inverter and shunt, drew 150 to 850 nA at 1.0 V, because the lv PMOS stack conducts about 150 nA at 0.5 V per device and the inverter crowbars with its input at 0.1 to 0.2 V. An hv PMOS detector with a long lv NMOS sink drew 150 to 400 nA, because the sink was far stronger than the detector and held g low while the detector itself conducted.

A longer leak device passes more current at slow_cold for the same current at fast_hot, but it compensates less. An off lv NMOS with w=1u and 1.0 V on its drain leaks 0.27 pA at slow_cold and 0.89 nA at fast_hot at l=0.13u, 2.9 pA and 4.9 nA at l=0.3u, and 9.7 pA and 6.3 nA at l=1u. With the leak at l=1u the slow_cold trip rose to 1.34 to 1.37 V, too close to 1.4 V, and a scan at l=5u to 20u gave a spread of 0.24 to 0.37 V. Attempt 5 takes l=0.3u as the balance.

### Clamp transients

Private decks with the cell's netlist and a 1 nF store, compared with the previous clamp:

| case | slow_cold | typical | fast_hot |
|---|---|---|---|
| start from 0 V with 5 uA, peak | 1.47 V (1.56 V before) | 1.25 V (1.37 V) | 1.10 V (1.12 V) |
| start from 0 V with 50 uA, peak | 1.65 V (1.60 V) | 1.35 V (1.41 V) | 1.13 V (1.17 V) |
| held at 1.0 V, then 100 uA for 5 us, peak | 1.49 V (1.49 V) | 1.40 V (1.44 V) | 1.17 V (1.19 V) |
| released at 1.45 V with no input, after 10 us | 0.69 V (1.45 V) | 0.61 V (0.27 V) | 0.87 V (0.32 V) |

The detector runs on picoamps at slow_cold, so g follows a fast rise of vstore late, and vstore runs past the DC trip until the stack's current catches up. With 1 nF the overshoot at slow_cold is 0.21 V at 5 uA and 0.40 V at 50 uA. From 0 V with 50 uA at slow_cold the shunt also holds vstore near 0.8 V for about 9 us, until M5 has lifted h. g falls back just as slowly, which is why a store released far above the trip is drained below 1.0 V at slow_cold and typical.

### Leakage at low supply

The leakage figure is the larger of two states of the bench. In break, a is held at vstore and b at rgnd, and the current into b crosses both cascade devices. In cascade, the largest current comes with a and b at 0.95 of vstore, where b loses current to rgnd through the off M4, whose gate on sel sits 40 mV above its source, and to sel through the gate oxide of the conducting M2. The split below was taken from the rect_mux bench circuit with a zero-volt source at every device terminal (schematic). Currents are in nA.

| state | path | M2 120u/0.2u, fast_hot | M2 120u/0.2u, fast_hot_low | M2 80u/0.3u, fast_hot | M2 80u/0.3u, fast_hot_low |
|---|---|---|---|---|---|
| break | M1 channel, V_GS = 0 | 6.40 | 6.40 | 6.40 | 6.40 |
| break | M2 channel, gate and drain junction | 1.25 | 7.09 | 0.82 | 2.57 |
| break | M4 gate | 0.42 | 0.12 | 0.42 | 0.12 |
| break | into b | 8.06 | 13.61 | 7.64 | 9.09 |
| cascade at 0.95 V | M4 channel | 6.82 | 6.82 | 6.82 | 6.82 |
| cascade at 0.95 V | M2 gate, b side | 2.32 | 2.32 | 1.94 | 1.94 |
| cascade at 0.95 V | out of b | 9.14 | 9.14 | 8.76 | 8.76 |

At vdd 1.08 V the off M2 has its gate only 80 mV above its source, against 320 mV at 1.32 V. With the earlier 120u/0.2u device, 6.42 nA of its 7.09 nA at fast_hot_low was channel current, as much as M1 carries at V_GS = 0, and the break state rose from 8.06 to 13.61 nA. At fast_hot the same channel carries less than 0.05 nA, so there the figure was set by the cascade state, which does not depend on vdd.

The PMOS leaks less at a longer channel, while its conductance at slow_cold mid rail peaks near 0.3 to 0.4 um. Per um of a single 10 um finger, the leakage at V_SG = -80 mV with 1.04 V across (ff, 70 C) and the conductance at V_SG = 0.4 V (ss, 0 C) are 0.059 nA and 1.88 uS at 0.2 um, and 0.032 nA and 2.37 uS at 0.3 um. Three sizes were tried on the rect_mux bench (schematic):

1. L of 0.3 to 0.7 um at w=120u. The break state at fast_hot_low fell to 10.4 nA at 0.3 um, but the gate area grew with L, and so did M2's gate current in cascade. The figure was 10.3 nA at 0.4 um and 12.1 nA at 0.7 um.
2. w=100u l=0.35u ng=10 gave 9.50 nA at fast_hot_low and at fast_hot and 874 ohm at slow_cold. Its gate is 35 um2 against 24 um2 before, and the extra load on the chain nodes slows the rise of cfg 0, which has not settled by 3 us at -15 dBm. rect_config at cfg 0 and -15 dBm fell by 0.95% at typical and by 1.56% at slow_cold (drift 7.0 to 7.6%), more than the 1% a switch change may cost, while the third size, with the earlier gate area, lost less than 0.1%.
3. w=80u l=0.3u ng=8, with the gate area of the earlier device. This size is kept. It gives 9.09 nA at fast_hot_low, and the worst cascade resistance at slow_cold rises from 884 to 919 ohm, inside the 1000 ohm budget.

rect_config at -15 dBm (schematic, run directly in ngspice with `.param cfg=N prf_dbm=-15` appended, 106 to 149 s each) falls by at most 0.09% with the kept size. Currents are in uA.

| cfg | typical, 120u/0.2u | typical, 80u/0.3u | slow_cold, 120u/0.2u | slow_cold, 80u/0.3u |
|---|---|---|---|---|
| 0 | 1.5150 | 1.5141 | 0.9560 | 0.9551 |
| 1 | 2.5305 | 2.5289 | 1.5381 | 1.5368 |
| 2 | 2.8783 | 2.8770 | 1.5437 | 1.5428 |
| 3 | 2.7018 | 2.7010 | 1.1842 | 1.1840 |
| 4 | 1.4005 | 1.4000 | 0.2704 | 0.2703 |

The leakage at fast_hot_low is now set by M1 at V_GS = 0 (6.40 nA), which is already at its lowest-leakage length, and by the cascade state through M4. A further cut would need M4's gate to sit at rgnd when off, as the rect_drive outputs do for M1, which takes one more inverter per group and one more rect_mux port.

## Match

The match is a series inductor from rfsrc with its loss resistor (omega L / 30) and a shunt capacitor at rf, both off-chip (benches/inc/match.inc).

| element | value |
|---|---|
| series inductor | 60 nH |
| its loss resistor | 11.5 ohm |
| shunt capacitor at rf | 0.36 pF |

It was designed for cfg 2 at -10 dBm at typical. The array, driven by an ideal sine, was measured at 0.60, 0.65 and 0.70 V (table above). The inductor of a match to about 3 kohm loses about 22% of the power, so at -10 dBm the array receives about 78 uW, which it takes at about 0.69 V, where R_in is about 3.2 kohm and C_in 0.137 pF. The L-match was solved for that load with the inductor loss in series with the source, and the values were rounded. In rect_config at cfg 2, -10 dBm, typical, the network draws 99.7 uW of the 100 uW available, and the rf peak is 0.688 V.

## Computed start

benches/inc/rect_start.inc sets every storage node on a linear ramp from 0 to {vstore} along each chain of the configuration named by `start_cfg`, every pump node x midway between its unit's input and output, and vstore itself. Instance paths assume the rectifier is `xrect`.

rect_config prints `drift_pct`, the change of the output current between the average over 1.5 to 2 us and the average over 2 to 3 us. From this start cfg 2, 3 and 4 settle within 0.01% by 1.5 us at -15 dBm and above. cfg 1 drifts 0.11% at -15 dBm and cfg 0 drifts 0.17% at -10 dBm, 1.2% at -13 dBm and 3.9% at -15 dBm. At -18 dBm every configuration still drifts by 10 to 28%, so those currents are lower bounds.

## Output current per configuration

rect_config at typical, output current into the host store in uA, averaged from 2 to 3 us after the computed start, with the shared select drivers. The table was made by running rect_config's deck directly in ngspice with the current netlists of rect_unit, rect_mux and rect_drive, once per entry, with `.param cfg=N prf_dbm=P vstore=V` appended. Each run took 58 to 94 s of wall time, two at a time. The cascade PMOS was resized after this table was made (see Leakage at low supply), which lowers the -15 dBm currents by at most 0.09%.

| cfg | stages | -18 dBm | -15 dBm | -13 dBm | -10 dBm | -5 dBm | -10 dBm into 1.04 V |
|---|---|---|---|---|---|---|---|
| 0 | 12 | 0.25 (a) | 1.52 (b) | 2.94 | 6.10 | 15.41 | 6.05 |
| 1 | 6 | 0.34 (a) | 2.53 | 5.22 | 11.40 | 29.83 | 11.27 |
| 2 | 4 | 0.21 (a) | **2.88** | 6.70 | 15.77 | 43.12 | 15.53 |
| 3 | 3 | 0.07 (a) | 2.70 | **7.46** | 19.24 | 55.30 | 18.86 |
| 4 | 2 | 0.001 (a) | 1.40 | 7.08 | **23.66** | **76.54** | **22.93** |

(a) Not settled in 3 us. The current was still rising by 10 to 28% between the last two windows, so these are lower bounds.

(b) Still rising by 3.9%. A 10.5 us run that switched from cfg 1 to cfg 0 at 0.5 us settled at 1.555 uA.

The best configuration is cfg 2 at -15 dBm, cfg 3 at -13 dBm and cfg 4 at -10 and -5 dBm. At -15 dBm the best delivers 2.88 uA, and its neighbours are 12% (cfg 1) and 6% (cfg 3) below it, so no neighbour pair there differs by 15%. From -10 dBm up the optimum is the end of the list, because the match gives enough rf swing for two stages and each extra stage costs two diode drops.

Moving the store from 1.00 to 1.04 V at -10 dBm lowers the current by 0.8% (cfg 0) to 3.1% (cfg 4), and the order of the configurations does not change.

The peak efficiency into 1.0 V in this table is 24.2% (cfg 4 at -5 dBm) and 23.7% (cfg 4 at -10 dBm), available power counted.

## Reconfiguration settling

A private run of rect_config's circuit with the current cells at -15 dBm, typical, started in cfg 1 and dropped sel3 at 0.5 us (2 ns edge at the 1 kohm select source), moving to cfg 0, the slowest configuration. Averaged over 0.5 us windows, the output current was within 1% of its final 1.555 uA in the window ending 3.5 us after the switch, and within 0.1% in the window ending 5.5 us after it. That run took 285 s of wall time for 10.5 us.

## Sensitivity

benches/sensitivity.sp runs cfg 2 and cfg 3, the two best at -13 dBm at typical, with the clamp on vstore, and prints the larger current as `iout_ua`.

| corner | cfg 2 | cfg 3 | sensitivity.iout_ua | wall time |
|---|---|---|---|---|
| typical | 6.69 uA | 7.45 uA | 7.45 uA | 181 s |
| slow_cold | 4.97 uA | 5.26 uA | 5.26 uA | 161 s |
| fast_hot | 8.62 uA | 9.89 uA | 9.89 uA | 184 s |

The specification's 1 uA is met at every corner with a margin of more than five.

## Oxide stress

A conducting device's oxide holds the gate against its inverted channel, which sits at the source and drain potentials, so the depletion layer under the channel takes the rest of the gate-to-body voltage. Gate to body therefore counts only while the channel is not inverted, that is while both V_GS and V_GD (V_SG and V_DG for a PMOS) are below 0.3 V.

benches/stress.sp runs cfg 0 and cfg 4 at -5 dBm, first with the store held at 1.0 V and then released to the clamp and 1 nF, and judges the second microsecond of each 2 us run. It walks all 60 lv devices of the rectifier and prints `max_oxide_v`, the highest of gate to source and gate to drain over every device and time point, and of gate to body while the device is not inverted. It also prints gate to channel alone (`max_gate_channel_v`), gate to body at any time (`max_gate_body_v`) and gate to body while not inverted (`max_gate_body_open_v`). A released store starts at 1.1 V, just above the fast_hot clamp level, because from 1.0 V cfg 0 would need more than 10 us to get there. The bench does not walk the clamp's one lv device (M3), whose oxide sees at most g.

At fast_hot with the current clamp (stress bench, schematic, wall time 437 s with other runs on the machine):

| case | gate to channel | gate to body, not inverted | gate to body, any time | vstore |
|---|---|---|---|---|
| cfg 0, held | 1.342 V | 1.300 V | 1.642 V | 1.000 V |
| cfg 0, released | 1.342 V | 1.325 V | 1.671 V | 1.027 V |
| cfg 4, held | 1.340 V | 1.306 V | 1.649 V | 1.002 V |
| cfg 4, released | 1.340 V | 1.392 V | 1.742 V | 1.089 V |

`stress.max_oxide_v` is 1.392 V, 108 mV inside the 1.5 V limit. It comes from the peak diode of the unit at the top of a chain, whose gate x reaches vstore plus 0.3 V just before the channel inverts, with the body on vss. The margin therefore shrinks one for one with the peak of vstore, and the figure reaches 1.5 V with a released store at about 1.2 V. The gate-to-channel figure, 1.34 V, is set by the switch gates at vdd against a node at rgnd. With the previous clamp, whose 300 uA point at fast_hot was 1.115 V, the released cfg 4 store peaked at 1.165 V and the figure was 1.467 V. With that clamp the bench was also run with the earlier and the resized cascade PMOS of rect_mux (see Leakage at low supply), and every figure moved by at most 0.5 mV.

## Known issues

- At slow_cold the clamp's detector runs on a few picoamps, so a fast rise of vstore overshoots the DC trip (0.40 V with 50 uA into 1 nF, Clamp transients). A larger host store slows the rise, and the overshoot shrinks with it (0.21 V at 5 uA).
- Once the clamp has tripped, g falls back only on M3's leakage, so the shunt stays on after vstore falls below the trip. Released at 1.2 V with no input, vstore settles at 0.95 V at fast_hot, and released at 1.45 V it ends at 0.61 to 0.87 V across the corners. A held store does not see this.
- In these decks `max()` with one argument fails under signoff's header with the error "no function as max with that arity", while `max(a, b)` works. Use `vecmax()` for the largest element of a vector.
- ngspice's `echo` drops the spaces around `=` after a word ending in gnd, so `rect_mux_r_rgnd` printed as `rect_mux_r_rgnd=284.4` and signoff did not read it. benches/rect_mux.sp now prints that name through a variable.
