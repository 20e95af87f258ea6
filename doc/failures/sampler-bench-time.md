# sampler: block bench near its run-time budget

## What failed

The sampler bench took 181 s at fast (development run of the bench as it stood, on a machine shared with four other jobs), against the block budget of 3 minutes a corner on one core.

## Cause

The bench is one transient of 232 ns with the step held below 4 ps, so it takes at least 58,000 steps, and the time followed that limit. A limit of 8 ps halved the time (85 s, development run at fast).

## Fix

The step is held below 8 ps, about 39 steps of the 3.2 GHz input. Against 4 ps at fast, the gain moved from 0.3189 to 0.3185 V/rad, the clock delay by -0.11 ps, the turn-off spread by +0.06 ps and the offset by 1.6 mV (0.27 degrees). ssok fell at the same steps (57.5 degrees of lag, 45 of lead).

The planted fault of a short transconductor degeneration leg still moves sampler_window_lead to 62.5 degrees at slow, outside its row (development run on a patched copy of the tree), and the bench without the fault still reads 57.5 degrees there. The new deck takes 98 s at slow.
