# loop: the transistor loop is too large for the planned run time

## What failed

The architecture planned about 500 devices and 15 minutes for 0.8 us of the transistor loop. The first cut has about 1,800 (div32 301, spine 294, 13 level shifters 247, ring 205, gate 151 and the PSP-heavy PFD, pump and pulser). A power-up run of the whole deck at tt took 164 s for 25 ns and 62 s for 10 ns with KLU, about 6.5 s for each ns, so 0.8 us would take about 90 minutes a corner.

## Cause

Every device is evaluated at every step of about 5 ps, and the OSDI PSP and r3_cmc models and the self-heating VBIC are slow. KLU gave no gain.

## Fix

The closed loop in CI is the settling run with the ring and the divider fitted from the ring at the same corner, and the band shifters, which feed only the ring, left out. Its time is recorded by the loop bench in its log. The blocks' device counts are to be cut in the next issue, first the divider and the static level shifters.

## The settling run after the phase-domain stand-in

In the CI of 35dc7ec the settling run still took 76 to 93 minutes a corner, because it started from the farther window edge and its XSPICE divider forced trtol to 1 with a 6 ps step. It now starts 25 ps from the null, its ring and divider are one phase-domain stand-in with no XSPICE device, and its divider fit is a short deck of 92 ring periods in place of the whole div32 bench. The run at fast took 2004 s with a 6 ps step (development run, another ngspice and three other workers on the machine), of which about 6 minutes are set-up. The step comparison is in the note on the settling run's time step.
