# loop: far was set from the operating point in the capture run

## What failed

The capture run at tt (development run at a 12 ps step) gave far_edges = 1, and `far` sat at vdd from the operating point to the end of the run, although the phase moved from 131.9 ps to within 5.8 ps of the null and the FLL pump carried at most 0.036 fC in a cycle. The capture run at fast before it had counted only rising edges, so the same state went unseen there.

## Cause

`far` is the output of a latch that only `clr` resets. The bench held `pfd_clr` low throughout, and the operating point settles that latch with `far` high. Nothing in the loop reads `far`, so the settling figures are not affected, but a capture run can't show `far` clear unless it starts clear.

## Fix

The loop deck pulses `pfd_clr` for 0.45 ns during the preset (0.55 to 1.0 ns), as the logic clears the flag before the handover, and the capture run counts `far` as set if it is high when the first reference edge arrives.

## What was still wrong after that

With the clr pulse and the reference placed on its crossing (see the note on the late start), `far` still rose at the first edge of the capture run at tt (development run at 12 ps). The delayed reference reached the PFD 9.3 ps inside the acquisition window's 50% crossing, and the pump still delivered 38.8 fC in that cycle, so the gates close the pump's window a little ahead of that crossing. The start now lies 0.08 ring periods inside the farther edge (START_MARGIN), where the FLL leaves the phase without pumping. The capture run at tt then gave far_edges = 0, an FLL charge of at most 0.041 fC a cycle over its last five cycles, a start of 85.3 ps, a correction of 1.050 and at most 4.9 ps of error over the last five cycles, in 575 s.
