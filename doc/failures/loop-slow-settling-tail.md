# loop: the settling run at slow ended before its tail had settled

## What failed

In the clean-clone CI run of fc641c0 the settling run at slow reached its 0.6 µs limit with a wander of 1.75 ps over its last 20 reference cycles, against the 1 ps row. tt and fast stopped by the settling rule (0.93 and 0.69 ps).

## Cause

The loop's slow tail. A run of the same bench at slow with a 0.9 µs limit (loop bench on commit 417476c) gives these offsets of ref against the ring:

| Time (ns) | 3 | 63 | 153 | 273 | 333 | 393 | 423 |
|---|---|---|---|---|---|---|---|
| Offset (ps) | 151.2 | -7.2 | -41.6 | 0.9 | 9.3 | 10.8 | 11.4 |

After the overshoot the offset creeps by about 0.7 ps every 30 ns and slows as it goes. This is the decay at the filter's zero (R1 C1 is 144 ns at tt and longer at slow, where rppd and cap_cmim are at wcs), not a drift: the FLL gives 0.22 fC a cycle there and the ring stand-in has no drift of its own. A tail of a few picoseconds with a time constant near 150 ns needs until about 0.75 µs before 20 cycles lie within 1 ps.

## Fix

The settling run's limit is 0.9 µs. The run still stops as soon as its last 20 cycles lie within 0.5 ps of their mean, so tt and fast are not lengthened. The slow run then takes about 30 minutes more, and the loop bench's time-out is 180 minutes.
