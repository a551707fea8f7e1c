# Timing

The timing cell makes two signals from each clk edge. The strobe is a pulse of about 100 ns that starts about 70 ns after every rising clk edge and is timed by a bias-starved ramp. The logic clock lclk follows clk in both directions about 500 ns later and is timed by an RC ramp from clk alone, so the logic still gets its clock while the bias is off.

The cell has 16 MOS instances, two over its budget of 14. Where they go is under Instance count.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| clk | input | 100 kHz search clock |
| nbias | input | not used, kept for the common bias bus |
| pbias | input | gate of the PMOS starving mirror |
| strobe | output | comparator strobe, high for the pulse |
| lclk | output | logic clock, clk delayed on both edges |

## Strobe

Four unit PMOS mirrors (M1) charge the ramp node (delay) from clk itself, so they carry current only while clk is high and the charge comes from the clk driver. M2 resets the ramp while clk is low, from a minimum inverter (M3, M4). Two detectors watch the ramp. early_b falls when the ramp reaches the threshold of an lv NMOS (M6). late_b falls later, when it reaches the higher threshold of an hv NMOS (M8). The strobe is high between the two.

The pulse is formed on strobe_b. While clk is low, late_b is low and M9 holds strobe_b at vdd. When clk rises, late_b follows clk and strobe_b is left floating high. M10 then connects it to early_b, which is still at vdd, so the floating node cannot leak away. When early_b falls, M10 pulls strobe_b down and the pulse starts. When late_b falls, M10 opens and M9 ends the pulse. An hv inverter (M11, M12) drives strobe.

Three choices keep the cell quiet. The starving PMOS runs from clk, so the ramp never fights the reset. late_b's pull-up (M7) also runs from clk, so the fast fall of the ramp at the falling clk edge cannot lift late_b and make a second pulse. The inverters that see slow ramps have an hv device on the side that would otherwise conduct together with its partner. An hv NMOS and an hv PMOS have thresholds that add to more than vdd, so an hv inverter draws almost no crowbar current.

The delays are starved from pbias, not nbias. With the bias off, nbias sits at vss and a long lv NMOS leaks about 2.5 nA per unit at fast_hot, enough to fire a strobe within the 5 us that clk is high. A long lv PMOS with its gate at vdd leaks 30 pA at fast_hot.

## Logic clock

R1 (800 um rhigh, 2.6 Mohm at typical) and C2 (9.5 um by 9.5 um cap_cmim) form the ramp from clk. An lv inverter (M13, M14) with 5.2 Mohm of rhigh in each supply leg (R2, R3) turns the ramp into lclk_b. Its switching point sits near vdd/2, which keeps the rising and falling delays equal at every corner, and the resistors hold its current below 115 nA while the ramp crosses. An hv inverter (M15, M16) drives lclk.

C3 (3 um by 3 um) feeds lclk back onto the ramp. When lclk switches it kicks the ramp further in the same direction, so the first inverter leaves its threshold at once and a slow or noisy ramp cannot give two lclk edges.

## Results

timing runs the real bias cell, enabled from power-down at 0.5 us through 1 kohm, and a 100 kHz clk through 1 kohm with 2 ns edges. strobe is loaded with 30 fF and lclk with 50 fF. The delays are measured in the second period between vdd/2 crossings. The current is the average of the timing cell's own supply over one full period. A second run keeps the bias off for a whole period and reports the highest strobe voltage.

| corner | strobe delay | strobe width | lclk rise | lclk fall | lclk edges per clk edge | strobe with bias off | average current | wall time |
|---|---|---|---|---|---|---|---|---|
| typical | 71.6 ns | 95.0 ns | 505 ns | 507 ns | 1 | 0.46 mV | 23.7 nA | 19 s |
| slow_cold | 110.6 ns | 99.9 ns | 709 ns | 708 ns | 1 | 0.54 mV | 18.0 nA | 17 s |
| fast_hot | 46.1 ns | 90.8 ns | 331 ns | 323 ns | 1 | 0.37 mV | 40.1 nA | 18 s |

The strobe width stays within 30 to 200 ns and the lclk delay within 250 to 800 ns at every corner. The strobe ends at least 190 ns before lclk rises (at fast_hot).

## Supply current

The cell draws 23.7 nA at typical, down from 83 nA. A private run at typical with the cell's groups on separate supplies splits it as follows.

| part | current |
|---|---|
| lclk path, including 7.2 nA to charge the 60 fF on lclk | 16.2 nA |
| strobe driver, including 4.8 nA to charge the 40 fF on strobe | 5.0 nA |
| early_b pull-up and strobe_b | 2.4 nA |
| clk inverter | 0.4 nA |

Without the charge of its two loads the cell draws about 12 nA, against its budget of 20 nA. At fast_hot it draws 40 nA. The ramp's own charge comes from the clk driver and no longer shows in vdd.

The supply bench, run at typical with these bias, sensor and timing cells and the present sample-and-hold and comparator, gives 0.121 uA for the sensing path against the specification's 0.4 uA (wall time 124 s).

## Instance count

| group | instances |
|---|---|
| starving mirror and reset | 2 |
| clk inverter | 2 |
| early and late detectors | 4 |
| strobe_b and strobe driver | 4 |
| lclk inverters | 4 |

The clk inverter exists only for the reset. No other signal in the cell is high only while clk is low. lclk and lclk_b are delayed clocks, and each is high for part of the time that clk is high. A reset from lclk with its source on clk avoids the inverter but pulls the ramp up through the NMOS once lclk rises, which with the bias off fires a strobe. Dropping the early inverter and detecting the ramp with a single NMOS in series with M10 gives 15 instances, but at fast_hot that NMOS leaks about 15 nA (from the droop rate) with its gate near vss, and the floating strobe_b then fires a strobe with the bias off within 1 us.

## Notes from the design

- The first cut squared the lclk ramp with a Schmitt trigger whose input devices both conducted for a few hundred ns at each edge. That crowbar was about 28 nA, and the buffers behind its slow output added 13 nA. The hv output inverters and the starved first inverter replaced it.
- With plain lv inverters on the lclk ramp, even 4 um long, the first inverter drew up to 0.6 uA while the ramp crossed and the cell averaged 56 nA.
- An all-hv first inverter on the lclk ramp switched at the hv thresholds, whose share of vdd changes widely over the corners. lclk then ranged from 303 ns at fast_hot to 1007 ns at slow_cold. The lv first inverter switches near vdd/2 and keeps the spread to that of the RC.
- An hv NMOS for the early detector as well as for the late one left no pulse at slow_cold, because both fire at the same hv threshold.
- While the reset came from lclk, the ramp charged from lclk's NMOS as soon as lclk rose and clk was still high, and with the bias off that gave a full-height strobe.
