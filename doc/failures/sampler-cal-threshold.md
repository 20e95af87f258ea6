# sampler: calibration threshold from a pmos copy, and a slow window comparator

## What failed

The first calibration threshold took its current from a pmos copy of pb (2.66/1 um) into the vs diode, with the Vbe mirror parked by pulling vm to vcc. At tt it gave 250.4 mV. With ib following the bias core's copy over the corners, it came out at 240 mV at slow and 265 mV at fast (development DC sweeps of the sampler at each corner, the 50 uA thresholds of 269.6 and 236.0 mV scaled by the copy's current). That is -4.0% and +5.7% against the +-3% aim.

With the final threshold but the normal comparator tail (Iw 12.5 uA), a sample whose held value passed through the window on its way out left the window only 4.2 to 4.6 ns after the sampling edge at slow (development run of the sampler bench at slow, before Iw was doubled). The flop takes the window about 5 ns after the edge.

## Cause

- The copy's drain sat at vcc less the vs diode, so its drain-source voltage differed from the pb diode's by -0.18 V at slow and +0.42 V at fast, and channel-length modulation moved the current with vcc and the thresholds.
- pb is a 12.5 uA diode with a large gate load. It moved by about 0.1 V after each clock edge and was still several millivolts from its final level at the end of the hold, which is a few percent of the copy's current (development run of the sampler bench at tt).
- The comparator's mirror node and its output are charged by Iw alone, so they swing slowly once the pair has switched.

## Fix

- With cal high, vs is grounded and a new node kg is joined to ib, so two extra sinks (1.25/1 um, the length of xnref) carry 15.6 uA through Rs. The threshold over the corners is 253.9, 254.2 and 247.6 mV at tt, slow and fast (sampler bench), both polarities within 0.001%.
- kg also drives a second tail on each comparator pair and a second pull-down on wout, so Iw doubles in cal only. Samples that stay clearly on one side of a threshold now settle within 3.5, 4.6 and 2.9 ns at tt, slow and fast (sampler bench), and no such sample at any corner disagrees with its held value.

## Still open

At slow the latest decision is still only 0.4 ns ahead of the flop.
