# fcp: level-shifted pmos steering lost the up pulses

## What failed

The first pump steered a wide sg13_hv_pmos source between vtune and a dump with a pair of thick-oxide pmos switches, driven by a cross-coupled level shifter and two hv inverters. In an early tt run of the pfd bench, an up pulse of 180 ps from the pfd moved the switch gate only from 2.5 to 1.8 V, and the pump delivered no up charge at -1.3 ring periods of error, where about 77 fC was expected. The dn side, on npn switches, was fine.

## Cause

- An sg13_hv_pmos needs about 1.75 V of gate drive for 0.45 mA at 10 um, so the switches had to be 20 um wide, which puts about 45 fF on each gate.
- The level shifter's pull-downs see only 1.2 V of gate drive and must overpower the latch pmos. Its rising node went up through a 1.5 um pmos and took about 400 ps.
- Pulses shorter than the shifter's flip time never reached the switches.

## Fix

The up current is now an npn-steered tail, like dn, whose on side draws from the diode of a 1:1 pmos mirror that sources into vtune. The npn pair sets the timing from 1.2 V logic. The mirror is slow, but its output charge equals its input charge whatever the pulse width, because the mirror gate returns to the same rest voltage after each pulse. The fcp bench at tt gives 451 uA up and 447 uA dn at vtune 1.25 V.
