# Loop-gain calibration

The loop gain is the product of the sampler's gain on the running ring, the transconductor's gm, Kvco at the lock point and R1. The sampler's gain spreads about 1.7:1 over the corners (0.33 to 0.57 V/rad in the model bench's loop-like deck), and the band that the search picks tells the ring's speed but not the temperature or supply. The chip therefore measures the sampler's gain once the band is known, and sets gm from that measurement and the band.

## Circuits

| Block | Part | Value |
|---|---|---|
| sampler | `cal` input: the window comparator reads the held differential against a bandgap-referenced threshold instead of its ±60° one | 250 mV, both polarities equal |
| fcp | two sweep sources on vtune, `su` and `sd`, independent of the pump's enable | 8.6 to 8.9 µA at every corner |
| sstx | 4-bit gm, two degeneration chains (g0 to g2 short binary segments of one, g3 adds the second at 0.9 of its values) | 50 to 160 µS small-signal at tt, steps of 5.1 to 10.8% |
| ring | four varactor sections a side, whose steps tile each band's lock window | Kvco within 1.15:1 across every lock window |

The code range sits below the plan's 70 to 230 µS, because the loop-like deck's phase-detector gain puts the 4.2 MHz aim at 74 to 149 µS of its own gm measure, about 1.15 times the sstx bench's small-signal gm.

## Sequence

The logic counts during the search's last two windows, which it spends anyway, so the cold start grows only by the wait for the count's last edges.

- vt_pre is released, and in each of the two 256-cycle windows the sweep sinks for 64 clk cycles, sources for 128 and sinks for 64. vtune traces a triangle of about ±75 mV about mid whose mean is mid, so the search's frequency counts stay unbiased while the sampled phase moves over the ring period.
- From the first reference toggle of the penultimate window the logic counts, over exactly 256 toggles, how often ssok is high (N) and how often it changes.
- A count outside CAL_COUNT_MIN to CAL_COUNT_MAX, or with fewer than CAL_MIN_CHANGES changes, is repeated once. A second bad count sets `cal_fail` and keeps the gate shut.
- gm = clamp(GM_BASE[band] + steps(N) + gm_trim, 0, 15), where steps(N) counts the CAL_EDGES that N reaches. The edges are 8% of implied gain apart, and GM_BASE carries Kvco at the band's middle and the 4.2 MHz aim.
- Relock from frozen codes keeps the code. A retry in the neighbouring band keeps N and maps it again, and a new search calibrates again.

`model/calibration.py` generates the tables (`rtl/addax_cal_tables.svh`) from the model bench's parameter files at tt, slow and fast and the ring bench's band tables. The window comparator's flop latches the hold as the sampler clock falls, about 5 ns after the sample, where the hold has grown by 9 to 24% over its value during the pulse (sampler bench at the three corners). The model and the closed-loop runs therefore take the count from the hold's gain at that instant and the loop gain from its value during the pulse.

## Results

The model bench at each corner (development runs on the files of 8f9369f) takes the count from the hold's gain as the comparator latches it, maps it with the committed tables, and judges each lock point at both ends of the lock window at 96 and 104 MHz.

| Corner | Count | Codes (96, 104 MHz) | Kvco at the lock points (MHz/V) | Bandwidth (MHz, unity-gain crossover of the sampled open loop) | Margin (°) | Loop-gain spread |
|---|---|---|---|---|---|---|
| tt | 77 | 5, 3 | 161 to 239 | 3.62 to 4.78 | 61.2 to 61.8 | 1.35 |
| slow | 132 | 12, 11 | 176 to 211 | 3.76 to 4.35 | 61.6 to 62.0 | 1.17 |
| fast | 66 | 5, 3 | 159 to 228 | 3.90 to 4.81 | 59.9 to 61.0 | 1.26 |

Every lock point meets the 3 to 6 MHz and 55° rows, and the spread over each corner's lock points is within the 1.6 row. The model's Kvco spreads 1.35:1 across band 36's lock window at tt, where the ring bench, whose ring runs from an ideal 50 µA, gives at most 1.15:1 across any window. That difference is not explained yet.

## Precision

The count of 256 samples scatters with the frequency offset and start phase that the search leaves. The model bench prints, at every lock point, the range of counts that the sweep gives over those offsets and phases and the bandwidth at each end, and the rows `loop_bandwidth_swept_low` and `loop_bandwidth_swept_high` judge them. The rows `loop_bandwidth` and `phase_margin` take the mean count (note model-calibration-count-scatter).

| Corner | Counts over offsets and starts | Bandwidth at those counts (MHz, unity-gain crossover of the sampled open loop) |
|---|---|---|
| tt | 53 to 107 | 2.90 to 6.44 |
| slow | 99 to 164 | 3.21 to 5.02 |
| fast | 42 to 95 | 2.95 to 6.51 |

At tt and fast the threshold sits near half the gain, where one 8% step moves the count by only 6 to 7 of 256, so the count's own scatter reaches two steps. The two swept rows therefore stand pending. A threshold near 0.8 of the gain, or a count four times as long, brought the 90% error at tt under one step in a development run of the count model. The first needs a threshold that follows the corner, and the second six more windows of cold start, so both change the interface between the logic and the circuits.
