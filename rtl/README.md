# Addax loop logic

The logic runs from the ring divided by 16 and brings the loop from reset to a locked, gated clock. It waits for 32 reference toggles and searches the band with vtune preset to mid. During the last two windows of the search it releases vtune, sweeps it with the FLL pump's small sources and counts how often the sampler's window comparator is inside the calibration threshold. That count and the chosen band give the transconductor's gm code. The FLL then runs alone until `far` has been clear for 64 reference cycles, the sampling loop is closed (`ss_en`) and `lock` rises after a clean 256-cycle count window. In lock the PFD window is widened, the pump is turned off and the gate opens one cycle later.

Every loop control and status output comes from a flop, and every flop is clocked on a rising edge, because the kit has no falling-edge flop.

| File | Block |
|---|---|
| `addax_logic.sv` | Top, reset and input synchronisers |
| `addax_sequencer.sv` | States, loop controls, retry and loss handling |
| `addax_search.sv` | Binary search, walk from a frozen band, choice of the nearer bracket code |
| `addax_window.sv` | Toggle count over 256 clk cycles with the gap rule (one in the search, one in the lock detector) |
| `addax_cal.sv` | vtune sweep, window comparator count, its judgement and the gm code |
| `addax_cal_tables.svh` | Count limits, gain edges and gm base per band, written by `model/calibration.py` |
| `addax_handover.sv` | Preset hold after a drop, FLL quiet time, `ss_en`, relock budget |
| `addax_lockdet.sv` | Lock window and loss in lock |
| `addax_lor.sv` | Reference toggle synchroniser, loss-of-reference timer, gate flop |
| `addax_regs.sv` | Serial port, status, calibration results, gm trim and override |
| `synth.py` | Yosys synthesis on the kit's standard cells, with the netlist checks |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk, rst_n | in | ring ÷16; reset asserted at once, released on clk |
| ref | in | reference; a flop on its rising edge toggles and only the toggle is synchronised (`\ref` in the source, because `ref` is a keyword) |
| far | in | PFD error beyond the window since the last `pfd_clr` |
| ssok | in | held sample within ±60° of the null, or within the calibration threshold while `cal` is high |
| sck, sdi, csb, sdo | in, out | serial port |
| band[5:0] | out | band code |
| gm[3:0] | out | transconductor code, 16 geometric steps of about 8% |
| vt_pre, fcp_en, pfd_en, ss_en, wide, pfd_clr | out | loop controls |
| cal | out | sampler's window comparator on the calibration threshold |
| sweep_up, sweep_dn | out | FLL pump's small sources into or out of vtune, never both high |
| gate_en, lock, lor, cal_fail | out | spine gate and status |

## Sequence

| State | Code | vt_pre | cal | pfd_en, fcp_en, ss_en | Leaves when |
|---|---|---|---|---|---|
| qualifying | 0 | 1 | 0 | 0 | 32 toggles, to the search, or straight to an attempt once the part has locked before |
| searching | 1 | 1, 0 in the sweeping windows | 1 from the first sweeping window | 0 | the search has chosen a band |
| counting | 5 | 1 | 1 | 0 | the count of 256 toggles is complete and judged |
| repeating | 6 | 0, with the sweep | 1 | 0 | the second count is complete and judged |
| attempt | 2 | during the preset hold | 0 | pump and PFD after a fresh toggle, ss_en after 64 toggles without `far` | `lock_ok`, or the relock budget runs out |
| locked | 3 | 0 | 0 | pfd_en and ss_en | `far` or a lost `ssok` (to an attempt with a preset hold) |
| failed | 4 | 1 | 0 | 0 | `lor`, to a fresh search once the reference is back |

The search starts at code 31 and halves the range 1 to 62 with each 256-cycle window. The codes either side of the final boundary have both been counted by then, and the one nearer to 128 toggles is kept, with the other held for the retry. A count within 127 to 129 is accepted for lock, because in lock the synchroniser can slip one toggle either way. The band output follows the trial code one cycle before each window starts counting.

A gap of more than six clk cycles without a toggle spoils a search window. The fastest search clock (395 MHz) gives a toggle every four or five cycles, and a late synchroniser can stretch one gap by a cycle, so six is the shortest safe limit. A spoiled window is counted again from the first toggle after the gap, so the missing toggles never bias a count. A sweeping window first runs to its end, so vtune comes back to mid before it starts again.

In an attempt, the pump turns on only after a toggle that arrives at least four cycles after the FLL started. Four cycles cover the synchroniser and the registered toggle, so the toggle comes from an edge after the start. After a drop in lock vtune is preset for 32 toggles, and the pump starts on the last of them. A reference that has stopped before either start therefore never pumps. A reference that stops while the pump runs can still pump for about two clk cycles before `lor`, because `lor` needs four cycles without a toggle.

When an attempt after a search runs out of budget, the other code of the bracket is tried once with a preset hold, and a second failure sets `cal_fail`. When an attempt after a loss in lock runs out, the band is searched again by walking one code at a time from the frozen band until the count crosses 128.

## Calibration

The loop gain depends on the sampler's gain on the running ring, which the band alone does not tell. With `cal` high the window comparator's `ssok` is high while the held sample is inside the calibration threshold. Over a uniformly swept phase its duty falls as the sampler's gain rises, so the count of high samples measures the gain.

The two sweeping windows are the first search window whose range holds at most four codes and the window after it. From the full range that is always the fifth and the sixth window. When the bracket closes after the fifth window (boundary at code 31), the upper code of the bracket is counted once more under the sweep, so every search takes six windows and the count always spans two. In each sweeping window vt_pre is low and the pump, PFD and `ss_en` are off. `sweep_dn` is high for clk cycles 0 to 63 of the window, `sweep_up` for 64 to 191 and `sweep_dn` again for 192 to 255. vtune then traces a triangle about mid, so the window's toggle count is unbiased to first order, while the sampled phase sweeps the ring period whatever offset the search has left.

The count starts one cycle into the first sweeping window and runs for exactly 256 toggles, across the gap between the windows. At each toggle it adds the synchronised `ssok` to N (0 to 256) and counts a change when `ssok` differs from the previous toggle. If the toggles are not complete when the search ends, the sequencer holds in the counting state, with vt_pre high and the sweep off, until they are. A count is valid when CAL_COUNT_MIN ≤ N ≤ CAL_COUNT_MAX and there are at least CAL_MIN_CHANGES changes. An invalid count is repeated once at the chosen band, with vt_pre low and the sweep repeated in free-running 256-cycle frames, for exactly 256 toggles. A second invalid count sets `cal_fail` with the gate shut. The repeat is cut short when its last toggle arrives, so vtune can start the attempt up to 75 mV from mid.

The count is judged in two cycles after its last toggle: one for the edge compares and the validity, one for the number of edges passed. The map is

    gain_steps = number of k in 0..14 with N >= CAL_EDGES[k]
    code       = clamp(GM_BASE[band] + gain_steps + gm_trim, 0, 15)

where GM_BASE is signed per band code and gm_trim is the signed register below. The code follows the chosen band a cycle after it changes and is loaded onto `gm` during the attempt, so the FLL, the handover and lock all use it. A relock from frozen codes keeps it. A retry in the neighbouring band or a walk keeps N and loads the code for the new band during the attempt that follows. A new search counts again. Until the first count, `gm` is 8.

The constants come from `addax_cal_tables.svh`, which `model/calibration.py` writes and `addax_cal.sv` includes, so every tool that reads the RTL needs `rtl/` on its include path.

## Loss of reference

The reference toggle passes two rising-edge synchroniser stages and is registered once more before the blocks use it. In lock the reference edge lands on the rising clk edge, so the first stage gets a whole period to resolve. `lor` is set four clk cycles after the last synchronised toggle in an attempt or in lock (toggles come every two cycles there, never more than three). Before a band is chosen the limit is sixteen cycles, because the ring can run at up to twice the lock rate. The loss-of-reference timer takes the synchronised edge a cycle before the registered toggle, which keeps `lor` about seven clk cycles after the last reference edge. Because the limit can shorten while the timer runs, the timer is compared with at least the limit.

The gate flop is cleared on the edge that sets `lor` and on the edge that leaves lock, and it opens one cycle after `lock`. The pump, the PFD and `ss_en` fall on the edge that sets `lor`. vtune is preset once the gate has been shut for four cycles. `lor` is honoured in every state. Before the first lock it restarts the search, and after it the band stays frozen and the loop relocks once 32 toggles have arrived. In the failed state `lor` also clears the record of a lock, so the part searches afresh once the reference is back. The sticky `cal_failed` bit stays set until reset.

## Budgets

The budgets that the specification gives in time are counted in reference toggles. The relock budget is 464 toggles from the start of an attempt, 4.83 µs at 96 MHz and 4.46 µs at 104 MHz, so a new search after a loss starts within 5 µs of the drop. The preset hold is 32 toggles and the FLL's quiet time is 64 toggles. The lock window and the search windows stay in clk cycles, because they compare the ring with the reference.

## Registers

Frames are 16 bits, MSB first, sampled on the rising `sck` edge with `csb` low: a read bit (1 to read), a 7-bit address and 8 data bits. Read data is launched on `sdo` just after the rising edge that completes the address and on each rising edge after it, so the controller samples each bit on the next rising edge. A flop clocked by the rising edge of `csb` marks the end of each frame, which keeps `csb` out of the port's reset. The port is reset by `rst_n` alone.

Values read from the clk domain cross without a synchroniser, so a read that meets a change can return a mix of old and new bits and should be repeated. The trim and the override are synchronised into the clk domain bit by bit. The override code must be written with the override disabled, and the override enabled in a later frame.

| Address | Name | Access | Content | Reset |
|---|---|---|---|---|
| 0x00 | status | read | cal_failed (bit 6, sticky), cal_fail (bit 5), lor (bit 4), lock (bit 3), state code (bits 2:0) | 0x00 |
| 0x01 | band | read | band code | 32 |
| 0x02 | count | read | N bits 7:0 | 0 |
| 0x03 | result | read | valid (bit 7), N bit 8 (bit 0) | 0 |
| 0x04 | changes | read | changes of `ssok` in the count (saturates at 255) | 0 |
| 0x05 | gm | read | gm code in use (bits 3:0) | 8 |
| 0x10 | gm_trim | read, write | signed trim added to the map (bits 3:0, -8 to 7) | 0 |
| 0x11 | gm_override | read, write | enable (bit 7), code (bits 3:0) | 0 |

## Verification

`tb/run_logic.py` runs the cocotb testbench in Icarus, closed around the event-driven loop in `model/events.py`, and prints `failures`, `checks` and `cal_fail_flagged`. With `--measure PARAMS.json` it prints `coldstart_us`, `gate_shut_ns` (logic only, the gate's own delay is not included) and `relock_us` for that parameter file. `tb/run_reset.py` runs the reset test and prints `unknown_outputs` and `outputs_checked`.

`rtl/synth.py` reads the RTL with Yosys's `read_slang`, synthesises `addax_logic`, maps flops and logic to the typical 1.2 V liberty of the SG13G2 standard cells and prints `cells` and `flops`. It fails on a latch, a falling-edge flop, a cell outside the liberty, a missing Yosys or liberty file, or a report it cannot parse. `tests/test_synthesis.py` runs it from `make test` and also plants a falling-edge flop and a latch to show that both are caught. Timing is left to the OpenROAD flow, which must be constrained to the fastest ring/16 clock.
