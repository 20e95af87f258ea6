# sampler: output followers too slow for the pulse

## What failed

One nanosecond after the clk edge the sampler outputs held 70% of their final differential value, and they took about 2 ns to settle. The pulse may start 1 ns after the ref edge.

## Cause

The pmos source followers ran at 12 uA from 3 um devices and were strongly inverted. Their transconductance was 69 uS, which gives a 450 MHz pole with the transconductor and window comparator bases on the outputs.

## Fix

The followers are 8 um in two fingers at 25 uA (181 uS), which moves the output pole to 690 MHz. The slow tail that remained came from the transconductor (see sstx-collector-saturation.md). For a step of a few degrees the outputs now settle within about 1 ns.
