# bias: shut-down operating point fails when slow and cold

## What failed

In the crossings set that started at 14:01 UTC, the bias bench at slow_cold (ss, vcc 2.375 V, -40 C, wcs passives and HBT) failed at its last step, the operating point with en low. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named xbias.xq1a (run folder build/crossings/bias/slow_cold, finished at 14:29). signoff voids the whole run on that error.

Up to that step the same run gave vbg 1.205 V, ib 46.1 uA, start-up 1.07 us, restart 0.33 us and ib_reg_pct 0.503, just over the 0.5% that the output mirrors are sized for.

## Cause

Not found. With en low the core should carry no current, so the operating point has no well-defined bias for the VBIC devices at -40 C. That is a guess, and no run has checked it.

## Fix

The failing operating point came from an intermediate version of the power-up kick in cells/bias.spice. The final bias passes this corner (start_ns 4.51), and so did the bias before the kick, both in the bias bench run at ss, 2.375 V and -40 C. The record in doc/crossings.md still shows the failed run, because the set was not run again.
