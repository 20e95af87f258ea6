# bias: slow start from a fast supply ramp

## What failed

With vcc and vdd ramped from zero in 5 ns, the bias alone (with its enable shifter and 15 diode loads) held vbg near 0.05 V for 100 ns and reached 1.201 V only between 200 and 500 ns (tt, development runs). Its own bench ramps vcc over 1 us and starts in 1.07 us, so it never showed this.

## Cause

The start-up device (0.5/4 um) pulls the gates of the 15 output mirrors, about 1.4 pF, down with some 20 uA.

## Fix

A power-up kick and hold now pull the mirror gates down on the supply ramp alone and let go once an output copy carries about half its current (notes bias-kick-latch, bias-hold-release and bias-kick-dc-sweep). The last output reaches 90% 4.5, 6.0 and 3.7 ns after a 2 ns ramp at tt, slow and fast (bias bench, `start_ns`, held by the row `bias_start`).
