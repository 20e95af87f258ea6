# bias: output current moves 0.57% over the compliance range when fast and hot

## What failed

The bias bench at fast_hot_low (ff, 1.14 V and 2.375 V, 125 C, bcs) gave ib_reg_pct 0.573 in the crossings set that started at 14:01 UTC (run folder build/crossings/bias/fast_hot_low, finished at 15:00). The ring output fell from 54.32 to 54.01 uA as its pin moved from 0.4 to 1.5 V. The output mirrors are sized to hold the current within 0.5% over that range. The voided slow_cold run of the same bias version (crossings-bias-shutdown-op) had already printed 0.503.

| Corner | ib_ua | ib_reg_pct |
|---|---|---|
| tt | 50.05 | 0.460 |
| slow_cold (void) | 46.06 | 0.503 |
| fast_hot_low | 54.22 | 0.573 |
| ss_bcs | 55.36 | 0.468 |
| ff_wcs | 45.84 | 0.454 |

Note that tt, ss_bcs and ff_wcs ran on other versions of the bias than slow_cold and fast_hot_low, because the cell changed while the set ran.

## Cause

Not checked. The two misses are at the temperature ends with the low supply, which points at the headroom of the 20u/2u output mirrors at 2.375 V rather than at the passives.

## Fix

Not fixed. The 0.5% comes from the cell's own comment, and no row holds it.
