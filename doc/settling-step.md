# Time step of the settling run

The settling run keeps a 6 ps step. With the phase-domain stand-in there is no oscillator to integrate and no XSPICE device, so the step is set by the transistor blocks alone. We compared 6 ps with 9 and 12 ps on the same deck, to take a longer step only if it moved the settled offset (`lock_offset_ps`) and the wander by less than 0.1 ps each.

## Comparison at fast

All three are development runs of the loop bench at fast on the same netlist and fits (band 52, gm code 0), with `trtol=1`, a start about 22 ps from the settled null and the same stop rule. All met the stop rule at the same check and ended at 366 ns.

| Figure | 6 ps | 9 ps | 12 ps |
|---|---|---|---|
| lock_offset_ps | -58.354 | -58.549 | -58.459 |
| wander_ps | 0.630 | 0.615 | 0.656 |
| start_err_ps | 21.69 | 21.94 | 21.82 |
| settle_ns | 60 | 60 | 60 |
| acq_edge_lo_t, acq_edge_hi_t | -0.2974, 0.3164 | -0.2969, 0.3165 | -0.2988, 0.3145 |
| lock_edge_lo_t, lock_edge_hi_t | -0.7799, 0.7150 | -0.7797, 0.7149 | -0.7821, 0.7126 |
| fll_charge_fc | 0.295 | 0.295 | 0.296 |
| wall time, set-up included (s) | 2004 | 1318 | 1250 |

Against 6 ps, the 12 ps run moved the settled offset by 0.105 ps and the wander by 0.026 ps, and a 9 ps run moved them by 0.195 and 0.015 ps. Both longer steps move the offset by more than the 0.1 ps allowed, so the settling run stays at 6 ps. The 9 ps run came last and already had the `pfd_clr` pulse during the preset, which only resets `far`. The 6 ps run's 2004 s at fast is inside the 35-minute budget. The wall times were taken with another ngspice run and three other workers on the machine.

The capture run uses 12 ps (`CAPTURE_STEP`). Its rows are judged in picoseconds to tens of picoseconds, so a 0.1 ps shift has no bearing on them, and at 6 ps the run would need about 20 minutes against its 15.

## Timed slices

A 60 ns slice of the capture deck at fast (the operating point, 10 ns before the first reference edge and 50 ns of the loop) took 290 s at 6 ps and 157 s at 12 ps, which is 4.5 and 2.4 s for each simulated nanosecond with the operating point included. The settling run at fast spends about 6 minutes on its band pick, ring and divider fits and pre-run, then about 0.37 µs in the loop, which the slices put at 28 and 15 minutes.
