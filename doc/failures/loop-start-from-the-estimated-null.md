# loop: the runs started about 29 ps later than placed

## What was seen

The capture run at tt (development run at a 12 ps step, after the `far` fix) still set `far` at the first reference edge, and the FLL pump delivered 68.7 and 53.3 fC in the first two cycles. The delayed reference reached the PFD's gates at 10.539 ns, 20 ps after the acquisition window closed at 10.519 ns, where the start should have put it 0.03 ring periods (9 ps) inside.

The settling runs hid the same error. Their start is judged against the settled offset, and the handover run (tt) and the settling run at fast appeared to settle 12.9 and 9.3 ps before the estimated null, an offset that the first version of the 25 ps start was built on.

## Cause

The pre-run gives every delay from the 50% crossing of `ref`, so the estimated null and the window edges are crossing times. The run then used that time as the reference pulse's start, which comes 29.4 ps (tt) and 29.7 ps (fast) before its crossing behind the 50 ohm source. The old settling run had the same shift.

With the shift taken out, the settled null lies 16.4 ps (handover run, tt) and 20.5 ps (settling run at fast, 6 ps step) after the estimate, which takes phase 0's falling crossing at the sampler clock's 50% point. That is the sampler's own delay after its clock, which the settling run has no deck to measure.

## Fix

- The pre-run measures the lag of `ref`'s crossing behind the pulse's start, and the runs place the pulse that much earlier.
- The 25 ps start is taken from the estimate moved by 18.5 ps (SAMPLER_NULL), between the two measured offsets, which puts it at about 27 ps at tt and 23 ps at fast. Each settling run prints the offset that it finds, so a corner that moves it by more than about 5 ps shows in the log before lock_start fails.
- The capture run gives its errors from the same moved null.
