# bias: tap mirror drawn as one wide finger

## What failed

In the first version of the faster core loop, xmref was widened from 4 um to a single 16 um finger. Trimmed at tt to 50.05 uA, the outputs came out at 44.88 uA at slow and 56.09 uA at fast, against 45.19 and 55.81 uA for the old cell (bias bench). That is 0.7% low at slow and 0.5% high at fast.

## Cause

The outputs are 4 um fingers (20 um in five), and the threshold of a 4 um finger moves with the corner differently from that of a 16 um one. The ratio between the tap and the outputs therefore moved with the corner. Wider resistors in the core or the tap (same squares at w 2 um) did not change the spread.

## Fix

xmref is drawn as four 4 um fingers (ng=4), and the core loads xm1 and xm2 as four 2 um fingers like the old ones. After retrimming, the outputs are 45.113 uA at slow and 55.808 uA at fast, that is 0.17% low and exactly as before.
