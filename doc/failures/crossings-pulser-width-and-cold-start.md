# pulser: wide pulse when fast, and no start when slow and cold

## What failed

The crossings set that started at 14:01 UTC ran the pulser bench in its form with the supplies ramped from zero and `uic` (run folders build/crossings/pulser/CORNER, all on one version of the deck and cells).

- At slow_cold (ss, 1.14 V and 2.375 V, -40 C, wcs) the transient stopped at 2 ps with "timestep too small" in the d4 follower xqfp, so no pulse was measured.
- At fast_hot_low (ff, 1.14 V and 2.375 V, 125 C, bcs) the pulse was 1.357 ns wide, 4.34 ring periods, and at ff_wcs 1.319 ns, 4.22 ring periods. The pulse must be 4 ring periods within 5% (3.8 to 4.2).

| Corner | pulse_ns | pulse_t | delay_min_ns |
|---|---|---|---|
| tt | 1.290 | 4.13 | 1.24 |
| fast_hot_low | 1.357 | 4.34 | 1.21 |
| ss_bcs | 1.250 | 4.00 | 1.44 |
| ff_wcs | 1.319 | 4.22 | 1.10 |

## Cause

Not found for either case. The pulse starts and ends on d4 edges one period apart, so the width over 1.25 ns is the difference between the start and end paths, and it is largest with fast devices. At tt it is already 40 ps. The failure at slow_cold is in the same follower that stopped the operating point at the fast corner (model-pulser-fast-operating-point), which the ramped start was meant to avoid.

## Fix

Not fixed.
