# Design failure: trim codes for offsets beyond the fine segment

## Failure

The trim procedure gave a code, and reported success, to a part whose offset lay between the end of the trim DAC's fine segment and its coarse level. With the stub comparator at the DAC's typical levels (codes 1 to 30 from -5.08 to +5.11 mV, codes 0 and 31 at -36.17 and +36.20 mV), an offset from +5.1 to +36 mV ended at code 0 with a residual of the offset minus 36.17 mV (-31.1 mV at +5.1 mV), and one from -5.2 to -36 mV ended at code 30 with the offset plus 5.11 mV (-14.9 mV at -20 mV). Across -20 to +20 mV in 0.1 mV steps every one of the 401 offsets was accepted, 289 of them with a residual beyond 1 mV, with either polarity.

## Cause

No level lies between code 0 and code 1, or between code 30 and code 31. A search that ends at 0 or 30 has found a threshold between a coarse level and the end of the fine segment, and the part's offset can be anywhere in that gap. The final check read code 0 as the code one below a result of 0, and code 31 as the code two above a result of 30. Both decide as the check expects whatever the offset, so the check passed.

The stub tests had one offset beyond the coarse level (40 mV), where both end codes decide alike and the procedure already refused the part, and two offsets in the gap (12.0 and -17.5 mV) whose expected codes were the wrong results 0 and 30.

## Fix

The procedure refuses a result of 0 or 30. A result of 1 to 29 keeps its code and its checks, and these check codes now lie inside 0 to 31 without clamping. `test_offsets_across_the_range` trims the 401 offsets with both polarities and a majority of 5: 102 are accepted, each with the highest code below zero and a residual within one fine step, and the rest raise `TrimError`. The gap cases in `tests/cases/trim_offsets.csv` now expect a refusal, with four more just beyond each end of the fine segment.

No circuit changed. On the extracted core the 90 trim samples took codes 7 to 26 at 27 C and 1.2 V in the CI run of commit 8f64a3e, all inside the fine segment, and 11 to 27 with the new rule in the CI run of commit 0552c7d, where it refused none.
