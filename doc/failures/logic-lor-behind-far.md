# logic: the gate-shut check did not see the loss-of-reference timer

## What failed

The planted fault that swaps the two loss-of-reference limits (16 clk cycles in lock instead of 4) left the logic bench passing, with `failures = 0` (before the fix below). Every stop still shut the gate 26 ns after the last reference edge.

## Cause

When the reference stops in lock, the next divider edge without a reference edge leaves the PFD in its down state past the lock window. `far` is set, and the lock detector drops `lock` and the gate through the `far` path about two clk cycles before `lor` would. The bench measured only `gate_en`, so it could not tell how late `lor` came. Since the pump stays off after a drop until a reference edge has arrived, nothing else showed the late `lor` either.

The bench also read the outputs at the next clock event after each rising edge, which made every timing up to half a clk period late.

## Fix

Each stop now also checks that `lor` itself rises within 45 ns of the last reference edge (the 50 ns limit less 5 ns for the gate), because the `far` path is not something the gate-shut budget can rely on. The harness reads the outputs in the read-only phase of the rising edge's time step. With the fault the bench now reports 18 failures. The clean bench gives `lor` 33.9 ns and the gate 23.4 ns after the last edge at 96 MHz.
