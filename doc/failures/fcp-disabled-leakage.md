# fcp: mirror output leaked with en low at 125 C

## What failed

The fcp bench at the slow corner gave 1.52 nA into vtune with en low, against the 1 nA limit. The tt run gave 0.003 nA.

## Cause

With en low the mirror gate is pulled to vcc, but the 120 um output pmos still carries about 1 nA of subthreshold current at 125 C, and it was tied straight to vtune.

## Fix

A pass gate of two 60 um thick-oxide devices, driven by the enable level shifter, now sits between the mirror output and vtune. A first try at 20 um dropped the up current at vtune 1.9 V and 2.375 V to 385 uA. With 60 um the slow run gives 0.60 nA with en low and 426 uA up at vtune 1.9 V.
