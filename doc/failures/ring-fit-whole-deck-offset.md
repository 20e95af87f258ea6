# ring fit: the band fit ran 2.9% below the ring in the whole deck

## What was seen

The ten-cycle run's pre-run compares the free-running ring in the whole deck with the band fit at the preset vtune (free_vs_fit_pct). With the ramp start it read +2.41% at tt and +0.94% at slow, and the run moved its reference to the ring's own rate instead of 100 MHz. From the whole deck's DC operating point the offset was larger: at fast, band 50 and vtune 1.3291 V (the old fit's target), the ring ran at 3.2936 GHz over 4 to 17 ns, +2.92% (development run, pre-run alone at fast).

## Cause

We ran the old band deck at the same band, vtune and corner with one difference at a time (development runs at fast, one vtune point each, timed over twelve periods after the first eight unless noted):

| Band deck | Ring (GHz) |
|---|---|
| ideal 50 uA references, follower loads, 2 ps step, timed over periods 3 to 9 (the old deck) | 3.2124 |
| the same, timed over periods 9 to 21 | 3.2135 |
| bias cell in place of the ideal references | 3.2590 |
| bias cell, and the gate on the phase buffers' outputs | 3.3003 |
| bias cell, gate, and the divider on the isolation outputs | 3.2982 |
| whole deck | 3.2936 |

- The bias cell gives the ring and the buffers more than 50 uA at fast (bcs resistors), +1.4%.
- The gate's 60 fF coupling capacitors load the buffers' outputs much more than a follower does. The smaller output swing cuts the Miller capacitance that each buffer's input pair puts on the ring, +1.3%.
- The quadratic fitted over 0.6 to 1.9 V misses the varactor's steps. At fast, band 50, it put 3.2 GHz at 1.3291 V where the old deck itself gave 3.2124 GHz, 0.39% off.

## Fix

The band deck now holds the bias cell, the gate on the buffers' outputs and the divider's phase followers on the isolation outputs, and it integrates with the whole deck's 6 ps step and options. Twelve periods are timed from the sixth rising crossing. It gave 3.2908 GHz at the same point, 0.09% below the whole deck. The deck costs about 18 s a point at fast against 10 s before.

With the gate fed by the bias cell, the band deck found no operating point at slow (code 31, vtune 1.25 V, transistor_loop bench at slow). Without the gate, or with the gate on an ideal 50 uA reference, it converged (development runs, one point each). The gate's reference moves the ring by 0.003% at fast (band 52, vtune 1.204 V, development runs), so the gate now takes an ideal 50 uA.

The fit then aims a second deck at the wide quadratic's target vtune and 50 mV either side, and returns the quadratic through those three points with its own root. Kvco at the lock point is then the slope across that 100 mV, as the architecture measures it.

The pre-run's figure is now judged by the project row transistor_ring_fit (at most 0.3% either way), and the ten-cycle run places its reference at 100 MHz. The transistor_loop bench gave +0.077% at fast (band 52) and +0.099% at tt (band 34), with the gate still fed by the bias cell, and the pre-run alone at slow gave +0.125% (band 20, development run with the bench's own pick and fit).

What is left out of the deck: the sampler's input follower on phase 0's isolation output, and the spine behind the gate.
