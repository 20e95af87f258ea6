# cml2cmos: inverters driven straight from the level shifter

## What failed

To save power, the first cml2cmos fed the level-shifted inputs (about 0.6 V common mode) into a pair of inverters with a weak cross-coupled keeper, followed by an output inverter. With a 0.35 V input step the output took 300 to 460 ps, and with a divided level shift it stayed stuck low.

## Cause

The lv devices carry only about 10 uA in an inverter biased near its 0.62 V trip point (W 0.5 um). A swing of 0.15 V either side of the trip point barely changes that, so the inverter could neither overpower the keeper nor charge the next gate quickly. The resistive divider also cut the swing to half.

## Fix

The shifted inputs now drive an nmos pair (2 um, about 120 uA tail) with a pmos mirror load, and one inverter makes the output. The cml2cmos bench at tt gives 116 ps rising, 133 ps falling and 50.3% duty at 0.41 mW.
