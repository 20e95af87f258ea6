# pulser: no start when slow and cold, and a pulse width that follows the corner

## What failed

The crossings set of 2026-12-21 03:00 ran the pulser bench with the supplies ramped from zero and `uic`, on one version of the deck and cells.

- At slow_cold (ss, 1.14 V and 2.375 V, -40 C, wcs) the transient stopped at 2 ps with "timestep too small" in the d4 follower xqfp, so no pulse was measured.
- At fast_hot_low (ff, 1.14 V and 2.375 V, 125 C, bcs) the pulse was 1.357 ns wide, 4.34 ring periods, and at ff_wcs 1.319 ns, 4.22 ring periods. The pulse must be 4 ring periods within 5% (3.8 to 4.2).

## Cause of the stop

The stop came from the bench's start, not from the circuit. The d4 sources sat at 2.0 and 2.4 V from t = 0, and the transconductor's inputs hi, cm and vt at 2.5, 1.74 and 1.25 V, while vcc ramped up from zero. The first step therefore put about 2 V across the base junctions of xqfp and of the transconductor's input pair, with their collectors at 0 V. At -40 C the thermal voltage is 20 mV, and gear's first steps from that start did not converge.

We ran the failing deck at slow_cold, with only the g3 input added (see below), changing one thing at a time (development runs of the pulser deck at slow_cold).

| Run | Change from the failing deck | Result |
|---|---|---|
| as failed | gear, 2 ps step, 5 ps largest step, `uic` | stopped at 1.97 ps in xqfp |
| trap | `method=trap` | pulse 3.615 ring periods, 45 s |
| small steps | 0.1 ps step, 0.5 ps largest step | pulse 3.615 ring periods, 411 s |
| gmin | `gmin=1e-9` | stopped at 1.97 ps in xqfp |
| operating point | no `uic` | stopped at the initial point in xqfp |
| d4 on vcc | d4 sources ride on vcc | stopped at 1.97 ps in the transconductor's xq1 |
| every input ramped | d4 on vcc, and hi, cm and vt ramped with vcc over 1 ns | pulse 3.615 ring periods, 44 s |

The same circuit from the same start runs to the end with trap or with smaller steps, and gives the same width as with the ramped inputs. So the stop is the simulator's, and the circuit has no fault at this start.

## Fix of the stop

The bench now rides the d4 sources on vcc and ramps hi, cm and vt with the supplies. It also prints `failed` for the pulse and delay figures when any of their seven measures is missing, where it used to print its loop's starting values (the 1.6e9 and -1e12 that the stopped run left in the record). The transconductor instance gained the g3 input that sstx now has, held low, so its code stays 3.

| Corner | pulse (ns) | pulse (ring periods) | delay_min (ns) | delay_max (ns) | Run |
|---|---|---|---|---|---|
| tt | 1.290 | 4.127 | 1.243 | 1.543 | crossings set of 2026-12-21 22:09 |
| slow_cold | 1.130 | 3.615 | 1.798 | 2.098 | crossings set of 2026-12-21 22:09 |
| fast_hot_low | 1.357 | 4.344 | 1.210 | 1.510 | crossings set of 2026-12-21 22:09 |
| ss_bcs | 1.250 | 3.999 | 1.437 | 1.737 | crossings set of 2026-12-21 22:09 |
| ff_wcs | 1.319 | 4.220 | 1.101 | 1.401 | crossings set of 2026-12-21 22:09 |
| slow | 1.242 | 3.973 | 1.752 | 2.052 | `signoff sim` of bench pulser at slow |
| fast | 1.310 | 4.191 | 0.968 | 1.268 | `signoff sim` of bench pulser at fast |

The bench now also runs at the locked fast corner, where model-pulser-fast-operating-point saw it fail. signoff/addax.toml has no pulser row. tt, fast_hot_low, ss_bcs and ff_wcs give the same widths as in the set of 03:00, so the new start does not move the pulse.

## Cause of the width (open)

Both edges of the pulse come from d4c rising edges one period apart. The start runs through the flop's rising Q, lvb pulled down by xnl1 against xpl1, and the output inverter. The end runs through the falling Q, lv pulled down by xnl2 against xpl2, lvb pulled up by xpl1, and the output inverter. The width is one d4 period (1.25 ns) plus the end path's delay less the start path's. We split both paths into stages at three corners, on the second pulse (development runs of the pulser deck with its internal nodes saved).

| Corner | clock to Q, start / end (ps) | shifter, start / end (ps) | output, start / end (ps) | end less start (ps) | pulse (ring periods) |
|---|---|---|---|---|---|
| slow_cold | 307 / 288 | 425 / 496 | 290 / 117 | -120 | 3.615 |
| tt | 213 / 203 | 245 / 374 | 184 / 105 | 40 | 4.127 |
| fast_hot_low | 191 / 191 | 250 / 415 | 179 / 122 | 107 | 4.344 |

Two terms pull against each other. The end has one more stage in the shifter (xpl1 pulling lvb up once lv has fallen), which widens the pulse most at fast_hot_low. The start's lvb falls slowly, because xnl1 has only vdd on its gate and fights xpl1, so the output inverter trips late. That narrows the pulse most at slow_cold, where the thick-oxide nmos is weakest. Their sum moves by 227 ps between the two crossings, and the range allows 125 ps.

Sizing alone did not bring every corner inside the range (development runs of the pulser deck at slow_cold, tt and fast_hot_low).

| Change | slow_cold | tt | fast_hot_low |
|---|---|---|---|
| none | 3.615 | 4.127 | 4.344 |
| xnl1 and xnl2 8 um | 4.472 | 4.628 | 4.845 |
| xnl 16 um, xpl 2 um | 4.381 | 4.473 | 4.630 |
| xnl 12 um, xpl 2 um | 4.162 | 4.347 | 4.512 |
| xnl 16 um, xpl 3 um | 4.066 | 4.264 | 4.415 |
| xpl 0.7 um long | 4.513 | 4.894 | 5.312 |
| output pmos 8 um, nmos 1 um | 4.261 | 4.799 | 5.151 |

A wider xnl takes the spread down to 0.25 ring periods, but the extra pmos stage of the end stays, so the pulse is 0.38 to 0.63 periods longer than four. A fix needs both edges to take the same path.

One way is to take the output at the crossing of lv and lvb, which both edges reach through matching halves of the shifter. We tried a thick-oxide nmos pair on lv and lvb with a 2:1 pmos mirror (its tail mirrored from a 35 k resistor into a diode) and two inverters in place of xpo and xno (development runs of the pulser deck). It gave 3.87 to 4.27 ring periods over the five crossings and slow and fast, a spread of 0.40 periods against 0.73 now, for 40 to 50 uA more from vcc at slow_cold and tt. The mirror's low level sits on the tail node (0.94 V at tt), so the next inverter's rising edge still follows the process, and ff_wcs and fast stay just over 4.2. Another way is to retime the pulse on vcc with a CML latch clocked by d4, as the divider does, and convert it with a receiver whose rise and fall delays agree to within the range (cml2cmos differs by 5 to 48 ps over the crossings, in the set of 2026-12-21 03:00).

The cell is unchanged until one of these is designed, so the misses at slow_cold, fast_hot_low and ff_wcs stand.
