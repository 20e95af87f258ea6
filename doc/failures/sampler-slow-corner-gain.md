# sampler: gain falls at the slow corner (open)

## What failed

The sampler bench gives 0.208 V/rad at slow against 0.313 at tt and 0.338 at fast, from the same 0.32 V differential input. Because the held samples then stay below the window threshold, ssok never falls at slow within 80 degrees. The phase offset of the held sample also moves with the corner (-18, +5 and +22 degrees at slow, tt and fast).

## Cause

In track mode at slow, the differential amplitude falls from 0.32 V at the input to 0.28 V after the follower, 0.24 V after the diode and 0.20 V on the hold node. The followers slew on the falling side at 125 C with slow bipolars, and the switch runs with less gate drive (vcc is 2.375 V and the two-Vbe shift is smaller) and hot-carrier mobility, so the hold RC grows. A 6 um switch did not help, because its extra capacitance made the followers slew more.

## Fix

Not fixed. The candidates are a true bootstrapped gate, which keeps the switch's drive constant over the corners, or a switched-emitter-follower hold that drops the MOS switch and its capacitance. Both cost devices and need a new round of benches. Until then, the gm table has to absorb about -34% of sampler gain at slow.
