# window: the operating point failed with the divider's start state

## What failed

The first window bench started the divider at a known count with `.ic` on its latches, as the div32 bench does. With the bootstrapped sampler in the same deck the operating point failed at tt (dynamic and true gmin stepping, source stepping, then "timestep too small" in the sampler's input follower). `.nodeset` on the same nodes failed the same way after four minutes. Without either, the operating point converges in about 10 s.

## Cause

Not found. The sampler alone and the deck without the sampler both converge with the same start state, so it is the combination.

## Fix

The bench no longer needs a known count. It takes the windows from div edges found in the run, and every ref edge is taken modulo one ring period from them, because the sampler's characteristic and the windows both repeat every ring period.
