# loop: the ten-cycle run on transistors alone gave no figures

## What failed

In the clean-clone CI run of the previous change, the transistor_loop bench powered the whole deck up and placed its reference at every corner, but gave no figures:

- At tt, vtune sat near 0.01 V instead of the preset 1.19 V, the ring ran slow, and the FLL pumped up every cycle (0.1 to 0.7 pC a cycle). The count over the ten cycles came to 31.54 (computed afterwards from that run's waveforms), and the spur measure then stopped the bench because the ring's edges no longer spanned whole reference periods.
- At slow the run ended one reference edge short of the eleven that it needs.

Earlier development runs had stopped at the first step, because an initial condition on vtune forward-biased the pump's preset pmos, whose well is on vcc.

## Cause

- The kit's cap_cmim keeps its charge behind a 55 mohm series resistor, on its internal node 1. The initial condition on the filter node z alone was pulled to the uncharged internal node at once, so C1 started empty.
- The stop time was fixed before the reference was placed, and the placement can push the first edge almost a window period later.
- One figure that can't be measured (the spur) ended the whole bench.

## Fix

- C1 starts charged on both z and its internal node, and vtune reaches 1.191 V of the 1.190 V preset by the placement (development run of the ten-cycle run at tt).
- The run stops ten and a half reference periods after the placed first edge, with a transient long enough for any placement.
- A spur that can't be measured is left out with a message, and the other figures are still printed.
- The placement waits until 100 ns and carries the last whole window before it forward, instead of the first window after the ring's kick.

With these, the tt run gave every figure (2,400 s on a loaded machine): start 56.1 ps, count 31.958, correction 2.27, spur -37.7 dBc, power 83.4 mW and 115% against the model.

## What was still wrong after that

- The ring ran 2.5% above its fit at the placement and was still slowing down, because the bias's outputs settled with a 47 ns time constant after a fast ramp. The bias's core loop now runs at four times its current and settles within 1e-4 in under 90 ns (note bias-power-up-tail), and the placement waits until 120 ns. The ring then holds its frequency to within 0.01% over the last 20 ns before the placement at every corner (CI run of this change), still 1.6 to 2.3% above its fit (free_vs_fit_pct), about 1% of it from the floating off band plates (note ring-off-plate-float).
- From the seventh cycle on, the FLL pumped 25 to 64 fC a cycle while the delayed reference sat within 11 ps of div, because its window never reached the PFD's gates. The PFD now passes its window through the same two gates as ref and div (note pfd-acquisition-edges-from-gate-delays).

In the CI run of this change the ten-cycle run meets its start, count, correction and spur rows at every corner and the power row at tt:

| Figure | tt | slow | fast |
|---|---|---|---|
| start_err_ps | 59.3 | 59.6 | 60.0 |
| cycles_per_ref | 31.9897 | 31.9864 | 31.9905 |
| correction | 0.53 | 0.70 | 0.48 |
| spur_dbc | -53.5 | -55.1 | -58.8 |
| power_mw | 83.3 | 66.6 | 102.3 |
| model_err_pct | 60.6 | 42.6 | 62.2 |

## Still open

The phase steps differ from the model's by 43 to 62%. At slow no acquisition window reaches the PFD's gates in the whole deck, because the cml2cmos turns the divider's 152 ps window into a 0.85 V runt.

A rerun of the ten-cycle run at tt on commit 417476c that also saved the sampler's held outputs, the pulse and the filter's C1 node (a development run with four more saved nodes than the bench) shows where the disagreement comes from. The loop does settle on the sampler's null. What the bench calls the null is off it, and the sampler works with more gain in the deck than in its own bench:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 7 | 10 |
|---|---|---|---|---|---|---|---|---|
| Error by the bench's null (ps) | 59.3 | 48.4 | 34.5 | 25.0 | 22.5 | 24.0 | 27.4 | 27.8 |
| Held sample during the pulse (mV) | -224.8 | -167.6 | -56.5 | 39.7 | 65.5 | 49.5 | 13.5 | 10.1 |

- The held sample crosses zero where the bench's error reads about 29 ps, and it ends at 10 mV with 1 mV across R1, which is the loop's slow tail still charging C1. The 18 to 31 ps of standing error is therefore an offset of the bench's null, not of the loop.
- The bench places the null at the sampler clock's 50% crossing plus the sampler bench's clock delay (11.3 ps at tt). In the deck the sampler clock comes from lvlup and rises in 400 ps from 10 to 90%, while the sampler bench and the model bench drive it with a 50 ps edge through 200 ohm. The switch's turn-off instant then lies elsewhere on the edge.
- Near the null the held sample moves by about 10.4 mV a picosecond, about 0.5 V/rad, against the 0.252 V/rad of the sampler bench. The isolation buffer gives the sampler 0.385 V of differential peak in the deck, against 0.32 V in the benches, and the pulse reads the hold later than the benches' 1.3 ns. Those two account for perhaps 1.4 times, and the rest is not yet explained.
- Taken about the held sample's zero, the transistor loop goes from 30 ps to -6.5 ps in four cycles, while the model, with the benches' gain, takes about eight.
- We fitted the sampler gain of the model's phase step (model.step, tt lock point of that run) to the run's errors taken about the held sample's zero. The best fit wants 2.1 times the benches' gain and still misses by 34%, because the deck corrects even faster in its first two cycles. At that gain the model's loop would have 8.5 MHz of bandwidth and 56 degrees of margin, against the 3 to 6 MHz row. So the model's bandwidth and margin rows, met with the benches' gain, are not yet borne out on transistors.

The next step is to give the sampler the deck's surroundings in its own bench and in the model bench: its clock through lvlup from a 1.2 V reference edge, and its input from an isolation buffer output. The ten-cycle run should then take its null from that bench. A faster edge on the sampler clock would also cut the sampling instant's dependence on lvlup.

The model bench and the ten-cycle run now take the sampler on the running ring, clocked through lvlup, and the transconductor from the charge of each pulse (note model-sampler-surroundings). What remains between the two is in that note.
