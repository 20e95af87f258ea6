# bias: start-up logic breaks the DC sweeps

## What failed

With the kick and the hold enabled by the static start-up node ys, the bias bench failed at fast. The temperature sweep stopped at -35 C with "timestep too small" in xq1a, and the run printed no figures (signoff run of the bias bench at fast). Parking the replica at vcc with a small pmos then also broke the operating point itself.

## Cause

During gmin and source stepping, ys is high over part of the path, and the kick, the sense copy and the hold form high-gain loops that Newton steps could not follow. The replica node, held only by leakage, added to this.

## Fix

The kick and the hold are enabled by their own node yk, which only the supply ramp couples up (xcyk) and which has no static pull-up. At DC yk is low, the kick and the hold are off, and the operating point and the sweeps see the same circuit as before. A restart after en still uses the old weak start-up (xms1).

We also dropped the pmos that parked the replica at vcc while the bias runs. At 125 C in ff, the reverse-biased drain of xmpass leaked into pref and lowered vbg by 0.12 mV (vbg_tc_ppm 16.97 against 16.38). With the replica floating near vcc less a threshold, the shift is 0.05 mV (16.64).

With en low, the first version of this fix left sense and replica floating, and the shut-down operating point failed at ss, 2.375 V and -40 C (the crossings run in crossings-bias-shutdown-op.md met the same failure). Two small pmos now park both nodes at vcc while en is low, and the same corner passes.
