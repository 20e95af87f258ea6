# logic: sdo unknown after reset

## What failed

The first reset test (`tb/run_reset.py`) reported `unknown_outputs = 1`. The unknown output was `sdo`.

## Cause

The serial port clears its flops on the OR of `csb` and the inverted `rst_n`. The test holds `csb` high from time zero, so the OR never saw a rising edge and the asynchronous clear never ran in simulation. The flop would be cleared in silicon, but the reset test must see every output known.

## Fix

`sdo` is now the shift-out flop gated by `csb`, so it is low whenever the port is not selected. The reset test then reported `unknown_outputs = 0` of 20 output bits.
