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

## Step limit of the whole-circuit runs

A profile of the whole circuit (perf, 0.3 us from reset at typical) puts about 70% of the CPU time in the PSP model's evaluation and its maths library calls, so the cost per time point is set by the MOS instance count and the Newton iterations. Every run takes 3.5 to 3.7 iterations per point, the rectifier alone as well, and looser abstol and vntol (1e-10 and 1e-5) saved no iteration. KLU instead of the default sparse solver saved 5%. The cost per point also depends on the load of the machine: the same 1 us of the whole circuit at 100 ps took 80 s with about five other simulations running and 107 to 110 s with about seven, against the 5.5 ms per point recorded earlier with two.

The step limit is therefore the lever. It was judged on the rectifier alone (rect_config decks through the sign-off header, typical, -10 dBm, 3 us, current averaged over the last microsecond), on the ratio of neighbouring configurations, which is what a search step ranks.

| step limit | cfg 0 | cfg 1 | cfg 2 | cfg 3 | cfg 4 | ratios 1/0, 2/1, 3/2, 4/3 |
|---|---|---|---|---|---|---|
| 50 ps | 6.097 uA | 11.399 uA | 15.767 uA | 19.238 uA | 23.665 uA | 1.869, 1.383, 1.220, 1.230 |
| 100 ps | 5.844 uA | 10.901 uA | 15.049 uA | 18.323 uA | 22.424 uA | 1.865, 1.381, 1.218, 1.224 |
| 120 ps | 5.614 uA | 10.429 uA | 14.326 uA | 17.340 uA | 20.899 uA | 1.858, 1.374, 1.210, 1.205 |
| 150 ps | 5.378 uA | 9.960 uA | 13.598 uA | 15.148 uA | 17.317 uA | 1.852, 1.365, 1.114, 1.143 |
| 200 ps | 5.362 uA | 9.941 uA | 13.561 uA | 14.362 uA | 15.903 uA | 1.854, 1.366, 1.076, 1.107 |

At 100 ps every current is 4 to 5% low and every ratio stays within 0.5% of the 50 ps one. At 150 ps the currents of the low stage counts fall by up to 27% and the ratio of configurations 3 and 2 shrinks from 1.22 to 1.11, which would turn a pair above the 15% limit into one below it. The search_step runs, which must rank pairs just above 15%, use 100 ps. The whole search from reset at -10 dBm at typical ranks neighbours that differ by at least 22%, where the 2.0% that 120 ps takes off the closest ratio cannot turn a decision, so it runs at 120 ps to shorten the critical path of a CI run by a sixth. The rectifier runs that give the true currents keep 50 ps.

The 120 ps limit was also tried for the step runs, to shorten a CI run, by repeating three sets of the CI run's rectifier truth runs (commit 13cedb8) at 120 ps:

| corner, power | step limit | cfg 0 | cfg 1 | cfg 2 | cfg 3 | cfg 4 (uA) |
|---|---|---|---|---|---|---|
| fast_hot, -15 dBm | 50 ps | 2.158 | 3.720 | 4.532 | 4.702 | 3.562 |
| fast_hot, -15 dBm | 120 ps | 1.975 | 3.370 | 4.052 | 4.131 | 2.963 |
| slow_cold, -15 dBm | 50 ps | 0.955 | 1.537 | 1.542 | 1.181 | 0.270 |
| slow_cold, -15 dBm | 120 ps | 0.657 | 0.996 | 0.852 | 0.502 | 0.043 |
| fast_hot, -5 dBm | 50 ps | 16.37 | 31.71 | 45.83 | 58.79 | 81.40 |
| fast_hot, -5 dBm | 120 ps | 15.37 | 29.73 | 42.94 | 55.05 | 76.14 |

At slow_cold and -15 dBm, where the diodes conduct for a small part of each cycle, 120 ps loses a third to five sixths of the current and turns the ratio of configurations 2 and 1 from 1.004 to 0.855, so the step runs keep 100 ps. The typical -10 dBm study above does not carry over to the low-power corners, and the same comparison at 100 ps there has not been run.

At the measured 8 ms per point under load, a whole search from reset (63.6 us, 636,000 points) takes about 85 minutes of CPU, and about 58 minutes at the 5.5 ms of a lightly loaded machine.

## Cost of a CI run

The CI run of commit b62b227 (6272 s, 743 minutes of CPU) did not finish within the 7200 s of the CI machine. The cost was measured again on this machine with single decks.

The first 4 us of the whole search from reset (120 ps) took 331 s alone: 33,404 points, 3.75 Newton iterations a point and 9.9 ms a point, of which the device load is 87%. perf shows 75% of the time in the PSP model's evaluation and its exp, log and pow calls, so the cost follows the number of MOS instances and of iterations. The first 2 us of a step run (100 ps) took 186 s alone (20,038 points, 3.5 iterations and 9.3 ms a point). Eight 1.5 us copies of the whole deck run side by side each took about 1.7 times as long as the same span alone.

Options tried on the whole deck, each for 1.5 us from reset, eight side by side (so the times carry about 10% of noise):

| option | points | iterations | time |
|---|---|---|---|
| as in CI (120 ps, xtrtol=7, klu) | 12,547 | 47,092 | 212 s |
| bypass=1 | 12,547 | 47,092 | 185 s |
| reltol=2e-3 | 12,546 | 46,403 | 175 s |
| vntol=1e-5, abstol=1e-11 | 12,547 | 46,395 | 224 s |
| without klu | 12,547 | 47,093 | 217 s |
| 150 ps limit | 13,675 | 47,941 | 206 s |
| method=gear | 22,529 | 75,962 | 305 s |
| XSPICE's default trtol of 1 | 33,933 | 110,162 | 393 s |

No option lowers the number of points or iterations by more than 2%: the runs sit at their step limit, and a 150 ps limit only brings rejected points. The CI run was therefore shortened by running less, not by integrating differently.

- The search_step benches run only the start from the upper end of the pair, which decides the chosen pair (`search.md`). This removes 5 of the 11 whole-circuit step runs, about 135 minutes of CPU.
- The trim bench takes one strobe a code, because a transient run is noiseless, and starts its bisections within 4 mV (untrimmed) and 1 mV (residual) on the same grid of 0.25 and 0.125 mV as before. Six samples (typical, slow_cold and fast_hot, seeds 1 and 2) gave the same codes and residuals as in the CI run of b62b227, but in the CI run of 62ae169 22 of the 90 samples took a neighbouring code (`trim.md`).
- The design tests and `make crossed` run every corner of a bench as its own `signoff sim` with its own output folder, side by side.

An operating point of the trim deck takes about 1.6 s, because Newton fails, gmin stepping fails and source stepping finds it. With `gminsteps=0` it takes 0.3 s, but that operating point differs in nodes that the transient does not fully restore, and one sample's untrimmed offset moved from 1.542 to 1.423 mV and its residuals by up to 0.1 mV. The trim bench keeps ngspice's default.

The clean-clone CI run of commit 62ae169, with these cuts, took 5696 s (95 minutes) and 574 minutes of CPU (user and system time), against 6272 s and 743 minutes for b62b227. For its first 7 minutes a sensor study ran two single-thread settle runs beside it. `make test` (104 passed) ended after 23 minutes, the six step runs took 32 to 37 minutes each after their rectifier runs, the 90 trim samples ended at 80 minutes, and every bench except the whole search had ended after 84 minutes. The whole search from reset took 90.6 minutes, against 73 minutes in the run of b62b227, and `signoff run` ended with it. The faults took 250 s after it.

The whole search is now both the critical path and slower than before, because it shares the machine. In the run of b62b227 the twelve niced step runs and one trim sample ran beside it, so it held a core of its own. In this run, make test's benches (normal priority) ran beside it for its first 23 minutes and seven trim samples (normal priority) for its last 35, and eight single-thread ngspice runs on this machine each run at about 0.6 of their speed alone. Over its first 4 us a whole search costs 9.9 ms a point alone, and the one of b62b227 averaged 8.3 ms a point with a core of its own, so even alone it takes more than an hour. The levers left are a cheaper whole circuit (fewer MOS instances in the static trim DAC and logic drivers, or fewer Newton iterations), fewer processes beside it in its last half hour, and a shorter fault phase.

After that run, the whole-circuit run of search_whole starts at a higher priority (`nice -n -5`, which only warns where the user may not raise a priority), so that make test's benches and the trim samples give way to it while more runs than cores are waiting. No CI run has measured this yet.

The CI machine ran commit a61615a in 6122 s, under its limit of 7200 s and about 7% slower than this machine ran commit 62ae169.

A clean-clone CI run of commit 9cc56aa, alone on this machine, took 4780 s and 527 minutes of CPU. Its whole search started at `nice -n -5` and ended after 73 minutes, against 90.6 in the run of 62ae169. In the run of 285e30d, ps showed it at 58 minutes of CPU after 60 minutes, so it held a core of its own while about forty runs started beside it. The step runs ended after 40 to 42 minutes, the trim samples after 64, `make test` after 12, and the drawn cells' three configurations, new in this run, after 14. The faults took 362 s after the rows. The run of commit 285e30d before it was the same apart from one bench time-out and took 4743 s: its sensitivity bench started beside some forty other runs, had not finished its first corner after the 8 minutes then allowed, and took 10.4 minutes in the run of 9cc56aa, where it is allowed 20.

On that machine the whole search alone takes 70 to 75 minutes, so a run within 75 minutes there would need a cheaper whole circuit, not a better packing of the other runs.

### Extracted core

The core's cells extracted by Magic are flat netlists finger by finger: the trim DAC has 86 MOS instances against the schematic's 34, the comparator 43 against 35, and the sample and hold 10 MIM units against 4, with 60 to 170 coupling capacitors each. The first 0.6 us of the whole search from reset (typical, 120 ps, alone, 5,037 points) took 42.2 s of CPU with the schematics and 56.1 s with the three extracted cells in their place, 32% more a point. A CI run with the rows on these netlists would put the whole search at about 96 minutes here alone. Merging the parallel fingers of each device before the netlist is simulated would remove most of this, and signoff takes such a netlist with `extracted = "path"` when it matches the schematic and holds at least half of Magic's capacitance.

The merged netlists are now built (`layout/merge.tcl`, `doc/notes/layout.md`). The same first 0.6 us at 120 ps, run side by side on a lightly loaded machine, took 20.3 s with the three merged cells and 19.7 s with the schematics, 3% more a point, which puts about two minutes on the whole search.

Options that do not change the integration were measured on the same 0.6 us: `bypass=1` took 18.8 s against 18.4 s without it, run side by side, so it was not taken.


### CI run of commit da676d9

A clean-clone CI run of commit da676d9, alone on this session's machine (8 cores), took 2181 s and 276 minutes of CPU, with the drawn core cells extracted and merged in every bench that uses them. The step runs ended after 18 to 20 minutes, the trim samples after 34.5 and the whole search after 34 minutes, and the faults took 30 s, because the comparator's fault now runs a short decision test instead of the whole comparator bench. Every figure of the whole-circuit runs came out as in the run of commit 9cc56aa. The run of commit 8f64a3e took 2276 s and 289 minutes of CPU, with the whole search ending after 35.7 minutes. The same 0.6 us of the whole search took 19.7 s here (schematics) against 42.2 s on the machine of the earlier runs, so this machine simulates about twice as fast, and the cuts of this section are not what brought the run under 75 minutes. By that ratio the earlier machine would take about 73 minutes for this run, which no run has measured.

### CI run of commit 0552c7d

A clean-clone CI run of commit 0552c7d, alone on this machine (8 cores), took 2217 s and 283 minutes of CPU. The step runs ended after 17.6 minutes at most, the whole search after 32.2 minutes and the 90 trim samples after 35.3 minutes, and the faults took 28 s. The trim samples are now the critical path, because a compare tracks for 0.5 us and simulates 1.8 us instead of 1.05 us (`doc/notes/trim.md`). The landed run of commit ae66f31 took 2303 s on the CI machine against 2276 s here for commit 8f64a3e, so the two machines run this project at about the same speed.
