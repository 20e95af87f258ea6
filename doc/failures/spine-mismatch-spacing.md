# Spine: spacing error with mismatch close to the 4 ps row

## What failed

We ran phase buffers, gate, spine and lane loads together at tt with the kit's mismatch models (hbt_typ_mismatch, res_typ_mismatch) for seeds 1 to 5. With the final cells the worst spacing error at any tap was 3.93, 2.21, 3.66, 3.20 and 3.59 ps, against 4 ps. The gate outputs alone gave 0.8 to 1.8 ps. With 20 samples, one is likely to pass 4 ps.

## Cause

- Each npn13G2 instance carries a 10% area spread, about 2.6 mV of Vbe, whatever its size, so only more instances a side reduce a pair's offset. Area mismatch also spreads the junction capacitances and with them the stage delays.
- The first runs also had narrow rppd loads (down to 2 um^2). With resistor mismatch alone, seed 1 gave 1.3 to 2.2 ps at the taps.

## Fix so far

The loads whose mismatch moves an edge were made wider: phase buffer output 3 x 7.13 um, gate output 2 um wide, line driver 8 um wide, tap 2 um wide. With resistor mismatch alone, seed 1 then gave 0.9 to 1.4 ps. Bipolar mismatch still dominates, and the next step is three or four instances a side in the tap pairs and the gate clock pair, at 2 to 4 npn per tap.
