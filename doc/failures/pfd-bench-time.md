# pfd: block bench over its run-time budget

## What failed

The pfd bench took 225 s at fast (development run of the bench as it stood, on a machine shared with five other jobs), against the block budget of 3 minutes a corner on one core.

## Cause

The bench simulates about 1 us in all (84 sweep cycles of 10 ns, then the gate, charge and enable runs), and every transient held its step below 10 ps. The edges that set the figures take a few hundred picoseconds of each 10 ns cycle, and for the rest the pump and the gates sit still.

## Fix

Every transient lets the step grow to 100 ps, and the truncation error control still takes short steps through the edges. The bench now takes 109 s at fast and 106 s at tt, against 225 s and 257 s (development runs of the new deck). Against the old deck at fast:

- The dead-zone edges moved by at most 0.0001 ring periods, the gate edges by at most 0.0014, and the charges at one ring period by at most 0.034 fC.
- far_gap_lock_lo_t moved from 0.0081 to 0.0030. At -0.755 ring periods, one fine step inside the charge edge, far was high with the 10 ps step and is low now, so far's edge moved by that step (0.005). A 50 ps limit gave the same (development run).

At tt no edge figure moved by more than 0.0012 ring periods, far's included, and the charges at one ring period rose by 0.4 to 0.6 fC (0.6%). No row or other bench reads those charges.
