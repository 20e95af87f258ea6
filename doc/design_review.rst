Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the requirements and the plan. They worked concrete cases by reading and arithmetic, with no simulation, and reported only faults that they could show. A second reading of the plan later added the cases S1 to S6. Every fix below is in the design, and no requirement was eased.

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
     - Pending: the ``model`` bench (bandwidth and margin at every corner, both reference ends and both ends of the lock window) is not built. The ring bench prints Kvco at the middle of every band today.
   * - R2
     - Gate-shut budget left out the expected interval. A 96 MHz reference stopping just after an edge gave 52 to 57 ns against 50.
     - blocker
     - ``lor`` asserts four clk cycles after the last synchronised toggle, and ``gate_en`` comes from the same flop: 41.4 ns.
     - Pending: the logic and the model's gate-shut run are not built.
   * - R3
     - A dead zone built of gate delays spreads about 2:1 over corners (0.51 T fast at 96 MHz, 1.05 T slow at 104 MHz).
     - blocker
     - The dead zone is a window built by the divider from ring edges, 1.5 ring periods wide, and the PFD gates its pump outputs off inside it (see S4).
     - Project rows ``pfd_deadzone_low`` and ``pfd_deadzone_high`` on the ``pfd`` bench at every corner (-0.80 and +0.70 ring periods at tt, ``make test``). The divider's own window position is checked by its ``div32`` block bench, and its drift at slow and fast is listed as ``div32_window_corners``.
   * - R4
     - Handover deadlock. A sampler null just outside the dead zone beat a weak FLL, ``far`` never cleared and the part ended in ``cal_fail``.
     - blocker
     - The FLL acquires alone, then ``ss_en`` rises. The FLL pump is at least 0.4 mA and stays enabled behind its dead zone, and the transconductor is clamped at ±30 µA.
     - ``loop`` bench: the FLL and sampler are both enabled, and the first reference edge sits inside the window, 90 to 95 ps from the point where the loop settles (``lock_start`` at every corner). The start at the worst null alignment (``worst_null_start``) and the model's cold start over 16 start phases are pending.
   * - R5
     - A five-bit bank can't span the corners (at most 1.69:1 against the 1.64:1 needed before extraction).
     - blocker
     - Six-bit bank, at least 2:1 at typical, codes 1 to 62 used for lock.
     - ``ring`` bench with the real phase buffers as load: ``fmin_ghz``, ``fmax_ghz`` and ``overlap_pct`` at every corner (2.31 to 4.97 GHz with 5.5% overlap at tt).
   * - R6
     - The binary search can stop a whole step from the band's middle, near a vtune rail, and drift then uses up what is left.
     - major
     - Neighbour comparison after the search, and at least 7% vtune span a band.
     - ``ring`` bench: each band's reach either side of its middle (at least 2.8% at every corner). The drift at a fixed code over temperature (``ring_drift``) and the logic bench's neighbour cases are pending.
   * - R7
     - Relock budget counted only the best path, and leakage rails vtune over a long outage (6.2 µs against 5).
     - major
     - vtune is preset to mid once the gate has shut on ``lor``, and the strong FLL crosses half a span in 1.5 µs.
     - Pending: the model's relock run is not built.
   * - R8
     - A reference that arrives after power-up ends in ``cal_fail``.
     - major
     - The search starts after 32 qualified toggles, and before the first lock ``lor`` restarts the search.
     - Pending: the logic bench is not built.
   * - R9
     - In lock the reference toggle lands on the logic clock's edge, so counts of 127 or 129 and metastable outcomes drop a good lock.
     - major
     - The toggle is sampled on the falling clk edge, and counts are accepted within one.
     - Pending: the logic bench is not built.
   * - R10
     - Tap spacing under per-instance bipolar mismatch, and dummies missing from the power table.
     - major
     - Pairs ahead of the taps are built of several separately instanced devices a side. Every phase has its own buffer with an isolation output, and all four isolation outputs carry a load alike.
     - Every phase buffer in ``addax_core`` has its isolation output, and all four drive the divider's equal input followers. The loop's power on transistors alone and the spine bench with 20 mismatch samples are pending.
   * - R11
     - CI could not finish in 30 minutes.
     - major
     - A 0.8 µs transistor loop run, short block benches, and circuit faults aimed at the short benches.
     - ``make test`` prints each command bench's wall time after ``signoff run``. The loop on transistors alone would take about 90 minutes a corner, so CI runs the settling run instead, which still takes 35 to 50 minutes a corner (``ci_time`` on the pending list).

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
     - Pending: the logic is not built, and the ring bench does not yet print the drift over temperature.
   * - S2
     - A lock near the dead-zone edge slips a whole ring period with the gate open. With crossings at +0.70 and -0.30 periods, a 20 ps drift of the divider path moves the error past 0.75 and the FLL drives the ring to the other crossing.
     - major
     - Pending a design choice: widen the window to about ±1.5 ring periods once ``lock`` is high and restore ±0.75 for reacquisition, which needs a control from the logic to the divider's window.
     - Pending: not built.
   * - S3
     - When the reference stops, the PFD holds ``dn`` from the next divider edge until ``fcp_en`` drops with ``lor``, 26 ns of 0.4 mA, and the ring loses about half a period before the gate shuts.
     - major
     - Pending a design choice: while ``lock`` is high, let the FLL pump only after a reference edge, for a width timed by the ring, so a missing edge pumps nothing.
     - Pending: not built.
   * - S4
     - The ÷4 clock can't time a dead zone of ±0.75 ring periods, because its edges are two ring periods apart, and a fallback to gate delays shrinks the window below one crossing at the fast corner.
     - blocker
     - The divider retimes its last state with latches clocked by ring phases and builds the window from ring edges a quarter period apart. The PFD takes that window as ``win``.
     - The ``pfd_deadzone`` rows at every corner, and the ``div32`` block bench, which prints the window's edges in ring periods.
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
