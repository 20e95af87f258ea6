# logic: no lor when the reference stops just before an attempt

## What failed

In a development run of the logic bench on the repaired logic, the case that stops the reference five reference periods before the first attempt's pump never raised `lor`.

## Cause

The loss-of-reference timer compared its count of clk cycles without a toggle with the limit for equality. The stop came while the search's 16-cycle limit applied, and the attempt then switched to the 4-cycle limit when the count already stood between 4 and 15, so the count never equalled the limit again.

## Fix

The timer now sets `lor` once the count is at or above the limit in force. The case then raised `lor` 30 ns after the stop.
