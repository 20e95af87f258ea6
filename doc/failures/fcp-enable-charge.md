# fcp: enabling and disabling the pump kicked vtune

## What failed

With up and dn low and vtune on the loop filter at 1.25 V, raising `en` put 136 fC on vtune within 20 ns and lowering it took 68 fC off, at tt (a probe deck). The loop's sampler corrects only about 37.5 fC a reference cycle.

## Cause

- The mirror output was cut from vtune by a 60 um pass gate. While disabled, the output node floated up to 2.49 V, and its capacitance was dumped onto vtune when the gate closed.
- With `en` low the mirror gate was pulled to vcc. After enabling, only the 0.8 uA trickle brought it back, which took over 100 ns, while the trickle's cancelling sink already pulled from vtune.
- The pass gate's own channel charge added to both edges.

## Fix

- The mirror gate now stays at rest in both states, and the output pmos is turned off at its source (mo pulled to vss) instead of at its drain, so no switch sits on vtune. With mo at vss the output leaks 0.47 nA at slow, against 0.60 nA for the pass gate.
- The cancelling sink is steered between vtune and vcc by mo and its inverse, so it starts and stops with the mirror output.
- The 2.5 V step of mo kicks the mirror gate through the output's overlap, which alone left -53 fC on vtune over 100 ns at tt. A full-size dummy output driven the other way cancelled it at every corner (within 2.5 fC) but slowed the mirror, and a MIM capacitor alone left 7 fC at slow. A half-size dummy and a 2.6 um MIM capacitor now share the work.

The fcp bench gives q_enable_fc 2.25, 3.45 and 0.40 and q_disable_fc -1.24, -0.66 and -2.26 at tt, slow and fast.
