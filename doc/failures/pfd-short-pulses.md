# pfd: short pulses near the window edges were swallowed

## What failed

With the window gating working, an early tt run of the pfd bench gave no charge until about 1.0 ring periods of error on either side, although the gated pulses left the pfd from 0.75 ring periods. The far flag was set at 0.95 and 1.0 ring periods with no charge pumped.

## Cause

A gated pulse is a triangle at first, because the three-high pmos stack of the gating nor rises slowly. Each of the four inverters between the gate and the npn bases (two in the pfd, two in the fcp) narrows a pulse a little, and pulses under about 80 ps did not reach a base at all.

## Fix

Both ref and div now pass two inverters before the edge stages, and the window opens only when win and a copy delayed by four inverters are both high, while it closes with win alone. The window seen by the gates is thus narrower than win by a few gate delays on each side, and these scale with the delays that swallow the short pulses. With win centred on div, the pfd bench runs at tt and slow give dead-zone edges at -0.75 and +0.70 ring periods at tt and -0.80 and +0.70 at the slow corner. The edges step from zero to about 40 fC of charge instead of growing from zero. far is taken from the gated pulses ahead of the buffers, so it still sees pulses that the pump swallows, and at the slow corner it sets from +0.65 ring periods.
