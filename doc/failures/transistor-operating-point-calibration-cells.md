# transistor_loop: the whole deck has no operating point with this round's cells

## What failed

In the clean-clone CI of 8f9369f the ten-cycle run stopped at every corner before its pre-run. The whole deck's DC operating point failed without the 1 TΩ shunt and with it: dynamic and true gmin stepping, source stepping and the transient op all failed, with singular-matrix warnings at the ring's reference node (`xring.es`), at the gates of the level shifters and at the sampler's clock. The same deck converged with gmin stepping at every corner but slow in the CI of 3286e3b.

## Cause

Not found. Development runs of the failing tt deck, each with some cells put back at their version of b564d3e (with their new ports left unconnected):

| Cells of b564d3e | Operating point |
|---|---|
| ring, fcp, sampler and sstx | converges |
| fcp, sampler and sstx (new ring) | fails |
| ring, fcp and sstx (new sampler) | fails |
| ring, sampler and sstx (new fcp) | converges |
| ring, fcp and sampler (new sstx) | converges |
| ring alone | fails |

So the four-section ring and the sampler with its calibration threshold each break the operating point on their own. More iterations (itl1 2000, itl6 1000), more gmin and source steps, and the sparse solver did not help.

## Fix

Not fixed. The ten-cycle run's rows stand in `signoff/pending`. Two ways remain: nodesets for the ring's new varactor string and the sampler's calibration node, or a start from a supply ramp as the sampling-path deck already uses at slow, which costs the bias's settling inside the run's budget.
