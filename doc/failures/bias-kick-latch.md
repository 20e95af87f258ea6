# bias: strong kick latches the core high

## What failed

A plain start-up pull-down on pref, strong enough to start the core within 10 ns of a 2 ns supply ramp, drove the outputs to 1.3 to 2.7 times their final current. Core then rose to 1.4 to 1.8 V and vbg to 1.6 to 1.9 V for 20 to 30 ns before they recovered (development runs with the core currents scaled by five and a pull-down released by core). In the unscaled core, even the old weak start-up left the outputs 30% high and vbg at 1.48 V, and the recovery took over 100 ns.

## Cause

The core lags pref, because xmref must first charge the 0.12 pF at core (about 2.5 ns at 50 uA and 12 ns at 10 uA). By the time core reaches the release level, pref has overshot. With core at 1.4 to 1.8 V and c1 near 1.0 V (c1 falls as xm1 carries more current), q1 saturates, its collector current stops rising, and the mirror can no longer pull pref back up. This matches the high state (vbg 1.7 V) of the earlier attempt in bias-fast-ramp.md.

## Fix

The kick is stopped by one output copy (xmsense) at about half the output current, not by core. A replica diode of four output copies over xrhold then holds the outputs between 5% below and 25% above their final current until the core arrives, so the core never overshoots far enough to saturate q1.
