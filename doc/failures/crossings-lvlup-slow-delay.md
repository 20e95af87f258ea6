# lvlup: delay over 300 ps with slow devices

## What failed

The crossings set that started at 14:01 UTC gave lvlup delays of 327 ps rising and 351 ps falling at slow_cold (ss, 1.14 V and 2.375 V, -40 C), and 310 and 314 ps at ss_bcs (ss at nominal supply and 27 C, bcs passives). The sampler clock needs 300 ps at most. The runs are in build/crossings/lvlup. The tt run of the same set gave 255 and 241 ps.

To see whether this is a crossing alone, we ran the same bench once at the locked corners (run folders /work/runs/crossings/locked/lvlup_slow and lvlup_fast). The slow corner gives 389 ps rising and 410 ps falling, and fast gives 179 and 153 ps. The miss is therefore worst at the locked slow corner, and the crossings only show that it comes from the slow devices, not from the heat.

## Cause

The lvlup-slow-pulldown note gives the mechanism. Both output edges wait for a thick-oxide pull-down driven from the 1.2 V side, and slow devices with the least vdd leave it the least overdrive. Passives barely matter here, because ss_bcs already misses at nominal supply and 27 C.

## Fix

Not fixed. The lvlup cell was not changed by this work. Its bench has no row, so nothing in CI holds the 300 ps today.
