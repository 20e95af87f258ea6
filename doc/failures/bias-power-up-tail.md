# bias: slow tail after power-up

## What failed

After a 2 ns supply ramp from zero with `uic`, every output reaches 90% within 6 ns, but it then creeps to its final current with a time constant of about 47 ns. At 100 ns the ring's tail current is still 2.5% high and drifts by several tenths of a percent every 10 ns, which is far too much for the ten-cycle transistor run. The bias bench now reports the tail as `settle_ns`, the last moment after 20 ns at which any output is more than 1e-4 away from its own value at 250 ns.

| Corner | settle_ns | Run |
|---|---|---|
| tt | 246.0 | /work/runs/biashelper/bias_tt |
| slow | 247.5 | /work/runs/biashelper/bias_slow |
| fast | 244.1 | /work/runs/biashelper/bias_fast |

The ten-cycle run needs 80 ns or less.

## Cause

The tail comes from the core loop itself, not from the kick or the hold.

- A 20 nA step into pref from the operating point, with the power-up circuits idle, settles with the same 47 ns time constant (tt, scratch run `step` in /work/runs/biashelper/dev).
- Broken at the gate of xmref, the loop crosses unity at 2.4 MHz with 79 degrees of margin (1.8 MHz at slow, 2.8 MHz at fast).
- pref carries 2.39 pF, nearly all of it the gates of the 15 output mirrors and the sense copy. The core drives it with only 34 uS, which is the Brokaw error transconductance of about 10 uS times the gain of 3.5 from pref to core through xmref and xrref.
- The next pole is at the core node, where 0.14 pF (mostly bases) sits behind about 100 kohm of xrref, at 8 to 9 MHz. The crossover therefore cannot simply be raised.

The hold lets go at 31, 49 and 19 ns with the outputs 7.9% high, 3.6% low and 22% high (tt, slow and fast, scratch runs `v0_tt`, `v0_slow` and `v0_fast`). Whatever error is left at hand-over decays with the loop's own time constant. Reaching 1e-4 by 80 ns would need a hand-over within about 3e-4, which no resistor-defined replica can give.

The outputs are also very sensitive to stray current into pref, because 1 nA moves them by about 100 ppm. After the hold lets go, replica floats up towards vcc for microseconds, and most likely the drain junction of xmpass (whose well is replica) feeds about 0.5 nA into pref. This leaves a second, small tail of -48 ppm at 500 ns (tt, run `v0long`).

Note that trap integration leaves a 70 ppm alternation between neighbouring time points in the output currents. The bench therefore checks the settling on the mean of neighbouring points.

## What we tried

We scaled the two parts of the loop. "Core x k" multiplies the q currents and xm1/xm2 by k and divides xr1 and xr2 by k. "Tap x m" multiplies xmref by m and divides xrtop and xrref by m. The figures come from the power-up part of the bench alone (scratch runs in /work/runs/biashelper/dev), and the variants were not retrimmed, so vbg sat at 1.24 to 1.25 V in them.

| Variant | Own current at tt | Loop at tt | settle_ns tt / slow / fast |
|---|---|---|---|
| as drawn | 41 uA | 2.4 MHz, 79 degrees | 246 / 247 / 244 |
| core x4, tap x2 | 77 uA | 8.9 MHz, 62 degrees | 122 / not run / not run |
| core x4, tap x4 | 98 uA | 8.9 MHz, 73 degrees | 65 / 143 / 80 |
| core x4, tap x4, hold off | 98 uA | 8.9 MHz, 73 degrees | 77 / 118 / not run |
| core x6, tap x4 | 114 uA | 13.3 MHz, 63 degrees | 80 / 116 / 84 |

None of them meets 80 ns at slow, where the hold lets go in these variants at about 30 ns with the outputs 5% low. A loop fast enough there would need a crossover near 20 MHz at slow, which we estimate at well over 100 uA of extra current, against a bias budget of 2 mW that the block already uses (1.98 mW at tt). We kept the cell as it was.

The two variants tried earlier (core currents times four, and xrhold at 48 um) fit the same picture. The first raised the crossover towards the core-node pole and rang, and the second only moved the hand-over level.

## Open

The row `bias_settle` (80 ns) fails at every corner. Meeting it needs either a decision to spend current in the core loop, or a faster hand-over that is exact to a few 1e-4, for which we have no circuit yet.

With the cell as drawn, the ring's current drifts by less than 1e-4 in 10 ns from about 290 ns on (tt, run `v0long`, 50 ps steps). A ten-cycle run that waits until then would see a still bias with the cell as it is.
