# sampler: late turn-off of the bootstrapped switch

## What failed

The first bootstrapped switch stopped tracking 36 ps after the 50% crossing of clk at tt (a quick run on a short copy of the bench), and the held sample's null sat 24 degrees from the clock edge. The gain points at -20 and +20 degrees were then 44 and 4 degrees from the null, so one side of the window comparator fell inside 20 degrees (ssok_inner_count 4, full bench at tt on that version).

## Cause

The gate was discharged by a 2 um nmos. As clk rises, the pmos that joins the top plate to the gate stays on until clk is within a threshold of the top plate, so the discharge also has to pull charge out of the boost capacitor.

## Fix

The gate discharge is 8 um in two fingers. The switch now stops tracking 11.3, 5.8 and 12.4 ps after clk at tt, slow and fast, and its turn-off moves by 3.1 to 3.9 ps over the input swing (sampler bench). The null sits within 11 degrees of the clock edge at every corner. The wider device loads clk with about 25 fF more.
