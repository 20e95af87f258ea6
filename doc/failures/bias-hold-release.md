# bias: output step when the start-up hold lets go

## What failed

The first replica hold had its gate on pref and was switched at its drain. When the hold let go, the outputs stepped down by 10% in 2 ns, and the slow core loop took more than 50 ns to bring them back (development runs at tt and slow). At slow this held the outputs below 90% from 52 to about 75 ns.

## Cause

The replica's drain rose by 1.2 V when its resistor was switched off. With 160 square microns of gate on pref, the Miller charge (about 100 fC) moved pref by 30 mV.

## Fix

- The replica is diode-connected on its own node, and a pass device (xmpass) joins that node to pref, so only the pass device's small overlap couples into pref.
- xmpass opens first (yk_n), and the resistor switch follows one inverter later (yk_d).
- xmpass sits in its own well. With the well at vcc it barely conducted at 1.1 V, which left pref up to 0.12 V away from the replica during the hold.
