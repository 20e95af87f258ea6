# Spine bench: 1 ps duty-cycle error from the start-up state

## What failed

The first spine_load run at tt gave 1.0 ps of spacing error with no mismatch. Phases 1 to 3 had their rising crossings about 0.9 ps late and their falling crossings as early, and phase 0 had neither.

## Cause

The phase sources started at their own phase angle, so at the operating point phases 1 to 3 had all their tail current on one side. The npn13G2 model carries self-heating, and that side's devices started hot and cooled over several nanoseconds. The temperature difference acts as an offset. Phase 0 started at its crossing and was not affected.

## Fix

Every bench source now starts balanced and begins its sine after a delay of k x T/8. The spine_load run at tt then gives spacing_err_ps = 0.016. Any bench that measures spacing must start its phases balanced, or wait for the thermal nodes to settle.
