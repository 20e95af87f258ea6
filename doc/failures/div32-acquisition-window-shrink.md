# div32: a two-eighth acquisition window shrank in the cml2cmos

## What failed

The first acquisition window ran two ring eighths either side of d32, from a latch on the phase-1 rising edge to one on the phase-1 falling edge. At the CML outputs it spanned -75 to +67 ps around the d32 edge, but at the cml2cmos outputs it ran only from -0.23 to +0.15 ring periods around div (tt, 3.2 GHz, a development run with the first window). The closing edge sat below the 0.2 period that the acquisition window needs.

## Cause

The window pulse was only 142 ps wide. The cml2cmos takes about 124 ps at tt and its internal nodes did not settle within such a short pulse, so its output fell about 27 ps early. The long lock window and div lose nothing.

## Fix

The window now closes on c4 (phase 2 falling, three eighths after d32), a latch that the chain already had, and still opens two eighths before d32 on a1 (phase 1 rising). Three eighths either side (c2 to c4) was tried first and gave -0.38 and +0.34 around div at the cml2cmos outputs (a development run at tt), but the pump's dead zone then reached about -0.45. With a1 to c4 a development run at tt gives -0.29 and +0.31.

## Still open

At the slow corner the same window reaches the cml2cmos outputs at -0.31 and only +0.12, because the cml2cmos there is slower still and shortens the pulse more. Closing one eighth later, on a latch fed from c3 and clocked by the phase-3 falling edge, is the next step, to be checked against the pfd dead zone at every corner.
