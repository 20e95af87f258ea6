# fcp: sweep current moved with the corner

## What failed

The first sweep sources took their reference from a single 1 um wide device on the ib gate (0.5 um long, about ib / 12), with 2:1 copies at the outputs. The sources gave 8.4 uA at tt, 6.7 uA at slow and 11.6 uA at fast, both up and down (fcp bench, development runs at each corner). The triangle on vtune would then have spanned about 60 to 100 mV instead of 75 mV.

## Cause

The ib diode is built from 10 um fingers, and a 1 um device does not track it. A check of the copies alone gave 3.5 uA at slow and 5.8 uA at fast from the narrow device at 1.6 V on its drain, against 29.0 and 31.3 uA from a single 10 um finger. Both 0.5 um devices also gain about 25% between 0.6 and 1.6 V on the drain, and the reference's drain sits near 1.6 V while the ib diode sits at its own gate voltage.

## Fix

The reference is now a stack of six 10 um fingers in series, so the bottom devices match the ib diode and the top one takes the drain voltage. The pmos diode and the nmos diode are four fingers each and the outputs nine, with 2 um long pmos and 4 um long nmos. The sources give 8.61 and 8.74 uA at tt, 8.77 and 8.87 uA at slow and 8.59 and 8.74 uA at fast (fcp bench, `sweep_up_ua` and `sweep_dn_ua`).
