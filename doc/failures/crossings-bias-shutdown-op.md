# bias: shut-down operating point fails when slow and cold

## What failed

In the crossings set that started at 14:01 UTC, the bias bench at slow_cold (ss, vcc 2.375 V, -40 C, wcs passives and HBT) failed at its last step, the operating point with en low. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named xbias.xq1a (run folder build/crossings/bias/slow_cold, finished at 14:29). signoff voids the whole run on that error.

Up to that step the same run gave vbg 1.205 V, ib 46.1 uA, start-up 1.07 us, restart 0.33 us and ib_reg_pct 0.503, just over the 0.5% that the output mirrors are sized for.

## Cause

Not found. With en low the core should carry no current, so the operating point has no well-defined bias for the VBIC devices at -40 C. That is a guess, and no run has checked it.

## Fix

Not fixed. cells/bias.spice changed at 14:24, between the tt run and this one, so the case must be run again on the current bias (`python3 benches/crossings.py --bench bias --corner slow_cold`) before a cause is sought.
