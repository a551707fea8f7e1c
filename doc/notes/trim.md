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

A sample makes 7 trim runs, 6 runs for the untrimmed offset and 5 for each common mode, 23 in all when no bisection has to widen its span. Each run limits the step to 1 ns, and a run that stops with a timestep too small is repeated once with a 0.5 ns step. A decision read while the strobe is high, a strobe in which neither latch output passed half the supply, a decision between 20% and 80% of the supply, or `sense` outside 0.05 to 0.45 V in trim mode fails the sample.

## Status

The bench was run outside signoff with the same environment variables, the netlists of all six cells and the kit's mismatch libraries with seeds 1 to 5, and once with the nominal models. The trim runs at 27 C and 1.2 V in every case and the residual at the corner's supply and temperature.

| sample | corner | code | untrimmed (mV) | residual at 0.05 V (mV) | residual at 0.45 V (mV) | wall time |
|---|---|---|---|---|---|---|
| nominal | typical | 16 | 0.124 | 0.233 | 0.043 | 59 s |
| 1 | typical | 12 | 0.944 | -0.035 | -0.026 | 77 s |
| 2 | typical | 14 | 0.361 | 0.906 | 0.010 | 77 s |
| 3 | typical | 7 | 2.408 | 0.132 | -0.309 | 73 s |
| 4 | typical | 12 | 0.911 | -0.533 | -0.179 | 73 s |
| 5 | typical | 18 | -0.565 | -0.085 | -0.058 | 56 s |
| 1 | slow_cold | 11 | 1.292 | 1.009 | 0.307 | 63 s |
| 2 | slow_cold | 14 | 0.270 | 0.732 | 0.052 | 96 s |
| 1 | fast_hot | 12 | 1.067 | -0.253 | -0.097 | 51 s |
| 2 | fast_hot | 14 | 0.813 | 1.168 | 0.131 | 71 s |

Every run finished with 23 transient runs and no retry. Every residual is inside the rows (1 mV at typical, 2 mV at the corners), but samples 2 at typical and fast_hot and 1 at slow_cold sit 0.7 to 1.2 mV above zero at 0.05 V while the trim leaves them at or below zero near 0.27 V. The offset of those samples moves with the common mode, and with 30 samples some typical residuals at 0.05 V are likely to pass 1 mV. The untrimmed offsets of the five typical samples have a standard deviation of 1.1 mV.

The stub in `tests/test_trim.py` keeps the level table of the plan (0.5 mV steps, then 2.6 mV steps to 20.35 mV). It tests the search on a non-uniform DAC, while the cell has uniform steps of about 0.32 mV.
