# transistor: the model missed the ten-cycle run by 56% at fast

## What was seen

The transistor_loop bench at fast (band 52, gm code 0, reference at 100 MHz) started 25.95 ps from the sampler's null and ended 3.51 ps from it, a correction of 0.865. The model's phase step from the same start, at the lock point measured by the model's short decks, differed by up to 55.6% of the step (row model_agreement allows 20%):

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| Transistors (ps) | 25.95 | 24.82 | 19.82 | 14.18 | 9.41 | 6.03 | 4.58 | 3.84 | 3.51 |
| Model, step alone (ps) | 26.0 | 17.5 | 6.7 | -0.2 | -3.2 | -3.9 | -3.7 | -2.8 | -2.2 |
| Model, step and drift (ps) | 26.0 | 25.2 | 19.6 | 14.7 | 11.6 | 10.0 | 9.0 | 7.8 | 6.9 |

## Cause

The reference runs at 100 MHz, and the free-running ring in the deck ran 0.077% above 3.2 GHz at the preset vtune (free_vs_fit_pct, same run). The ring then gains 7.7 ps a reference cycle on the reference, and the loop has to pull vtune down by about 10 mV (1.2042 to 1.1934 V over the first three cycles) to stop that. The model was given the phase step alone. The first cycle shows the drift plainly: the model removes 8.5 ps, the transistors 1.1 ps.

## Fix

The bench gives the model the measured drift as well: the ring's gain on the reference in one cycle (from free_ghz) enters as a further step at every later cycle, on top of the start. This superposition holds while the errors stay inside the transconductor's clamp. With it the model follows the first four cycles within 0.5 ps, and its largest difference is 17.1% of the step (estimate from the bench's printed responses, scaled rather than rerun). The step alone is still printed as model_step_err_pct.

The bench at tt (band 34, gm code 2) had the same fault more strongly. The ring ran 0.099% fast, 9.9 ps a cycle, and the error first grew from 25.7 to 28.3 ps before the loop turned it (end 6.6 ps, correction 0.743). The step alone missed by 86.9%, and the step with the drift by 24.2% (estimate as above), still over the row.

What remains is in the later cycles, where the transistors remove the drift faster than the model, which points at the integral path (C1 and Kvco at the lock point). A smaller frequency offset would also shrink the drift's share: the fit would have to land within about 0.02% for the drift to stay under 2 ps a cycle.
