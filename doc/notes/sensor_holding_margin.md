# Design failure: sensor loop margin with both hold capacitors holding

## Failure

The sensor_loop bench measured the loop only with a tracking hold capacitor (1 pF) on sense. For half of every search period, from each rising clk edge to the next falling one, both hold switches are off and sense carries only its wiring and the sampling core's switch junctions. The logic applies the next configuration in that state. With a copy of the cell in that state added to the bench (sampling core attached, clk high, phase and both low, trim code 16), the loop of commit ae66f31 gave these phase margins on the schematic:

| corner | 2 uA | 150 uA | crossover at 2 uA |
|---|---|---|---|
| typical | 39.3 deg | 52.1 deg | 876 kHz |
| slow_cold | 30.8 deg | 44.5 deg | 854 kHz |
| fast_hot | 63.3 deg | 70.9 deg | 599 kHz |

With the tracking capacitor the same bench gives 62 to 84 deg.

## Cause

The loop's dominant pole is at sense and its second pole at drive, whose node (about 8 fF) is set by the current of the weak diode M7, about 1 nA at slow_cold. Without the 1 pF of a tracking capacitor, sense carries about 0.5 pF, mostly M1's gate, and the crossover rises threefold, from about 0.29 to 0.85 MHz, past the pole of drive at about 0.65 MHz.

The bench also hid a second fault. With the sampling core attached, the operating point fell back to a transient one, which left the driven copies 60 to 250 mV off the closed loop's sense. The bench now raises the iteration limit and stops when a driven copy is more than 5 mV off.

## Fix

C5, a 0.75 pF MIM capacitor (22.3 um square) on sense, keeps the crossover with both holds open at 0.32 to 0.50 MHz. A third class-A unit (M9) raises M8's current and, through the mirror, M7's, which moves the pole of drive up and keeps the tracking crossover fast enough for a tracking capacitor to settle. M7 is 5 um long so that its share of M5's feed stays small, which the slew boost needs to fire at fast_hot. M3 and M5 are shorter (6.8 and 7 um) to bring the drop back under 20 mV, M10 has five units so that trim mode keeps its level, and M15 (0.45 um wide) keeps the boost's trip at about a quarter of M8's current.

| corner | holding, 2 uA | holding, 150 uA | tracking, 2 uA | tracking, 150 uA |
|---|---|---|---|---|
| typical | 56.5 deg | 64.1 deg | 68.9 deg | 74.1 deg |
| slow_cold | 50.6 deg | 59.3 deg | 63.1 deg | 69.9 deg |
| fast_hot | 71.5 deg | 75.6 deg | 80.7 deg | 82.4 deg |

At the crossings (`make crossed`) the holding margin is at least 46.8 deg (slow_passives_fast, 2 uA). At 0.5 uA, below the row's currents, it is 49.8 deg at typical and 44.2 deg at slow_cold.

The other sensor figures, before and after, on the schematic with `signoff sim` at the three corners:

| figure | before | after |
|---|---|---|
| tracking capacitor error, worst of six cases | -0.437 mV (fast_hot) | -0.128 mV (fast_hot) |
| drop, largest | 18.9 mV | 19.1 mV |
| step per 15%, smallest | 4.18 mV | 4.19 mV |
| sense in trim mode | 0.276, 0.363, 0.185 V | 0.278, 0.365, 0.187 V |
| loop supply current at 2 uA, typical | 56.2 nA | 76.6 nA |
| supply bench at typical | 0.173 uA (CI run of commit 8f64a3e) | 0.194 uA |
| tracking capacitor error at fast_passives_slow, worst | -2.56 mV | -1.67 mV |

## Attempts

Each on a private copy of the sensor netlist, with the sensor_loop, settle and sensor_dc decks of `signoff sim` (schematic).

| change | holding margin, slow_cold 2 uA | why it was not taken |
|---|---|---|
| 0.5 pF on sense alone | 54.1 deg | the tracking crossover fell to 133 kHz at fast_hot, and a tracking capacitor there ended -1.17 mV off (150 uA, from above) |
| M7 1.75 um long, twice its share | 46.3 deg | drop 20.2 mV at slow_cold, and -0.73 mV at slow_cold, 150 uA from above |
| M5, M6 and M7 scaled by 2 and by 3 | 36.7 and 38.2 deg | the larger common-gate devices loaded drive and raised the crossover |
| M9 with four units alone | 32.1 deg | the crossover rose with M8's current |
| M9 three units, 0.5 pF, M3 7.3 um, M15 0.45 to 0.65 um | 58.8 to 59.0 deg | at fast_passives_slow the boost barely fired, because M7's larger current left M5 no spare current to lift drive (+53 mV at 150 uA from above with M15 at 0.65 um) |
| M9 three units, 0.75 pF, M7 5 um, M15 0.7 um | 52.6 deg | the boost tripped at a third of M8's current, and in one mismatch sample at slow_cold it stayed half on in regulation (-3.05 mV) |
| as taken, with 0.9 pF | 53.5 deg | -0.187 mV at fast_hot and +1.75 mV in the mismatch sample that misses with 0.75 pF |

## Mismatch

With signoff's sample header (seeds 1 to 6 at each corner, `signoff sim ... settle --samples 6`), 1 of 18 samples missed 0.5 mV: slow_cold seed 6 at 0.5 uA from above ended +1.50 mV off. Its boost pulled down at about a quarter of its nominal current, so it released only at 3.7 us and the loop recovered from a 39 mV undershoot late in the window. The loop before the fix missed in 2 of 18 with the same header (-0.58 mV at slow_cold, -0.66 mV at fast_hot) and one run failed at its operating point. Because a sample's draw follows the order of the devices in the netlist, and C5 sits in the middle of it, the same seed is not the same chip before and after. The item stays open as `sensor_settle_mismatch`.
