# fcp: pump below 0.4 mA and slow preset when slow and cold

## What failed

The fcp bench at slow_cold (ss, 1.14 V and 2.375 V, -40 C, wcs) failed in the crossings set that started at 14:01 UTC (run folder build/crossings/fcp/slow_cold, finished at 14:51). During the 60 ns up pulse, vtune on the 40 pF load rose only to 1.737 V, so the measure that waits for 1.75 V found nothing and signoff voided the run. The tt run of the same set simulated the same fcp and bench.

The operating points of that run, printed before the failure, show what lies behind it:

| Figure | tt | slow_cold |
|---|---|---|
| Up current at vtune 1.9 V (uA) | 439 (least of six) | 398 |
| Least of the six pump currents, imin_ua (uA) | 439 | 398 |
| Preset from the bottom (ns) | 70 | 111 |
| Preset from the top (ns) | 87 | 168 |

The FLL pump must deliver at least 0.4 mA over 0.6 to 1.9 V, so slow_cold misses by 0.4%. The other three crossings pass (435 to 455 uA).

## Cause

The output header (xpho, which also turns the output off) is sized for vtune 1.9 V at the locked slow corner, which is hot. At -40 C the thick-oxide pmos have a higher threshold, so the header and the mirror output device in series with it leave less headroom at the top of the range. This is the likely cause, and no run has checked it. The preset switch is thick-oxide too, which fits the longer preset times.

## Fix

A wider output header (90 um) and a wider tail did not help. The tail's copy ratio was the cause: raising it from 10:1 to 11:1 gives 436.8 uA at this corner and the bench completes (note fcp-slow-cold-current). The record in doc/crossings.md still shows the failed run, because the set was not run again.
