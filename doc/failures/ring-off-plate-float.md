# ring: off plates float after power-up

## What failed

In a development run of the ten-cycle transistor loop at tt (code 33), the ring ran 4.4% above its fit at the preset vtune when the reference was placed. A ring deck at code 33 and a fixed vtune of 1.19 V, with ideal 50 uA bias and the four phase buffers, was then run twice for 80 ns. From its operating point it held 3.1908 GHz. From a 2 ns supply ramp with `uic`, as in the whole deck, it started at 3.2393 GHz and settled at 3.2224 GHz, 1.0% higher, with the off bottom plates at about 2 V.

## Cause

An off plate has no DC path except the leakage of its own off switch. The supply ramp couples it up through its capacitor, and it then leaks back towards vss over milliseconds. The switch's drain junction capacitance, and with it the ring's frequency, follows the plate. A bit that was switched off during the band search starts near vss instead, so the band after power-up depends on the code history after all, which the per-plate switches were meant to prevent.

## What was tried

A long, narrow hv pmos from each plate to vcc, gated by the plate's band bit, holds an off plate at vcc. It was not kept. Weak enough to add no loss at the off plate, it takes tens of nanoseconds to lift a large plate, and the ring bench hops codes every 0.2 to 0.8 ns. Its tt run of the ring bench did not finish within its 10 minutes on the loaded machine.

## Status

Open. The ten-cycle run places its reference at the ring's own rate, so the 1% offset from the fit does not upset it. The fix needs the pull-up together with a ring bench that lets each plate settle after it is switched off.
