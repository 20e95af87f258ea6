# logic: vt_pre pulse at the end of the search

## What failed

In a development run of the logic bench, the check that vtune is free while the count runs found `vt_pre` high for one clk cycle together with a sweep source, at slow and 104 MHz.

## Cause

The search clears its sweeping flag on the cycle it reports the chosen band, one cycle before the sequencer leaves the search state. For that cycle the preset condition (search state without a sweeping window) held, so `vt_pre` rose for a cycle as the count went on after the search.

## Fix

The preset condition also excludes the cycle in which the search reports its band, and `cal` is held through it. The next development run of the bench showed no such overlap.
