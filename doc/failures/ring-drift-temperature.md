# ring: drift at a fixed code is far beyond the reach the search leaves

## What failed

The ring bench now runs the band nearest 3.2 GHz at 27 °C with vtune held at 1.25 V, at -40, 27 and 125 °C, with the bias cell and the four phase buffers. At tt (development run /work/runs/drift2/t2, code 33) the ring ran at 3.2911 GHz at -40 °C, 3.1931 GHz at 27 °C and 3.0032 GHz at 125 °C. That is a drift of -9.0% of the 27 °C frequency. The band reaches 3.88% down and 3.61% up from its middle, so after the 1.8% that the search can leave, only 1.8% is left for the loop to follow temperature.

The final runs of the bench (run folders /work/runs/drift2/final_tt, final_slow and final_fast) gave these figures:

| corner | code | at 27 °C (GHz) | drift (%) | reach left (%) |
|---|---|---|---|---|
| tt | 33 | 3.1931 | -9.02 | 1.81 |
| slow | 17 | 3.1969 | -13.06 | 1.27 |
| fast | 53 | 3.2022 | -5.95 | 1.50 |

## Cause

Most of the drift is in the ring itself. With ideal 50 uA sources in place of the bias cell (run folder /work/runs/drift2/split), the same code drifts -8.6%, so the bias adds only about -0.4%. At a fixed 50 uA reference, the ring's own supply current falls from 4.82 mA at -40 °C to 4.20 mA at 125 °C, and the rppd loads rise by their 170 ppm/K. We did not separate these further.

## Fix

Not fixed, and the ring is unchanged. Meeting the row needs about 15% of reach each side of a band's middle at slow (13% of drift plus the 1.8% residual), or a ring whose delay is held over temperature, for example a tail current that rises with temperature to hold the swing, or a search repeated when the loop nears a vtune rail.
