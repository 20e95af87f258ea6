# sampler: gain still spreads over the corners (open)

## What failed

The bootstrapped sampler gives 0.252, 0.195 and 0.324 V/rad at tt, slow and fast (sampler bench, runs final_tt, final_slow and final_fast in the sampler's run folder), which is -23% and +29% against tt. The aim was 10%. The plain switch gave 0.313 and 0.208 at tt and slow on the former bench (runs base_tt and base_slow), and 0.338 at fast (sampler-slow-corner-gain.md).

## Cause

The loss was split with short probe and bench runs on the final circuit, whose window threshold was then lower (differential amplitudes and gains in V, 3.2 GHz input of 0.32 V amplitude):

| Point | tt | slow | fast |
|---|---|---|---|
| Switch input in track (probe r_f) | 0.268 | 0.242 | 0.286 |
| Hold node in track (probe r_f) | 0.262 | 0.223 | 0.285 |
| Held sample, 1.3 ns after the edge (quick bench bd_u) | 0.285 | 0.234 | 0.334 |
| Output, 1.3 ns after the edge (quick bench bd_u) | 0.250 | 0.195 | 0.323 |

- The follower and diode ahead of the switch lose 11 to 24% of the 0.32 V input. Their falling side is limited by the sink, at 2.0 V/ns at slow and 2.5 V/ns at fast against the ring's 3.2 V/ns.
- The switch tracks within 1% at fast and 8% at slow. Its drive is now 1.8 to 2.0 V over the corners.
- The channel charge that the dummies leave behind still grows as the input falls, which expands the held sample by 5% at slow, 9% at tt and 17% at fast.
- The outputs are still settling 1.3 ns after the edge, by 3% at fast, 12% at tt and 17% at slow. The transconductor's collectors dip after a large held step, and the follower's gate-source capacitance carries that back to the hold node.

## Fix

Not fixed. Each of these was tried on the quick bench or the probes and kept where it helped:

- The sink runs at 175 uA in track and 25 uA in hold, the same average as before. This raised the falling slope at tt from 2.1 to 2.4 V/ns.
- A 2 um switch and a 50 fF boost capacitor tracked only 81% at slow. The switch is 4 um and the capacitor 74 fF.
- Quarter-width dummies raised the gain but pulled the hold nodes 0.37 V low (see sampler-hold-pedestal.md). Three-quarter dummies held the charge term within 6% over the corners but cut the gain to 0.22 V/rad at tt and left the slow corner 29% low (quick runs bd_v).
- Output followers at 50 uA raised the ratio of output to held sample at 1.3 ns from 0.82 to 0.88 at tt (probe p6_q) for 0.125 mW more, and were not kept. Followers 0.8 um long did not help.

The window comparator follows from the same spread. With its threshold at about 0.23 V, ssok falls beyond 57.5 degrees either side at tt, beyond 45 and 30 degrees at fast, and never at slow, where the settled sample reaches only 0.266 V at 80 degrees. A threshold of 0.2 V (runs rs16k_tt, rs16k_slow and rs16k_fast) trips at 0.23 V at slow in DC (probe work_p8_slow), but with 35 mV of overdrive wout took about 2.5 ns to rise and the flop still read ssok high (probe p9_slow). It also narrowed the tt window to 45 degrees, so it was not kept.

The next candidates are a bottom plate driven from its own small follower, so that the boost network does not load the switch input, output followers with more current, and a window threshold that follows the sampler's gain.
