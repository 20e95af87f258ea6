# lvlup: slow edge into the sampler's clock pin

## What failed

The lvlup bench loaded out with 30 fF, but the sampler's clock pin draws about 68 fF, taken from the charge of a 2.5 V edge in a private deck at tt. The replica's clock pin draws 32 fF. With a sampler on out, the previous cell gave 307 ps rising and 315 ps falling at tt, with a 10 to 90% rise of 399 ps. That matches the 400 ps seen on sclk in the whole transistor deck. Its second copy drives the lighter replica, so rclk ran 59 ps ahead of sclk.

## Cause

- Both edges waited on thick-oxide nmos with 1.2 V of gate drive. Private operating points give 53 uA/um at tt and 27 at slow, against 308 and 198 with 2.5 V on the gate.
- The output pull-up was 10 um in series with 10 um, sized for 30 fF.
- The input inverter's 1.5 um nmos discharged about 100 fF of thick-oxide gates.

## What did not work

These trials ran the cell into 70 fF (a private bench).

- A latch followed by three thick-oxide inverters. Each inverter took about 80 ps at tt and the latch node fell slowly against its own pull-ups, so out rose 677 ps after in.
- Thin-oxide nmos under thick-oxide cascodes with their gates on vdd. The cascode still has at most 1.2 V of drive, and the slow run gave 358 and 314 ps, slower than gating the thick-oxide nmos directly.
- A second latch node that raises pg early on the falling edge. It changed neither the fall delay nor the power.

## Trial cell, held back

In the trial cell, in drives the pg pull-down itself, and one thin-oxide inverter (pd) drives the 72 um output pull-down and the series pmos of the pull-up. The rising edge of out therefore waits for one thick-oxide node (pg), and the falling edge for none. The pull-up is a 32 um pmos on pg in series with a 40 um pmos on pd. While pd is high that series pmos keeps 1.3 V of drive and about a fifth of its current, which the pull-down overpowers until pg has risen behind out. The pull-up of pg is gated by out and by in, so it is off while pg falls.

The lvlup bench now drives a sampler from out and the replica from a second copy, and prints the 10 to 90% edges of out. This bench change is kept, with the previous cell.

| Corner | Delay rise (ps) | Delay fall (ps) | Rise 10-90% (ps) | Fall 10-90% (ps) | Power (uW) |
|---|---|---|---|---|---|
| tt | 188 | 163 | 169 | 160 | 310 |
| slow | 281 | 264 | 244 | 294 | 287 |
| fast | 133 | 107 | 122 | 97 | 347 |
| slow_cold | 235 | 220 | 185 | 214 | 255 |
| ss_bcs | 225 | 204 | 197 | 204 | 298 |

The price is power and input load:

- At tt the cell takes 310 uW at 100 MHz, against 167 uW for the previous cell into the same load and 0.1 mW in the plan. The sampler's pin accounts for 42 uW of it, and the rest charges the gates and junctions of the wide devices.
- in loads ref with 193 fF for each copy, against 64 fF before.
- The 10 to 90% rise at tt is 169 ps, not the 100 ps we aimed for. Halving it would need about twice the pull-up width, and pg would need the same again.

## Effect on the replica

rclk now runs 15 ps ahead of sclk at tt (21 ps at slow, 12 ps at fast), against 59 ps before. The replica relied on that lead. With the previous cell its copied gate crossed vth 31 ps before the sampler's switch gate crossed 1.4 V, which covered the detector's own 30 ps. With the new cell the copy crosses only 2 ps early and the detector takes 35 ps (private waveform runs at tt).

The window bench at tt therefore moves the sampler's null from 0.030 to 0.188 ring periods after the window centre. Its four rows fail with the new cell:

| Figure | Previous cell | New cell | Row |
|---|---|---|---|
| null_offset_t | 0.030 | 0.188 | at most 0.1 |
| acq_edge_min_t | 0.271 | 0.114 | at least 0.2 |
| acq_edge_max_t | 0.334 | 0.489 | at most 0.45 |
| lock_edge_min_t | 0.703 | 0.552 | at least 0.6 |

The replica's path must become about 50 ps shorter at tt before this cell goes in. Raising vth alone cannot give that. The copied gate falls from vcc at about 33 mV/ps, so a vth of 2.2 V moves its crossing by only 16 ps.

## Status

The trial cell is not in the design, because of the replica's timing above, and the previous cell stays with its 307 and 315 ps into the sampler at tt. The next attempt retimes refrep with the faster cell, so that both go in together. The whole-deck runs of this change (settling, ten-cycle and model) ran with the previous cell.
