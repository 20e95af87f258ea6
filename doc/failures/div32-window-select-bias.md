# div32: switching the window gate's tail upset the whole divider

## What failed

The first two-window divider chose its window by handing the shared bias `ib` to the tail of one of two window gates through a thick-oxide pass switch, while a second switch grounded the other tail's base. Each tail base carried 24 fF to hold it. In a tt transient at 3.2 GHz the change of `wide` pulled `ib` from 1.0 V down to 0.79 V, and it took about ten ring periods to recover. Every latch lost most of its swing in that time, and the divider slipped (d32_ratio_f32 read 0.49 in a development run at tt). In two earlier runs at tt the change landed at a quieter moment, and it only moved the divider's edges by about 2 ps, which was still enough to drop fmax_ghz to 3.0.

## Cause

The grounded tail base and its capacitor were connected straight onto `ib`, which is the base node of every tail in the divider. The charge they took was shared with that node and came back only through the 50 uA reference.

## Fix

One tail (200 uA) now stays on, and `wide` steers its current through a thick-oxide switch into the emitters of either the acquisition or the lock input stage, which share one pair of load resistors. The bias node no longer sees the change (0.99 to 1.02 V across it in a tt transient).
