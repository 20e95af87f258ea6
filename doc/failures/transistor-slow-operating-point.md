# transistor: no whole-deck operating point at slow

## What was seen

The ten-cycle run's whole deck reached its operating point at tt (1,600 iterations, 14 s) and at fast (1,633 iterations, 13 s) in the transistor_loop bench, but not at slow (band 20, vtune 1.2719 V, development run of the pre-run alone after the bench's own pick and fit). Dynamic gmin, true gmin and source stepping failed, and the transient operating point stopped in the bandgap's xq1a. ngspice reported singular matrices at vbg, at a bias mirror's internal node, at the sampler's clkneg and at the pulser's armrstb. The deck without any `.ic` failed the same way, and so did a run without KLU (54 s) and one with 100 gmin and source steps.

The band deck failed at slow in the same way while the gate took its reference from the bias cell (note ring-fit-whole-deck-offset).

## Cause

Not found. The singular nodes are high-impedance nodes (the bandgap's output before its loop closes, dynamic logic in the pulser and sampler) that gmin stepping leaves without a DC path at 125 C.

## Fix

The whole deck runs with `rshunt=1e12`, 1 Tohm from every node to ground. With it the operating point converges at slow (3,170 iterations including the first time step, 21 s, vbg at 1.2086 V, vtune 1.2718 V for 1.2719 V). With 1 Gohm it also converged, but moved vbg by 4 mV and would leak 13 fC a reference cycle from vtune, so the larger value is kept. At 1 Tohm the leak is about 1 pA a node.

The transistor_loop bench's runs at tt and fast were made before the shunt was added, and the whole bench has not been run at slow with it.

## The shunt at tt and fast

In the clean-clone CI of ecb2001 the deck with the shunt found no operating point at tt and fast ("Transient op failed, timestep too small"), so the bench gave no figures at either corner, while slow ran to the end. The run now tries the operating point without the shunt first and adds it only when that fails, which costs about a minute at slow.
