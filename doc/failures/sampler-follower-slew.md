# sampler: level-shift followers slewing on the ring's edge

## What failed

The first full sampler bench at tt gave a gain of 0.18 V/rad from a ring of 0.32 V differential amplitude. In track mode the second follower's output swung only 0.19 V differential.

## Cause

The second follower drove the switch, a 10 fF hold capacitor and the gate of an 8 um pmos output follower from a 50 uA sink. The ring's slew at the crossing is about 3.4 V/ns on each side, and the falling side of every crossing needs the sink to discharge that load. About 30 fF at 50 uA allows 1.7 V/ns, so the falling side slewed exactly where the sample is taken.

## Fix

- One follower and one diode-connected npn now share a single 100 uA sink per side, which gives the same two-Vbe shift for the current that two followers used to draw.
- The hold capacitor is 3 fF, the switch 3 um and the output follower 8 um in two fingers. kT/C at 3 fF is 1.2 mV rms per side, about 4 mrad at the sampler gain.

The tracked amplitude at the hold node is now 0.27 V, and the sampler bench at tt gives 0.313 V/rad with the final design. The sinks cost 0.5 mW, which puts the sampler at 0.88 mW against its 0.7 mW line.
