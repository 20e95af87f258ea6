# Ring bench run time

The ring bench has a budget of 6 minutes a corner on one core, set-up included, and took 517 to 670 s in CI. We cut it by sizing the sweep's dwell windows from a short probe at the same corner, solving the sweep with KLU, and stopping each drift run shortly after its last crossing. The circuit, the time step, the settle after every code and vtune switch, and the way each frequency is read are unchanged.

## Where the time went

At fast the sweep was 235 ns of one transient at the 5 ps step cap. Its first 40 ns (development run at fast) took 5.2 Newton iterations a step, 73% of the time in device evaluation and 23% in factoring and solving. The drift took four runs of 13.4 ns with the bias cell, one of them a first guess at 27 C that the search then left.

| Part of the sweep at fast | Before (ns) | After (ns) |
|---|---|---|
| Dwell windows | 138 | 77 |
| Settle after code switches (0.2 ns, 0.8 ns where bit 3 or above switches) | 70 | 70 |
| Settle after vtune steps | 18 | 18 |
| Ring start before the first code | 8 | 4 |
| Whole transient | 235 | 169 |

The windows were a straight line in the code from 0.37 to 0.71 ns, which is 1.4 times the slow corner's periods and about twice the fast corner's.

## What changed

- A probe deck reads codes 0 and 63 at 0.6 V (the slowest vtune) at the bench's corner, 6 ns of transient. Each code's window is 1.1 times the straight line between the two periods. The period is concave in the code, so the line already lies above every middle code.
- A window that its code outruns makes the bench sweep again with the old windows, and a probe that fails does the same from the start. Both are written to `ring_bench.log`.
- The sweep is solved with KLU. On the old schedule, code 0 at 0.6 V read the same to all six printed digits with and without it (development run at fast).
- The first vtune level waits 2 ns after the kick instead of 6 ns, because the operating point is solved at that vtune.
- Each drift run stops 26 estimated periods (times 1.1) after its 3 ns settle, from the sweep's band middle at the first 27 C run and from the 27 C result at the other temperatures. A run with a crossing missing runs again at the full length. The time points up to the stop are the same, so the drift figures are the same to every printed digit.

## Results

Wall times are for the whole bench at one corner while the other helpers' jobs ran (load average 3.3 to 7.8 on 8 cores). "Before" is the bench at HEAD run on the same header and cells. Band differences are taken code by code over all 256 points.

| Corner | Before (s) | After (s) | band_low (GHz) | band_high (GHz) | band_overlap (%) | ring_drift margin (%) | drift_pct | Largest band difference | Points over 0.1% |
|---|---|---|---|---|---|---|---|---|---|
| fast | 339 | 230 (213 in a second run) | 2.7567, 2.7565 | 6.0005, 5.9994 | 5.8199, 5.8212 | 1.0536, 1.1324 | -0.2325, -0.2325 | 0.44% | 41 |
| tt | 233 | 192 | 2.3117, 2.3134 | 4.9567, 4.9517 | 5.4888, 5.4969 | 1.7573, 1.7222 | -0.0476, -0.0476 | 0.29% | 20 |
| slow | 256 | 218 | 2.0061, 2.0067 | 4.0816, 4.0814 | 4.3373, 4.3552 | 0.9036, 0.8628 | -0.0893, -0.0893 | 0.20% | 11 |

At fast the sweep went from 273 to 147 s and the probe took 6 s. The drift runs took 67 and 76 s, and the difference is load, because the same four decks ran.

The drift itself is unchanged at every corner (the same code and the same 27 C, -40 C and 125 C frequencies). The ring_drift margin still moves by up to 0.08 points, because it subtracts from the drift code's reach in the sweep, and that reach moves with the band scatter described below. The Kvco figures, shown but not judged, move by up to 9% for the same reason (kvco_mhz_per_v_max 559.5 against 506.9 MHz/V at fast), because each is the difference of two frequencies 0.2 V apart.

## Accuracy

The code-by-code comparison at 0.1% is not met at any corner. The frequencies of codes 32 to 63 agree within 0.16% at fast, 0.15% at tt and 0.11% at slow. The larger differences lie in codes below 32, and they are not an error of the new windows. At fast a single-period reading of a low code moves by up to 0.7% from one cycle to the next with the code held, and which reading a window gets depends on where the switch falls in the ring's phase. A reference sweep with five times the code settle (1.0 ns, and 1.6 ns where bit 3 or above switches) differs from the old bench by rms 0.10% and at most 0.51%, and from the new one by rms 0.10% and at most 0.47%. Both are development runs at fast. The failure note on the one-period scatter gives the details.

We also halved both code settles (0.1 and 0.4 ns, with a 0.2 ns ring start). The sweep took 120 s instead of 153 s, but codes 32 to 63 read 0.06% higher on average against the reference than with 0.2 and 0.8 ns (development run at fast), so the settles stay.

## Budget

The bench is inside 6 minutes at every corner on this machine, at 230 s or less with the load above. CI runs eight benches on eight cores and took 670 s at fast where this machine took 339 s. On that ratio the bench would take about 455 s at fast in CI, still over the budget. What remains is one period and one settle for each of the 256 points, the vtune settles and the drift runs, and none of them can be cut without moving figures that the bench reports.
