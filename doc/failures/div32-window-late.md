# div32: window centred 0.3 ring periods late

## What failed

The first working window, at 3.2 GHz tt, ran from -0.45 to +1.08 ring periods around the lock point at the pfd input. Its centre was 98 ps late.

## Cause

The window gate and the latches that time the window ran at 100 uA into 3 kohm, so each CML edge took about 100 ps from 10 to 90%. The gate added about 50 ps, the latch edges were slow, and the cml2cmos was 146 ps behind the slow CML edge, against 100 ps for a sharp one. In all, about 255 ps separated the ring edge from the window edge at the pfd, against the half period (156 ps) that the chain was built to absorb.

## Fix

The latches that time the window and d32 (c1, c3, c5) and the output gates now run at 200 uA into 1.5 kohm, and the chain was moved to absorb five eighths of a period. d32 leaves through a copy of the window gate, so the gate delay cancels between div and win. The tt run at 3.2 GHz now places the window at -0.79 to +0.73 and div at -0.04 ring periods from the lock point.
