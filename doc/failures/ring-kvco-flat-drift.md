# ring: a flat Kvco cost drift margin at slow

## What was seen

The ring's two varactor sections a node, with channels at vcc and 2.1 V, left Kvco falling then rising across each band's lock window, and the steps moved with vcc from corner to corner. The ring bench with its Kvco measure gave kvco_window_spread 1.47 at tt, 1.37 at slow and 2.04 at fast.

We replaced them with four sections a node: the top one as before, and three smaller ones with channels at 0.88, 0.80 and 0.72 of vcc from one divider string, sized 0.43, 0.34 and 0.38 of the top one. The spread fell to 1.09 to 1.14 at every corner and the band rows held, but the drift of the band nearest 3.2 GHz grew (ring bench, development runs with that ring and the old reference degeneration).

| Corner | drift_pct before | drift_pct, four sections | ring_drift margin before (%) | margin, four sections (%) |
|---|---|---|---|---|
| tt | -0.05 | -0.46 | 1.72 | 1.50 |
| slow | -0.09 | -0.78 | 0.86 | 0.23 |
| fast | -0.23 | -0.49 | 1.13 | 1.48 |

## Cause

Every section's step moves up in vtune as the pmos threshold falls with temperature. The new sections put a step near the middle of the band (about 1.3 V at tt), where the capacitance at a fixed vtune now follows the temperature more closely, so the ring slows by 0.4 to 0.7% more from -40 to 125 C. The tail current's slope had been set for the old varactor.

## Fix

- The reference degeneration was split anew, 2.0 kohm of rppd and 4.6 kohm of rsil instead of 2.4 and 4.2, with the same total at 27 C, so the tail current rises faster with temperature. The drift is now +0.21% at tt, -0.12% at slow and +0.15% at fast, and the margin 1.75, 0.87 and 1.76%.
- The slow corner's least band overlap (codes 7 and 8) had fallen from 4.36 to 4.20%. Bit 3's plates were made 2% smaller than binary, and it reads 4.32%. A 2.5% trim read 4.37% at codes 7 and 8 but 4.16% at codes 15 and 16, and the same run moved code 18 at 1.9 V by 0.17% although that code has no bit 3. Differences this small lie inside the sweep's one-period scatter (doc/failures/ring-bench-period-scatter.md), so the overlap at slow is the same as before within what the bench can resolve.

The figures after the fix are from the ring bench at each corner with the finished ring.
