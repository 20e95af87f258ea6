# transistor: the ten-cycle run started 30 ps later than it was placed

## What was seen

The first whole run from the operating point (development run at fast, band 52, the model's measurements skipped and the sampler's null taken 11 ps after its clock) placed its first reference edge 0.08 ring periods (25 ps) after the null, but measured a start error of 54.8 ps. The ring's falling crossings matched the pre-run's extrapolation within 0.2 ps up to the first edge, and the sampler clock's delay from ref was 226.9 ps at the probe edge and 226.7 to 226.9 ps at every edge of the run, so neither the ring nor the clock path had moved.

The ramp-start run had the same fault. It aimed at 0.1 periods (31 ps) and started at 59 to 60 ps at every corner.

## Cause

The placement returned the time of the sampling instant it wanted as the reference source's delay. The source's 50 ps edge, behind its 50 ohm resistor and the inputs of the two lvlup and the pulser, crosses mid-supply 29.7 ps after that delay, and every figure is taken from the crossing.

The same run also raised ss_en and pfd_en 1.7 ns before the first edge instead of 2 ns, at a time already passed when the session moved the sources, because the nearest null to the carried window centre could lie before PLACE plus the lead.

## Fix

The placement measures the probe edge's own lag from the source's delay to its crossing (ref_lag_ps) and takes it off the first edge. The window centre is carried on until the first edge, with its lag, the reference path and one ring period, lies ENABLE_LEAD after PLACE. Both are covered by the unit tests of the placement.
