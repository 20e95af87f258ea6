# sampler: hold nodes pulled low by the bootstrapped switch

## What failed

With quarter-width dummies, the hold nodes fell from 0.73 V in track to 0.36 V in hold, and the outputs from 1.51 V to 1.17 V (tt, probe run). The held outputs were still moving 4 ns after the edge, and the bench's droop grew from 12 to 49 mV (full bench at tt on that version).

## Cause

The bootstrapped gate gives the switch about 1.9 V of drive at every input level, so it carries more channel charge than the old switch, and half of it lands on the 3 fF hold node as the switch opens. The quarter-width dummies took back too little. In addition clkdm rose about 300 ps after clk, so for that time the hold nodes sat about 0.4 V low, and the transconductor's input pair, which hangs on the outputs, went through a large common-mode step.

## Fix

- The dummies are half the switch width again (2 um). The hold nodes now sit at 0.64 V in hold and the outputs at 1.43 V (probe run).
- The clkb and clkdm inverters are wider, so clkdm follows clk within about 50 ps. The gain read 1.3 ns after the edge rose from 0.220 to 0.250 V/rad at tt (quick runs before and after the change).

The held outputs still move by up to a third between 1.3 and 4.5 ns after the edge. The transconductor's collectors dip towards saturation after a large held step (see sstx-collector-saturation.md), and the follower's gate-source capacitance couples that back into the hold node.
