# lvlup: delay over 300 ps with slow devices

## What failed

The crossings set that started at 14:01 UTC gave lvlup delays of 327 ps rising and 351 ps falling at slow_cold (ss, 1.14 V and 2.375 V, -40 C), and 310 and 314 ps at ss_bcs (ss at nominal supply and 27 C, bcs passives). The sampler clock needs 300 ps at most. The runs are in build/crossings/lvlup. The tt run of the same set gave 255 and 241 ps.

To see whether this is a crossing alone, we ran the same bench once at the locked corners. The slow corner gives 389 ps rising and 410 ps falling, and fast gives 179 and 153 ps. The miss is therefore worst at the locked slow corner, and the crossings only show that it comes from the slow devices, not from the heat.

## Cause

The lvlup-slow-pulldown note gives the mechanism. Both output edges wait for a thick-oxide pull-down driven from the 1.2 V side, and slow devices with the least vdd leave it the least overdrive. Passives barely matter here, because ss_bcs already misses at nominal supply and 27 C.

## Fix

This work did not change the cell, and the bench had no row, so nothing in CI held the 300 ps.

A trial cell for the sampler's real load (lvlup-sampler-load) gave 235 ps rising and 220 ps falling at slow_cold and 225 and 204 ps at ss_bcs with a sampler on out (development runs from a private copy of the crossing corners whose cell list adds refrep), and 281 and 264 ps at the locked slow corner. It moved the replica's timing, so it is held back and the miss stands. With the sampler as its load the previous cell is slower still, 307 and 315 ps at tt.
