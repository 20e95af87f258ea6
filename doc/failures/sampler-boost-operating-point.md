# sampler: no operating point with the bootstrapped switch

## What failed

With the first bootstrapped switch, the operating point failed at the fast corner (gmin and source stepping, then the transient operating point with "timestep too small"). Two track-mode probe runs at fast stopped before the first time step. At tt the bench's first sample came out nearly equal to the second (a quick run on a short copy of the bench), because the boost capacitor starts the transient partly charged.

## Cause

The bench and the loop decks start with clk low, so the operating point is taken in track. In track the top plate and the switch gate are joined, and the only DC path from them is the subthreshold current of the recharge pmos, whose gate sits on the same node. At -40 C that leaves the node practically floating. At the same operating point the boost capacitor holds vcc minus the input instead of vcc, so the first track has about 0.2 V less gate drive.

## Fix

- A long pmos (0.15/20 um) from vcc to each top plate, gate grounded, gives the node a DC level. It leaks about 0.1 uA while the top plate sits above vcc, a few millivolts over a 5 ns track. The operating point now converges at every corner without nodesets.
- The bench puts one 4 ns hold before the first sample, so that every sample follows a charged boost capacitor.
