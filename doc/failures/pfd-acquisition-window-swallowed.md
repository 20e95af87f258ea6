# pfd: the acquisition window does not reach the gates in the loop

## What failed

In the settling run at tt, with the divider stand-in fitted to the new div32 (acquisition window -86 to +94 ps about d32), the window as the PFD's gates see it (`wind`) never rose above 0.06 V, so the FLL had no dead zone at all. The ten-cycle transistor run at tt found no window at the gates either (development runs of the loop and transistor_loop benches).

## Cause

The PFD opens its window only once a copy of `win` through four inverters is also high. That holds the opening back by about 0.3 ring periods, which the old 1.5-period window could spare. The 0.6-period acquisition window, already shortened by the cml2cmos, comes out of the AND as a runt.

## Fix

Not fixed. Passing `win` through two plain gates let the window reach the gates in the loop, but the pfd bench then found no charge edge on the up side at any corner: the gated up pulses became too short for the pump's slower up mirror to deliver charge (q_up_at_1t_fc about 0 against 73 fC). The PFD was put back. The fix has to move the narrowing onto the window's edges that the pump needs, or open the acquisition window earlier in div32 so that it survives the narrowing. Until then the loop benches place their start on the window at the cml2cmos output and print no window figures at the gates, and the settling rows on the window stay pending.
