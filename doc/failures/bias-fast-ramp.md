# bias: slow start from a fast supply ramp

## What failed

With vcc and vdd ramped from zero in 5 ns, the bias alone (with its enable shifter and 15 diode loads) held vbg near 0.05 V for 100 ns and reached 1.201 V only between 200 and 500 ns (tt, scratch runs pu1 and pu_long). Its own bench ramps vcc over 1 us and starts in 1.07 us, so it never showed this.

## Cause

The start-up device (0.5/4 um) pulls the gates of the 15 output mirrors, about 1.4 pF, down with some 20 uA.

## Fix

Not fixed. A 4/0.5 um, 1/1 um or 2/1 um start-up device started the core in time but settled at vbg 1.7 V and 1.1 to 2.4 mA for at least 150 ns, so the start-up needs a proper turn-off path before it can be made stronger. The architecture gives 1.3 us for bias and qualification, so the slow start is within the cold-start budget. The loop bench does not depend on it because it starts from the operating point.
