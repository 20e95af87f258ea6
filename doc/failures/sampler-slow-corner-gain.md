# sampler: gain falls at the slow corner (open)

## What failed

The sampler bench gives 0.208 V/rad at slow against 0.313 at tt and 0.338 at fast, from the same 0.32 V differential input. Because the held samples then stay below the window threshold, ssok never falls at slow within 80 degrees. The phase offset of the held sample also moves with the corner (-18, +5 and +22 degrees at slow, tt and fast).

## Cause

In track mode at slow, the differential amplitude falls from 0.32 V at the input to 0.28 V after the follower, 0.24 V after the diode and 0.20 V on the hold node. The followers slew on the falling side at 125 C with slow bipolars, and the switch runs with less gate drive (vcc is 2.375 V and the two-Vbe shift is smaller) and hot-carrier mobility, so the hold RC grows. A 6 um switch did not help, because its extra capacitance made the followers slew more.

## Fix

The switch is now bootstrapped, which took the turn-off instant's movement over the input swing to 3 to 4 ps at every corner, but the gain still spreads from 0.201 to 0.319 V/rad over the corners (0.195 to 0.324 before the window threshold changed). What remains is split by stage in the note sampler-gain-corners, and the row sampler_gain stays pending. The window rows are met since the threshold follows a Vbe (sampler-window-threshold.md).
