# div32: first retiming latch caught r1 while transparent

## What failed

In the first retimed divider, q5 was resampled once on the q1 rising edge (r1) and passed to a chain of ring-clocked latches whose first latch opened on n0, 20 eighths of a ring period after the edge that starts the ripple. The tt run at 3.2 GHz showed r1 moving at 21 eighths, so the first latch was already open. It passed r1 with its data-to-output delay, and the second latch (opening at 22) did the same. The window's leading edge therefore followed gate delays, not a ring edge.

## Cause

- The ripple through five stages at 50 to 150 uA took 1.82 ring periods to reach q5, close to the two periods that a single q1 resample allows. At 4.2 GHz or at the slow corner it would have slipped a whole resample.
- r1 then needed 0.62 ring periods more (q1 clock-to-q, its follower and a 50 uA flip-flop), which put it past the opening of the n0 latch.

## Fix

q5 is now sampled first on the next d4 rising edge (r0), which leaves four ring periods for the ripple, and then on the q1 rising edge after that (r1, 100 uA). r1 moves at about 51 eighths, and the chain opens at 53 (n1), 56, 59, 62 and 65, in steps of three eighths. In the tt run every chain output now changes 30 to 34 ps after its own clock edge.
