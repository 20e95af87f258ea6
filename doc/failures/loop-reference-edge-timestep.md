# loop: the settling run at a 12 ps step stopped at a reference edge

## What failed

The first settling run with the phase-domain stand-in at a 12 ps step (loop bench, fast, development run with `--step 12e-12`) stopped with "timestep too small" at 124.971 ns, the twelfth reference edge, naming the input follower of the cml2cmos that d16 drives. Eleven reference edges had passed cleanly. A 60 ns slice of the capture deck at 12 ps and the 163 ns capture run at 6 ps (both at fast) had run through.

## Cause

The old stand-in's XSPICE divider forced trtol to 1 over the whole deck, so every earlier settling run used a tight truncation-error limit. With no XSPICE device the deck took ngspice's default of 7, and at a 12 ps cap the step that restarts after a source's breakpoint was cut again and again on that follower's error until it fell below the minimum. We did not find which quantity in the follower diverges.

## Fix

The closed-loop deck sets `trtol=1`, as the old deck had in effect. The same deck, run in batch to 127 ns at 12 ps with `trtol=1`, passed the failing edge in 309 s, against 157 s for 60 ns at the default, so the tighter limit costs no speed at that step.
