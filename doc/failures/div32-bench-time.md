# div32: block bench over its run-time budget

## What failed

The div32 bench took 362 s at fast, 255 s at tt and 197 s at slow (development runs of the bench as it stood, on a machine shared with four to six other jobs), against the block budget of 3 minutes a corner on one core.

## Cause

Three things cost time without serving the figures:

- Each of the five frequencies ran 100 ring periods. The figures only needed the third d32 rising edge, about 89 periods from the start state.
- The step was held to a sixtieth of a period. A thirtieth moved no figure by more than 0.002 periods (development run at fast with a 92-period stop).
- With the divider's start state the operating point fails plain Newton and dynamic gmin stepping at every corner. It converges by true gmin stepping at tt and slow, and only by source stepping at fast. A development run of the first frequency with `rusage` spent 18 s of its 30 s at fast, and 9 s of 20 s at tt, on the operating point. The five operating points are the same, because the sources start at the same values at every frequency.

Two shorter decks failed on the d32 ratio:

- Taking it between the first two rising edges read 31.991 to 31.994 at fast, and the ratio check failed at 4.2 GHz, so fmax_ghz fell from 5.0 to 3.4 (development run at fast with a 60-period stop). The first rising edge is in the acquisition window and the second in the lock window, and the mode change moves the d32 edge by about 0.007 periods.
- Taking it between the first two falling edges read 28.01 at 5 GHz at slow, so fmax_ghz fell to 4.2 there (development run of a 60-period deck). The first falling edge after the start state comes 4.5 periods late at that corner.

## Fix

- The d32 ratio is taken between the second and third falling edges. The d4 and d16 ratios also start later, the lock window is taken at the second rising edge, and every frequency stops at 76 periods.
- The step is a thirtieth of a period.

The bench now takes 187 s at fast, 127 s at tt and 105 s at slow (development runs of the new deck). No figure in ring periods other than the ratios moved by more than 0.0018 at any of these corners, no fit figure by more than 0.7 ps, and fmax_ghz stays at 5.0 at each. The d32 ratio at 5 GHz moved by 0.004 at slow and by less than 0.001 elsewhere.

## Still open

At fast the bench is still at its budget, and the operating points are about half of that time. These did not help:

- `.options noopiter gminsteps=0` sent the operating point straight to source stepping and gave the same initial solution to six digits at fast, where the bench then took 99 s. At tt source stepping fails, so that run stopped on "timestep too small" in the transient operating point.
- The fixed gmin ladder (`gminsteps=10`), `itl1=500`, `itl2=20`, `gmin=1e-10` and a 1 nS `gshunt` either failed at tt or did not shorten the operating point (development runs of the first frequency at tt).
- Starting the last four frequencies with `uic`, with and without a supply ramp, stopped at the first time point, because the start state's `.ic` applies there as well.
- A step of a twentieth of a period saved only 5% at fast and moved fit_wopen_acq_ps by 2.2 ps.

A start state from which plain Newton converges would remove most of the remaining time. The start state is shared with the loop bench's divider fit, so it was not changed here.
