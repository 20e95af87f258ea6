# ring: thin-oxide varactor cannot span the vtune range

## What failed

The fine-tune element first planned was an sg13_lv_nmos (rfmode=1) with its source and drain on vtune and its gate AC-coupled to the ring node and biased at a fixed level. A small-signal sweep at tt (W 10 um, L 0.26 um) showed a capacitance step about 0.3 V wide, and the step sat at a vtune of roughly Vb - 0.5 V (0.75 V for Vb = 1.2 V, 1.85 V for Vb = 2.4 V). Covering 0.6 to 1.9 V with a smooth Kvco needs steps spread over the whole range, so the top section needs a gate bias near 2.4 V, which puts 1.8 V across the 1.2 V oxide at vtune = 0.6 V. With every gate bias kept under 1.3 V, all tuning happens below vtune = 0.8 V.

An nmos with its gate on vtune tunes the wrong way (Kvco negative), and the depletion and junction capacitances of the device are either too flat or change with the wrong sign.

## Cause

The inversion step of a thin-oxide nmos is narrow and pinned at Vgs near Vth. When one terminal is on vtune, a section whose step is at one end of a 1.3 V range must have about Vth + 1.3 V across its oxide at the other end.

## Fix

The varactor is an sg13_hv_pmos (rfmode=1, W 1.3 um, L 0.9 um) with its gate on vtune, its n-well on vcc, and its channel AC-coupled to the ring node through a 96 fF cap_cmim. Raising vtune depletes the channel, so Kvco is positive. Two sections a node, with their channels biased at vcc and at 2.1 V through 10 kohm, put the steps near 1.6 V and 1.0 V of vtune, so Kvco at the middle of a band is close to its mean over 0.6 to 1.9 V. The thick oxide takes the full 1.9 V.

This departs from the planned lv nmos varactor. The hv_svaricap is still avoided.

A shorter channel (L 0.45 um) gives a sharper step with a dip in Kvco at mid-range. At L 0.9 um, rfmode=0 and rfmode=1 differ by 3% in frequency, so the rf model is kept.

The two sections a node later became four, with channels at vcc and at 0.88, 0.80 and 0.72 of vcc, so that Kvco stays within 1.2:1 across each band's lock window (note ring-kvco-flat-drift).
