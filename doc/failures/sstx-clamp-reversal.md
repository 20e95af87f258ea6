# sstx: the clamp's charge recovers over more than one cycle after a full-scale reversal

## What failed

With the 4-bit transconductor, the model bench's charge deck (10 ns reference, pulser running, gm code in use) stopped on its own check that the two cycles of each input level agree within 2% of the clamp's charge. At tt and code 4 (ten-cycle run's calibration, development run) the two cycles at +0.6 V gave 44.2 and 43.2 fC, and the two at -0.6 V, which follow the +0.6 V cycles directly, gave -37.5 and -42.2 fC. The +-20 mV cycles that give gm agreed within 0.05 fC. The development runs of the model bench saw 2.5 fC at slow and 4.3 fC at fast on the same check.

## Cause

The degeneration chains carry seven wide switches (40 um, eight fingers each), so that their on-resistance, which does not track rppd, stays near 4% of the smallest segment. Their capacitance sits on the emitter chains, which only the 15 uA tails slew, so a step of the input from one clamp to the other leaves the first cycle short of its settled charge. The previous cell's narrow switches recovered within the first cycle.

## Fix

Three cycles were not enough at tt: the -0.6 V cycles after the reversal gave -39.8, -42.1 and -43.4 fC, while the +0.6 V cycles stayed within 0.5 fC. The deck now holds each clamp level for four cycles and judges only the last two, as it already let the first two cycles of the run settle. The check itself is unchanged and still stops the bench if two judged cycles disagree. In the loop the input reverses from one clamp to the other only during capture, where the capture run's rows hold at every corner with this cell. Smaller switches would recover faster at the cost of gm that follows the switches' corner more than rppd's.
