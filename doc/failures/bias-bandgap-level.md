# bias: bandgap not flat at 1.2 V

## What failed

The first Brokaw core was sized for vbg = 1.2 V directly at the bases of q1 and q2. At tt, vbg was 1.216 V, but it drifted by 500 ppm/K from -40 to 125 C (`vbg_tc_ppm` = 498 in the tt run of the bias bench). Shrinking the PTAT term moved the flat point down, to about 1.04 V.

## Cause

The npn13G2 model has `ea` = 1.056 eV and `xis` = 2.3, the narrowed bandgap of the SiGe base. The zero-TC output of a core built from it sits near 1.04 V, not at the 1.2 V of a silicon bandgap.

## Fix

- r1 was trimmed (178 um against 52 um for r2, with the four-emitter q1 of the mismatch fix) for the flattest core voltage, 1.04 V.
- The reference pmos drives a tap (xrtop over xrref) whose top is 1.2 V. The reference current is still the core voltage over xrref, so the outputs still go as 1/R of rppd.
- The vbg buffer follows the top of the tap.

After the fix, the tt run gives vbg = 1.201 V and 8.3 ppm/K (17 ppm/K at slow, 16 ppm/K at fast).
