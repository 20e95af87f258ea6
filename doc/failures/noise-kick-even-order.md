# noise: the mean impulse sensitivity followed the sign of the kick

## What failed

With one kicked ring beside an unkicked reference, 1 fC kicks at tt gave an rms sensitivity of 0.464 and a mean of -0.0037. The same run with -1 fC kicks gave 0.457 and +0.0014. The flicker coefficient a3 rests on that mean, and it moved by 26% between runs of 20 and 24 kicks.

## Cause

The ring's phase response to 1 fC, about 3% of the node's charge swing, still has an even-order part of the same size as the true mean of the sensitivity, which is small because the stage rejects common mode.

## Fix

Both copies are now kicked at the same instants, one with +1 fC and one with -1 fC, and half the difference of their edges is the shift. The even-order part cancels, and the run costs the same. At tt the rms is 0.471 and the mean -0.0014.

The flicker coefficient remains the least certain figure. At fast it read 9.4e5 rad^2 Hz with one-sided kicks and 3.9e5 with the paired kicks, so it should be taken as good to a factor of about two or three. The bench also gives the bound with the slow node noise added coherently over the eight nodes (`ring_s3_coherent_bound` in noise.json), which is eight times the figure.
