# sampler: dummies switching on the wrong side of the switch edge

## What failed

After the switches opened, both hold nodes stepped down by about 0.3 V. When tracking resumed, a hold node dipped to 0.04 V before the follower recovered it.

## Cause

The dummies were driven by clk and the switches by its inverse. The dummies therefore closed about 50 ps before the switches opened and took their channel charge from the follower instead of from the hold node. They opened before the switches closed and dropped that charge onto the 3 fF hold node.

## Fix

The dummies run from a second inverter driven by the switch gate, so they close after the switches open and open after the switches close. The common-mode step on the hold nodes is now recovered within 0.25 ns of the edge.
