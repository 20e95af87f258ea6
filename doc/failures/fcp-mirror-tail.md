# fcp: up mirror spread each pulse over many cycles

## What failed

With the npn-steered mirror in place and no bias in the mirror between pulses, the pfd bench at tt showed up charge of 1.1, 1.0, 0.9 ... fC in every cycle after a single up pulse, still 0.6 fC twenty cycles later. The dead-zone search read these as charge inside the window.

## Cause

After a pulse the mirror gate falls back toward vcc only through the diode's own current. Once that current is in weak inversion the gate moves at a rate proportional to the current itself, so the output decays roughly as 1/t and keeps delivering about 23 fC per decade of time.

## Fix

A 0.8 uA trickle (2/4 um hv nmos from the tail bias) now flows in the mirror diode at all times, so the gate rests where the mirror still has some gain and settles within a few ns. The copy of the trickle on vtune is taken off again by a matched sink, widened by 9% for the mirror's channel-length error. The op check at tt gave 1.3 nA net idle current at vtune 1.25 V, +69 nA at 0.6 V and -60 nA at 1.9 V. The offset moves with temperature, to about 24 nA at vtune 1.25 V at both the slow and the fast corner. The pfd bench now also leaves a quiet cycle after each measured one and sums the charge over both.
