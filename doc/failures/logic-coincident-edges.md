# logic: divider edge lost in the event-driven loop once locked

## What failed

In the first run of the cold-start cases (`tb/run_logic.py --cases cold`), the loop at the slow band table and 100 MHz locked and then dropped lock 170 ns later with `ssok` still high. The reference edge sat 1e-9 ring periods from the divider edge at that point, and `far` had been set with the pump off.

## Cause

The event-driven loop searched for its next window or divider edge only beyond the present phase plus a tolerance of 1e-9 periods. Once the sampler had pulled the phase that close, the divider edge that followed the reference edge fell inside the tolerance and was never handled. The PFD stayed in its up state, the ring left the lock window, and `far` was set as if the pump had been driving.

## Fix

The loop now remembers the last edge it handled, by value, and takes the next edge after that one, so two edges at the same instant are both handled. A phase that is already past an edge is handled at once. The nine cold-start cases then passed, and held lock for the following microsecond.
