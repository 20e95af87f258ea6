# bias: power over the 2 mW budget

## What failed

The bias bench gives power_mw 2.115 at tt, against the 2 mW that the architecture gives the block. The old cell drew 1.979 mW. The extra current came with the faster core loop (see bias-power-up-tail.md).

## Where the current goes

Operating point at tt with a zero-volt source in the supply lead of every pmos:

| Branch | Current (uA) |
|---|---|
| 15 outputs into the bench consumers | 750.8 |
| Brokaw core, xm1 and xm2 | 32.3 |
| Tap, xmref | 40.0 |
| vbg buffer, xma and xmb | 21.8 |
| Start-up, xms2 | 1.2 |
| Kick, hold, lift, enable and park devices | below 0.001 |
| Total from vcc | 846.1 |

The outputs alone take 1.877 mW. A 2 mW total leaves 49 uA at 2.5 V for the cell's own branches, and 1.95 mW leaves 29 uA. No branch draws current that it does not need: the kick, the hold and the lift are off at DC, and the start-up branch is already down to 1.2 uA.

## Cause

The core and the tap set the settling time, and together they take 72 uA, which is already 2.06 mW with the outputs.

- The loop's crossover goes with the core current over the 2.39 pF at pref. The Brokaw error transconductance is about 0.07 of the collector gm (43 uS at 16 uA a side), and the gain of about 3.5 from pref to core does not depend on the tap current.
- The tap current keeps the pole at core (xrref and the bases of 36 emitters) well above the crossover.

## What we tried

- Tap at half the current (xmref as two 4 um fingers, xrtop 31 um and xrref 202.78 um, retrimmed at tt to vbg 1.2011 V and 50.05 uA). It saves 50 uW at tt (2.065 mW), but at slow settle_ns grows from 86.2 to 156.5, the output is 0.39% high (45.287 against 45.113 uA) and vbg_tc_ppm is 20.9 (bias bench at slow).
- vbg buffer at half the current (xrtail 168 um). It saves 27 uW at tt (2.089 mW) and moves no output by more than 0.02%, but the preset recovery takes 1.85 and 2.40 us instead of 1.02 and 1.28 us.
- In an earlier version of the cell, core and tap at three times the old current gave 2.07 mW and 166.6 ns at slow.

None of these meets the budget, and the first two together would still give about 2.04 mW while failing the settle row at slow. The cell is therefore left as it was.

## Open

The budget can be met only with a different core loop or a different budget.

- Counting the 15 references at 1.877 mW, the cell as drawn needs about 2.15 mW at tt in the architecture's table.
- A loop that charges pref through a bipolar stage could run the core lighter, but the tap still needs about 40 uA for the pole at core. The tap, the buffer and the start-up branch already give 2.03 mW with the outputs.
- Output mirrors with 1 um gates would cut the charge at pref by about four, at the cost of the 0.46% output regulation and a retrim at every corner.
