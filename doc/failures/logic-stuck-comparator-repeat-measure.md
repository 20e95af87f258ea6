# logic: the stuck-comparator cases measured the repeat by the time cal was high

## What failed

With `ssok` held high or low, the first runs reported `one repeat of the count` as a miss with `cal` high for 4.19 counts, although `cal_fail` came 2.03 counts after the first count window started.

## Cause

The check added up the time `cal` was high and divided by 256 reference periods. The RTL under test raised `cal` at the start of the search, not at the penultimate window, so the search's first four windows were counted as well.

## Fix

The check now times the repeat from the first rise of `sweep_dn`, which marks the start of the penultimate window whatever `cal` does before it, to the rise of `cal_fail`, and accepts 1.9 to 2.6 counts. One count without a repeat gives about 1.1 and a second repeat about 3.
