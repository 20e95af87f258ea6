# fcp: tail node dip added charge to every pulse

## What failed

On the pfd bench at tt the dn charge rose 35 to 44 fC above the expected value at every error, and a dn current spike of 900 uA, twice the tail, appeared at the start of each pulse.

## Cause

The on and off bases of each npn pair were driven through paths of slightly different delay. For a few ps both bases were low, the tail node (sn, about 150 fF with the wide tail nmos) fell by 0.14 V, and the on transistor refilled it from vtune when it turned on.

## Fix

Both bases of each pair are now driven by inverters with a 4 um pmos and a 0.5 um nmos, so every base rises fast and falls slowly. At each change both bases are high for a moment and the tail current splits between them instead of discharging the tail node.
