# model: the sampler and the transconductor outside the loop's surroundings

## What failed

The ten-cycle run corrected its phase step about twice as fast as the model, which read the sampler's gain from a sine of 0.32 V behind 585 ohm, clocked by a 50 ps edge through 200 ohm, and the transconductor's gm from operating points. The loop-ten-cycle-run-start note traced part of it to the sampler's surroundings. We then looked at the deck's waveforms (a development run of the ten-cycle run at tt):

- Phase 0 at the sampler's input is not a sine. Its differential peak is 0.385 V, but its fundamental is 0.440 V with a third harmonic of 0.078 V, and its slope at the falling crossing equals that of a 0.86 V sine. The sampler's gain follows that slope.
- lvlup drives the sampler's clock with a 400 ps rise, so the switch opens about 20 ps before the clock's 50% crossing. The sampler bench, with its 50 ps edge, puts it 11 ps after.
- Over each pulse the transconductor delivered 53 fC for a held sample of -225 mV, 42 uA on average, where the operating points give gm = 179 uS and a 30 uA clamp. Its small-signal charge came to about 235 uS over the pulse.

## Fix

The model bench and the ten-cycle run now take the sampler from the loop's surroundings, and the transconductor from the charge that each pulse delivers.

- **Sampler on the ring.** The ring at the band picked at 100 MHz, with its four phase buffers and their loads, drives the sampler, whose clock comes through lvlup from a 1.2 V edge. A free run gives the ring's frequency, a walk of twelve edges across the ring's cycle finds the null, and two runs of seven edges 10 ns apart, as at 100 MHz, place samples within 0.75 rad of it. The second run moves each edge by what the first missed, because the ring drifts by a few tenths of a percent over the run. The bench keeps the null (against the clock's 50% crossing), the gain over 0.3 rad either side, and the whole characteristic.
- **The step uses the characteristic.** model.step takes the held sample at each phase error from the measured characteristic, straight between samples, instead of a sine.
- **The ten-cycle run** places its reference and measures its errors about that null, not the sampler bench's.
- **Transconductor charge.** A deck with the pulser switching the transconductor gives the charge per pulse at +-20 mV for every gm code and at +-0.6 V for code 7, with the inputs at the held outputs' 1.55 V common mode. gm and the clamp are those charges over the pulse's width. At tt this gives 128 to 210 uS for codes 0 to 2, against 109 to 179 uS from operating points, and a 33 uA clamp.

| Corner | Sampler bench gain (V/rad) | Gain on the ring (V/rad) | Null after the clock's 50% crossing (ps) |
|---|---|---|---|
| tt | 0.261 | 0.410 | -17.9 |
| slow | 0.201 | 0.273 | -16.6 |
| fast | 0.319 | 0.615 | -20.8 |

These come from development runs of the measurement alone at tt, slow and fast on the cells of the CI run of 47e38bb. With the ring's new tail bias, the CI run of 35dc7ec gave 0.417, 0.287 and 0.566 V/rad, with the null 17.9, 16.7 and 21.1 ps before the clock's 50% crossing.

In that CI run the ten-cycle run measured about the new null and the model used both changes:

| Figure | tt | slow | fast |
|---|---|---|---|
| model_err_pct (at most 20) | 33.3 | 42.6 | 32.8 |
| model_err_pct before (CI of 47e38bb) | 60.6 | 43.6 | 62.7 |
| correction | 1.06 | 1.16 | 1.08 |
| error after ten cycles (ps) | 3.5 | 9.8 | 5.0 |
| loop bandwidth, worst lock point (MHz) | 8.74 | 7.46 | 11.70 |
| phase margin, worst lock point (deg) | 54.2 | 53.7 | 51.3 |

## What it left

- The deck still corrects its first cycles faster than the model. At tt the run goes from 59.6 ps to 48.3 and 32.8 ps in two cycles, and the model to 53.1 and 43.5 ps.
- The deck still moves its phase faster for each femtocoulomb than the model. A fit of the run's errors against the integral of vtune over each cycle gives 234 MHz/V, where the band's fit gives 192 MHz/V. The fit's band deck runs the ring from an ideal 50 uA reference, while the deck runs it from the bias cell.
- The deck's first pulse carries 53 fC, above the 43 fC that the charge deck gives at 0.6 V.
- With the sampler's and the transconductor's gains as the loop sees them, the model puts the loop's bandwidth above the 3 to 6 MHz row (loop_bandwidth). The gm table was set with the sampler bench's gain. Every corner's proposal now asks for code 0 nearly everywhere, and at fast even code 0 gives too much. The table and the transconductor's range are the next step, with the settling runs to confirm them.
