# pfd: far and the charge edges do not agree

## What failed

With the 1.5-period window, far set from +0.65 ring periods at tt while charge flowed only from +0.75, and from +0.60 against +0.70 at the slow corner. A phase that rests between the two edges drops lock with no pump action. The rule is that far's edges and the charge edges agree within 0.05 ring periods for both windows.

## Cause

far is set from the gated pulses ahead of the output buffers. The pump loses short pulses in the pfd's output inverters and its own input stage, so far sees pulses that never reach the pump.

## What was tried

We set far from a copy of the pump's idle steering inside the pfd (the fcp's input inverters, its nand and its slow-falling base driver, read by an inverter skewed high). The new pfd bench (tt, acquisition window) then showed the opposite error. Charge started at -0.23 and +0.22 ring periods from div, far only at about -0.33 and +0.33. Making the set inverter stretch its pulse changed nothing, so the latch was not the limit.

The fine sweep shows why. The charge rises by about 8 fC per ps of offset from its first picocoulomb, far faster than the 0.45 mA pump current allows, so the first charge is the kick of the up or dn base switching, not a pulse of pump current. far must therefore copy the base drive (the fast-rising `up_on` and `dn_on`), read near the level at which it steers the tail away from idle, rather than the idle node.

## Fix

far is now set from the first inverter after each gate (upg_b and dng_b, through a nand2 into the latch). In the tt sweeps of the intermediate cells, far taken from the gates' outputs set about 0.045 ring periods inside the acquisition charge edge, because those outputs still carry runts that never reach the pump. Taken from `up` and `dn`, it was still clear at -0.475 on the up side where 11.6 fC was already pumped. The first buffer stage lies between the two. The pfd bench at tt now gives far_gap figures of +0.013, +0.007, +0.008 and +0.002 ring periods.
