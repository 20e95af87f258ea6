# Addax loop logic

The logic runs from the ring divided by 16 and brings the loop from reset to a locked, gated clock. It waits for 32 reference toggles, searches the band with vtune preset to mid, runs the FLL alone until `far` has been clear for 64 reference cycles, closes the sampling loop (`ss_en`) and raises `lock` after a clean 256-cycle count window. In lock it widens the PFD window, turns the pump off and opens the gate one cycle later.

| File | Block |
|---|---|
| `addax_logic.sv` | Top, reset and input synchronisers |
| `addax_sequencer.sv` | States, loop controls, retry and loss handling |
| `addax_search.sv` | Binary search, walk from a frozen band, choice of the nearer bracket code |
| `addax_window.sv` | Toggle count over 256 clk cycles (one in the search, one in the lock detector) |
| `addax_handover.sv` | Preset hold after a drop, FLL quiet time, `ss_en`, relock budget |
| `addax_lockdet.sv` | Lock window and loss in lock |
| `addax_lor.sv` | Reference toggle synchroniser, loss-of-reference timer, gate flop |
| `addax_regs.sv` | Serial port, gm table, status |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk, rst_n | in | ring ÷16; reset asserted at once, released on clk |
| ref | in | reference; a flop on its rising edge toggles and only the toggle is synchronised (`\ref` in the source, because `ref` is a keyword) |
| far | in | PFD error beyond the window since the last `pfd_clr` |
| ssok | in | held sample within ±60° of the null |
| sck, sdi, csb, sdo | in, out | serial port |
| band[5:0], gm[2:0] | out | band code, transconductor code from the table |
| vt_pre, fcp_en, pfd_en, ss_en, wide, pfd_clr | out | loop controls |
| gate_en, lock, lor, cal_fail | out | spine gate and status |

## Sequence

| State | vt_pre | pfd_en | fcp_en | ss_en | Leaves when |
|---|---|---|---|---|---|
| qualifying | 1 | 0 | 0 | 0 | 32 toggles, to the search, or straight to an attempt once the part has locked before |
| searching | 1 | 0 | 0 | 0 | the search has chosen a band |
| attempt | during the preset hold | after the hold | after the hold | after 128 clk cycles without `far` | `lock_ok`, or the 1024-cycle budget runs out |
| locked | 0 | 1 | 0 | 1 | `far` or a lost `ssok` (to an attempt with a preset hold) |
| failed | 1 | 0 | 0 | 0 | reset only, with `cal_fail` set |

The search starts at code 31 and halves the range 1 to 62 with each 256-cycle window, so it takes six windows. The codes either side of the final boundary have both been counted by then (one window more at an end of the range), and the one nearer to 128 toggles is kept, with the other held for the retry. A count within 127 to 129 is accepted for lock, because in lock the synchroniser can slip one toggle either way.

When an attempt after a search runs out of budget, the other code of the bracket is tried once with a preset hold, and a second failure sets `cal_fail`. When an attempt after a loss in lock runs out, the band is searched again by walking one code at a time from the frozen band until the count crosses 128.

After a drop in lock, vtune is preset for 64 clk cycles and the pump turns on only once a reference toggle has been seen in that time. A stopped reference therefore never pumps before `lor`.

## Loss of reference

`lor` is set four clk cycles after the last synchronised toggle while locked or relocking, and sixteen cycles otherwise, because during the search the ring can run at up to twice the lock rate. The flop that drives `gate_en` is cleared on the same edge, and `gate_en` is also gated by `lock`, so a drop shuts the gate on the edge that drops `lock`. `lor` turns off the pump, the PFD and the sampler loop at once and presets vtune once the gate has been shut for four cycles. Before the first lock `lor` restarts the search. After it the band stays frozen and the loop relocks once 32 toggles have arrived.

The first synchroniser stage samples on the falling clk edge. In lock the reference edge sits within the PFD window of the divider edge, which is also the rising clk edge, so it is half a period from the sampling flop.

## Registers

Frames are 16 bits, MSB first, sampled on the rising `sck` edge with `csb` low: a read bit (1 to read), a 7-bit address and 8 data bits. Read data is shifted out on `sdo` from the falling edge after the address. The status and band are read across from the clk domain without a synchroniser, so a read can return a mix of old and new bits and should be repeated. The clk domain reads the gm table in the same way, so the table must be written while the loop is not locked.

| Address | Name | Access | Content | Reset |
|---|---|---|---|---|
| 0x00 | status | read | cal_fail (bit 5), lor (bit 4), lock (bit 3), state (bits 2:0) | 0x00 |
| 0x01 | band | read | band code | 32 |
| 0x10 to 0x17 | gm table | read, write | gm code for bands 8n to 8n+7 (bits 2:0) | 5, 5, 5, 2, 2, 2, 0, 1 |

The search picks low codes at the slow corner, where the loop gain is lowest, and high codes at the fast corner, where Kvco is highest, so the defaults fall from 5 to 2 across the table.

## Verification

`tb/run_logic.py` runs the cocotb testbench in Icarus, closed around the event-driven loop in `model/events.py`, and prints `failures`, `checks` and `cal_fail_flagged`. With `--measure PARAMS.json` it prints `coldstart_us`, `gate_shut_ns` (logic only, the gate's own delay is not included) and `relock_us` for that parameter file. `tb/run_reset.py` runs the reset test and prints `unknown_outputs` and `outputs_checked`.
