# lvlup: delay of the plain cross-coupled shifter

## What failed

The first lvlup was the usual pair of thick-oxide pull-downs, a cross-coupled pmos latch and an inverter on each side. With 30 fF on out, the tt run of the lvlup bench gave 400 ps on the rising edge and 808 ps on the falling edge, well over the 300 ps needed for the sampler clock. Wider pull-downs, series pmos gated by the input, and a tapered output chain only brought the worse edge down to about 510 ps.

## Cause

- An sg13_hv_nmos with 1.2 V on its gate carries about 53 uA/um, against 124 uA/um for an sg13_hv_pmos with the full 2.5 V. The pull-down must both overpower the latch pmos and discharge thick-oxide gate and junction capacitance.
- Each latch node has one fast edge (its fall) and one slow edge (its rise through two series pmos after the other side has flipped). An inverter on a latch node passes the slow edge to one of the output's edges.
- The gate-drain coupling of the wide pull-downs drives the latch nodes up to 0.6 V below ground, which turns the opposite pull-up on harder.

## Fix

The output stage of out now has its pull-down gated directly by inb (1.2 V), and its pull-up is the latch pmos (gate xb) in series with a pmos gated by inb. When in falls, that series pmos is left with 1.3 V of drive, so the 16 um pull-down wins before xb has risen. When in rises, the series pmos turns fully on and out rises as soon as xb falls. Both edges of out therefore skip the slow rise of the latch. outb is built the same way from in and x.

The tt run now gives 255 ps rising, 241 ps falling and 0.13% duty error, at 143 uW from both supplies at 100 MHz.
