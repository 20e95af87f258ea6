# sampler: gain still spreads over the corners (open)

## What failed

The bootstrapped sampler gave 0.252, 0.195 and 0.324 V/rad at tt, slow and fast (sampler bench), which is -23% and +29% against tt. The aim was 10%. The plain switch gave 0.313 and 0.208 at tt and slow on the former bench, and 0.338 at fast (sampler-slow-corner-gain.md).

## Cause

The loss was split with short probe and bench runs on the final circuit, whose window threshold was then lower (differential amplitudes and gains in V, 3.2 GHz input of 0.32 V amplitude):

| Point | tt | slow | fast |
|---|---|---|---|
| Switch input in track (probe run) | 0.268 | 0.242 | 0.286 |
| Hold node in track (probe run) | 0.262 | 0.223 | 0.285 |
| Held sample, 1.3 ns after the edge (quick bench) | 0.285 | 0.234 | 0.334 |
| Output, 1.3 ns after the edge (quick bench) | 0.250 | 0.195 | 0.323 |

- The follower and diode ahead of the switch lose 11 to 24% of the 0.32 V input. Their falling side is limited by the sink, at 2.0 V/ns at slow and 2.5 V/ns at fast against the ring's 3.2 V/ns.
- The switch tracks within 1% at fast and 8% at slow. Its drive is now 1.8 to 2.0 V over the corners.
- The channel charge that the dummies leave behind still grows as the input falls, which expands the held sample by 5% at slow, 9% at tt and 17% at fast.
- The outputs are still settling 1.3 ns after the edge, by 3% at fast, 12% at tt and 17% at slow. The transconductor's collectors dip after a large held step, and the follower's gate-source capacitance carries that back to the hold node.

## Fix

Not fixed. Each of these was tried on the quick bench or the probes and kept where it helped:

- The sink runs at 175 uA in track and 25 uA in hold, the same average as before. This raised the falling slope at tt from 2.1 to 2.4 V/ns.
- A 2 um switch and a 50 fF boost capacitor tracked only 81% at slow. The switch is 4 um and the capacitor 74 fF.
- Quarter-width dummies raised the gain but pulled the hold nodes 0.37 V low (see sampler-hold-pedestal.md). Three-quarter dummies held the charge term within 6% over the corners but cut the gain to 0.22 V/rad at tt and left the slow corner 29% low (quick bench runs).
- Output followers at 50 uA raised the ratio of output to held sample at 1.3 ns from 0.82 to 0.88 at tt (probe run) for 0.125 mW more, and were not kept. Followers 0.8 um long did not help.

The window comparator followed from the same spread, because its threshold was fixed. Its threshold now follows a Vbe (see sampler-window-threshold.md), and the window rows are met at every corner. That change also moved the gain read 1.3 ns after the edge to 0.261, 0.201 and 0.319 V/rad at tt, slow and fast (sampler bench), because the followers settle faster once the Is sinks no longer sit on ib.

## Second round

We tried the following on a short copy of the bench that stops after the five gain samples. These ran before the window threshold changed. Its gain figure equals the full bench's on the unchanged circuit (0.252 at tt). Each change in the table is added to the one above it, unless it says otherwise. The 0 degree sample shows where the null moves, and a negative value means a later null.

| Change | Gain at slow | Gain at fast | 0 degree sample at fast |
|---|---|---|---|
| None | 0.195 | 0.324 | -0.041 V |
| Output followers at 50 uA | 0.218 | 0.345 | -0.071 V |
| Track sinks at 250 uA, track switches 6 um | 0.234 | 0.353 | -0.087 V |
| Differential nmos shunt across f2p and f2n, gate on vcc, 0.6/0.45 um | 0.216 | 0.313 | -0.086 V |
| Shunt 0.84 um, clkb and clkdm inverters twice as wide | 0.217 | 0.294 | -0.102 V |
| Output followers at 75 uA (run E) | 0.218 | 0.288 | -0.112 V |
| Run E with the former clock inverters | 0.214 | 0.294 | -0.097 V |
| The above with rppd 2/2 um (about 290 ohm) in series ahead of each switch | 0.200 | 0.293 | -0.056 V |

- The shunt conducts more at fast, where vcc is higher and the mobility larger, and it attenuates about twice as much there as at slow. It narrows the ratio of fast to slow gain from 1.51 to 1.45.
- Run E meets the gain row at slow and fast. On the full bench at fast it gives 0.288 V/rad, but the null moved to 21 degrees, ssok_thr_lag_deg to 67.5, the clock delay to 17.3 ps and the power to 1.35 mW. The sample 20 degrees ahead and the one 60 degrees behind then differ by only 10 mV, so no threshold can meet both window rows. The faster follower chain and the wider clock inverters together move the null from 7 to 22 degrees at fast and from -10 to +1 degrees at slow.
- A series resistor brings the null back by about 8 degrees, but it costs 6% of the slow gain and almost nothing at fast.
- On the unchanged circuit, coupling each track sink's gate to the opposite follower output through 54 fF, for a class-AB pull-down, lowered the slow gain to 0.151. Neutralizing the followers' Cgs with 6 fF from each output to the opposite hold node loaded the hold node in track and gave 0.138 at slow. With the 50 uA followers, dummies 3 um wide lowered the slow gain by 18% and the fast one by 13%. On run E, a 5 um switch with 2.5 um dummies lowered both by 7 to 9%.

Much of the remaining slow loss is in the transconductor. Without the sstx load the slow gain of the shunt version rises from 0.216 to 0.240, and its held sample settles by 1.3 ns. With the load, a collector of the sstx input pair falls to 1.04 V while its base sits at 1.68 V, 1.3 ns after the edge. The hold nodes first dip by 0.4 V in common mode as the switches open, and the outputs then climb back by 0.25 V over 1.5 ns. Both collectors dip, so the common-mode ramp probably pulls current through the sstx emitters until the pair saturates. With 50 uA followers the outputs sit at 1.69 V in track at slow, which leaves the pair no margin.

The next candidates are a common-mode hold on the outputs across the switch edge, or an sstx input that keeps its collectors clear of the sampler's common mode. Both aim at the slow corner's settling by 1.3 ns, and neither needs a faster follower chain, which is what moved the null. Any of them moves the held sample at slow, and the window threshold has only about 7 mV of room there (sampler-window-threshold.md), so the window rows must be run again with it.
