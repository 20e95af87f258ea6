# pfd: the acquisition window does not reach the gates in the loop

## What failed

In the settling run at tt, with the divider stand-in fitted to the new div32 (acquisition window -86 to +94 ps about d32), the window as the PFD's gates see it (`wind`) never rose above 0.06 V, so the FLL had no dead zone at all. The ten-cycle transistor run at tt found no window at the gates either (development runs of the loop and transistor_loop benches).

## Cause

The PFD opens its window only once a copy of `win` through four inverters is also high. That holds the opening back by about 0.3 ring periods, which the old 1.5-period window could spare. The 0.6-period acquisition window, already shortened by the cml2cmos, comes out of the AND as a runt.

## Fix

The AND is gone. `win` now passes two inverters, the same as ref and div, so `wind` carries the window's own edges. With the loop's `win` waveform from the tt transistor run (a reproduction deck with the cells of a development run of the ten-cycle transistor loop at tt and the new pfd), `wind` rises to 1.24 V and stays above vdd/2 for 180 ps, against 175 ps at the input. The stretch that the pump's lost pulses need was moved from the window onto the pulses, as described in pfd-acquisition-edges-from-gate-delays.md. The pfd bench at tt places `wind` at -0.274 and +0.360 ring periods from refd with the acquisition window, and at -0.740 and +0.792 with the lock window.
