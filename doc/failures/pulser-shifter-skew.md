# pulser: level shifter skewing the pulse width

## What failed

With the 1.2 V pulse exactly one d4 period wide (1.22 ns), the 2.5 V pulse at sstx was 1.51 ns wide in the tt run. With wider latch pmos it fell to 1.11 ns.

## Cause

The pulse is taken from one side of a cross-coupled level shifter. Its rising edge needs only the nmos pull-down of that side, while its falling edge waits for the other side to flip and then for the latch pmos to pull the node up. With 0.5 um latch pmos against 4 um pull-downs, that rise took 0.49 ns.

## Fix

The latch pmos are 1 um, which roughly balances the two paths. With the later receiver, the pulser bench gives 1.242, 1.290 and 1.310 ns at slow, tt and fast (3.97, 4.13 and 4.19 ring periods). The remaining skew is a gate delay, so it moves with the corner by about 70 ps.
