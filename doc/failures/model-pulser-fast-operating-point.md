# model: the pulse-width deck found no operating point at fast

## What failed

The model bench measures the pulse width and its delay from the reference with the pulser driving a transconductor, as in the pulser bench. At the fast corner the operating point failed (gmin and source stepping, then "timestep too small" in the pulser's d4 follower xqfp), after the kit's self-heating npn13G2 reported a NaN temperature. The pulser bench itself fails the same way at fast (`signoff sim` of bench pulser at fast).

## Cause

Not found. The pulser alone with a 30 fF load and the transconductor alone both reach an operating point at fast, and only the pair does not. Shunting every node with 1 Tohm did not help.

## Fix

The model bench's pulse deck now ramps vcc, vdd and the enable from zero in 1 ns and runs the transient with `uic`, reading the second and third pulses. At fast this gives a width of 1.31 ns, the same as with the 30 fF load. The pulser bench later took the same ramped start, with every input that drives a base ramping with the supplies, and runs at fast (note crossings-pulser-width-and-cold-start).
