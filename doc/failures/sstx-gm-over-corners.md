# sstx: gm times R1 moved with temperature

## What failed

With the tails mirrored from ib by thick-oxide nmos, the sstx bench gave gm times R1 at code 3 of 0.645 at slow, 0.761 at tt and 0.821 at fast, with ib scaled as a bandgap voltage over rppd. That is -15% and +8% against a 5% target. The clamp also read 26, 30 and 36 uA at the three corners.

## Cause

- The degeneration is Rb + 2 re, and re is about a third of it at code 3. With a tail current that goes as 1/R, re goes as R times the absolute temperature, so the ratio to R1 follows temperature.
- The tails were 1 um devices mirrored from a single 4 um diode. The narrow-width offset between them changed with the corner, which moved the clamp.

## Fix

Each tail is now an npn13G2 of 8 emitters whose base sits on the ib diode, with rppd in its emitter. Its current is Vt ln(8 Iib / I) over rppd, so re goes as rppd and gm times R1 becomes a ratio of resistors to within the slow change of the logarithm. The code switches were doubled in width so that their on resistance is a smaller part of each leg. With the final mirror stage the bench gives 0.780, 0.834 and 0.853 (slow, tt, fast), which is -6.5% and +2.3% against tt. The clamp follows the tail current, so it reads 34, 30 and 26 uA with a fixed 50 uA ib. The sampler's mirrors are now built from equal fingers.
