# Bias

The bias is a beta multiplier in weak inversion. An NMOS pair with a size ratio of 4 (M1 and M2) sets a PTAT voltage of about 45 mV across a 2.4 Mohm rppd resistor (R1), and a unit PMOS mirror (M3, M4) closes the loop. The resistor is rppd because rhigh spreads by 25% over the corners and falls by 2300 ppm/K, both in the direction that raises the current at fast_hot. nbias is the gate of M1 and pbias the gate of M3, so a unit mirror on either gate copies the core current.

M1 is 1.25 um wide instead of 1 um. It runs with its drain at its gate, about 0.16 V, while the blocks use their unit mirrors with the drain near vdd/2. The lv NMOS draws about 30% more current at 0.6 V than at 0.16 V at the same gate voltage (drain-induced threshold shift of the halo implant), and the wider diode absorbs that at typical.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high enables, low powers down to zero current |
| nbias | output | gate of the unit NMOS mirror (w=1u l=4u) |
| pbias | output | gate of the unit PMOS mirror (w=1u l=4u) |

## Enable and start-up

With en low, M5 pulls nbias to vss and M6 pulls pbias to vdd, so every branch is off. M7 precharges the start node, which is held on C1 (about 14 fF).

When en rises, M7 releases the start node while it is still high, and M9 with M10 pulls pbias down until nbias rises far enough for M8 to discharge the start node. The kick then stays off, so the start-up draws no current in operation. From all nodes at zero the loop starts by itself, because pbias at 0 V turns the PMOS mirror on.

The start node is only precharged while en is low. A bias that is powered with en already high has a zero-current operating point that nothing leaves, so a testbench must raise en with an edge after power-up (as the logic does at each search), or give the operating point a nodeset.

## Results

bias_startup raises en through 1 kohm with a 2 ns edge and loads nbias and pbias with six unit mirrors each and 50 fF. The start time runs from en at vdd/2 to the last time the unit NMOS current is outside 10% of its final value, and the slower of the start from power-down and the start from all-zero is reported. Unit currents are read with the drain at vdd/2.

| corner | start, power-down | start, all-zero | unit NMOS | unit PMOS | own current | wall time |
|---|---|---|---|---|---|---|
| typical | 1.60 us | 1.66 us | 20.3 nA | 19.2 nA | 38.5 nA | 3.3 s |
| slow_cold | 1.97 us | 2.60 us | 13.3 nA | 14.1 nA | 28.1 nA | 4.6 s |
| fast_hot | 1.11 us | 1.11 us | 39.8 nA | 35.9 nA | 73.5 nA | 4.4 s |

The start-up meets the 5 us limit at every corner, and the own current is 38.5 nA against 60 nA at typical.

## Open issue: corner spread

The unit currents miss the 30% window at slow_cold (-34% NMOS, -27% PMOS) and badly at fast_hot (+96% NMOS, +87% PMOS). Three effects add up at fast_hot. The PTAT voltage rises with temperature (+14% at 70 C), rppd is 10% low at its best-case corner, and at fast_hot nbias is only 0.10 V, so M1 works at about 4 U_T of drain voltage while M2 and the unit mirrors see 0.7 to 1 V. The drain-induced threshold shift then raises both the effective pair ratio and the mirror gain.

What was tried, at the three corners with the operating point only:

| change | NMOS unit slow_cold / typical / fast_hot |
|---|---|
| resistor in the PMOS pair's source instead (PMOS pair has flat output) | 0.72 / 1 / 1.45 of typical |
| ratio 8 instead of 4 | 0.69 / 1 / 1.52 |
| PMOS diode in series with M2's drain to lower its drain voltage | 0.59 / 1 / 2.1 |
| NMOS source follower lifting M1's drain | 0.65 / 1 / 1.94 |
| resistor in the PMOS pair's source and a follower lifting M1's drain | 0.63 / 1 / 1.62 |

None brings the spread inside a factor of 1.86, which a 30% window needs. A CTAT term (a gate voltage over rhigh) would flatten it, but by hand estimate it needs about 16 Mohm of rhigh. The sensor and timing benches run the real bias cell, so their figures include this spread.

## Notes from the design

- Transient currents through the unit mirrors ring by tens of nA under trapezoidal integration at these current levels. Every bench of these blocks sets `method=gear`.
