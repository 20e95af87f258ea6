# ring bench: one-period readings scatter with the switch timing

## What was seen

We shortened the sweep's dwell windows (bench `ring` at fast, development run with windows from a probe of codes 0 and 63) and compared the band table code by code with the bench as it stood. The settle after each code switch was unchanged, yet 42 of the 256 frequencies moved by more than 0.1%, up to 0.53%, with either sign. Nearly all of them are codes below 32, where the fast corner's periods are 170 to 270 ps.

A reference sweep with five times the code settle (1.0 ns, and 1.6 ns where bit 3 or above switches) differs from the bench as it stood by the same amount: 41 frequencies over 0.1%, largest 0.51%, rms 0.10%. The shortened sweep against the same reference gives rms 0.11% and largest 0.53%. Codes 32 to 63 agree within 0.18% in every pair.

Holding one code for 15 ns (development runs at fast, ring with its phase buffers, ideal 50 uA) shows the cause:

| Code, vtune | One-period readings from 2 to 15 ns (GHz) | Sweep as it stood (GHz) |
|---|---|---|
| 3, 1.35 V | 5.554 to 5.594, no trend | 5.558 |
| 2, 1.9 V | 5.865 to 5.890, no trend | 5.824 |
| 9, 1.9 V | 5.305 to 5.327, mostly 5.324 | 5.300 |
| 0, 1.15 V | 5.719 to 5.747 | 5.684 |
| 0, 1.9 V | 6.027 to 6.058 | 6.000 |
| 63, 0.6 V | 2.7544 to 2.7562 | 2.7567 |

## Cause

The sweep reads each code from the eight crossings of one period. At the fast corner's low codes a single period moves by up to 0.7% from one cycle to the next even with the code held, and the reading that a window gets depends on where the ring's phase falls when the code switches. Any change to the window lengths moves every later switch, so those codes take a new draw. The low codes also read 0.4 to 1% below the held ring, and five times the settle left code 0 at 1.9 V still 0.7% low, so part of a switch's disturbance outlasts any settle that the sweep can afford. Code 63 agrees with the held ring within 0.05%.

## Fix

None in the run time work. A comparison of two sweeps code by code can only be held to the scatter of the low codes (about 0.5% at fast, 0.2% at slow), not to 0.1%, unless both use the same switch times. band_low is set by code 63 and is not affected. band_high (code 0 at 1.9 V) reads about 0.9% low at fast, which is the safe side, and it has a wide margin. band_overlap is set by high codes at fast (62 and 63) and tt (55 and 56, or 62 and 63), and by codes 7 and 8 at slow. The new windows moved it by 0.001, 0.008 and 0.018 points. A tighter reading of the low codes needs two or more periods and a longer settle in each window, which would cost more than the run time work saved.
