# window: the replica's turn-off detector lost its swing

## What failed

In the first tt run of the window bench with the bootstrapped sampler (probe runs at 3.2 GHz), the replica put the pfd's ref edge 774 ps after ref, although the copied switch gate crossed its threshold at 308 ps. The output gate copy alone took 240 ps, and the null landed about 0.87 ring periods off, which only looked centred at 3.2 GHz because it was close to a whole period (it ran from -0.01 to +0.06 period over 3.072 to 3.328 GHz).

## Cause

- With vth at 1.4 V the detector's common source fell to 0.3 V when the vth side took the current, so its tail left saturation and the swing collapsed to 0.18 V. The gate copy's input then stopped 30 mV short of its reference.
- The tail's mirror gate, fed through 32 kohm, was kicked by the common source's 0.9 V step and took about a nanosecond to recover.

## Fix

vth now sits at 1.75 V, the mirror runs at a shorter length with 150 fF on its gate, and the detector loads are 2 kohm, so the swing is 0.3 V at the current that the tail actually gives. With these changes the ref edge reached the pfd 492 ps after ref, but the null then sat 0.15 ring periods after the window centre at 3.072 GHz. The copy of div32's output gate took 46 ps, about 40 ps more than the fixed delays it was meant to match, because the sampler's own input path and the latch's clock-to-q are not equal. The detector now drives the cml2cmos directly, standing in for the output gate as the one CML stage ahead of it.
