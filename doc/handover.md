# Handover run

The settling run in CI starts 25 ps from the settled null, so it no longer shows the loop taking over from the FLL. The capture bench covers the first 15 reference cycles after the handover at every corner. `make handover` runs the whole settling run from the farther acquisition-window edge, where the FLL leaves the phase, until the stop rule ends it. It uses the `handover` bench in `signoff/addax.toml`, which has no rows, and writes to `build/runs/handover_tt`.

The deck is the settling run's own: the phase-domain stand-in for the ring and divider, fitted at the corner, and every other loop block on transistors. It runs at a 6 ps step.

## Result at tt

Run with the phase-domain stand-in before the deck took `trtol=1` and before the runs allowed for the lag of `ref`'s crossing behind its pulse (see the failure note on the late start). The first reference edge was meant to reach the PFD 0.03 ring periods inside the farther acquisition-window edge and came about 29 ps later, 132.5 ps from the settled null, outside the window, so the FLL pumped 68.9 and 58.0 fC in the first two cycles. The run therefore shows the loop after a late handover rather than the handover itself, and should be repeated with the fix. The stop rule was met at 585 ns, and the run ended at 616 ns after three cycles with the lock window.

| Figure | Value | Row limit |
|---|---|---|
| band, gm code | 33, 2 | |
| start error (ps) | 132.5 | |
| ring cycles per reference cycle | 32.0001 | 31.99 to 32.01 |
| wander over the last 20 cycles (ps) | 0.74 | 1 |
| settling to 1 ps (ns) | 330 | |
| acquisition-window edges (ring periods) | -0.278, +0.359 | -0.45 to -0.2, 0.2 to 0.45 |
| lock-window edges (ring periods) | -0.745, +0.772 | below -0.6, above 0.6 |
| largest FLL charge in a cycle (fC) | 0.032 | 1 |
| stand-in against the band fit (ppm) | +0.10 | |
| stand-in d32 against the divider fit (ps) | +0.28 | |
| wall time, set-up included (min) | 39.6 | |

The wall time was taken with four other jobs on the eight cores. The phase overshoots the settled null by 14 ps about 80 ns after the start and then creeps back on the filter zero's tail, as the earlier run at slow did (see the failure note on the slow settling tail). With that lag taken out, the loop settled 16.4 ps after the null that the pre-run estimates, one of the two offsets that the settling and capture runs now take for the sampler's null.
