Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the requirements and the plan. They worked concrete cases by reading and arithmetic, with no simulation, and reported only faults that they could show. A second reading of the plan later added the cases S1 to S6, and the first loop and the changed plan were read again (L1 to L7, C1 to C5). The loop at every corner, with its model and logic, was read a third time (K, G, T and H items), and the plan changed after it once more (D1 to D5). A reading of the results tables added D6. Every fix below is in the design or its documents, and no requirement was eased.

A run named here is a bench of ``signoff/addax.toml``. Where the covering run isn't built yet, the entry says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop gain spread wider than the bandwidth window. With Kvco from 80 to 250 MHz/V and rppd's own spread on R1, crossover ran from 2.5 to 8.1 MHz and the margin fell to 48° at 250 MHz/V and 96 MHz.
     - blocker
     - Sampler gain and gm·R1 are ratios of rppd resistors, Kvco is held to 120 to 220 MHz/V over the lock windows, and the logic picks a 3-bit gm from the locked band. The loop-gain product is budgeted at 1.6:1.
     - ``model`` bench rows ``loop_bandwidth``, ``phase_margin`` and ``loop_gain_spread`` at every corner, worst over 96 and 104 MHz and both ends of the lock window, with the gm table of the register block. The model bench now takes the sampler on the running ring and gm from the charge of each pulse, and with the table set from the sampler bench's gain the loop runs above 6 MHz and below 55° at every corner (CI of 35dc7ec). The ring's new tail bias also moved the bands that the search picks at slow and fast, so the table spreads the loop gain by 2.4 to 2.5:1 there. The band-indexed table could not hold the rows (K3), and the loop-gain calibration replaced it: the rows are met at every corner at the mean calibration count (note calibration).
   * - R2
     - Gate-shut budget left out the expected interval. A 96 MHz reference stopping just after an edge gave 52 to 57 ns against 50.
     - blocker
     - ``lor`` asserts four clk cycles after the last synchronised toggle, and ``gate_en`` comes from the same flop: 41.4 ns.
     - ``model`` row ``gate_shut`` (the logic in Icarus around the event-driven loop, stop swept over eight instants at 96 and 104 MHz) and the logic bench's case with no false trip.
   * - R3
     - A dead zone built of gate delays spreads about 2:1 over corners (0.51 T fast at 96 MHz, 1.05 T slow at 104 MHz).
     - blocker
     - The dead zone is a window built by the divider from ring edges, 1.5 ring periods wide, and the PFD gates its pump outputs off inside it (see S4).
     - Project rows ``pfd_deadzone_*`` on the ``pfd`` bench for both windows at every corner, and the ``div32`` bench's window edges.
   * - R4
     - Handover deadlock. A sampler null just outside the dead zone beat a weak FLL, ``far`` never cleared and the part ended in ``cal_fail``.
     - blocker
     - The FLL acquires alone, then ``ss_en`` rises. The FLL pump is at least 0.4 mA and stays enabled behind its dead zone, and the transconductor is clamped at ±30 µA.
     - ``loop`` bench started from the acquisition edge farther from the null at every corner, and the logic bench's handover from 16 start phases (see L1).
   * - R5
     - A five-bit bank can't span the corners (at most 1.69:1 against the 1.64:1 needed before extraction).
     - blocker
     - Six-bit bank, at least 2:1 at typical, codes 1 to 62 used for lock.
     - ``ring`` bench with the real phase buffers as load: ``fmin_ghz``, ``fmax_ghz`` and ``overlap_pct`` at every corner (2.31 to 4.97 GHz with 5.5% overlap at tt).
   * - R6
     - The binary search can stop a whole step from the band's middle, near a vtune rail, and drift then uses up what is left.
     - major
     - Neighbour comparison after the search, and at least 7% vtune span a band.
     - ``ring`` bench: each band's reach either side of its middle (at least 2.8% at every corner), and the drift of the band nearest 3.2 GHz at a fixed code from -40 to 125 °C (row ``ring_drift``). The first ring drifted by 9.0, 13.1 and 6.0% at tt, slow and fast against 1.8, 1.3 and 1.5% of reach left after the search. Its tail mirror now has a follower for the base current and a reference degeneration with an rsil share, so the tail current rises with temperature (note ring-drift-temperature). With the four-section varactor that holds Kvco across each lock window (D3) the drift is +0.21, -0.12 and +0.15%, leaving 1.75, 0.87 and 1.76% of margin (ring bench at tt, slow and fast, development runs of that ring). The logic still searches again after a loss (C4). Logic bench: the band-edge cases with count errors both ways.
   * - R7
     - Relock budget counted only the best path, and leakage rails vtune over a long outage (6.2 µs against 5).
     - major
     - vtune is preset to mid once the gate has shut on ``lor``, and the strong FLL crosses half a span in 1.5 µs.
     - ``model`` row ``relock``, including an outage that left vtune at a rail.
   * - R8
     - A reference that arrives after power-up ends in ``cal_fail``.
     - major
     - The search starts after 32 qualified toggles, and before the first lock ``lor`` restarts the search.
     - Logic bench cases with the reference starting 10 µs after reset and lost mid-search.
   * - R9
     - In lock the reference toggle lands on the logic clock's edge, so counts of 127 or 129 and metastable outcomes drop a good lock.
     - major
     - The toggle is sampled on the falling clk edge, and counts are accepted within one.
     - Logic bench: the reference phase swept across the sampling edge with random resolution, lock held.
   * - R10
     - Tap spacing under per-instance bipolar mismatch, and dummies missing from the power table.
     - major
     - Pairs ahead of the taps are built of several separately instanced devices a side. Every phase has its own buffer with an isolation output, and all four isolation outputs carry a load alike.
     - Every phase buffer in ``addax_core`` has its isolation output, and all four drive the divider's equal input followers. The loop's power on transistors alone and the spine bench with 20 mismatch samples are pending.
   * - R11
     - CI could not finish in 30 minutes.
     - major
     - A 0.8 µs transistor loop run, short block benches, and circuit faults aimed at the short benches.
     - ``make test`` prints each command bench's wall time after ``signoff run``. In the CI run of 47e38bb the settling runs took 94 to 108 minutes a corner and the ten-cycle runs on transistors alone 60 to 82, and the whole ``signoff run`` 116 minutes (``ci_time`` on the pending list).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Warm-up can use up the locked band's reach. A lock at -40 °C, 1.8% from the band's middle, has 1.7% left, which 103 ppm/°C of ring drift uses before 125 °C. The reference still toggles, so ``lor`` stays low, and a latched ``lock`` keeps the gate open on an unlocked clock.
     - major
     - In lock, ``far`` or a lost ``ssok`` drops ``lock`` and ``gate_en`` at once and starts a reacquisition, with a new search if needed. The ring's drift at a fixed code must stay inside the reach that the search leaves.
     - Logic bench (``far`` in lock, and the ring stepped past its band's reach). Ring bench, row ``ring_drift``: at a fixed code the first ring drifted by 9.0, 13.1 and 6.0% from -40 to 125 °C, about 550 ppm/°C at tt against the 103 assumed here. With a tail current that rises with temperature it drifts by less than 0.25% at every corner, inside the 0.99 to 1.80% of reach that the search leaves.
   * - S2
     - A lock near the dead-zone edge slips a whole ring period with the gate open. With crossings at +0.70 and -0.30 periods, a 20 ps drift of the divider path moves the error past 0.75 and the FLL drives the ring to the other crossing.
     - major
     - The logic raises ``wide`` with ``lock``, which selects the lock window (at least 0.6 T either side) in the divider.
     - ``pfd_deadzone_lock_*`` and ``settled_lock_edge_*`` rows.
   * - S3
     - When the reference stops, the PFD holds ``dn`` from the next divider edge until ``fcp_en`` drops with ``lor``, 26 ns of 0.4 mA, and the ring loses about half a period before the gate shuts.
     - major
     - The pump is off in lock (``fcp_en`` low) while the PFD keeps watching, and ``lor`` turns both off in every state.
     - Logic bench: no pumping before ``lor`` at eight stop instants.
   * - S4
     - The ÷4 clock can't time a dead zone of ±0.75 ring periods, because its edges are two ring periods apart, and a fallback to gate delays shrinks the window below one crossing at the fast corner.
     - blocker
     - The divider retimes its last state with latches clocked by ring phases and builds the window from ring edges a quarter period apart. The PFD takes that window as ``win``.
     - The ``pfd_deadzone_*`` rows at every corner, and the ``div32`` block bench, which prints the window's edges.
   * - S5
     - The spine bench could pass the spacing row without mismatch in the ring, buffers and gate, where those add about as much as the spine.
     - major
     - The spine bench is defined as the transistor ring, phase buffers, gate and spine with all their loads and mismatch enabled in every one of them.
     - Pending: the spine bench with mismatch is not built.
   * - S6
     - The band search clocks the logic well above 208 MHz. At 104 MHz and a quarter-bank step the ring runs at 3.96 GHz and the logic clock at 248 MHz, where paths closed at 4.8 ns fail.
     - major
     - The flow is constrained to the fastest ring ÷16 clock that reset, search or retry can produce at any corner, from the ring bench's highest code frequency with margin.
     - Pending: the flow is not built.

Review of the first loop
------------------------

The first loop (every block as first-cut transistors, the settling run in CI) was read as a designer would, with the pfd bench logs of a clean-clone CI run, the lock transient and the failure notes. One reviewer who had no part in the design worked the cases by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Handover deadlock at the FLL's window edge. The FLL alone leaves the phase at a window edge near ±0.75 T, beyond the sampler's unstable points at ±0.5 T from the null, so the sampler pulls outward, ``far`` stays set and the part ends in ``cal_fail``.
     - blocker
     - The divider builds an acquisition window with each edge 0.2 to 0.45 T from the null and a lock window at least 0.6 T away, selected by ``wide``. The pump is off in lock while the PFD keeps watching. The PFD's reference passes a replica of the sampler's clock path, the divider's output gate and its cml2cmos.
     - ``div32`` bench (both windows, every corner), ``pfd`` rows ``pfd_deadzone_*`` and ``pfd_far_gap_*``, ``window`` rows, and the settling run from the farther acquisition edge with the rows ``settled_acq_edge_*``, ``settled_lock_edge_*`` and ``settled_fll_charge``. The logic bench runs the handover from 16 start phases. The window reaches the PFD's gates through the same two gates as ref and div, and the pfd rows ``pfd_gate_*`` hold its edges there. The up pulses are stretched by gates like those that lose them in the pump, so the charge edges land on the window's edges (note pfd-acquisition-edges-from-gate-delays); a pump that passes short pulses would remove that stretch.
   * - L2
     - The settling run's divider was not fitted, and its start was chosen. The stand-in's d32 left 75 ps away from where the transistor divider's leaves, which centred the null and hid L1.
     - major
     - The stand-in is fitted at the corner from a short divider fit deck (the transistor div32 on four phase buffers) that gives the ``div32`` bench's ``fit_*`` figures (d32, both windows, d4 and d16). Its pre-run prints the stand-in's d32 and window edges against that fit. The farther acquisition edge is the capture run's start (D4).
     - ``loop`` and ``capture`` benches at every corner.
   * - L3
     - Nothing ran on transistors alone, and the bias took 200 to 500 ns to start.
     - major
     - The ten-cycle run (every block, gate, spine and 16 loaded taps) from a supply ramp with ``uic``, with a power-up kick in the bias.
     - ``transistor_loop`` bench (rows ``transistor_*``, ``spur``, ``power``, ``model_agreement``), and the ``bias_start`` and ``bias_settle`` rows. The bias's core loop runs at four times its first current, so its outputs settle within 1e-4 in under 90 ns after a fast ramp (note bias-power-up-tail). The ten-cycle run now starts from the deck's operating point instead (T4), and its band fit is taken on the ring as the deck has it (note ring-fit-whole-deck-offset).
   * - L4
     - The sampler was not bootstrapped, so its turn-off followed the input level and the corner.
     - major
     - A bootstrapped switch whose gate rides on its input through a boost capacitor during track.
     - ``sampler`` rows ``sampler_toff_spread`` and ``sampler_clock_delay`` (met at every corner). The gain still spreads 0.201 to 0.319 V/rad, so ``sampler_gain`` stays pending. The ``ssok`` window rows are met at every corner since the comparator's threshold follows a Vbe (note sampler-window-threshold).
   * - L5
     - Loop gain outside its budget, because the loop bench ran gm code 3 at every corner.
     - major
     - The gm code comes from the table for the picked band in every run, and the table was set from the model bench's corner figures.
     - ``model`` rows ``loop_bandwidth``, ``phase_margin`` and ``loop_gain_spread``, and both loop benches, which print ``gm_code``. The first two are pending again, since the sampler on the ring works at 1.3 to 1.9 times the gain of its own bench (R1).
   * - L6
     - ``far`` set inside the pump's dead zone, 0.05 to 0.1 T before charge flowed.
     - major
     - ``far`` is set from the first stage of the PFD's output buffers, which passes the pulses that the pump delivers and drops the runts that it swallows.
     - ``pfd_far_gap_*`` rows, within 0.016 T at every corner (pfd bench).
   * - L7
     - The closed-loop runs exceeded their CPU budget.
     - major
     - Small shifters for static controls, KLU, and a settling run that ends once its last 20 reference cycles are settled.
     - ``.ci/run`` prints each run's wall time against its budget; the figures are in the README. The budgets were set again after the third review (T1 to T4, D5).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A replica of the sampler's clock alone leaves the null off centre at slow and fast, because the divider's clock-to-q, output gate and cml2cmos are fixed time.
     - blocker
     - The reference to the PFD passes ``refrep`` (a copy of the sampler's clock path and the divider's output gate) and its own cml2cmos.
     - ``window`` bench (``window_null_offset`` and the edge rows at 3.072, 3.2 and 3.328 GHz) and the settling run's window rows.
   * - C2
     - The two stand-in runs overran 20 minutes.
     - major
     - Separate benches for the settling and ten-cycle runs, side by side.
     - ``.ci/run`` prints each bench's wall time.
   * - C3
     - ``far`` dropped lock before ``lor`` on every reference stop, and the pump then pulled vtune.
     - major
     - ``lor`` takes precedence in every state, and after a drop in lock the pump turns on again only once a reference edge has arrived.
     - Logic bench: reference stopped in lock at eight instants, with no pumping before ``lor`` and relock within 5 µs.
   * - C4
     - A search after a second loss could never start once the ring drifted past its band.
     - major
     - The logic searches again if no lock comes within one relock budget after a loss.
     - Logic bench: the ring stepped past its band's reach while locked.
   * - C5
     - The ten-cycle run could not start in lock from ``uic``.
     - minor
     - The run starts from the whole deck's DC operating point, with the filter's C1 node at the preset through ``.ic``; vtune and C2 follow it at DC (note transistor-operating-point-vtune-ic). A pre-run stops at 15 ns, places the reference on a null and the run goes on.
     - ``transistor_loop`` bench, whose pre-run prints ``free_vs_fit_pct`` against the band fit, held by ``transistor_ring_fit``.

The reviewer also found that the pump's charge on enabling and disabling was not measured. The ``fcp`` bench prints both, held by ``fcp_enable_charge`` and ``fcp_disable_charge``.

Review after the model, the logic and every corner
--------------------------------------------------

The loop at every corner, the model and the logic were read again with a clean-clone CI run, its parameter files and the failure notes. The readers worked by reading and arithmetic, timed slices of the two closed-loop decks, and ran cases on the model and the logic bench that the bench had not used. The items of the run times and of the model's measurements are answered below. The loop-gain calibration (K3) and the logic's repairs (G1 to G5) came with the next step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The model held the pulse at its 3.2 GHz width, so the gain was 4% high at 104 MHz and 4% low at 96 MHz.
     - minor
     - The pulse is one d4 period, so the model takes Tp from the reference in use (Tp·fref is 1/8).
     - ``model`` bench's ``bw_mhz`` at 96 and 104 MHz. Unit tests hold the width at both references against 1/(8·fref).
   * - K2
     - The model's parameters were measured outside the loop: the clamp from ideal levels, Kvco from a ring fed by an ideal 50 µA, the sampler's gain read before its output settled. Those explained most of the 33 to 43% disagreement with the ten-cycle run.
     - major
     - The phase detector's charge per reference cycle against the sampling lag comes from a deck built like the loop (bias cell, ring with its buffers and loads, div32, the sampler through lvlup, the pulser on the divider's d4), with the charge per volt from a 10 ns transconductor deck at the gm code in use. Kvco comes from frequencies at each lock vtune ±50 mV on the ring fed by the bias cell.
     - ``transistor_loop`` row ``model_agreement`` at every corner, met at 10.5 to 13.6% in runs of that bench at bf0ede8 once the ring starts at 32 times the reference. The sampled charge curve still comes from two decks, because no deck that holds the transconductor beside the running ring starts (note model-loop-deck-operating-point).
   * - K3
     - No gm table indexed by band can hold the loop in 3 to 6 MHz, because the sampler's gain spreads about 2:1 with temperature and supply.
     - blocker
     - The loop-gain calibration (note calibration). With ``cal`` high the sampler's window comparator reads the hold against a bandgap-referenced 250 mV, the logic counts its duty over 256 reference cycles while vtune sweeps, and the register block maps the count and the band to one of 16 gm codes in steps of about 8%. The code range was set from the loop-like deck's phase-detector gain, about 50 to 160 µS of small-signal gm at tt, below the plan's 70 to 230 µS (note model-gm-table).
     - ``model`` bench rows ``loop_bandwidth``, ``phase_margin`` and ``loop_gain_spread`` at every corner with the count, code, bandwidth and margin printed at each lock point; ``sstx`` rows on the code steps and range; ``sampler_cal_*`` rows; logic bench calibration cases on each corner's own band table.
   * - K4
     - The agreement row and the spread budget did not close together, and the ten-cycle run started at 59.6 ps, where the transconductor slews on its clamp.
     - major
     - The ten-cycle run starts 20 to 30 ps from the null. Its old 60 ps start was the reference source's own lag to its mid-supply crossing, which the placement now takes off (note transistor-start-error-source-lag). The spread is aimed at 1.39:1 with the calibration.
     - ``transistor_start`` (at least 20 ps) and ``model_agreement`` at every corner, met in the CI of 3286e3b and pending since the calibration's cells, with which the whole deck has no operating point (note transistor-operating-point-calibration-cells); ``loop_gain_spread`` at every corner.
   * - K5
     - gm per code at slow stepped 1.5 to 4.8% where tt stepped up to 36%, because the charge deck's 7.05 ns reference was not a whole number of d4 periods, and Kvco came from a quadratic across the varactor's steps.
     - major
     - A 10 ns reference, two cycles per setting, and Kvco from the frequencies at the lock vtune ±50 mV.
     - ``model`` bench, which prints gm per code and Kvco at each lock point at every corner.
   * - T1
     - CI ran 113 to 118 minutes on 8 cores, because the two closed-loop runs started late and each reran block decks before its own deck.
     - blocker
     - The closed-loop rows come first in the locked file, each closed-loop bench makes its band pick and fits from short decks, and the block benches over 3 minutes were shortened (notes ring-bench-time and block-bench-time).
     - ``.ci/run`` prints each run's wall time against its budget. The CI time and the benches still over budget stand in ``signoff/pending`` (``ci_time``, ``bench_time``).
   * - T2
     - The settling run's start from the farther window edge doubled its length on the filter zero's tail.
     - major
     - The settling run starts 25 ps from the settled null, and the farther-edge start is ``make handover``, outside CI (note handover).
     - ``lock_start`` and the settling run's wall time; ``make handover`` at tt.
   * - T3
     - The behavioural ring pinned the step at 6 ps, and the XSPICE divider forced trtol to 1.
     - major
     - One phase-domain stand-in for ring and divider, with no XSPICE: a capacitor holds the ring's phase, and the phases, d4, d16, d32 and both windows are functions of it. A longer step moved the settled offset by 0.105 to 0.195 ps against the 0.1 ps allowed, so the run keeps 6 ps (note settling-step). The deck sets trtol to 1 itself, because a reference edge at a coarse step stopped the run (note loop-reference-edge-timestep).
     - ``loop`` bench at every corner, whose pre-run prints the stand-in's frequency and edges against the fits.
   * - T4
     - The ten-cycle run spent 120 of its 229 ns waiting for the bias after a supply ramp.
     - major
     - The run starts from the whole deck's DC operating point (gmin stepping), kicks the ring at 1 ns and places the reference about 20 ns in. At slow the operating point needs a 1 TΩ shunt, which breaks it at tt and fast, so the shunt is tried second (note transistor-slow-operating-point). When the first pre-run finds the ring more than 0.02% off, the deck starts again with the preset moved by that error (note transistor-drift-against-the-step).
     - ``transistor_loop`` wall time and its pre-run, which prints ``free_vs_fit_pct``, held within 0.3% by ``transistor_ring_fit``.
   * - H1
     - The loop that closes the logic had more margin than the rows: the event loop started the charge at the reference edge on a straight tuning line, while the sampled form used the pulse delay and the fitted curve.
     - minor
     - The event loop takes the sampled form's pulse delay and tuning curve.
     - ``model`` bench's ``coldstart_us``, ``gate_shut_ns`` and ``relock_us``, and a unit test that both forms give the same tuning curve.

   * - G1
     - In lock the reference edge landed on the synchroniser's sampling edge, and the harness never put it there.
     - major
     - Two full rising-edge stages for the reference toggle. The harness ties clk to the divider edge and resolves late by one cycle at random.
     - ``logic`` bench: the reference phase swept across the sampling edge with random resolution.
   * - G2
     - The pump ran before ``lor`` in an attempt after a search.
     - major
     - The short ``lor`` limit in every attempt, and the pump held after the FLL starts until a toggle arrives.
     - ``logic`` bench: the reference stopped during an attempt and during the handover.
   * - G3
     - Short dropouts during the search biased a count, and ``lor`` was ignored in ``cal_fail``.
     - major
     - A gap of more than six clk cycles restarts the count window. ``lor`` is honoured in every state and leaves the failed state for a fresh search, with a sticky status bit.
     - ``logic`` bench: dropouts of 20, 65 and 200 ns during the search, and a stop and return in ``cal_fail``.
   * - G4
     - The relock budget was counted in clk cycles.
     - major
     - Every budget counted in reference toggles (the attempt's 464 toggles are 4.83 µs at 96 MHz).
     - ``logic`` bench: the new search's start after a loss at 96 and 104 MHz.
   * - G5
     - The logic could not close timing at the fastest clock, had a falling-edge flop and a register reset from logic, and decoded its outputs from the state.
     - major
     - A registered toggle and registered outputs, one more cycle for the count capture and the bracket choice, the register port's reset from ``rst_n`` alone, and no falling-edge flop. A Yosys synthesis on the kit's cells runs in ``make test`` and fails on a latch, a falling-edge flop or an unknown cell.
     - ``tests/test_synthesis.py``. The timing itself is the flow's (``flow`` pending): an estimate on the unsized netlist at 2.53 ns on the slow library still fails, so the flow must size and buffer it.

Review of the plan changed after that review
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The gain count can read a sampled phase that doesn't sweep, and a stuck comparator passes.
     - blocker
     - vtune sweeps about 150 mV during the count, and an impossible count repeats once and then sets ``cal_fail``. The FLL pump carries two 8.7 µA sweep sources, and the last two search windows trace a triangle of about ±75 mV about mid, whose mean is mid, so the search's own counts stay unbiased. A count is valid only within its possible range and with enough changes of the comparator.
     - ``fcp`` rows ``fcp_sweep_*``; ``sampler_cal_*`` rows; logic bench cases at the degenerate offsets, with a stuck comparator and with the reference stopping during the count; the model bench's count range over offsets and start phases (note model-calibration-count-scatter).
   * - D2
     - The cold start exceeds 20 µs with the calibration unless the count overlaps the search.
     - major
     - The count overlaps time that the sequence spends anyway: the search's last two windows.
     - ``cold_start`` at every corner (model bench with the logic), and the logic bench's retry and repeat cases.
   * - D3
     - The loop-gain product can't reach 1.39:1 with Kvco at 1.65:1 across a window.
     - major
     - Kvco within 1.2:1 across each lock window, held by the ring: four varactor sections a side with their channels at vcc and at 0.88, 0.80 and 0.72 of vcc, so that their steps tile the window (note ring-kvco-flat-drift).
     - ``ring`` row ``kvco_window_spread`` at every corner; ``loop_gain_spread``.
   * - D4
     - The settling run no longer tests the handover once it starts inside the window.
     - major
     - A capture run from the farther acquisition-window edge for 15 reference cycles at every corner.
     - ``capture`` bench rows ``capture_start``, ``capture_correction``, ``capture_clamp``, ``capture_far`` and ``capture_fll_charge`` at every corner.
   * - D5
     - The run budgets did not close, because the ten-cycle run reran the model's block measurements, about 23 to 26 minutes.
     - major
     - One loop-like sampling deck replaces the four runs of the sampler on the running ring, and the ten-cycle run's comparison takes its parameters from the same short decks through one call.
     - ``.ci/run`` wall times per bench and corner.
   * - D6
     - The results tables did not say which bandwidth they give, and the closed loop's -3 dB point lies above the crossover.
     - minor
     - Their labels name the unity-gain crossover of the sampled open loop.
     - The README's results table; the calibration note.
