# Gate and spine: first tap pulse after a restart too narrow at the slow corner

## What failed

We ran phase buffers, gate, spine and lane loads together at the slow corner (ss, 2.375 V, 125 C, no mismatch) with one enable fall and rise. The first pulse after the restart was 43.5% of the period at the taps and 46.4% at the gate outputs, against the 45% row. Every other pulse was above 48%.

## Cause

- After a 3 ns stop every stage downstream of the gate has settled to its full static level, while in steady toggling it never quite does. The first rising edge therefore starts further away and crosses late. At the slow corner the gate output with 1.5 k loads had a time constant near 70 ps, and its first rise came 7.9 ps late. The spine added another 8 ps.
- While stopped, one side of every spine pair carries the whole tail current and warms up (npn13G2 Nx=1 has about 11 K/mW and a 5 ns thermal time constant). The offset this leaves decays over several nanoseconds after the restart.
- Doubling the line driver emitters (Nx=2) to cut its heating made the result worse (39.1%), because the larger input capacitance slowed the gate output.

## Fix

- The gate output loads are 1.1 k (0.24 V swing at 0.22 mA) in place of 1.5 k.
- The tap loads are 1.1 k (0.3 V swing at 0.27 mA) in place of 1.3 k.

The same run then gives 45.5% at the worst tap and a first rise 4.8 ps late at the gate. The margin is thin. The next steps would be a faster gate output stage or a line driver with a smaller input capacitance.
