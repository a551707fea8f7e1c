# Transient integration for the RF benches

Every RF bench runs ngspice's default trapezoidal integration at the default reltol, with a transient step of 50 ps. ngspice limits the internal step to the step given on the `tran` line, so 50 ps is about 22 points per 915 MHz cycle.

## Rate and error

The choice was made on a reduced rectifier: twelve units without switches, wired as three chains of four (cfg 2), with 24 diode-connected MOS. It was driven at -10 dBm through the 50 ohm source and an early L-match (72 nH at Q = 30, 0.3 pF), into the host store (1.0 V behind 20 ohm, 1 nF), and started from a linear ramp on the storage nodes. Each run simulated 2 us, and the output current was averaged from 1 to 2 us. The CPU time is ngspice's own analysis time on one thread.

| integration | reltol | step | CPU for 2 us | s per us | s per MOS-us | output current | against gear 50 ps |
|---|---|---|---|---|---|---|---|
| trapezoidal | 1e-3 | 100 ps | 14.2 s | 7.1 | 0.29 | 16.15 uA | +3.0% |
| trapezoidal | 1e-3 | 50 ps | 17.1 s | 8.5 | 0.36 | 15.85 uA | +1.0% |
| trapezoidal | 1e-3 | 25 ps | 29.3 s | 14.6 | 0.61 | 15.49 uA | -1.2% |
| gear | 1e-3 | 100 ps | 16.6 s | 8.3 | 0.35 | 10.08 uA | -36% |
| gear | 1e-4 | 100 ps | 52.4 s | 26.2 | 1.09 | 15.72 uA | +0.2% |
| gear | 1e-4 | 50 ps | 36.3 s | 18.1 | 0.76 | 15.69 uA | reference |

The trapezoidal result moves by about 1% either side of the gear reference between 25 and 100 ps and does not converge monotonically. At 50 ps it is within 1.0% of gear with reltol=1e-4 and runs about twice as fast, which is inside the 2% allowed before a bench must fall back to gear.

Gear at the default reltol damps the 915 MHz waveform and loses a third of the output current. Never use gear without reltol=1e-4.

## Whole rectifier

The rectifier has 60 MOS instances (24 diodes, 28 switches and the 8 devices of the shared select driver). rect_config simulates 3 us in 58 to 94 s of wall time on one thread at typical, two runs at a time, which is 19 to 31 s per simulated us and 0.32 to 0.52 s per MOS-us. The switch devices cost about as much as the diodes, because every node of the chain carries rf ripple. The first cut, with an inverter in each of the seven muxes, had 66 instances and took 72 to 99 s for cfg 2 at -10 dBm, where the current cells take 80 s.

The first cut's rect_config run at cfg 2 and -10 dBm was repeated once with `.options method=gear reltol=1e-4` added, at the same 50 ps step. The switch change does not touch the integration, and the current cells give 15.767 uA in the trapezoidal run.

| integration | wall time for 3 us | output current |
|---|---|---|
| trapezoidal, default reltol | 72 s | 15.768 uA |
| gear, reltol=1e-4 | 250 s | 15.472 uA |

The trapezoidal result is 1.9% above gear, just inside the 2% allowance, so the RF benches keep the default.

At this rate a whole-circuit bench with about 150 MOS instances runs at about 55 s per simulated us if every instance sees RF, so an 80 us search takes about 70 minutes. Blocks without RF (bias, timing, the core between strobes) cost less per instance, so this is an upper estimate.

## Whole circuit

The whole-circuit benches (search_whole, search_step) hold 163 MOS instances and the logic through d_cosim. With an XSPICE device in the netlist ngspice cuts trtol from 7 to 1, which tightens the step control of every analog node. In the first 14 us of a sweep from reset at -10 dBm at typical (reset, warm-up and the first sample), the same deck advanced as follows in 490 s of CPU, one thread each, three runs side by side:

| step limit | xtrtol | simulated | CPU per simulated us |
|---|---|---|---|
| 70 ps | 1 (ngspice's choice) | 6.35 us | 77 s |
| 100 ps | 1 | 5.97 us | 82 s |
| 70 ps | 7 | 8.64 us | 57 s |

So the step is set by the local truncation error, not by the step limit, and a wider limit gains nothing. The whole-circuit benches set `.options xtrtol=7`, which gives the analog nodes the same trapezoidal step control as the rectifier benches, and keep the 70 ps limit. The logic's events still fall on their own breakpoints. Run alone to its end, the xtrtol=7 deck took 741 s for 14 us (53 s per us), with 200,083 time points, every one at the 70 ps limit, and 3.5 Newton iterations per point.
