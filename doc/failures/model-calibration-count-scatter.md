# model: the calibration count scatters by more than one gain step (open)

## What failed

The calibration count should read the sampler's gain to within one 8% step, so that the gm code it picks holds the loop-gain product near 4.2 MHz. We modelled the count as the logic takes it: 256 reference edges from the start of the penultimate search window, with the sweep sources driving the loop filter (triangle on C1 plus the I R1 step on vtune), a sinusoidal sampler characteristic, the ring offset that the search can leave (up to 1.8% either way, 241 offsets) and 8 start phases. The gains and thresholds are those of the parameter files of the clean-clone CI of 3286e3b, with the transconductor's gm per code and the calibration threshold of the new cells at each corner in place of that run's (development run of `model/calibration.py`, lowest Kvco of each corner's picked bands).

| Corner | Mean count | Counts seen | Counts per gain step | Gain error, median / 90% / worst (steps) | Share beyond one step |
|---|---|---|---|---|---|
| tt | 81.9 | 55 to 112 | 6.9 | 0.7 / 1.9 / 4.9 | 33% |
| slow | 134.9 | 104 to 164 | 13.7 | 0.3 / 1.0 / 2.8 | 11% |
| fast | 76.6 | 54 to 113 | 6.4 | 0.7 / 1.9 / 4.5 | 35% |

The model bench prints the same range at every lock point, with the bandwidths that the lowest and the highest count would give, next to the figures that it judges (which take the mean count).

## Cause

- A count of 256 samples has a binomial spread of 7 to 8 counts whenever the sampled phases are spread evenly, and at tt and fast one gain step moves the count by only 6 to 7, because the threshold sits at less than half of the gain (asin is flat there).
- The sweep does not spread the phases evenly. Near zero offset the phase runs back and forth over the same 4 to 5 ring periods and dwells at its turning points, and near a 50 MHz offset the same happens every other edge, because the window comparator repeats every half ring period.
- A larger sweep does not help. Two, four and six times the sweep current (8.6 to 38 ring periods of phase) left the 90% error at 1.7 to 1.9 steps at tt (same development run).

## What stays open

The row is judged on the mean count, so the scatter is not in loop_bandwidth. Either of these brought the 90% error at tt down to 0.8 step in the same development run, and both change the interface between the logic and the circuits:

- a threshold at 0.8 of the gain, where a step moves the count by about 17, which needs the threshold to follow the corner, or
- a count over four times as many edges (eight windows of the sweep pattern), which costs six more count windows in the cold start.
