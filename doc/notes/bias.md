# Bias

The bias is a beta multiplier in weak inversion. An NMOS pair with a size ratio of 4 (M1 and M2) sets a PTAT voltage of about 45 mV across a 2.4 Mohm rppd resistor (R1), and a unit PMOS mirror (M3, M4) closes the loop. The resistor is rppd because rhigh spreads by 25% over the corners and falls by 2300 ppm/K, both in the direction that raises the current at fast_hot. nbias is the gate of M1 and pbias the gate of M3, so a unit mirror on either gate copies the core current.

M1 is 1.25 um wide instead of 1 um. It runs with its drain at its gate, about 0.16 V, while the blocks use their unit mirrors with the drain near vdd/2. The lv NMOS draws about 30% more current at 0.6 V than at 0.16 V at the same gate voltage (drain-induced threshold shift of the halo implant), and the wider diode absorbs that at typical.

The cell has 8 MOS instances.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high enables, low powers down to zero current |
| nbias | output | gate of the unit NMOS mirror (w=1u l=4u) |
| pbias | output | gate of the unit PMOS mirror (w=1u l=4u) |

## Enable and start-up

With en low, M6 pulls pbias to vdd and M5 pulls nbias to vss, so every branch is off. A minimum inverter (M7, M8) makes en_b for M5.

Two capacitors start the loop. C1 couples en to nbias and C2 couples en_b to pbias, each 8 um by 8 um. A rising en lifts nbias and pulls pbias down at the same time, which starts the loop from the powered-down state. When vdd comes up with en already high, en_b stays at vss, so C2 holds pbias low while vdd rises and the PMOS mirror conducts, and C1 lifts nbias with en. Nothing in the start-up draws current in operation.

M5 and M6 are long and narrow (0.15 um by 2 um) for a reason beyond area. When en is high both are off, and their leakage on nbias and pbias is what would hold the loop in its zero-current state. With short switches the zero-current state is stable, and an operating point with en high lands there. With the weak switches it is unstable, the operating point with en high finds the running bias at every corner, and a bias held at zero with no edge at all still leaves it by its own leakage (see the results).

## Results

bias_startup loads nbias and pbias with six unit mirrors each and 50 fF and reads the unit currents with the drain at vdd/2. It runs three starts, and the figure is the slowest. The powered-down start raises en through 1 kohm with a 2 ns edge and is timed from en at vdd/2. The all-zero start does the same from all nodes at zero. The power-up start ramps vdd and en together from 0 to vdd in 10 us and is timed from the end of the ramp. Each time runs to the last moment the unit NMOS current is outside 10% of its final value.

| corner | start, power-down | start, all-zero | start, power-up | unit NMOS | unit PMOS | own current | wall time |
|---|---|---|---|---|---|---|---|
| typical | 3.13 us | 3.27 us | 2.94 us | 19.9 nA | 18.9 nA | 37.8 nA | 5.0 s |
| slow_cold | 3.72 us | 4.06 us | 3.71 us | 13.3 nA | 14.0 nA | 28.1 nA | 6.8 s |
| fast_hot | 2.78 us | 2.87 us | 2.54 us | 27.7 nA | 25.2 nA | 51.3 nA | 5.9 s |

Private runs outside the bench gave the following. An operating point with en high and no nodeset finds nbias at 0.158 V, 0.213 V and 0.087 V at typical, slow_cold and fast_hot, which is the running bias. A transient that starts from nbias at 0 and pbias at vdd, with en high and vdd steady and no edge anywhere, reaches 10% of the final current after 9.5 us at typical, 24 us at slow_cold and 3.8 us at fast_hot. With en low the unit NMOS carries 0.14 nA at typical and 2.6 nA at fast_hot, which is the mirror's own leakage at zero gate voltage.

## Corner spread

The unit NMOS current is -33% at slow_cold and +39% at fast_hot against typical, and the PMOS -26% and +33%. The window is 30%. The first cut had +96% at fast_hot. Its short power-down switch and start-up devices leaked onto the bias nodes at 70 C, and the long switches removed most of that. slow_cold is still 3% outside and fast_hot 9% outside.

What the first cut tried, at the three corners with the operating point only, before this change:

| change | NMOS unit slow_cold / typical / fast_hot |
|---|---|
| resistor in the PMOS pair's source instead (PMOS pair has flat output) | 0.72 / 1 / 1.45 of typical |
| ratio 8 instead of 4 | 0.69 / 1 / 1.52 |
| PMOS diode in series with M2's drain to lower its drain voltage | 0.59 / 1 / 2.1 |
| NMOS source follower lifting M1's drain | 0.65 / 1 / 1.94 |
| resistor in the PMOS pair's source and a follower lifting M1's drain | 0.63 / 1 / 1.62 |

The remaining spread is the PTAT voltage rising with temperature, rppd at its corners and the drain-voltage difference between M1 and the unit mirrors. A CTAT term would flatten it but needs about 16 Mohm of rhigh by hand estimate.

## Notes from the design

- Transient currents through the unit mirrors ring by tens of nA under trapezoidal integration at these current levels. Every bench of these blocks sets `method=gear`.
- The first cut started only on a rising en, from a start node precharged while en was low, so with en high at power-up it had a zero-current operating point that nothing left. The capacitors replaced that start-up and its four devices.
- With one capacitor from en to nbias alone, the powered-down start took 6.4 us at typical and 12 us at slow_cold, because M1 drains the lifted nbias before pbias follows. The second capacitor on pbias fixed it. Smaller pairs (4 um with 6 um, 3 um with 5 um) left the powered-down start at 8.7 to 13 us at typical or slow_cold. With twelve unit PMOS loads on pbias and three NMOS loads on nbias, closer to the blocks' real load, the chosen pair starts from power-down in 2.3 us at slow_cold, and the all-zero start takes 5.0 us there.
