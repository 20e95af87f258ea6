# ring: drift at a fixed code is far beyond the reach the search leaves

## What failed

The ring bench now runs the band nearest 3.2 GHz at 27 °C with vtune held at 1.25 V, at -40, 27 and 125 °C, with the bias cell and the four phase buffers. At tt (development run, code 33) the ring ran at 3.2911 GHz at -40 °C, 3.1931 GHz at 27 °C and 3.0032 GHz at 125 °C. That is a drift of -9.0% of the 27 °C frequency. The band reaches 3.88% down and 3.61% up from its middle, so after the 1.8% that the search can leave, only 1.8% is left for the loop to follow temperature.

The final runs of the bench at tt, slow and fast gave these figures:

| corner | code | at 27 °C (GHz) | drift (%) | reach left (%) |
|---|---|---|---|---|
| tt | 33 | 3.1931 | -9.02 | 1.81 |
| slow | 17 | 3.1969 | -13.06 | 1.27 |
| fast | 53 | 3.2022 | -5.95 | 1.50 |

## Cause

Most of the drift is in the ring itself. With ideal 50 uA sources in place of the bias cell, the same code drifts -8.6%, so the bias adds only about -0.4%. At a fixed 50 uA reference, the ring's own supply current falls from 4.82 mA at -40 °C to 4.20 mA at 125 °C, and the rppd loads rise by their 170 ppm/K. We did not separate these further.

## Fix

Not fixed in the drift2 runs, where the ring was unchanged. Meeting the row needs about 15% of reach each side of a band's middle at slow (13% of drift plus the 1.8% residual), or a ring whose delay is held over temperature, for example a tail current that rises with temperature to hold the swing, or a search repeated when the loop nears a vtune rail. The first attempt below holds the delay.

## First attempt: a tail current that rises with temperature

We first forced the four tails with ideal sources in a private copy of the drift deck (tt, code 33, bias cell for the buffers). The ring then drifts even at a constant tail current, and a tail current that rises by about 1450 ppm/K holds it.

| tail current | -40 °C (GHz) | 27 °C (GHz) | 125 °C (GHz) | drift (%) | phase 0 swing, -40 / 27 / 125 °C (V) |
|---|---|---|---|---|---|
| 1.1 mA, constant | 3.1171 | 3.0705 | 2.9755 | -4.61 | 0.305 / 0.301 / 0.294 |
| 1.1 mA, +1000 ppm/K | 3.0839 | 3.0705 | 3.0410 | -1.40 | 0.285 / 0.301 / 0.323 |

The swing must rise with temperature, because the pair needs more input for the same steering as VT grows. The other half of the drift was in the mirror. In a DC run of the reference and four tails (50 uA ideal reference), the tails took 17% of the reference as base current at 125 °C at tt, and 26% at slow. Their current fell by 15% at tt, 22% at slow and 10% at fast from -40 to 125 °C, which is why the drift was worst at slow.

The ring's bias now has two changes:

- A follower (npn13G2, 70 uA of pull-down) drives the tail bases, so the reference keeps its whole 50 uA at every corner and temperature. With the old degeneration it alone brings the tail current to within 2.5% over temperature.
- The reference degeneration is split into 2.4 kohm of rppd and 4.2 kohm of rsil. The rsil share (3100 ppm/K) makes the tail current rise by about 1600 ppm/K, 0.98 to 1.10 to 1.28 mA a stage at tt. Its corners follow rppd's within 4%, so the current at 27 °C stays put at slow and fast.

The first follower had only 20 uA of pull-down. The kick of a band switch then lifted the tail bases for about a nanosecond, and code 0 read up to 1.7% fast just after the switch from code 63 in the sweep (Kvco 685 MHz/V at fast). With 70 uA the first window after that switch reads within 0.25% of the settled frequency. A 0.25 pF MIM at ib places the follower loop's dominant pole there. We did not simulate that loop's phase margin, but no run showed ringing on the tail bases.

The ring bench now meets the drift row at every corner, and the band rows stay met:

| corner | code | at 27 °C (GHz) | drift (%) | reach left (%) | margin (%) | fmin / fmax (GHz) | overlap (%) |
|---|---|---|---|---|---|---|---|
| tt | 33 | 3.1897 | -0.05 | 1.80 | 1.76 | 2.312 / 4.957 | 5.49 |
| slow | 19 | 3.1923 | -0.09 | 0.99 | 0.90 | 2.006 / 4.082 | 4.34 |
| fast | 51 | 3.1999 | -0.23 | 1.29 | 1.05 | 2.757 / 6.001 | 5.82 |

The frequency now peaks near 27 °C and falls by up to 0.5% towards either end. Slow keeps the least margin, because its band reaches only 2.79% up from its middle at 125 °C.

A trace of the band-switch kick is left. In the sweep, a window that follows a switch of two or three bits to zero reads up to 0.3% slow, which gives Kvco outliers far from the lock bands (code 0 at slow, 268 MHz/V, and codes 2 and 4 at fast, 546 and 560 MHz/V). More pull-down on the follower would shrink it further. Kvco at the band nearest 3.2 GHz is 205 MHz/V at tt, 211 at slow and 270 at fast, against 206, 180 and 251 before, and that band is code 19 at slow and 51 at fast, against 17 and 53 before.

The ring's swing now rises with temperature, where it fell before (0.262, 0.289 and 0.322 V at -40, 27 and 125 °C against 0.316, 0.291 and 0.259 V, tt, code 33, development runs, the new figures with the first follower). The sampler's gain follows that swing. The ib pin now sits at 1.84 V at tt and 1.96 V at slow and -40 °C, against 1.09 V before, and the bias still delivers its current there. Note that the sweep runs at the corner's own temperature, so the ring draws more and swings more at slow (125 °C) and less at fast (-40 °C) than before. The tt supply current is 1.9% above the old ring's.
