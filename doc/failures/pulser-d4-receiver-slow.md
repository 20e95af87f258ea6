# pulser: d4 receiver stopped toggling at the slow corner

## What failed

The pulser bench at slow found only the first two pulses. After 15 ns the internal d4 clock stayed high, so no further pulse started.

## Cause

The first receiver was a thick-oxide nmos pair (one Vbe below the CML level, 50 uA tail) with a pmos mirror load, followed by a thick-oxide inverter on vcc and a thick-oxide inverter on vdd. At ss, 125 C and 1.14 V, the mirror output swung only 1.1 to 1.8 V at 800 MHz, and the thick-oxide pmos on vdd had about 1.1 V of gate drive against a threshold near 1 V. The level down to vdd never completed a full cycle.

## Fix

The receiver now follows the cml2cmos approach. A follower and a diode take d4 down by two Vbe, a thin-oxide nmos pair (100 uA tail) with a thin-oxide pmos mirror on vdd amplifies it, and an sg13g2 inverter drives the flop. The pulser bench now finds every pulse at slow, tt and fast, and the thick-oxide level-down is gone from the pulser. The sampler's two level-downs were replaced by a pair of thick-oxide pull-downs under a thin-oxide pmos latch on vdd for the same reason.
