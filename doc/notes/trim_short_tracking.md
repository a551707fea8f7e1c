# Design failure: trim residuals read before the hold capacitor had tracked

## Failure

The clean-clone CI run of commit 2405873 failed the row offset_trimmed_corners. Two of the 30 slow_cold samples read residuals of 3.48 and 3.21 mV at the 0.45 V common mode (samples 4 and 22), against 0.07 and 0.36 mV at 0.05 V and 2 mV allowed. The other 88 samples stayed within 0.88 mV.

## Cause

A compare in the trim bench let hb track the tester's second level for 0.15 us, one low phase of the bench's 2 MHz clock, after 0.35 us of precharge. At 1.08 V and 0 C the top plate of each hold switch's boost capacitor precharges through an NMOS to about vdd less its threshold, so the boosted gate reached only 1.2 to 1.5 V. In those two samples hb was still moving toward sense when the strobe came, and across a bisection at 0.45 V the held difference moved only from +0.74 to +2.2 mV for forced differences from -4 to +4 mV, with every decision high.

The same two samples failed with the sensor of commit ae66f31 (sample 4: 4.76 mV) once its netlist held one more capacitor at the same place, so the failure belongs to the chips that this draw produced, not to the sensor's change. A sample's mismatch follows the order of the devices in the netlist, and the sensor, which the trim deck instantiates before the sampling core, gained a MIM capacitor, so every core sample was a new chip.

## Fix

A compare now runs on a clock of 0.9 us period: both capacitors track the first level for 0.5 us, the force steps while they hold, and hb tracks the second level for 0.5 us after 0.4 us of precharge. Samples 4 and 22 then read 0.21 and 0.18 mV at 0.45 V (`signoff sim` of samples 1 to 4, and the bench run on the CI header of sample 22, slow_cold). Private reruns with the compare clock altered gave 0.23 and 0.17 mV with 1 us of tracking. A compare costs 1.8 us of simulated time instead of 1.05 us. The trim itself keeps the 2 MHz clock. The product tracks for 5 us.

The weak boost at slow_cold is a property of the drawn sample and hold and is not changed here. The trim notes record that the comparator's tail width was chosen on trim runs with the short tracking phase.
