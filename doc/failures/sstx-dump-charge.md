# sstx: charge per pulse above the DC gm

## What failed

With a 50 mV input at code 3, the first pulsed run into the loop filter delivered 20.4 fC per 1.25 ns pulse, which is 327 uS of effective gm against 217 uS at DC.

## Cause

Between pulses the output node is steered onto the dump node, which then carries the net output current. The dump was two long diodes (1/4 um) with almost no standing current, so its level moved by several hundred millivolts with the input. At each pulse the output node's capacitance shared that difference with vtune, and the shared charge grows with the input.

## Fix

The dump diodes are now 4/1 um (pmos) and 1/1 um (nmos), which holds the dump at 1.23 V with a few kilohms of resistance. The final tt run gives 15.0 fC per pulse for 50 mV at code 3 (234 uS effective against 206 uS at DC) and 0.36 fC at zero input. The model should take the transconductor's gain from the charge per pulse rather than from the DC gm.
