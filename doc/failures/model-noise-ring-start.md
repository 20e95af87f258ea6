# model: the noise bench's ring deck stops on its first step at one vtune

## What was seen

In the model bench at tt (development run, with the lock point's vtune taken from the ring fed by the bias cell), the noise bench's free-running ring deck for band 33 stopped at 30 fs with "timestep too small" in the ring's reference resistor (`xa.xring.xrref`). The model bench then printed no jitter.

The same deck, with only vtune changed, ran at 1.21, 1.2743, 1.28 and 1.2943 V and stopped again at the lock point's 1.28427 V.

## Cause

A numerical start failure at one operating point, not a circuit fault: every vtune within 10 mV of it runs. Before this change the lock point's vtune came from the band tables of the ring on an ideal 50 uA, so this value was never met.

## Fix

The model bench measures the noise once more 10 mV lower when the noise bench fails on a time step, and prints that it did. At 200 MHz/V, 10 mV moves the ring by 2 MHz (0.06%). A start that fails twice still fails the bench.
