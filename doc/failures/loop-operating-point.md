# loop: the whole transistor loop found no operating point

## What failed

The first whole-loop deck (every block on transistors, gate, spine and 16 loaded taps, about 1,800 devices) never reached its first time step at tt. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small", every node NaN and the bandgap's q1a named as the trouble. Runs of 30 s to 10 min each, all at tt, in a scratch folder outside the project.

## Cause

Four causes were found by taking blocks out one at a time:

- The PFD's edge stages left their dynamic node with no DC path while ref or div was high, so the matrix had a floating node.
- Initial conditions on nodes that a CML stage drives (ring outputs, divider latches, even vtune) pushed large currents through the kit's self-heating npn13G2 during the operating point, and the thermal node went to NaN.
- In DC the ring and every CML divider latch sit at their balanced point, so each CML-to-CMOS receiver and the logic behind it rest at their switching threshold. The core with the PFD and the pulser together then did not converge, while either alone did.
- The PFD's flip-flops settled with a pending edge, so the 0.45 mA pump beat the vtune preset switch.

## Fix

- The PFD has a gated keeper on its dynamic node (see the pfd cell), which is also a real fix for leakage at 125 °C.
- The loop bench uses no initial conditions. It starts the oscillator with a 30 ps current into one state, and presets vtune through the pump's own preset switch.
- The bench holds `fcp_en` low with the preset, which also holds the PFD in reset, and raises it at 2 ns, as the logic's own sequence does.
- The balanced ring and divider are still open for the whole transistor deck. With the keeper, no initial conditions, and both `fcp_en` and `ss_en` held low through the operating point, the whole deck at tt still failed gmin and source stepping (two scratch runs of the loop bench's transistor mode, 80 s each). The same deck with the ring and divider fitted converges, so the ring's and the divider's balanced DC point, feeding the CML-to-CMOS receivers at their thresholds, is what is left. The closed loop in CI is therefore the settling run with the ring and the divider fitted from the ring at the same corner, which the specification allows where the transistor run is too long. The run on transistors alone is listed as open in the pending list.
