# transistor: an initial condition on vtune stops the whole deck's operating point

## What failed

The ten-cycle run now starts from the whole deck's DC operating point instead of a supply ramp. With `.ic` on both filter nodes (vtune and C1's node z) at the preset vtune, the transient's operating point failed at tt (band 33, vtune 1.19 V) and at fast (band 50, vtune 1.329 V). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small" in the bandgap's xq1a (development runs of the pre-run alone, about 30 s each).

Removing KLU did not help, and neither did holding ss_en and pfd_en high through the operating point. The same deck with no `.ic` converged at tt in 1,600 iterations (15.7 s, bandgap at 1.20098 V), but vtune then floats to 1.230 V on leakage.

## Cause

vtune carries the collectors of the transconductor's output and of the FLL pump's down steering transistor, and the pump's output pmos drain. Holding it at a fixed voltage through the operating point forces those devices' currents to balance against an ideal node, and the self-heating npn13G2 diverge (the first solve already reports a NaN temperature). This is the same mechanism as the earlier initial conditions on CML nodes (note loop-operating-point).

## Fix

Only C1's node z is held. At DC no current flows in R1, so vtune and C2 follow z to the preset. The operating point then converges at tt (2,630 iterations including the first time step, 27 s, vtune 1.19002 V for 1.19 V) and at fast (1,633 iterations, 13.7 s), both by dynamic gmin stepping (development runs of the pre-run alone).
