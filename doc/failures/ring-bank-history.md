# ring: band frequency depended on the code history

## What failed

The first band bank used one differential hv nmos switch per bit and stage, between the bottom plates of the p and n capacitors. In the band sweep, code 29 at vtune 0.6 V read 3.1017 GHz, while a run that started at code 28 and switched only bit 0 read 3.0852 GHz. The 0.55% difference is a quarter of a band step.

## Cause

A differential switch gives its bottom plates no DC path. Each gate edge injects charge, and the plates keep it, so the junction capacitance of a bit depends on how the code reached its present value.

## Fix

Each bottom plate now has its own switch to vss, with the same width as before. An on plate is held at vss, and an off plate always starts from vss. The bank now has 48 switches instead of 24, and the per-band figures of the sweep became smooth from code to code.
