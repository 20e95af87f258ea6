# fcp: idle pump drew 2.4 mW

## What failed

The fcp bench gave power_mw 2.38 at tt with the pump enabled and idle, against the 1.5 mW budget.

## Cause

Up and dn each had a 0.45 mA tail that stayed on and was steered to vcc between pulses, so 0.9 mA flowed from the 2.5 V supply at all times.

## Fix

One tail now serves both directions and is steered three ways by npn13G2 devices: into the up mirror, from vtune, or to vcc. With up and dn high together each side gets half the tail, so the net charge is unchanged. The idle base is driven by a nor with 5 um series pmos, fed through the pass gates that used to drive the off bases, so that every base keeps the same delay. A first try with a nand behind the input inverters shortened every pulse by about 30 ps at tt and let the tail node dip at the end of each pulse.

With the tail at 11 times ib (see fcp-slow-cold-current.md), the fcp bench gives power_mw 1.365 at tt, 1.315 at slow and 1.435 at fast, with imin_ua 482, 477 and 488.
