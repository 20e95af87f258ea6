# Gate: AC coupling still settling in the measurement window

## What failed

The first open-gate measurement at tt gave a spacing error of 19 ps between the four gate outputs, with every phase but phase 0 displaced.

## Cause

The clocks are AC coupled down to vlow through 60 fF. With 40 k bias resistors the time constant was 2.8 ns. The operating point is found with phases 1 to 3 away from their crossing, so their coupled nodes started with an offset that had not decayed at 2 ns.

## Fix

The bias resistors are 8 k, which settles in about 0.6 ns and still costs less than 2% of the clock swing at 3.2 GHz. The loop bench starts the ring from its operating point as well, so the same start-up applies there.
