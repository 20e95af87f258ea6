# bias: vbg spread from emitter mismatch

## What failed

With q1 as a single npn13G2 and q2 as eight, twelve mismatch samples at tt (kit `_mismatch` libraries, seeds 101 to 112) gave vbg a sigma of 1.6%. Every output current moves with vbg, so this alone used a third of the 5% that the loop allows for its bias-set quantities.

## Cause

The mismatch model draws the area of each npn13G2 instance on its own, with a 10% sigma that does not shrink with Nx. A single-emitter q1 therefore has 2.6 mV of Vbe offset, and the core multiplies an input offset by about 8 on its way to vbg (the PTAT gain of the Brokaw cell, then the 1.2 V tap).

## Fix

q1 is now four instances and q2 is 32, laid out as a 6 x 6 common-centroid array with q1 at the centre. The ratio and the current a side are unchanged. The same twelve samples now give a sigma of 0.96%, of which about 0.4% comes from the pmos mirrors. The cost is 27 more bipolar instances, which are cheap next to the 28 PSP devices of the block.
