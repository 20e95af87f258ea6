# Gate: phase 3 stopped one cycle late with a runt

## What failed

In the first gate_open run at tt the enable latches were chained (latch k took its data from latch k-1) at 80 uA and 0.25 V swing. When the enable fell, phase 3 stopped one cycle after phases 0 to 2 and gave a 34% pulse, against the 45% row.

## Cause

Each latch needed 70 to 80 ps from data to output. Three of them in a row did not fit before phase 3 rose, so latch 3 closed while its data was still moving and resolved 250 ps late.

## Fix

- Latches 1 to 3 take their data from latch 0 instead of from the latch before, so only two latch delays ever stand before a phase edge.
- The latch swing is 0.2 V, with 120 uA in latch 0 (it drives four loads) and 90 uA in latches 1 to 3.

With the final gate, the gate_open run at tt gives min_pulse_pct = 49.3 and stop lags of 39.1, 78.7 and 118.0 ps for phases 1 to 3.
