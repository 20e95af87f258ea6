# model: the loop-like charge deck with the transconductor does not start

## What failed

The phase detector was to be measured in one deck built like the loop: the bias cell, the ring at the picked band with its four phase buffers and follower loads, the divider, the sampler clocked through lvlup, the pulser on the divider's d4 and the transconductor at the gm code in use, with vtune held through an ammeter. We tried it in development runs at fast (band 46, vtune 1.25 V, gm code 0 unless given):

| Deck | Result |
|---|---|
| all blocks, KLU | operating point failed (singular matrix in the ring's tail, then gmin and source stepping failed) |
| all blocks, Sparse | operating point found by dynamic gmin stepping, then "timestep too small" at 40 fs on the gm bit sources |
| bias, ring, buffers and loads alone | starts |
| with the divider, then the sampler and lvlup, then the pulser | starts, 19 to 28 s to the operating point |
| adding the transconductor | fails as above, also with the transconductor on its own ramped supply, with its inputs from ideal sources, with gm codes 2 and 4, with gear, `itl4=100` or `rshunt` |
| all blocks at tt, Sparse | operating point failed after 6.6 minutes |
| all blocks from a supply ramp with uic (fast) | runs, but the ring's period still moves 0.2% a nanosecond at 24 ns while the bias settles, so the lag would walk about 2 rad a reference cycle |

With the transconductor in, the gmin steps also heat the window comparator's npn13G2 (xqwa1, xqwb1) to 595 K and the kit's temperature limit reports NaN. A `.nodeset` of 1.5 V on the held outputs removes that but not the failure at the first time step.

## Cause

Not found. The pulser with the transconductor has no operating point at fast either (note model-pulser-fast-operating-point), and the same pair is what stops this deck.

Even without the transconductor the start is fragile. At tt the sampling path below failed its operating point with KLU (model bench at tt, development run), and reached it with KLU and a 1.5 V `.nodeset` on the held outputs or with Sparse. At fast a deck with the same `.nodeset`, which then also had an npn13G2 pair standing for the transconductor's input, failed its operating point, and the deck started once both were taken out. The bench therefore tries KLU alone, then KLU with the `.nodeset`, then Sparse. At slow none of the three starts (model bench at slow, development run): with KLU the divider alone stops the operating point, and with Sparse the sampler does. The deck then starts from a supply ramp with uic and runs 60 ns before its first edge. At 60 ns the ring's period (306.7 ps) still moves about 0.01% a nanosecond, which the placement of each edge from the last one's lag follows, but the slow corner's bench took 719 s, 403 s of them in the sampling path, against the 600 s budget.

## What the bench does instead

- The sampling path (every block above except the transconductor, whose input pair is replaced by 10 fF on each held output) starts from its operating point. The reference is placed against the divider's window as in lock, 32 ring periods apart, at three lags about the expected null after a first edge that finds the clock's delay, one cycle each, and each cycle gives the held sample during the pulse, the pulse's width and its delay from the reference.
- The transconductor's charge per 10 ns cycle at the code in use comes from the pulser and transconductor deck with a source-driven d4 at 1.25 ns, from a supply ramp, two cycles a setting.
- The charge per cycle against lag is the clamped charge of the held sample at each lag.

In development runs of the model bench the sampling path took 217 s of 529 s at fast and 174 s of 450 s at tt, and the transconductor's deck 43 and 60 s. The one-deck measurement stays open until the pair starts from an operating point, and each lag is held for one cycle, not several, to keep the bench inside its budget.
