# transistor: the ring's frequency error swamps the step at slow

## What was seen

In the clean-clone CI of ecb2001 the ten-cycle run at slow started 26.2 ps from the null and ended 28.6 ps from it, a correction of -0.09 against the row's 0.3 to 1.5. The error grew to 42.0 ps by the fourth reference edge and fell from there, while vtune moved down by 27 mV over the ten cycles. The pre-run had measured the ring at 3.2040 GHz at the preset vtune, 0.125% above 32 times the 100 MHz reference, inside the 0.3% that `transistor_ring_fit` allows.

## Cause

0.125% of the ring's frequency walks 12.5 ps a reference cycle against the reference, half the step that the run is meant to show. The loop first has to move vtune to take out the frequency error, and the phase error grows while it does. At tt and fast the same figure was 0.08 to 0.10%, and the development runs there still corrected by 0.74 and 0.87.

## Fix

The run measures the ring in its first pre-run, as before, and gives that figure to `transistor_ring_fit`. It then starts the deck again from its operating point with the preset moved by that error over the fit's Kvco, and places the reference from that second pre-run, when the first is more than 0.02% off. The second pass costs about two and a half minutes a corner. The model's comparison still takes the drift that remains.
