# window: block bench over its run-time budget

## What failed

The window bench took 389 s at fast, 256 s at tt and 274 s at slow (development runs of the bench as it stood, on a machine shared with four to six other jobs), against the block budget of 3 minutes a corner on one core.

## Cause

Each of the three frequencies ran 124 ring periods from the supply ramp with a step of a sixtieth of a period. A development run of the first 40 periods with `rusage` showed the step pinned at that limit, with about five Newton iterations a step, so the time follows the number of steps.

The length came from the windows. The divider starts at an unknown count, so the bench waited for the first div edge after 40 periods for the acquisition window, switched `wide` at 88 and waited again for the first div edge after 90. That left 16 idle periods between the latest acquisition edge and the switch, and the last possible lock edge came at 122 periods. The three ref edges and their holds are over by about 88 periods.

A first shorter deck looked for the lock edge from 2 periods after the switch, as the old deck did. At slow the lock edge at 3.072 and 3.2 GHz then came 2.2 periods after the switch, and the lock window opened 0.035 periods late, so window_lock_edge_min read 0.615 against 0.648 (development run at slow). The old deck had the same hazard, and its lock edges happened to come later.

## Fix

- The acquisition window is taken at the first div edge after 19 periods, `wide` switches at 53 and the lock window is taken at the first div edge after 61. The run stops at 95 periods. The ref edges did not move.
- The step is a thirtieth of a period.

At 3.072 and 3.328 GHz the acquisition edge is now the divider's first after the supply ramp. At slow that edge's window is 0.005 periods wider than a later one, which moved window_acq_edge_min from 0.217 to 0.222. At tt the lock window at 3.328 GHz, whose edge now comes while the third ref edge is high, moved by 0.008 periods, and window_lock_edge_min by 0.002.
