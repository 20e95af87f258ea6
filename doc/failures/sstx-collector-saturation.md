# sstx: input pair saturated by its diode loads

## What failed

In the first operating point at tt, with the sampler driving the inputs, the collectors of the input pair sat at 1.17 V while the bases were at 1.79 V. The base-collector junctions were forward biased by 0.62 V.

## Cause

The pair's collectors were loaded by diode-connected sg13_hv_pmos. At 15 uA a 4/1 um thick-oxide pmos needs 1.33 V of source-gate voltage, so the collectors hung 1.33 V below vcc. The sampler's output followers put the bases about 0.75 V above the hold level, at 1.7 to 1.8 V.

## Fix

The mirror gates are now driven by an npn emitter follower from each collector. Each collector then sits one Vbe above the mirror gate, at 1.9 to 2.4 V over the code and signal range, and the base-collector junctions are reverse biased in the tt operating point.

A 5 uA follower sink was too weak in the transient. After a large step at the sampler, the side whose current rose had to wait for its follower to pull 30 fF of mirror gates down, and meanwhile its collector fell to 0.88 V. The saturated transistor drew microamps of base current from the sampler's output and slowed its settling by about 2 ns. The sinks are now 20 uA (a 1.2 k Delta-Vbe source) and the mirror pmos 4/1 um, and the collector dips only briefly, to about 1.3 V.
