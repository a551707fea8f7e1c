# Comparator trim

## Procedure

`trim/procedure.py` binary-searches `trim[4:0]` from comparator decisions taken with equal inputs, as a tester does in trim mode at 27 C and 1.2 V. It talks to the comparator through one call, `decisions(code, count)`, which returns `count` decisions (each 0 or 1) taken at that code. Each code is judged by the majority of an odd number of strobes.

1. The end codes 0 and 31 are read first. Code 0 deciding low and code 31 deciding high is the normal polarity, and the opposite is a flipped polarity, which the search then inverts. Equal decisions at both ends mean the offset lies outside the trim range, and the trim fails.
2. From trim4 down to trim0, each bit is set and kept while the trimmed offset still decides low.

The result is the highest code whose trimmed offset is below zero, so the residual lies within one step below zero. A search takes seven comparator runs.

The procedure raises `TrimError` on a missing result, a wrong number of decisions, a decision other than the integers 0 and 1, or a comparator run that fails.

| test | what it checks |
|---|---|
| test_known_offsets | codes for offsets of both signs, in fine and coarse steps, with both polarities (tests/cases/trim_offsets.csv) |
| test_both_signs_move_the_code_apart | +2 mV trims to code 11 and -2 mV to code 19 |
| test_seeded_noise_stays_within_one_millivolt | 200 stubs with 0.2 mV rms seeded noise, majority of 5, residual below 1 mV |
| test_offset_outside_range_fails | 25 mV fails with both polarities |
| test_missing_or_garbled_decision_fails | no result, a short list, 2, 0.5, "1", True, None |
| test_crashed_run_fails | a comparator run that raises |
| test_majority, test_run_count, test_levels_match_plan | vote, seven runs, stub levels |

Run the tests from the project root with `python3 -m pytest tests`.

## Bench

`trim/bench.py` is the command of the `trim` bench. It runs once per corner and mismatch sample in one libngspice session, so that the mismatch draw is the same for the trim and for the measurement. The deck holds the core, the bias cell (enabled), the timing cell and the sensor in trim mode (trim and bypass high), with a 2 MHz clock so that a run stays short.

1. The supply parameter is set to 1.2 V, the circuit is reset and the temperature is set to 27 C.
2. The procedure runs with `both` high, so that both hold capacitors track `sense` together, and reads three strobes per code.
3. The corner's supply and temperature are restored.
4. The offset is found by bisection on a tester force of 1 kohm on `sense`. Both capacitors first take `cm + d/2`, then hb alone takes `cm - d/2` half a period later, and the comparator decides. The offset is taken from the held difference `ha - hb` read just before the strobe at the two bracketing decisions.

| figure | meaning |
|---|---|
| trim.residual_mv | offset at the trimmed code, the larger magnitude of the 0.05 and 0.45 V common modes, sign kept |
| trim.untrimmed_mv | offset at code 16, 0.25 V common mode, at the corner |
| trim.code | trimmed code |
| trim.runs | transient runs of the sample |

A sample makes 7 trim runs, 6 runs for the untrimmed offset and 5 for each common mode, 23 in all when no bisection has to widen its span. A run that stops with a timestep too small is repeated once with a 2 ns step. A decision read while the strobe is high, a strobe that leaves the output latch in its old state, a decision between 20% and 80% of the supply, or `sense` outside 0.05 to 0.45 V in trim mode fails the sample.

## Status

With a bench-only sensor stand-in (a pbias-fed diode-connected NMOS at 0.25 V, since removed) and an earlier comparator version, one typical sample (seed 1) ran to the end in 78 s with code 15, an untrimmed offset of -2.34 mV and residuals of 0.22 mV (0.05 V) and -1.46 mV (0.45 V). The same comparator without mismatch gave 3.56 mV at code 16 by the bisection, against 0.26 mV measured on the comparator and DAC alone, so the two-step sampling of the bisection adds a common-mode dependent error of a few millivolts that is not yet understood. Six further typical samples with the stand-in failed on decisions left at mid-rail, see the design notes of the sampling core.

With the sensor cell in the netlist, one sensor version held `sense` at 1.01 V in trim mode. With the later version and the final comparator, two typical samples fail at the first strobe that leaves the output latch in its old state (sample 1 at code 0, sample 2 at code 0), which the bench now checks before it reads a decision. The bench fails at typical until the comparator regenerates within the strobe.
