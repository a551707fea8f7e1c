# Sampling core

The sampling core holds two samples of `sense` on 1 pF capacitors and compares them with a strobed, flipped StrongARM latch whose offset is set by a 5-bit capacitive trim DAC. The assembly is `spice/core.spice`. It instances `sample_hold`, `comparator` and `trim_dac` and adds estimated wire loads (kit `cparasitic`, 15 fF on each hold node and 2 fF on each integration node).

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
| comparator | 24 |
| trim_dac | 7 |
| core | 45 |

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

The strobe is inverted to `enable_n`. While the strobe is low, `enable_n` holds the tail, both integration nodes and both latch outputs at vss. While it is high, the tail switch MT connects the tail to vdd, the input pair charges `intp` and `intn`, and once an integration node passes the threshold of M3 or M4 the latch pair regenerates. The winning output goes to vdd and the other to vss. A NOR latch on `outp` and `outn` keeps `decision` until the next strobe, because both outputs sit at vss between strobes.

The architecture asked for a tail current mirrored from pbias. A mirrored tail of 0.8 uA left the tail node at the input plus one source-gate voltage while the latch drew current, so the outputs stalled near 0.37 V. The charge per decision of this latch is set by its node capacitances and not by the tail current, so MT is a switch. It is kept narrow and long (0.15u/1u) to limit the tail current, which keeps the input pair near moderate inversion and gives the integration enough gain that the latch loads and the decision latch do not set the offset. A 2u/0.13u tail switch gave a systematic offset of 13.5 mV and 13 mV of hysteresis from the unequal loads of the decision latch. pbias is not used by the comparator.

The tail reset M11 matters for the hold row. With the tail left floating between strobes it decayed from about 1 V to 0.3 V over microseconds and dragged the held voltage through the gate capacitance of the input pair (0.65 mV over 20 us at 0.45 V, typical at 70 C).

| device | size | reason |
|---|---|---|
| M1a, M1b, M2a, M2b | lv PMOS 3u/2u each, body to vdd | 12 um2 per side for the offset sigma, separate instances for a common-centroid layout |
| MT | lv PMOS 0.15u/1u | tail switch, limits the tail current |
| M3, M4 | lv PMOS 1u/0.5u, body to vdd | 0.5 um2 for the latch offset, body effect raises the regeneration threshold |
| M5, M6 | lv NMOS 1u/0.5u | 0.5 um2 for the latch offset |
| M7 to M11 | lv NMOS 0.3u/0.13u | resets |
| MPs, MNs | minimum lv | strobe inverter |
| NOR latch | minimum lv | decision latch |

Kit mismatch gives 2.2 mV um for the lv PMOS threshold and 3.9 mV um for the lv NMOS. On twelve typical samples with a 4u/2u input pair the comparator alone showed an offset sigma of 0.85 mV. The 3u/2u pair was chosen for the charge per decision and the trim samples give its offsets.

## Trim DAC

Every element is an lv NMOS whose gate sits on an integration node and whose source and drain are tied together. Bit i puts 3 x 2^i unit devices (0.15u/0.13u) on `intn` with their channel terminals on `trim_i`. A unit adds capacitance once `intn` is one threshold above its channel terminal, so a low bit loads `intn` and a high bit does not. Two ballast groups on `intp` (48 units with the terminals on vdd, 45 on vss) balance the load near code 16. The level rises with the code and the search sees the normal polarity. The devices of a bit are copies of one device, so the levels are monotonic by construction and no decoder is needed.

A gate-switched unit with its channel on the integration node moves the offset by about 3 mV, too much for a fine step, which is why the channel side is switched instead.

Levels measured with `comparator` and `trim_dac` alone (100 ns strobe, 0.25 V common mode, typical, no mismatch). The level is the offset the code adds, so the decision is high when ha minus hb plus the level is above zero.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | -4.94 | -4.63 | -4.32 | -4.03 | -3.74 | -3.41 | -3.12 | -2.83 | -2.50 | -2.21 | -1.89 | -1.57 | -1.27 | -0.95 | -0.63 | -0.31 |

| code | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | 0.00 | 0.31 | 0.64 | 0.97 | 1.30 | 1.63 | 1.95 | 2.29 | 2.62 | 2.94 | 3.30 | 3.62 | 3.97 | 4.32 | 4.64 | 5.00 |

The steps are 0.29 to 0.35 mV and the range is -4.9 to +5.0 mV. The range does not reach the 20 mV of the plan. Adding units does not widen it much, because the units load the node they trim (six units per step reached only 5.7 mV).

## Results

`benches/comparator.sp` holds each input on 1 pF, opens the sources 15 ns before a single 100 ns strobe and reads the decision after it. It checks that one latch output passed 80% of the supply during the strobe. It decides for +1, -1, +0.3 and -0.3 mV at common modes of 0.05, 0.25 and 0.45 V, prints the differential change of the held inputs across the strobe and its reset as the kickback and the charge drawn from vdd over the strobe and its reset at 0.25 V and +1 mV, and bisects the offset at 0.25 V and the code in `trim_code` (16).

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator.wrong_decisions (of 12) | 0 | 0 | 0 |
| comparator.kickback_uv (worst) | 1.0 | -23.2 | -1.7 |
| comparator.charge_fc | 260 | 191 | 391 |
| comparator.offset_mv | 0.09 | 0.04 | 0.13 |
| wall time | 11 s | 8 s | 8 s |

The slow_cold kickback of 23 uV appears at 0.05 V when the decision is high. At typical the charge per decision is 260 fC, above the 200 fC that 20 nA at 100 kHz allows. The input pair's channel charge is most of it, and the trim DAC load adds about 45 fC.

| figure | corner | value | wall time |
|---|---|---|---|
| hold.droop_mv | typical at 70 C | -0.066 mV | 23 s |
| hold.droop_mv | slow_cold at 70 C | -0.030 mV | 27 s |
| hold.droop_mv | fast_hot at 70 C | -0.232 mV | 23 s |

## Design notes

- The operating point of `sample_hold` alone does not converge (gmin and source stepping fail), because a held node connects to nothing but its off switch. A 10 Tohm shunt on ha and hb alone was enough to make it converge, so the held nodes and not the boost nodes were the cause. With the comparator attached, the operating point of the core converged at once with no option, at typical with clk high and low and sense at 0.05 and 0.45 V, and every bench now runs without `.option rshunt`. The boost nodes have DC paths through their select logic.
- With a 10 ns step limit the transient missed the latch regeneration and left both outputs near 0.33 V for the whole strobe. The trim bench now limits the step to 1 ns.
