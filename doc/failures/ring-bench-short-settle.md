# ring bench: halved code settles bias the slow bands

## What was seen

To shorten the sweep further we halved the settle after each code switch, from 0.2 to 0.1 ns and from 0.8 to 0.4 ns where bit 3 or above switches, and started the first code 0.2 ns after the kick instead of 6 ns (bench `ring` at fast, development run with the probed windows). The sweep took 120 s instead of 153 s under the same load.

Against a reference sweep with 1.0 and 1.6 ns settles (development run at fast), codes 32 to 63 read 0.088% high on average, with an rms of 0.105% and a largest difference of 0.26%. With the 0.2 and 0.8 ns settles the same codes read 0.029% high with an rms of 0.046%. band_overlap at fast fell from 5.82% to 5.76%.

## Cause

The high codes switch the largest plates, and their recovery from the switch charge is not over after 0.1 ns. The shift is on the codes with the 0.1 ns settle (0.091% against 0.067% on those with 0.4 ns), so the short code settle, not the wide one, is the main cause.

## Fix

The settles stay at 0.2 and 0.8 ns. Only the ring start was kept shorter, at 2 ns after the kick, because the operating point is solved at the first vtune and a probe read at 3 ns agrees with the sweep's code 0 within 0.03%.
