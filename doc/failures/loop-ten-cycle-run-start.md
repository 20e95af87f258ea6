# loop: the ten-cycle run on transistors alone gave no figures

## What failed

In the clean-clone CI run of this change, the transistor_loop bench powered the whole deck up and placed its reference at every corner, but gave no figures:

- At tt, vtune sat near 0.01 V instead of the preset 1.19 V, the ring ran slow, and the FLL pumped up every cycle (0.1 to 0.7 pC a cycle). The count over the ten cycles came to 31.54 (computed afterwards from that run's waveforms), and the spur measure then stopped the bench because the ring's edges no longer spanned whole reference periods.
- At slow the run ended one reference edge short of the eleven that it needs.

Earlier development runs had stopped at the first step, because an initial condition on vtune forward-biased the pump's preset pmos, whose well is on vcc.

## Cause

- The kit's cap_cmim keeps its charge behind a 55 mohm series resistor, on its internal node 1. The initial condition on the filter node z alone was pulled to the uncharged internal node at once, so C1 started empty.
- The stop time was fixed before the reference was placed, and the placement can push the first edge almost a window period later.
- One figure that can't be measured (the spur) ended the whole bench.

## Fix

Found and tried, not landed: an initial condition on both z and `xlf.xc1.1`, a stop set ten periods after the placed first edge, and the spur measured on its own so that a miss leaves the other figures. They change the ten-cycle run's figures at every corner, which this session could not run again, so the bench stays as CI ran it and its rows stay pending.
