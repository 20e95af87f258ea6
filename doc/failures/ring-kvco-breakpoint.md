# ring bench: the Kvco deck stopped on a source's breakpoint

## What failed

The first Kvco deck of the ring bench ran every band in one transient and stepped vtune with a pwl source, a 0.2 ns ramp between levels 0.1 V apart. At slow (bench `ring`, development run with the two-section ring) it stopped at 241.638 ns with "timestep too small" (step 6.25e-24 s), at the start of band 23's ramp from 1.05 to 1.15 V, naming a transistor of the ring's second pair. The bench printed no Kvco figures and failed. Run again with every event 1.3 ps later, the deck stopped at the same ramp (241.639 ns).

With vtune from a B source of tanh steps, which sets no breakpoints, the same deck stopped at 258.246 ns, this time at the start of a band bit's pwl edge (development run at slow). The same decks at tt and fast, 285 to 330 ns long, ran through.

## Cause

As in "loop: the pre-run stopped at a breakpoint on its own time grid", each stop is at a source breakpoint that the time points reached a hair short of, after which ngspice cut its step to the gap. A shift of 1.3 ps leaves the ring's phase against the ramp almost the same, so the retry met the same corner. The ring itself has no part in it. We have seen it only past 240 ns and only at slow, where the sweep's 199 ns deck has never stopped.

## Fix

- vtune comes from the B source of tanh steps (10 to 90% in about 0.1 ns, centred 0.1 ns after each switch). The band bits keep their pwl sources, because they switch only between bands.
- The schedule is cut between bands into decks of at most 45 points (about 55 ns), each timed from zero.
- A deck that stops with "timestep too small" runs once more with the ring's kick 37 ps later, which moves every ring edge against the sources' breakpoints. A second stop fails the bench.

Every deck since then, at tt, slow and fast with the old ring and the new one, has run through without the second try.
