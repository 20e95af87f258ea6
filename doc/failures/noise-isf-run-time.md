# noise: the impulse sensitivity run took ten minutes

## What failed

The first ring run of the noise bench at tt had 32 kicks six periods apart after an 8 ns warm-up, with two ring copies (reference and kicked, each with its four phase buffers and emitter-follower loads) and a 1.5 ps step. It took 594 s, against about two minutes for the whole bench.

## Cause

The ring and its buffers cost about 2.2 s a ns for each copy, and the time step is set by the truncation error, not by the maximum step. A 3 ps limit gave the same impulse sensitivity within 1% and saved only 10%.

## Fix

- The warm-up is 2.5 ns, after which the period is within 0.3 ps of its final value.
- There are 20 kicks three periods apart. A kick's edge shift settles to within about 10 fs of its final value one period after the kick, so it is read over the third period.
- The buffer outputs carry 20 fF each in place of the follower loads.
- The transient uses KLU. The `.noise` decks keep Sparse 1.3.

With the kicks as now given (see noise-kick-even-order.md), the ring part takes about 110 s, and the whole bench about 150 s at tt, 210 s at slow and 135 s at fast. The rms sensitivity from 20 kicks (0.464) agrees with the one from 24 kicks (0.460).
