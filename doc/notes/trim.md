# Comparator trim

## Procedure

`trim/procedure.py` binary-searches `trim[4:0]` from comparator decisions taken with equal inputs, as a tester does in trim mode at 27 C and 1.2 V. It talks to the comparator through one call, `decisions(code, count)`, which returns `count` decisions (each 0 or 1) taken at that code. Each code is judged by the majority of an odd number of strobes.

1. The end codes 0 and 31 are read first. Code 0 deciding low and code 31 deciding high is the normal polarity, and the opposite is a flipped polarity, which the search then inverts. Equal decisions at both ends mean the offset lies outside the trim range, and the trim fails.
2. From trim4 down to trim0, each bit is set and kept while the trimmed offset still decides low. The result is the highest code whose trimmed offset is below zero.
3. Codes 0 and 31 are the coarse levels and codes 1 to 30 the fine segment. A result of 0 means that the threshold lies between the coarse level of code 0 and the first fine level, and a result of 30 that it lies between the last fine level and the coarse level of code 31. Either way the offset lies beyond the fine segment, where no code trims it, and the procedure refuses the part, whatever the distance beyond. A result of 1 to 29 leaves the residual within one fine step below zero.
4. The code one below and the code two above the result are read again. Unless they decide low and high, the procedure refuses the part: a comparator that contradicts itself (noise, a metastable latch, a level table that is not monotonic) is not given a code. The code one above is not used, because with noise of a fraction of a step it decides either way on a good part.

A search that gives a code takes nine comparator runs.

The procedure raises `TrimError` on a missing result, a wrong number of decisions, a decision other than the integers 0 and 1, or a comparator run that fails.

| test | what it checks |
|---|---|
| test_known_offsets | codes for offsets of both signs with both polarities, and refusal beyond the fine segment (tests/cases/trim_offsets.csv) |
| test_offsets_across_the_range | offsets from -20 to +20 mV in 0.1 mV steps with both polarities: every accepted part within 1 mV, every part inside the fine segment accepted with the highest code below zero (102 of 401 accepted) |
| test_both_signs_move_the_code_apart | +2 mV trims to code 9 and -2 mV to code 21 |
| test_comparator_noise_refuses_few_parts | 200 stubs with 0.23 mV rms seeded noise (seed 7), majority of 5: at least 196 trimmed (199 today), every residual below 1 mV (worst 0.65 mV) |
| test_contradicting_comparator_is_refused | a stub that decides 0 and 1 on alternate runs |
| test_checks_read_one_below_and_two_above, test_checks_stay_inside_the_codes | which codes are read again, and that they stay inside 0 to 31 at both ends of the fine segment |
| test_offset_outside_range_fails | 40 mV fails with both polarities |
| test_missing_or_garbled_decision_fails | no result, a short list, 2, 0.5, "1", True, None |
| test_crashed_run_fails | a comparator run that raises |
| test_majority, test_run_count, test_levels_are_the_cells | vote, nine runs, the stub's level table |

`tests/test_trim_bench.py` runs the bench's retries against a scripted session without ngspice: a run that passes is not repeated, a timestep too small is retried at 0.5 ns, a lost operating point runs once more at the default trtol and then restores trtol=1, and any other failure, a third failure or a transient that stops short fails.

The stub's level table is the cell's at typical, typed in from the comparator bench (level_00 to level_31 at typical on the schematic, 0.28 V common mode, no mismatch; doc/notes/core.md).

Run the tests from the project root with `python3 -m pytest tests`.

## Bench

`trim/bench.py` is the command of the `trim` bench. It runs once per corner and mismatch sample in one libngspice session, so that the mismatch draw is the same for the trim and for the measurement. The deck holds the core, the bias cell (enabled), the timing cell and the sensor in trim mode (trim and bypass high), with a 2 MHz clock while trimming and a 0.9 us period for each compare, so that a run stays short.

1. The supply parameter is set to 1.2 V, the circuit is reset and the temperature is set to 27 C.
2. The procedure runs with `both` high, so that both hold capacitors track `sense` together, and reads one strobe per code, the second after each operating point. The operating point can leave a hold switch off until a falling clock edge boosts its gate: on the extracted core, sample 3 at the slow process held 35 mV between the capacitors through the first strobe, so codes 0 and 31 both decided 1 and the procedure refused the sample. The procedure keeps its majority of several strobes for a tester, where it guards against noise, which a transient run does not have.
3. The corner's supply and temperature are restored.
4. The offset is found by bisection on a tester force of 1 kohm on `sense`. Both capacitors first track `cm + d/2` for 0.5 us, the force steps while they hold, hb alone tracks `cm - d/2` for 0.5 us after 0.4 us of precharge, and the comparator decides at the next rising edge. The offset is taken from the held difference `ha - hb` read just before the strobe at the two bracketing decisions.

The compare clock is slower than the trim clock because the hold switches track slowly at slow_cold. Their top plates precharge through an NMOS to about vdd less its threshold, so at 1.08 V and 0 C the boosted gates reach only 1.2 to 1.5 V. With tracking phases of 0.15 us, as at 2 MHz, two of the 30 slow_cold samples of the clean-clone CI run of commit 2405873 left hb short of sense and read residuals of 3.2 and 3.5 mV at 0.45 V. With 0.5 us the same two samples read 0.21 and 0.18 mV, and private reruns with 1 us of tracking read 0.23 and 0.17 mV. The product tracks for 5 us.

The bench's fast clocks make the timing cell's strobe shorter than in the product. In the trim deck at slow_cold, with or without mismatch, the strobe lasts 53 to 58 ns (55 ns after the 1.5 us edge of a compare, sample 4), against 100 ns in the timing bench at the 100 kHz search clock, because pbias sits at 0.677 to 0.683 V there against 0.693 V and the starving mirrors charge the strobe ramp about 1.7 times faster (5.7 against 3.2 mV/ns). The clock edges reaching pbias through the mirrors' gates, which do not recover within the bench's short periods, are the likely cause. No run has separated that. The comparator must therefore decide within about 54 ns at slow_cold in this bench, which is what set its tail width (`doc/notes/core.md`).

| figure | meaning |
|---|---|
| trim.residual_mv | offset at the trimmed code, the larger magnitude of the 0.05 and 0.45 V common modes, sign kept |
| trim.untrimmed_mv | offset at code 16, 0.25 V common mode, at the corner |
| trim.code | trimmed code |
| trim.runs | transient runs of the sample |

The untrimmed bisection starts within 4 mV and ends at 0.25 mV, and the residual bisection starts within 1 mV and ends at 0.125 mV. Each widens its span (to 30 and 16 mV) only for a sample beyond it. A sample makes 9 trim runs, 5 for the untrimmed offset and 4 for each common mode, 22 in all when no bisection has to widen its span. With three strobes a code and first spans of 8 and 2 mV a sample made 25 runs and took about 3.1 minutes of CPU in CI. Each run limits the step to 1 ns and sets trtol to 1, and a run that stops with a timestep too small is repeated once with a 0.5 ns step. The operating point of this core often needs ngspice's transient start after gmin and source stepping fail, and in one of 30 typical samples that start stopped at trtol=1 (a 30-sample run at typical, schematic); such a run is repeated once at the default trtol of 7, and the bench prints how often as `trtol_fallbacks`. At the default trtol of 7 one residual moved by 0.5 mV, because the comparator resolves tens of microvolts of input into less than a millivolt on its integration nodes. A decision read while the strobe is high, a strobe in which neither precharged latch output fell below half the supply, a decision between 20% and 80% of the supply, or `sense` outside 0.05 to 0.45 V in trim mode fails the sample.

## Status

The clean-clone CI run of commit 0552c7d (extracted core cells with merged fingers, the sensor with its 0.75 pF on sense, compares that track for 0.5 us) met both trim rows:

| corner | untrimmed sigma | untrimmed range | residual range, worse common mode | codes | largest change between the common modes |
|---|---|---|---|---|---|
| typical | 0.93 mV | -2.93 to 1.28 mV | -0.02 to 0.43 mV | 12 to 26 | 0.25 mV |
| slow_cold | 0.78 mV | -2.41 to 0.88 mV | -0.25 to 0.37 mV | 11 to 27 | 0.26 mV |
| fast_hot | 1.17 mV | -3.33 to 1.56 mV | -0.22 to 0.74 mV | 12 to 26 | 0.28 mV |

The untrimmed sigma is below the 1.2 mV and the change between the common modes below the 0.3 mV aimed at, at every corner. The sensor's new capacitor put a new chip in every sample (a sample's mismatch follows the order of the devices in the netlist), so these samples are not those of earlier runs. The run of commit 8f64a3e, with the 0.15 us tracking phase and the earlier chips, gave sigmas of 1.11, 1.02 and 1.24 mV and changes of up to 0.43, 1.18 and 0.31 mV.

### Schematic core


The CI run of commit 62ae169 (one strobe a code, first spans of 4 and 1 mV, schematic) met both trim rows:

| corner | untrimmed sigma | untrimmed range | residual range, worse common mode |
|---|---|---|---|
| typical | 0.70 mV | -1.15 to 1.54 mV | -0.32 to 0.21 mV |
| slow_cold | 0.70 mV | -1.12 to 1.52 mV | -0.55 to 0.28 mV |
| fast_hot | 0.80 mV | -1.37 to 1.82 mV | -0.48 to 0.43 mV |

The clean-clone CI run of commit 9cc56aa gave the same extremes and sigmas to the stated digits. Against the CI run of b62b227 (three strobes, first spans of 8 and 2 mV), 22 of the 90 samples took a code one step away (20 of them one step higher), and their residuals moved by up to 0.53 mV, every one still within its row. In each of them the check codes one below and two above decided low and high. Six samples rerun before the change (seeds 1 and 2 at each corner) had kept their codes. The untrimmed offset of four slow_cold samples moved by 0.05 to 0.27 mV as well, although both spans put the bisection on the same 0.25 mV grid. A run's result therefore depends by a few tenths of a millivolt on the runs before it in the same session. One possible path is the operating point, which ngspice starts from the previous solution, but this has not been checked. The spread lies within the margin of both rows.

### Earlier runs

Two 30-sample runs at typical of the segmented core (`signoff sim ... trim --corner typical` with the kit's mismatch libraries, seeds 1 to 30, schematic, outside CI):

| tolerances | samples | codes | untrimmed (mV) | residual, worse of 0.05 and 0.45 V (mV) | wall time on 8 cores |
|---|---|---|---|---|---|
| default (trtol 7) | 30 of 30 | 11 to 18 | -0.85 to 1.69, sigma 0.66 | -0.53 to +0.21 | 26 min |
| trtol 1 | 29 of 30 | 11 to 18 | -0.96 to 1.59 | -0.38 to +0.26 | 37 min |

In the trtol 1 run the operating point of one transient run of sample 2 failed, which is why the bench now repeats such a run once at the default trtol (see Bench). A rerun of sample 2 alone with the same netlist and trtol 1 finished without the repeat (code 12, residual -0.17 mV). The corners' samples were not run before CI; their figures are those of the CI run in the README.

A 2 ns step limit, tried to shorten a CI run, is not usable: six samples of the CI run of commit 13cedb8 (typical, slow_cold and fast_hot, seeds 1 and 2) rerun at 2 ns gave other codes in four of them, residuals of 1.4 to 1.7 mV where 1 ns gave -0.62 to +0.19 mV, and one sample failed. The latch regeneration and the integration nodes need the 1 ns limit. A second study on one sample (typical, seed 3, schematic, this machine alone) bisected the untrimmed offset and both residuals three steps finer than the bench at four step limits:

| step limit | untrimmed | residual at 0.05 V | residual at 0.45 V | CPU time |
|---|---|---|---|---|
| 0.5 ns | -1.075 mV | 0.054 mV | 0.013 mV | 197 s |
| 1 ns | -1.017 mV | 0.035 mV | -0.007 mV | 150 s |
| 2 ns | -0.579 mV | 0.333 mV | -0.321 mV | 111 s |
| 3 ns | -1.245 mV | 0.072 mV | -0.095 mV | 95 s |

At 5 ns the first compare run stopped with a timestep too small. The 1 ns figures lie within 0.06 mV of the 0.5 ns ones, and both coarser limits move them by up to 0.44 mV, so the bench keeps 1 ns. The operating point takes about 0.5 s of each run and the transient the rest (1,205 points for a 1.05 us compare run).

The first-cut core (before the segmented DAC) left 7 of 30 typical residuals beyond 1 mV, because its offset moved by up to 1.2 mV between the two common modes; doc/notes/core.md gives the redesign.
