# Sampling core

The sampling core holds two samples of `sense` on 1 pF capacitors and compares them with a strobed comparator whose offset is set by a 5-bit segmented capacitive trim DAC on its integration nodes. The assembly is `spice/core.spice`. It instances `sample_hold`, `comparator` and `trim_dac` and adds the routes between them (kit `cparasitic`, 5 fF on each hold node and 2 fF on each integration node). The three cells themselves run from their extracted layouts (`doc/notes/layout.md`), which put about 53 fF of wiring on each hold node and about 38 fF on each integration node.

| core port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, substrate |
| sense | input | sensor output, 0.05 to 0.45 V |
| clk, phase, both | input | hold clock and capacitor selection, 0/vdd |
| strobe | input | comparator strobe from the timing cell |
| trim0 to trim4 | input | trim code, offset binary |
| nbias, pbias | input | kept for the interface, not connected inside the core |
| decision | output | high when ha is above hb plus the trimmed offset, held until the next strobe |

| cell | MOS instances |
|---|---|
| sample_hold | 14 |
| comparator | 35 |
| trim_dac | 34 |
| core | 83 |

The first cut had 45 instances in the core. The 38 added instances (two of them the decision buffer) cost about 1 ms of CPU per time point in the whole-circuit runs (about 30 us per instance), roughly a fifth more than the first cut's 163 instances. Of them, 22 are the trim DAC's decoder (five inverters, two end-code chains of five and their two leakers), which are static but are evaluated at every time point.

## Sample and hold

Each side has an sg13_hv NMOS switch (w=1u, l=0.45u) from `sense` to its hold capacitor (cap_cmim 25.8 um square). Capacitor ha tracks while clk is low and either phase is low or both is high. Capacitor hb tracks while clk is low and either phase is high or both is high. Both hold from the rising clk edge.

The selection is made while clk is high, on the nodes `select_a` and `select_b`, from phase and both alone. `select_a` is a pass-transistor multiplexer that gives vdd while phase is low and `both` while phase is high. `select_b` is pulled up from phase through a diode-connected NMOS and joined to `both` while `select_a` is high, so it reads phase or both without an inverter. An lv NMOS with its gate on vdd copies each select node onto its boost node `top_a` or `top_b`, which therefore sits near vdd minus a threshold on a selected side and at vss on the other.

At the falling clk edge the one clock inverter lifts both boost capacitors. The selected boost node rises to about 2 vdd and its isolating NMOS turns off. The unselected node is held at vss by its select path. An hv inverter per side, gated by clk and supplied from the boost node, passes the boosted voltage to the switch gate while clk is low and pulls the gate to vss while clk is high. The boosted gate reaches 1.95 V at typical (1.91 V with both high).

| device | size | reason |
|---|---|---|
| MSa, MSb | hv NMOS 1u/0.45u | gate boosted to 2 vdd |
| CHa, CHb | cap_cmim 25.8u x 25.8u | 1 pF hold capacitor |
| CBa, CBb | cap_cmim 5u x 5u | 37 fF boost, about 10 times the gate load |
| MOa, MOb, MPa, MPb | hv 0.5u/0.45u | drains reach 2 vdd |
| MIa, MIb | lv NMOS 0.3u/0.13u, gate on vdd | isolates the boost node, oxide sees at most vdd |
| MSPa, MSNa, MSDb, MSNb | lv 0.3u/0.13u | select logic, minimum |
| MPc, MNc | lv 1u/0.13u and 0.5u/0.13u | drives both boost capacitors |

The whole cell draws 7.0 nA from vdd at 100 kHz (typical, 20 us transient, phase switching once). Wasted boost charge on the unselected side is part of it.

## Comparator

The comparator integrates the input difference onto two capacitive nodes and then resolves it in a separate latch. While the strobe is low, `enable_n` holds the tail and both integration nodes (`intp`, `intn`) at vss, and four PMOS devices precharge both latch outputs (`outp`, `outn`) and the latch sources (`xp`, `xn`) to vdd. When the strobe rises, the tail switch MT connects the PMOS input pair to vdd and the pair charges `intp` and `intn`. The lower input draws more current, so its node rises faster. MA and MB are long lv NMOS devices with their gates on the integration nodes. Once the nodes reach their threshold, below 0.3 V, they start to discharge the latch through M5 and M6, the latch regenerates, and one output falls to vss. The NAND of the two outputs (`decided`) then opens MT2 in series with the tail, so the pair stops charging the integration nodes and its own channel. Two minimum inverters copy the outputs to a set-reset latch with NMOS set devices and weak PMOS pull-ups, which keeps `decision` until the next strobe.

The input pair stays saturated until the latch trips at every common mode from 0.05 to 0.45 V, because the trip voltage (the threshold of a 4 um long NMOS) lies below the tail voltage minus a saturation voltage even with the inputs at 0.05 V. The pair runs near weak inversion, so its current-to-transconductance ratio and the integration gain hardly move over the sense window. The offsets of the latch devices are divided by that gain, about 8 at typical.

| device | size | reason |
|---|---|---|
| MPs, MNs | lv PMOS 0.5u/0.13u, lv NMOS 0.3u/0.13u | strobe inverter, minimum |
| MT | lv PMOS 0.5u/1.5u | sets the integration current for the drawn integration nodes (about 75 fF each with both cells extracted), so the slowest decision is 44 ns at slow_cold on the extracted cells. The trim bench's 2 MHz clock gives a strobe of only about 54 ns at slow_cold, against 100 ns at the search clock, and 0.3u to 0.45u left samples undecided or far off at 0.45 V there. 0.5u puts the charge at fast_hot at the row's 500 fC |
| MT2 | lv PMOS 0.5u/0.13u | opens the tail once decided, so that the tail does not rise to vdd and charge the pair's channel |
| MDp1, MDp2, MDn1, MDn2 | lv minimum | NAND of `outp` and `outn` for MT2 |
| M1, M2 | lv PMOS 10u/2u in 2 fingers, body to vdd | 20 um2 per side for the offset sigma; the width is held to 10 um because gate-edge tunnelling to the reset tail grows with width and droops the held voltage |
| M11 | lv NMOS 0.3u/0.13u | tail reset, so the tail does not drift between strobes and drag the held voltages |
| M7, M8 | lv NMOS 0.3u/0.13u | integration node resets, minimum load |
| MA, MB | lv NMOS 1.5u/2u | long channel for a trip below 0.3 V; 3 um2, because their gates invert when the integration nodes overshoot after the trip, and that charge dominates a decision at fast_hot |
| M5, M6 | lv NMOS 1u/0.5u | 0.5 um2 for the latch offset, with small junctions on `xp`, `xn`, `outp` and `outn` |
| M3, M4 | lv PMOS 1u/0.3u | 0.3 um2 for the latch offset |
| M9, M10, M12, M13 | lv PMOS 0.3u/0.13u | precharge of the outputs and latch sources, minimum |
| MBpp, MBnp | lv PMOS minimum | output buffers, so that the decision latch's state does not load `outp` and `outn` |
| MBpn, MBnn | lv NMOS 0.15u/0.5u | buffer pull-downs, long to limit the crowbar current while an output falls |
| MSr, MSs | lv NMOS 0.3u/0.13u | set devices, twice the latch pull-down |
| MQp, MHp | lv PMOS 0.15u/1u | weak pull-ups of the decision latch |
| MQn, MHn | lv NMOS 0.15u/0.13u | decision latch pull-downs, minimum |
| MOp, MOn | lv PMOS 1u/0.13u, NMOS 0.5u/0.13u | output inverter from held_n, drives the decision pin's 1 pF and the logic in a few ns |

Kit mismatch gives 2.2 mV um for the lv PMOS threshold and 3.9 mV um for the lv NMOS, so the input pair alone accounts for about 0.70 mV of offset sigma and MA and MB for about 2.3 mV before the integration gain. Every lv device sees at most vdd across its oxide.

## Trim DAC

The trim DAC loads the integration nodes. A unit is an lv NMOS whose source and drain are tied to an integration node. With its gate at vdd its channel is inverted over the whole integration (the node stays below 0.6 V), and with its gate at vss only its overlap and junction remain. Extra capacitance on a node slows its rise, which shifts the offset by about n U_T times the relative change. The level therefore rises with capacitance on `intp` and falls with capacitance on `intn`.

The fine segment moves units between the two nodes. Bit i switches 2^i units on `intp` from `trim<i>` and 2^i units on `intn` from its complement, so the sum of the two loads does not depend on the code and the steps stay uniform. The unit (0.15u by 0.16u) moves the level by at most 0.37 mV per code (fast_hot, schematic). Code 16 sits half a step above code 15, so the fine segment runs from code 1 to code 30, 14.5 steps each side of zero.

The coarse segment is one large unit on each node (2.2u by 1.8u), off at every code but one. Five series PMOS on the complements of the bits pull the gate of MCp (on `intp`) to vdd at code 31, and five series PMOS on the bits pull the gate of MCn (on `intn`) to vdd at code 0. A 20 um long NMOS with its gate at vdd pulls each gate to vss otherwise. It draws about 1 uA at its end code only, and it discharges the coarse gate within about 50 ns when the code leaves 0 or 31. The levels are monotonic by construction, because the fine units are copies of one unit and the coarse units only act at the end codes.

| device | size | reason |
|---|---|---|
| MPi0 to MPi4, MNi0 to MNi4 | lv minimum | complements of the trim bits |
| MUp0 to MUp4, MUn0 to MUn4 | lv NMOS 0.15u/0.16u units, 2^i fingers | fine units; the schematic's largest step stays below 0.4 mV at fast_hot |
| MCp, MCn | lv NMOS 2.2u/1.8u | coarse units, 4 um2 so that the end codes pass 20 mV at every corner on the extracted trim DAC |
| MCh4 to MCh0, MCl4 to MCl0 | lv PMOS minimum | end-code detectors for codes 31 and 0 |
| MLh, MLl | lv NMOS 0.15u/20u | pull the coarse gates to vss, about 1 uA only at the end code |

Levels at typical (comparator bench at typical, schematic, 0.28 V common mode, no mismatch). The level is the offset the code adds, so the decision is high when inp minus inn plus the level is above zero.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | -36.17 | -5.08 | -4.73 | -4.38 | -4.03 | -3.67 | -3.32 | -2.97 | -2.62 | -2.27 | -1.92 | -1.56 | -1.22 | -0.86 | -0.51 | -0.15 |

| code | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | 0.19 | 0.54 | 0.89 | 1.24 | 1.59 | 1.95 | 2.30 | 2.65 | 3.00 | 3.35 | 3.70 | 4.05 | 4.41 | 4.76 | 5.11 | 36.20 |

## Results

`benches/comparator.sp` holds each input on 1 pF, opens the sources 5 ns before a single 100 ns strobe and reads the decision after it. Every run checks that one precharged output fell below 20% of the supply within the strobe. The bench decides for +1, -1, +0.3 and -0.3 mV at common modes of 0.05, 0.25 and 0.45 V and prints the slowest regeneration (from the strobe edge to an output crossing half the supply), the differential change of the held inputs across the strobe and its reset as the kickback, the charge drawn from vdd over the strobe and its reset at 0.25 V and +1 mV, and the bisected offset at 0.25 V and code 16. It then finds the level of every code at 0.28 V, the trim-mode common mode. Code 16 is bisected over 90 mV, and every other code is bisected first in a 0.16 mV bracket around its neighbour's level plus the last step, then next to its neighbour, then over the whole range, so that a missed guess costs runs but never gives a wrong level. The bench prints `level_00` to `level_31`, the largest step between codes 1 and 30, the fine range (level 30 and minus level 1), the coarse range (level 31 and minus level 0) and a monotonic flag. It quits with an error when a measure does not run, a run does not regenerate, a decision sits at mid-rail or a level lies beyond 45 mV. It runs with `reltol=1e-4`, because at the default tolerance the level steps carried several tens of microvolts of noise at fast_hot. The integration nodes carry the core's 39.5 fF wire loads as three parts: 2 fF between the cells, `wire_comparator` (15 fF) and `wire_dac` (22.5 fF). A configuration that simulates a drawn cell extracted sets that cell's part to zero, because the wiring is then in the netlist.

The last two columns run the bench at the process corner with 27 C and 1.2 V (`--at temp=27 --at vdd=1.2`), which is where the trim is made.

| figure | typical | slow_cold | fast_hot | ss, 27 C, 1.2 V | ff, 27 C, 1.2 V |
|---|---|---|---|---|---|
| comparator.wrong_decisions (of 12) | 0 | 0 | 0 | 0 | 0 |
| comparator.regeneration_ns (slowest) | 31.9 | 48.0 | 25.8 | 37.1 | 27.8 |
| comparator.kickback_uv (worst) | 0.05 | 0.03 | 0.10 | -0.02 | 0.10 |
| comparator.charge_fc | 189 | 136 | 326 | 162 | 239 |
| comparator.offset_mv (code 16) | 0.18 | 0.16 | 0.21 | 0.18 | 0.21 |
| comparator.fine_step_max_mv | 0.355 | 0.289 | 0.393 | 0.335 | 0.368 |
| comparator.fine_range_negative_mv | 5.08 | 4.14 | 5.63 | 4.79 | 5.24 |
| comparator.fine_range_positive_mv | 5.11 | 4.15 | 5.68 | 4.82 | 5.28 |
| comparator.coarse_range_negative_mv | 36.2 | 30.7 | 38.7 | 34.8 | 36.7 |
| comparator.coarse_range_positive_mv | 36.2 | 30.7 | 38.7 | 34.8 | 36.8 |
| comparator.monotonic | 1 | 1 | 1 | 1 | 1 |
| comparator.level_runs | 179 | 186 | 179 | 179 | 179 |
| wall time | 167 s | 166 s | 168 s | 148 s | 164 s |

The table above is of the sizing before the drawn cells (MT 0.15u/2u, MA and MB 1.5u/4u, M5 and M6 2u/0.5u, units 0.15u/0.13u, coarse units 1.5u/1.8u) with 2 fF on each integration node. With the sizes of this note and both cells extracted (`signoff sim signoff/didymorect.toml comparator --corner X`, merged netlists, MT at 0.5u/1.5u and xp and xn on shielded tracks), the comparator bench gives:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator.wrong_decisions (of 12) | 0 | 0 | 0 |
| comparator.regeneration_ns (slowest) | 26.9 | 44.0 | 20.1 |
| comparator.charge_fc | 391 | 346 | 509 |
| comparator.offset_mv (code 16) | 0.037 | 0.037 | 0.061 |
| comparator.fine_step_max_mv | 0.302 | 0.228 | 0.363 |
| comparator.fine_range_negative_mv | 4.35 | 3.26 | 5.27 |
| comparator.fine_range_positive_mv | 4.18 | 3.17 | 5.10 |
| comparator.coarse_range_negative_mv | 38.2 | 30.8 | 44.0 |
| comparator.coarse_range_positive_mv | 38.1 | 30.8 | 43.8 |
| comparator.monotonic | 1 | 1 | 1 |

The comparator's own configuration (`signoff run signoff/comparator.toml`, Magic's finger netlist of the comparator, the trim DAC as a schematic with its 22.5 fF of wiring) gives 343, 386 and 500.4 fC at slow_cold, typical and fast_hot, 0.4 fC over its row (`comparator:spec:charge` in `signoff/pending`). The fine range at slow_cold is 3.17 mV against the plan's 4.5 mV (`trim_fine_range`).

The offset at code 16 is half a fine step by design. The decisions at plus and minus 0.3 mV still come out right, but a larger step would turn them. The charge per decision stays below the 500 fC that 50 nA at 100 kHz allows, and 189 fC at typical is 19 nA.

The fine range at slow_cold (0 C, 1.08 V) is 4.14 mV, short of 4.5 mV. The step follows n U_T, the pair's current and the unit's inverted charge, and between slow_cold and fast_hot these move it by a factor of 1.37 (0.286 mV average step against 0.393 mV largest step), while 14.5 steps of at most 0.4 mV allow a factor of 1.29 at most. Temperature alone gives 1.16 of it. The trim is made at 27 C and 1.2 V, where both ranges hold at every process corner (4.79 mV and 0.368 mV in the last two columns), and the corner residual then carries the drift of the correction that the offset budget holds.

Mismatch was run with a deck of the comparator and the trim DAC alone (the front end of the comparator bench, with the core's wire loads and `reltol=1e-4`), which loads the kit's mismatch libraries for the lv and hv MOS, resistors and capacitors at typical with `.option seed` 1 to 30, as the signoff header does. It bisects the offset at 0.05, 0.28 and 0.45 V at code 16, then at the code that the trim procedure would find from the 0.28 V offset and the level table above.

| figure (30 samples, typical, schematic) | value |
|---|---|
| untrimmed offset sigma at 0.28 V (code 16) | 0.78 mV |
| untrimmed offset sigma at 0.05 and 0.45 V | 0.79 and 0.78 mV |
| largest change between 0.05 and 0.45 V, code 16 | 0.073 mV |
| largest change between 0.05 and 0.45 V, trimmed code | 0.095 mV |
| trimmed offset at 0.05 and 0.45 V | -0.42 to +0.06 mV |
| trimmed codes | 10 to 19 |

The hold bench runs at 70 C at every corner.

| figure | corner | value | wall time |
|---|---|---|---|
| hold.droop_mv | typical at 70 C | -0.083 mV | 88 s |
| hold.droop_mv | slow_cold at 70 C | -0.025 mV | 90 s |
| hold.droop_mv | fast_hot at 70 C | -0.336 mV | 89 s |

The trim bench's 30 typical samples of this core are in doc/notes/trim.md (residual -0.53 to +0.21 mV at the default tolerances).

Not run with this core before the CI run: the trim bench at slow_cold and fast_hot, the supply bench and the whole-circuit benches; the README gives their CI figures.

## Design notes

- With both drawn cells extracted, each integration node carried about 37 fF of wiring and the fine units' diffusion strips, against 2 fF in the schematics, so at slow_cold and 0.45 V the nodes needed about 89 ns after the strobe to reach 0.3 V (36 ns on the schematic) and the +1 mV decision did not regenerate within the strobe. The latch outputs' 22 fF added only a few ns. A tail switch of 0.3u/1.5u brought the slowest decision to 56 ns. On the schematics with 39.5 fF estimated on each integration node, the trim bench (typical, 4 samples) then refused two samples and moved the residuals of the others by up to 0.94 mV across the window, and MT went back to 0.15u/2u. On the extracted cells (merged netlists) that smaller tail did not decide within the strobe at slow_cold and 0.45 V in the comparator bench, nor at typical in the trim bench, and its untrimmed offsets came out at 5 to 6 mV. The extracted comparator with MT at 0.3u/1.5u decided every case, but with 0.43 to 0.55 mV of offset at code 16, so two or three of the +-0.3 mV decisions came out wrong at every corner, and the trim bench (typical, 3 samples) moved the residuals by up to 0.52 mV across the window. The extraction showed why: xp and xn shared the packed channel tracks, where xp ran beside `tail` (2.2 fF) and xn beside `decided` (2.5 fF). With xp and xn on their own tracks between vss shields (9.9 and 10.7 fF became 12.4 and 12.5 fF), the offset at code 16 is 0.01 to 0.04 mV, every decision is right, and three samples at typical trimmed to within 0.19 mV with at most 0.31 mV across the window. In the trim bench, whose 2 MHz clock gives the timing cell a strobe of only about 54 ns at slow_cold (100 ns at the 100 kHz search clock), that comparator left a sample undecided at 0.45 V at slow_cold. Four slow_cold samples of the trim bench per tail width: 0.4u left one undecided, 0.45u gave one a residual of 3.77 mV at 0.45 V, and 0.5u trimmed all four (residuals at most 0.99 mV). 0.5u was kept, at 500.4 fC per decision at fast_hot in the comparator's configuration.
- A stronger MT alone did not lower the charge: at fast_hot the nodes overshoot to about 0.7 V after the trip, before `decided` opens MT2, and that overshoot inverts the gates of MA and MB and the pair's channel. Of the 549 fC per decision at fast_hot on the drawn cells as first sized, MT carried 149 fC, the precharge devices 112 fC, the strobe inverter 60 fC, and the NAND and the buffer of the falling output 81 fC each, mostly crowbar current. With MT 0.3u/0.6u, MT alone carried 244 fC of 588 fC. Halving the length of MA and MB saved about 55 fC, halving M5 and M6 about 20 fC, and long buffer pull-downs about 6 fC. Wider MA and MB (3u/4u), or latch devices from half to one and a half times their width, moved neither the regeneration nor the charge by more than a few percent.
- Taking `decided` from `xp` and `xn`, so that the tail opens at the trip, froze the integration nodes before the difference had grown and gave a wrong decision at +1 mV.
- NAND pull-downs (MDn1, MDn2) 0.5 um long put 0.19 mV of offset on the schematic at fast_hot, because the stack loads `outp` and `outn` differently, and three decisions at -0.3 mV came out wrong. They are minimum again.
- The kit's model of a minimum-length unit extracted (`pre_layout=0`) changes its capacitance by about 0.6 of the schematic's (`pre_layout=1`, which moves the charge length and the overlap). The extracted trim DAC without any wiring reached only +-3.1 mV of fine range at typical against +-5.3 mV on the schematic, and +-4.5 mV with `pre_layout=1` on its devices. The unit is 0.16 um long so that the schematic's largest step stays below 0.4 mV at fast_hot. At 0.14 um with the stronger tail the extracted steps were about 0.65 of the schematic's.
- The decision latch first drove the `decision` port itself, through its weak pull-up (0.15u/1u). In the whole circuit the port carries the host pin's 1 pF (`benches/inc/pins.inc`), which that pull-up could not raise within the strobe, so the latch fell back to 0 when the strobe ended and every decision read as "probe better". The CI run of commit 13cedb8 showed it: search_step at typical and at fast_hot, -15 dBm, went 1 0 0 and 2 1 0 where the probe sat 15 to 18 mV below the start on the hold capacitors, and only the steps whose probe was better came out right. The comparator bench loaded the port with 20 fF and did not see it. The latch now drives an output inverter (MOp 1u, MOn 0.5u), and the comparator and trim benches load the port with the pin's 1 pF. The comparator bench starts each decision from the opposite state, so that the latch and the buffer must turn the pin both ways, except the +1 mV run at 0.25 V, which starts high so that the pin's charge, the host's load, stays out of the charge figure.
- The operating point of `sample_hold` alone does not converge (gmin and source stepping fail), because a held node connects to nothing but its off switch. A 10 Tohm shunt on ha and hb alone was enough to make it converge, so the held nodes and not the boost nodes were the cause. With the comparator attached, the operating point of the core converged at once with no option, at typical with clk high and low and sense at 0.05 and 0.45 V, and every bench now runs without `.option rshunt`. The boost nodes have DC paths through their select logic.
- With a 10 ns step limit the transient missed the latch regeneration and left both outputs near 0.33 V for the whole strobe. The trim bench now limits the step to 1 ns.
- The first cut's window term was not the input pair's current factor. With mismatch on one device group at a time (15 samples at typical), the pair moved the offset by at most 0.14 mV between 0.05 and 0.45 V, and the latch PMOS by up to 2.6 mV. In that flipped StrongARM the integration nodes had to rise to the latch PMOS threshold, about 0.55 V, while the tail sat only 0.5 V above a 0.05 V input, so the pair left saturation before the latch tripped, and the gain from the latch to the input fell from 9.1 at 0.45 V to 2.6 at 0.05 V. Larger latch devices or a lower latch threshold did not close the gap. A latch driven from the integration nodes through long NMOS devices (MA, MB) trips near 0.3 V, keeps the gain within 3% over the window and was kept.
- A single-ended capacitive DAC cannot have uniform steps. Each code adds capacitance to one node, so with 0.36 mV steps (about 1% of the node's load each) the last steps are about 30% smaller than the first. The fine units therefore move between the two nodes and the load sum stays fixed, which needs the five inverters. No unit that is inverted with its control low exists at these node voltages, since every MOS capacitor on a node between 0 and 0.6 V is inverted only with its control near vdd.
- A set-reset latch driven straight from the latch outputs gave 0.07 mV of hysteresis, because the gate capacitance of its input devices depends on the held state. Buffers between them removed it.
- The decision latch's symmetric operating point is a valid DC solution. The bench starts it held (`.ic`) so that its crowbar current does not enter the charge figure.
- A 24u/1u input pair gave 0.64 mV of offset sigma but 39 pA of gate current at 0.45 V and 70 C at fast_hot, mostly tunnelling at the gate edges to the reset tail and drain, and the hold droop reached 0.79 mV. The gate current grows with width, so the pair is 10u/2u (about 16 pA, 0.34 mV of droop). Its larger current-to-transconductance ratio enlarged the step, which MT's longer channel and the larger MA and MB bring back.
- The end-code detectors first pulled their outputs down by leakage alone, through a wide NMOS with its gate at vss. That held them below 10 mV at every corner with no static current, but a leakage of about 0.1 nA would take about a millisecond to discharge the coarse unit's gate after the code leaves 0 or 31, and the trim procedure reads code 31 second and moves on within a microsecond. The pull-down is now a long NMOS with its gate at vdd.
- The tail switch kept charging the integration nodes and the pair's channel after the decision. With MT at 0.15u/3u this drew 426 fC per decision at fast_hot, and the slowest decision still took 70 ns at slow_cold. MT2 opens the tail once an output falls, so MT could be made stronger, and the charge is now 189 fC at typical and 326 fC at fast_hot.
- The trim bench ran at ngspice's default tolerances with a 1 ns step. With this comparator that moved a residual by up to 0.5 mV (sample 20 at typical gave -0.53 mV at 0.45 V, against +0.12 mV with `reltol=1e-4` and +0.16 mV with `trtol=1`), because tens of microvolts of input become less than a millivolt on the integration nodes. With `reltol=1e-4` the operating point of one run of sample 2 failed, so the trim bench now sets `trtol=1`, which tightens only the truncation error. In a 30-sample run at trtol=1 one run of sample 2 lost its operating point as well (ngspice's transient start stopped), so such a run is repeated once at the default trtol. With `reltol=1e-5` the untrimmed offset of sample 20 agreed with both within 0.03 mV.
