# bias: slow tail after power-up

## What failed

After a 2 ns supply ramp from zero with `uic`, every output reaches 90% within 6 ns, but it then creeps to its final current with a time constant of about 47 ns. At 100 ns the ring's tail current is still 2.5% high and drifts by several tenths of a percent every 10 ns, which is far too much for the ten-cycle transistor run. The bias bench reports the tail as `settle_ns`, the last moment after 20 ns at which any output is more than 1e-4 away from its own value at 250 ns.

| Corner | settle_ns |
|---|---|
| tt | 246.0 |
| slow | 247.5 |
| fast | 244.1 |

The ten-cycle run needs 80 ns or less.

## Cause

The tail came from the core loop itself, not from the kick or the hold.

- A 20 nA step into pref from the operating point, with the power-up circuits idle, settled with the same 47 ns time constant (tt, a development run).
- Broken at the gate of xmref, the loop crossed unity at 2.4 MHz with 79 degrees of margin (1.8 MHz at slow, 2.8 MHz at fast).
- pref carries 2.39 pF, nearly all of it the gates of the 15 output mirrors and the sense copy. The core drove it with only 34 uS, which is the Brokaw error transconductance of about 10 uS times the gain of 3.5 from pref to core through xmref and xrref.
- The next pole is at the core node, where about 0.14 pF (mostly bases) sat behind about 100 kohm of xrref, at 8 to 9 MHz. The crossover therefore could not be raised without also lowering xrref.

Whatever error is left when the hold lets go decays with the loop's own time constant.

A second, smaller tail came from the hold. After the hold let go, replica floated up towards vcc for microseconds, and the junction between the drain of xmpass and its well (replica) fed that slow rise into pref. The outputs move by about 100 ppm for 1 nA into pref in the old cell.

## Fix

We scaled both parts of the loop and retrimmed the bandgap.

- The core runs four times the current (16 uA a side). xr1 and xr2 are about a quarter as long, and xm1 and xm2 are four times as wide.
- The tap runs four times the current (40 uA). xmref is four times as wide and xrtop and xrref are about a quarter as long, which moves the pole at core up by four as well.
- xmref and the core loads are drawn as fingers of the old width (4 um and 2 um). With xmref as one 16 um finger, the ratio to the outputs moved with the corner and the slow output current came out 0.7% low (see bias-tap-finger-width.md).
- xr1, xrtop and xrref were retrimmed at tt for vbg at 1.201 V, the output at 50.05 uA and the ends of the temperature sweep about 0.6 mV apart, which balances the coefficient at slow and fast.
- xmlift pulls replica to vcc once yk_d has fallen, so the hold's node no longer creeps after the hand-over. It carries no current at DC, because xmpass is off and xrhold is open there.
- xrhold is shorter (34 um instead of 42 um), so the hold passes more current. At slow the hold lets go last, and with the old xrhold the outputs were then still 3% low, which set the 108.6 ns there (a development run at slow). With 34 um they are 11%, 34% and 64% high at slow, tt and fast when the hold lets go, and the loop takes that out sooner.
- xrtail is 2% shorter. With the stiffer tap, top no longer dips while the buffer recovers from a preset, and the preset recovery at slow had become 8 to 10 ns longer than before (a development run at slow).

Broken at the gate of xmref, the loop now crosses unity at 10.0, 7.9 and 11.9 MHz with 71, 73 and 70 degrees of margin at tt, slow and fast (development runs made before xrhold was shortened, which is open at DC).

## Results

Bias bench at tt, slow and fast, with the new cell against the old cell.

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| settle_ns | 246.0 | 83.4 | 247.5 | 86.2 | 244.1 | 71.0 |
| start_ns | 4.47 | 4.41 | 5.98 | 5.87 | 3.68 | 3.63 |
| vbg_start_ns | 18.7 | 8.7 | 38.5 | 11.7 | 10.4 | 6.7 |
| vbg_v (V) | 1.2010 | 1.2010 | 1.2081 | 1.2086 | 1.1967 | 1.1964 |
| vbg_tc_ppm | 8.5 | 8.6 | 16.9 | 17.7 | 16.6 | 17.7 |
| ib_ua | 50.054 | 50.055 | 45.191 | 45.113 | 55.808 | 55.808 |
| ib_reg_pct | 0.460 | 0.460 | 0.549 | 0.548 | 0.413 | 0.413 |
| startup_us | 1.073 | 1.003 | 1.013 | 1.004 | 1.057 | 1.001 |
| restart_us | 0.382 | 0.185 | 0.495 | 0.275 | 0.282 | 0.127 |
| preset_hi_us | 1.036 | 1.018 | 1.271 | 1.257 | 0.855 | 0.839 |
| preset_lo_us | 1.299 | 1.275 | 1.447 | 1.429 | 1.171 | 1.147 |
| ib_preset_pct | 0.31 | 0.28 | 0.55 | 0.34 | 0.24 | 0.24 |
| own_ua | 40.7 | 95.3 | 43.2 | 99.8 | 40.1 | 94.7 |
| power_mw | 1.979 | 2.115 | 1.712 | 1.844 | 2.303 | 2.446 |

The block now uses 2.115 mW at tt, which is 6% over its 2 mW budget. The extra 55 uA is the price of the faster loop. Why it cannot be taken back without losing the settling is in bias-power-budget.md. The temperature coefficient and the slow output current moved slightly but stay within their limits (20 ppm/K and 1%), and the start and recovery figures are all shorter.

At every corner the outputs are now above final when the hold lets go, and the loop's own decay sets the settling. They undershoot by 0.07% at tt and 0.5% at fast on the way (development runs of the same netlist).

## What did not work

- Core and tap at three times the current (77 uA own at tt, 2.07 mW) gave 166.6 ns at slow, and 151.8 ns with xmlift.
- Without xmlift and with the old xrhold, the faster loop gave 92.5 ns at tt and 127.9 ns at slow. xmlift alone brought this to 78.5, 108.6 and 70.4 ns at tt, slow and fast.
- xrhold at 38 um gave 81.1, 95.2 and 70.8 ns. We did not try shorter than 34 um, where tt already settles later than with 42 um.
- Wider resistors with the same squares (w 2 um) did not move the corner spread of the output current, and they would add capacitance at core.

## Open

The ten-cycle run asked for 80 ns. The cell meets that at fast, but not at tt (83.4 ns) or slow (86.2 ns). A shorter xrhold helps slow and costs tt, so meeting 80 ns at both needs a hand-over that tracks the corner better, or more current in the loop.
