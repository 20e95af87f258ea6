# sampler: ssok stuck high

## What failed

With the window comparator in place, the sampler bench at tt read ssok high after every hold, up to 80 degrees of lag or lead, although an operating-point sweep showed the comparator switching at about 0.24 V.

## Cause

- The first comparator set its threshold with a 38 k emitter resistor on one side of each pair. That degeneration left only a few microamps of net current at the decision node for an input 50 mV past the threshold, and the node took several nanoseconds to cross.
- The flop was then moved to a clock three delay cells after the ref edge, about 1.1 ns. At that time the outputs were still settling and the comparator had not moved.

## Fix

- The threshold is now an Is x Rs drop (12.5 uA, 21.8 k) ahead of one base of each undegenerated pair, so each pair switches within a few tens of millivolts.
- The flop takes the window as clk falls, at the end of the hold. The comparator's response to the first tracked value takes several hundred picoseconds, which covers the level-down and clock-to-q, so the delay cells were removed.

The tt run now reads ssok low beyond 67.5 degrees of lag and 57.5 degrees of lead, and high at every point within 20 degrees. The threshold current and Rs have since changed so that the threshold follows the held sample over the corners (sampler-window-threshold.md).
