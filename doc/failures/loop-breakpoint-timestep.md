# loop: the pre-run stopped at a breakpoint on its own time grid

## What failed

The first pre-run with the phase-domain stand-in (capture bench, fast, development run with wide raised at 14 ns in the pre-run) stopped with "timestep too small" at exactly 14 ns, the moment that wide began to rise, naming a cml2cmos input transistor. A copy of the same deck with wide never raised and the run ending at 14.5 ns stopped the same way at 14.5 ns, its last point. The same deck with wide raised at 14.013 ns ran through.

## Cause

That pre-run's step was capped at 4 ps, and both times were whole multiples of it. The summed time points reached 13.999999999999574 ns, about 4e-22 s short of the breakpoint, and ngspice cut its step to that gap instead of taking the breakpoint as reached. The device that it names is only the one with the largest error at that step. The circuit and the stand-in have no part in it.

## Fix

The pre-run's wide edge and end lie 1.1 ps off its grid (14.0011 and 21.5011 ns), which is off the 6 ps grid as well. The settling and capture runs place their reference, stop and wide times from measured edges, so they fall off the grid anyway.
