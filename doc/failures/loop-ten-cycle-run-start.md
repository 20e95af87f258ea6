# loop: the ten-cycle run on transistors alone gave no figures

## What failed

In the clean-clone CI run of the previous change, the transistor_loop bench powered the whole deck up and placed its reference at every corner, but gave no figures:

- At tt, vtune sat near 0.01 V instead of the preset 1.19 V, the ring ran slow, and the FLL pumped up every cycle (0.1 to 0.7 pC a cycle). The count over the ten cycles came to 31.54 (computed afterwards from that run's waveforms), and the spur measure then stopped the bench because the ring's edges no longer spanned whole reference periods.
- At slow the run ended one reference edge short of the eleven that it needs.

Earlier development runs had stopped at the first step, because an initial condition on vtune forward-biased the pump's preset pmos, whose well is on vcc.

## Cause

- The kit's cap_cmim keeps its charge behind a 55 mohm series resistor, on its internal node 1. The initial condition on the filter node z alone was pulled to the uncharged internal node at once, so C1 started empty.
- The stop time was fixed before the reference was placed, and the placement can push the first edge almost a window period later.
- One figure that can't be measured (the spur) ended the whole bench.

## Fix

- C1 starts charged on both z and its internal node, and vtune reaches 1.191 V of the 1.190 V preset by the placement (development run /work/runs/tl_tt, tt).
- The run stops ten and a half reference periods after the placed first edge, with a transient long enough for any placement.
- A spur that can't be measured is left out with a message, and the other figures are still printed.
- The placement waits until 100 ns and carries the last whole window before it forward, instead of the first window after the ring's kick.

With these, the tt run gave every figure (run /work/runs/tl_tt, 2,400 s on a loaded machine): start 56.1 ps, count 31.958, correction 2.27, spur -37.7 dBc, power 83.4 mW and 115% against the model.

## What is still wrong

- The ring ran 2.5% above its fit at the placement and was still slowing down, because the bias's outputs settle with a 47 ns time constant after a fast ramp (note bias-power-up-tail) and the off band plates float (note ring-off-plate-float).
- From the seventh cycle on, the FLL pumped 25 to 64 fC a cycle while the delayed reference sat within 11 ps of div. Its window never reaches the PFD's gates at tt (note pfd-acquisition-window-swallowed), so the FLL has no dead zone and pulls the phase towards its own zero. The error crossed zero at the fourth cycle and settled near -71 ps instead of decaying as the model predicts.
