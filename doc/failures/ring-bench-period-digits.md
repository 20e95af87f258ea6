# ring bench: Kvco scattered from band to band

## What failed

The first band sweep gave Kvco at mid-range that jumped between neighbouring codes (141.6 MHz/V at code 37 between 195.3 and 227.5 MHz/V), and many frequencies were the inverse of a whole number of picoseconds.

## Cause

ngspice prints `.meas` results with six significant digits. Late in a 300 ns run, a crossing time is only known to 1 ps, which is 0.3% of a period and 25% of the 0.2 V Kvco step.

## Fix

The bench works out each period inside ngspice as a `param` measure and reads that, with six digits of the period itself. It takes the spread of the first rising and falling crossings of all four phases after the window opens, which is 7/8 of a period, so a window needs only one period. The latest crossing is still read, to check that each measure stayed inside its own dwell window.
