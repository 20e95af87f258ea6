# Gate: phase 0 late and duty cycle pulled at the outputs

## What failed

With the corrected coupling, the open gate at tt still showed phase 0 about 1.4 ps late against phases 1 to 3, and every output's falling crossing about 0.9 ps early against its rising one.

## Cause

- Phase 0 also clocks the master latch, so its coupled clock node carries one more clock pair than the others.
- The stop cascode had its base on vcc, while the enable transistor that carries the high half sits on a latch output of about 2 k. The enable node dips when it takes charge, which delays the rising edge only.

## Fix

- Phases 1 to 3 carry 4.5 fF on each coupled clock node in place of the master's clock pair.
- The stop cascode takes its base from the same enable node, and a dummy held off from vlow balances the collectors.

With the final gate, the gate_open run at tt gives spacing_err_ps = 0.68 with no mismatch, and the one at slow gives 1.69. What remains is a duty-cycle error inside the gate (falling crossings early by 0.5 ps at tt and 1.7 ps at slow) that we have not traced. Extra capacitance on the cascode side of the clock pair moves it by about 0.15 ps per fF, so it is not mainly a load imbalance.
