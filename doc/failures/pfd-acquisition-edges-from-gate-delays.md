# pfd: the acquisition edges came from gate delays, not from the window

## What failed

The old PFD formed its gating window as `win` AND a copy of `win` through four inverters. In a tt run with the pfd bench's own ideal acquisition window (0.595 ring periods, 50 ps edges, ref on div), `wind` rose to only 0.05 V. The window therefore never reached the gates in the bench either. The acquisition edges that the bench printed (-0.25 and about +0.25 to +0.30 ring periods) were the PFD's own dead zone, that is the short pulses that the buffers and the pump swallow. Only the lock window reached the gates.

We first tried the plain matched form. ref, div and win each passed two inverters, up was gated by divd and dn by refd. The loop's real window then reached full swing at `wind` (1.24 V in the reproduction deck), but the tt sweeps with that cell found no charge out to -0.475 ring periods on the up side of the acquisition window and none out to +0.475 on the dn side. In a single-offset run at -0.75 ring periods the up pulse left the gate 87 ps wide, never rose above 0.36 V at `up` and pumped nothing. The up charge edge lay between -0.75 and -0.80.

## Cause

An up pulse starts behind ref's edge stage (50 ps at tt from refd to upb), and the pfd's buffers and the pump's input swallow the first 0.25 to 0.3 ring periods of every pulse. Gated by the matched window alone, both charge edges lie that far outside the window, which is beyond the 0.45-period limit of the acquisition rows. Gating up with divd also cut the up pulses at the div edge, so the acquisition edge on that side was again set by gate delays.

## Fix

The window reaches the dn gate through the same two inverters as ref and div, so `wind` keeps the window's own edges against refd. The up gate is closed by the other edge stage's inverter (dnq), as before, and by a copy of the window (`wop`) whose opening passes a copy of the edge stage's clock path and three inverters. The dn pulse ends on its own inv_1 from upb (upqd). far is now set from the first buffer stage (see pfd-far-before-charge.md).

These stretches are large. At tt with ref on div, `wop` opens 0.23 ring periods after refd, against -0.27 for `wind`. They are made of the same kinds of gate as the loss they repay, and over the corners the charge edges stay within 0.05 ring periods of the window's edges:

| Corner | acq low | acq high | lock low | lock high | far_gap, worst |
|---|---|---|---|---|---|
| tt | -0.280 | +0.310 | -0.751 | +0.740 | +0.013 |
| slow | -0.328 | +0.335 | -0.730 | +0.741 | +0.016 |
| fast | -0.295 | +0.285 | -0.761 | +0.725 | +0.008 |

The bench windows are -0.287 to +0.308 (acquisition) and -0.753 to +0.749 (lock) ring periods. The figures come from the pfd bench at tt, slow and fast. A pump that loses less of each pulse needs shorter stretches, and the stretches should then be cut to match.
