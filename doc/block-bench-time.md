# Block bench run times

Every block bench must run within 3 minutes a corner on one core, set-up included, and in CI eight runs share the eight cores. Four benches were over or near that budget: div32, pfd, window and sampler. We cut their run times in the benches alone. No circuit changed, every figure keeps its name, and every row that these benches feed met or missed as before.

## Results

The times are wall times of development runs on a machine shared with four to seven other jobs, with at most two of our long runs at once. The load changed over the day. A fixed 40-period slice of the window bench took 22 s early on and 27 s when the last window run was made, so the times carry about 25% of noise. A change is the largest difference between the old and the new deck at the same corner, over the figures that the bench prints (ring periods are written T).

| Bench | Corner | Before (s) | After (s) | Largest change of a row figure | Largest change of any figure |
|---|---|---|---|---|---|
| div32 | fast | 362 | 187 | (no rows) | 0.0017 T (win_start_div_acq_f32), 0.64 ps (fit_wopen_acq_ps) |
| div32 | tt | 255 | 127 | (no rows) | 0.0014 T (win_start_div_acq_f32), 0.33 ps (fit_wclose_lock_ps) |
| div32 | slow | 197 | 105 | (no rows) | 0.0042 (d32_ratio_f50), 0.0017 T (win_start_div_acq_f32) |
| pfd | fast | 225 | 109 | 0.0051 T (pfd_far_gap_lock_low) | the same |
| pfd | tt | 257 | 106 | 0.0012 T (pfd_gate_lock_high) | 0.60 fC (q_up_at_1t_fc, 0.6%) |
| window | fast | 389 | 205 | 0.0013 T (window_lock_edge_min) | 0.0031 T (lock_close_f307) |
| window | tt | 256 | 147 | 0.0021 T (window_lock_edge_min) | 0.0083 T (lock_close_f333) |
| window | slow | 274 | 115 | 0.0048 T (window_acq_edge_min) | the same |
| sampler | fast | 181 | 85 | 0.11 ps (sampler_clock_delay) | 0.35 ps (toff_high_ps), 1.6 mV (offset_mv) |
| sampler | tt | 123 | 62 | 0.14 ps (sampler_toff_spread) | 0.14 ps (toff_spread_ps), 0.29 mV (offset_mv) |

The new sampler deck takes 98 s at slow, where sampler_window_lead reads 57.5 degrees as it did before. div32's fmax_ghz stays at 5.0 at fast, tt and slow.

## What changed

- div32. The d32 ratio is taken between the second and third falling edges, the d4 and d16 ratios at earlier edges, and the lock window at the second rising edge, so each frequency stops at 76 periods instead of 100. The step is a thirtieth of a period instead of a sixtieth.
- pfd. Every transient lets the step grow to 100 ps between edges instead of 10 ps.
- window. The acquisition window is taken at the first div edge after 19 periods, `wide` switches at 53 and the lock window is taken at the first div edge after 61, so the run stops at 95 periods instead of 124. The step is a thirtieth of a period. The ref edges did not move.
- sampler. The step limit is 8 ps instead of 4 ps.

## Open points

- div32 at fast is still at its budget. About half of its time there goes to five identical operating points, which fail plain Newton and both gmin steppings before source stepping converges. The options that were tried are listed in the div32 bench-time failure note.
- window at fast took 205 s in the last run, at the heavier load. An 89-period version took 144 s at the lighter load, but its lock search began 2 periods after `wide` rose, and at slow that read window_lock_edge_min 0.033 T low. A step of a twenty-fifth of a period gave no gain at fast (225 s at the same load).
- In the pfd bench, far at -0.755 T in the lock_lo sweep sits one fine step inside the charge edge. It was high with the 10 ps step and is low now, so far's edge and far_gap_lock_lo_t moved by that step.
- In the window bench at 3.072 and 3.328 GHz, the acquisition edge is now the divider's first after the supply ramp. At slow its window is 0.005 T wider than a later edge's.
- The planted fault `tests/faults/sstx_degeneration_length.patch`, applied to a copy of the tree, still moves sampler_window_lead to 62.5 degrees at slow with the new sampler deck, outside its 30 to 60.
