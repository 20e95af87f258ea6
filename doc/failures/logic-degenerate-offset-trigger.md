# logic: the degenerate-offset cases moved the ring at every band change

## What failed

In the first runs of the calibration cases at the degenerate offsets of design review D1, every offset ended in band 41 or 43 instead of the band near 33 that the same seed picks without an offset, and the gm code missed the target by two to six codes.

## Cause

The case set the ring's frequency scale so that the band in use at mid vtune advanced the sampled phase by the wanted share of a ring period. It did so whenever `cal` was high and the band changed, on the assumption that `cal` rises only with the two count windows. The RTL under test then held `cal` high for the whole search, so the scale was reset at every halving step, each count of the search saw a ring at the offset of the previous trial, and the search walked away from the target.

## Fix

The scale is now set once, when `sweep_dn` first rises (the first clk cycle of the penultimate window), and kept. The band choice after that point is made for the moved ring, and the target code is computed on the band table scaled by the same factor, because the ring really runs off its table by that much from then on.
