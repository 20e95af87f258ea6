# fcp: tail short of 0.4 mA when slow and cold

## What failed

At ss, 1.14 V and 2.375 V, -40 C and wcs, the fcp bench gave 398 uA up at vtune 1.9 V and 409 uA dn, and the 40 pF ramp never reached 1.75 V, so the run was voided (the crossings set, and our own development run of the fcp bench at the same corner).

## Cause

The tail itself was short, not the output header. Widening both mirror headers from 60 to 90 um left the up current at 1.9 V at 398 uA, and a 300 um tail with a 30 um reference gave 405 uA dn. The reference device runs with its gate voltage across it, about 1 V when cold, while the tail sits at 0.25 V, so the 10:1 copy falls short by about 9%.

## Fix

The tail is now 220 um against the 20 um reference (11:1). At slow and cold the bench gives imin_ua 436.8, and the ramp completes. Power at tt rises by about 0.1 mW.
