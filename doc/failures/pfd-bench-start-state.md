# pfd bench: both edge stages started at mid-rail

## What failed

With the new window gating, a tt run of the pfd at zero offset pumped 10.2 fC in the first judged cycle and 3.6 fC in the next, with no pulse at either output. That is more than the 1 fC at which the bench places a charge edge.

## Cause

The operating point settled with upb and dnb at 0.60 V, because the edge stages' keepers are symmetric and nothing in the bench breaks the tie. Both pump inputs started at about 1.05 V, and the pump's slow up mirror was still carrying that start into the cycles that the sweeps judge.

## Fix

The bench sets both upb and dnb to vdd with `.ic`, so the edge stages start in reset. The same run then gives -0.02 fC a cycle, which is the pump's own offset at tt.
