# model: the gm table left the loop outside its bandwidth row

## What failed

We computed the sampled-form crossover at the four lock points of each corner (96 and 104 MHz, both ends of the lock window) from the ring and block figures that the model bench measures. The first two rows come from development runs of the bench's measurement functions at tt, slow and fast, and the last row from the model bench itself at each corner with the proposed table.

| gm table (entries 0 to 7) | tt (MHz) | slow (MHz) | fast (MHz) | Spread of the loop-gain product |
|---|---|---|---|---|
| 0 everywhere | 2.88 to 3.80 | 1.80 to 2.57 | 3.05 to 4.31 | 2.57 |
| 5, 5, 4, 4, 3, 3, 2, 2 (first register defaults) | 5.11 to 7.49 | 3.64 to 5.32 | 4.75 to 6.81 | 2.16 |
| 4, 4, 4, 1, 1, 1, 0, 1 (proposed) | 3.75 to 5.00 | 3.37 to 4.93 | 3.59 to 4.45 | 1.52 |

The margin stayed between 56 and 62 degrees in every case, and was 58.8 degrees at worst with the proposed table.

## Cause

- The transconductor's gm is 109 to 284 uS over its eight codes at tt, well above the 40 to 160 uS of the first-cut figures.
- The band that the search picks tells the corner (codes near 9 to 15 at slow, 30 to 37 at tt, 50 to 59 at fast), but the first defaults stepped gm down evenly with the code, as if Kvco followed the code within one corner.
- Inside one band, Kvco changes by up to 1.4:1 between the two ends of the lock window (153 to 214 MHz/V in band 15 at slow), which no table indexed by band can take out. The sampler's gain falls from 0.32 V/rad at tt to 0.22 V/rad at slow.

## Fix

`model/gain_table.py` proposes the table from the corners' own figures. Each entry aims the product of its reachable bands at 4.2 MHz, which lies near the geometric middle of the 3 to 6 MHz row. The table kept in `GM_TABLE` is (4, 4, 4, 1, 1, 1, 0, 1), with a spread of 1.52:1 over the twelve lock points of the three corners against the 1.6:1 budget. With the figures of the final fast run the rule gives 1 for entry 6, which spreads the product 1.59:1, so the entry stays at 0. The register block's reset defaults and the logic bench must carry the same table.

## Second round, after the bootstrapped sampler

The bootstrapped sampler gives 0.252 V/rad at tt instead of 0.317, so the model bench at each corner (with the proposed table) put the loop's crossover at 3.07, 3.04 and 3.68 MHz at worst, only just above the 3 MHz row. The rule in `propose()` over those three runs gives (5, 5, 5, 2, 2, 2, 1, 1). We keep entry 6 at 0, because with 1 the fast corner's 104 MHz lock points reach 5.7 MHz, and `GM_TABLE` is now (5, 5, 5, 2, 2, 2, 0, 1). Its loop-gain products run 3.38 to 5.14 MHz over the twelve lock points (1.52:1), computed from those runs' parameter files.

## Third round, after the ring's new tail bias

The ring's tail current now rises with temperature (note ring-drift-temperature), so at the corner temperatures the search picks other bands: 17 and 24 at slow (125 °C), against 9 and 15 before, and 46 and 54 at fast (-40 °C), against 50 to 59. The table's entries follow the band that tells the corner, so in the CI run of 35dc7ec slow used codes 5 and 2 and fast codes 2 and 0, and the loop-gain product spread 2.43:1 at slow and 2.53:1 at fast. Over the same run the model also took the sampler on the running ring and gm from the charge of each pulse (note model-sampler-surroundings), and every corner's proposal asks for code 0 or 2 at every entry. The table is not set again yet, and loop_gain_spread is pending with loop_bandwidth and phase_margin.

## Replaced by the calibration

No table indexed by band can hold the loop in its row, because the band tells the ring's speed but not the sampler's gain, which moves with temperature and supply. `GM_TABLE` and `propose()` are gone. The logic now counts how often the held sample stays inside the calibration threshold while vtune is swept, and maps that count and the band to one of sixteen gm codes through the tables that `model/calibration.py` writes into `rtl/addax_cal_tables.svh`. We generated the tables from development runs of the model bench at each corner, with the transconductor's charge check reported and not applied. Development runs of the bench with those tables put the loop's crossover at 3.62 to 4.78 MHz at tt and 3.90 to 4.80 MHz at fast, with 61.2 and 59.9 degrees of margin at worst and a loop-gain spread of 1.35 and 1.26. At slow, where the codes did not change, the run that fed the tables gave 3.76 to 4.35 MHz, 61.6 degrees and 1.17. The model bench itself stops on that check (the model bench at tt, and the development runs at every corner), because the new transconductor's two cycles at a clamp level differ by 1.0 to 4.7 fC against 2% of the clamp charge (about 0.9 fC). The count itself scatters with the sweep (note model-calibration-count-scatter).
