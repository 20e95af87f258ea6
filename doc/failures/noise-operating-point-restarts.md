# noise: every frozen operating point fell back to gmin stepping

## What failed

The ring's node noise is read with every ring node held at its level at a frozen instant, one `.noise` run for each node. At tt, 32 runs (four instants) took 51 s, and 24 of their operating points needed gmin stepping.

## Cause

ngspice solves the operating point again for every `.noise` run, even when nothing has changed since the last one. Direct Newton failed at three of the four frozen instants, and each fallback to gmin stepping cost about 2.4 s against 0.2 s for a direct solution.

## Fix

- `gminsteps=1` in the noise decks cuts each fallback to about 1.6 s.
- Two instants, one sixteenth of a period apart, are used in place of four. Because the eight nodes are a 45 degree ladder, the 16 node samples still cover the cycle evenly. At tt, the white coefficient from two instants is within 0.2% of the one from four, and the flicker coefficient within 1%.

The 16 runs now take about 18 s at tt and 75 s at slow, where every operating point falls back. Two other cures were tried on these decks and dropped:

- `gminsteps=0` falls back to source stepping, which gave the same spectra in 5 s at tt but had not finished one operating point after 10 minutes at slow.
- `.nodeset` on all 370 nodes from a converged operating point made every run fall back to gmin stepping, 79 s for eight runs at slow.
