# div32: window position against phase 0 moves with the corner

## What failed

At 3.2 GHz the window centre at the pfd input sits -0.04 ring periods from the phase-0 rising edge at tt, but -0.15 at fast and +0.21 at slow. Across 3.0 to 3.4 GHz the spread grows to -0.18 and +0.27. The aim was 0.65 to 0.85 ring periods either side of that edge, which needs the centre within 0.1.

## Cause

The compensation for the path from ring edge to pfd input is a whole number of ring eighths (five), but the path itself is a fixed time that moves with the corner:

- cml2cmos, with a 0.3 V CML input: 105 ps at fast, 124 ps at tt, 163 ps at slow (cml2cmos bench, mean of both edges).
- CML clock-to-q of the timing latch and output gate: 40, 53 and 77 ps.

The cml2cmos is an nmos pair with a pmos mirror and one inverter. Its speed follows the lv devices, which carry little current at 1.2 V, and no variant we tried (wider pair, more tail current, higher input common mode, two-stage output, feed-forward caps) cut the spread by more than a few ps within its power budget.

## Fix

Not fixed in div32. div and win pass through identical output gates and cml2cmos instances, so the window measured from the div edge stays at -0.74 to -0.76 and +0.72 to +0.79 ring periods at all three corners from 3.0 to 3.4 GHz. That is the dead zone the pfd sees. What moves is the lock point inside it. A cml2cmos about three times faster would bring the centre within 0.1, and so would a matching delay on the pfd's ref input.
