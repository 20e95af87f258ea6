# Addax

Addax is the 3.2 GHz eight-phase receive clock of a four-lane 12.8 Gb/s serial receiver on IHP SG13G2. It is a sub-sampling PLL. A bootstrapped sampler takes the ring's phase directly at every 100 MHz reference edge, so no divider sits in the locked loop. A divide-by-32 frequency-locked helper brings the ring within reach of the sampler and then stands back behind a dead zone built by the divider from ring edges: a narrow acquisition window during the handover, and a wide lock window once `lock` rises, when the helper's pump is off. A four-stage differential HBT ring with a 6-bit switched-capacitor band bank gives eight phases, and a CML spine with a runt-free gate carries them to four lane taps. Logic clocked by the ring divided by 16 runs the start-up, band search, handover, loss-of-reference and lock detection, and opens the gate only when the loop is good.

```
 ref ─┬─► lvlup ─► sampler ─► sstx ─(pulse)─┐            ┌──► phbuf ×4 ─► gate ─► spine ─► taps (4 lanes × 8 phases)
      │               ▲          ▲          ▼            │        │
      │               │       pulser ◄── div32 d4        │        └─► div32 ─┬─ d32, window ─► cml2cmos ─► pfd ─► fcp ─┐
      │               └─ phase 0 (isolation output) ─ ring ◄── vtune ◄── lf ◄───────────────────────▲─────────────────┘
      ├─► lvlup ─► refrep ─► cml2cmos ─► pfd (replica of the sampler's clock and the divider's output path)
      │                                         ▲ band[5:0]                  └─ d16 ─► cml2cmos ─► clk_logic
      └──────────────────────────────► logic (clk_logic): sequencer, band search, handover, LOR, lock, registers
 bias (bandgap) ─► one 50 µA reference to every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `cells/`. `cells/addax_core.spice` (the loop) and `cells/addax.spice` (loop, gate and spine) connect them. The logic is SystemVerilog in `rtl/`, with its bench in `tb/`, and the loop model is the Python package `model/`.

| Part | View | Status |
|---|---|---|
| Analog blocks (`cells/`) | schematic with estimated wire loads | every block on transistors; nothing drawn yet |
| Logic (`rtl/`) | RTL, Icarus, Yosys | self-checking bench around the model's event-driven loop with 12 listed misses, reset test, synthesis on the kit's cells; the OpenROAD flow is not written yet |
| Loop model (`model/`) | Python | time-invariant and sampled loops, folded plateau, jitter by source, phase step, the loop-gain calibration and its tables; parameters measured in decks built like the loop |
| Closed loop | schematic | settling run and capture run (phase-domain ring and divider, every other loop block on transistors) and ten-cycle run on transistors alone, all in CI at every corner |

## Results

Every figure is from the clean-clone CI run of commit f83c7bb (`.ci/run`, `signoff run` on `signoff/addax.toml`) at the three corners of the locked limits. It took 2572 s in all on 8 cores, 1931 s of them in signoff's spec check and 616 s in the planted faults, and its verdict was SIGNOFF OPEN: every failing row is on the pending list. The commits after it change only this README, the plots and the closing documents. The ten-cycle run (transistor_loop) gave no figures there: with this round's ring and sampler its whole deck has no DC operating point (doc/failures/transistor-operating-point-calibration-cells.md), so its rows are empty below and stand pending; their last figures, on the earlier cells, are those of the clean-clone CI of 3286e3b (start 26.0, 26.4 and 26.0 ps, correction 1.00, 1.01 and 1.03, spur -63.2, -63.5 and -61.7 dBc, power 83.6 mW at tt). Circuit figures are schematic with estimated wire loads, and nothing is drawn yet. Model figures come from the Python model, whose parameters the model bench measures at the same corner in decks built like the loop. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The table is printed by `doc/results_table.py` from the run's `build/signoff/addax/spec`.

| Row | Limit | tt | slow | fast | Run, view |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.0 | 2.314 | 2.018 | 2.741 | ring bench, schematic |
| band_high (GHz) | at least 3.4 | 4.853 | 4.021 | 5.828 | ring bench, schematic |
| band_overlap (%) | at least 2 | 6.03 | 4.32 | 6.73 | ring bench, schematic |
| ring drift, -40 to 125 C (%) |  | 0.21 | -0.12 | 0.15 | ring bench, schematic, band nearest 3.2 GHz |
| ring_drift margin (%, project row) | at least 0 | 1.75 | 0.87 | 1.76 | ring bench, reach left after the search less the drift |
| kvco_window_spread (project row) | at most 1.2 | 1.149 | 1.157 | 1.145 | ring bench, worst band whose lock window meets 3.072 to 3.328 GHz |
| kvco_window_max (MHz/V, project row) | at most 220 | 224 | 208 | 228 | ring bench, those lock windows |
| sampler gain in the loop (V/rad) |  | 0.509 | 0.327 | 0.562 | model bench, sampling path deck built like the loop |
| sampler gain as the comparator latches (V/rad) |  | 0.543 | 0.349 | 0.611 | model bench, the same deck, hold read as the clock falls |
| calibration threshold (mV) |  | 248.4 | 253.0 | 241.9 | model bench, sampler with the bias cell |
| calibration count of 256 |  | 77 | 132 | 66 | model bench, from the comparator's gain |
|  |  | 53 | 99 | 42 | model bench, least over the search's offsets and start phases |
|  |  | 107 | 164 | 95 | model bench, greatest |
| gm code at the target |  | 4 | 12 | 4 | model bench, the map at 3.2 GHz's band |
| sampler null after its clock's 50% crossing (ps) |  | -17.5 | -16.6 | -21.0 | model bench, sampling path deck |
| phase detector (fC/rad) |  | 52.8 | 52.5 | 63.1 | model bench, charge per cycle at the gm code in use |
| Kvco at the lock points (MHz/V) |  | 161 | 176 | 159 | model bench, least, ring with the bias cell at vtune ±50 mV |
|  |  | 239 | 211 | 228 | model bench, greatest |
| loop_bandwidth (MHz, unity-gain crossover of the sampled open loop) | 3 to 6 | 3.62 | 3.76 | 3.90 | model bench, model (sampled form, lock point nearest a limit) |
|  |  | 4.78 | 4.35 | 4.80 | model bench, model (greatest over the lock points) |
| loop_bandwidth_swept_low (MHz, unity-gain crossover of the sampled open loop, project row) | at least 3 | 2.90 | 3.21 | 2.95 | model bench, model at the least swept count |
| loop_bandwidth_swept_high (MHz, unity-gain crossover of the sampled open loop, project row) | at most 6 | 6.44 | 5.02 | 6.51 | model bench, model at the greatest swept count |
| phase_margin (deg) | at least 55 | 61.2 | 61.6 | 59.9 | model bench, model |
| loop_gain_spread (project row) | at most 1.6 | 1.35 | 1.17 | 1.26 | model bench, model |
| cold_start (µs) | at most 20 | 12.0 | 12.1 | 11.9 | model bench, logic RTL around the model's event loop |
| gate_shut (ns) | at most 50 | 26.0 | 26.0 | 26.0 | model bench, logic RTL around the model's event loop |
| relock (µs) | at most 5 | 3.99 | 4.13 | 4.28 | model bench, logic RTL around the model's event loop |
| jitter (ps, estimate) | at most 6 (4.5 stretch) | 2.39 | 2.31 | 2.37 | model bench, model from device noise |
| lock_start (ps) | at least 20 | 26.0 | 28.6 | 21.6 | loop bench, settling run (phase-domain ring and divider, rest schematic) |
| lock_ratio_tt, lock_ratio | 31.99 to 32.01 | 32.0001 | 32.0001 | 32.0001 | loop bench, settling run |
| lock_wander_tt, lock_wander (ps) | at most 1 | 0.55 | 0.77 | 0.69 | loop bench, settling run |
| settled_acq_edge_low (ring periods) | -0.45 to -0.2 | -0.283 | -0.260 | -0.302 | loop bench, settling run |
| settled_acq_edge_high (ring periods) | 0.2 to 0.45 | 0.355 | 0.370 | 0.311 | loop bench, settling run |
| settled_lock_edge_low (ring periods) | at most -0.6 | -0.749 | -0.700 | -0.785 | loop bench, settling run |
| settled_lock_edge_high (ring periods) | at least 0.6 | 0.768 | 0.852 | 0.710 | loop bench, settling run |
| settled_fll_charge (fC, project row) | at most 1 | 0.09 | 0.21 | 0.27 | loop bench, settling run |
| capture_start (ps, project row) | at least 37 | 85.2 | 87.3 | 75.9 | capture bench, settling deck |
| capture_correction (project row) | 0.5 to 1.5 | 1.10 | 1.17 | 1.01 | capture bench |
| capture_clamp (ps, project row) | at most 31 | 11.2 | 15.3 | 3.4 | capture bench, last 5 of 15 cycles |
| capture_far (project row) | at most 0 | 0 | 0 | 0 | capture bench |
| capture_fll_charge (fC, project row) | at most 1 | 0.23 | 0.42 | 0.27 | capture bench |
| transistor_ring_fit (%, project row) | at most 0.3 |  |  |  | transistor_loop bench pre-run against the band fit |
| transistor_start (ps) | at least 20 |  |  |  | transistor_loop bench, ten-cycle run, schematic |
| transistor_count | 31.95 to 32.05 |  |  |  | transistor_loop bench |
| transistor_correction | 0.3 to 1.5 |  |  |  | transistor_loop bench |
| model_agreement (%) | at most 20 |  |  |  | transistor_loop bench against the model |
| spur (dBc) | at most -35 (-40 stretch) |  |  |  | transistor_loop bench |
| power (mW) | at most 90 |  |  |  | transistor_loop bench, every supply |
| bias_start (ns, project row) | at most 20 | 4.4 | 5.9 | 3.6 | bias bench, schematic |
| bias_settle (ns, project row) | at most 100 | 83.4 | 86.2 | 71.0 | bias bench, schematic |
| pfd_deadzone_acq_low (ring periods) | -0.45 to -0.2 | -0.281 | -0.330 | -0.295 | pfd bench, schematic |
| pfd_gate_acq_low (ring periods) | -0.45 to -0.2 | -0.274 | -0.269 | -0.278 | pfd bench, schematic |
| pfd_gate_acq_high (ring periods) | 0.2 to 0.45 | 0.360 | 0.370 | 0.337 | pfd bench, schematic |
| sampler_gain (V/rad, project row) | 0.215 to 0.29 | 0.289 | 0.233 | 0.316 | sampler bench, schematic |
| sampler_cal_threshold_pos (mV, project row) | 242.5 to 257.5 | 253.9 | 254.2 | 247.6 | sampler bench, schematic |
| sampler_cal_gain (%, project row) | -15 to 15 | 9.7 | 5.1 | 0.2 | sampler bench, duty over 33 swept samples |
| sampler_cal_decision_time (ns, project row) | at most 4.8 | 3.51 | 4.57 | 2.89 | sampler bench, schematic |
| sstx gm, code 0 to 15 (µS) | at most 64 | 50.2 | 43.9 | 55.9 | sstx bench, small-signal, code 0 |
|  | at least 130 | 159.9 | 135.8 | 180.4 | sstx bench, code 15 |
| sstx gm steps (%, project rows) | at least 5 | 5.6 | 5.1 | 5.8 | sstx bench, least step |
|  | at most 11 | 10.4 | 10.8 | 10.7 | sstx bench, greatest step |
| fcp sweep source and sink (µA, project rows) | 7.5 to 9.5 | 8.61 | 8.77 | 8.59 | fcp bench, source at 1.25 V |
|  | 7.5 to 9.5 | 8.74 | 8.87 | 8.74 | fcp bench, sink at 1.25 V |
| sampler_toff_spread (ps) | at most 5 | 4.0 | 4.9 | 3.3 | sampler bench, schematic |
| sampler_window_lag (deg) | 30 to 60 | 45.0 | 45.0 | 57.5 | sampler bench, schematic |
| sampler_window_lead (deg) | 30 to 60 | 45.0 | 57.5 | 45.0 | sampler bench, schematic |
| window_null_offset (ring periods) | at most 0.1 | 0.030 | 0.017 | 0.061 | window bench, schematic |
| window_acq_edge_min (ring periods) | at least 0.2 | 0.271 | 0.222 | 0.231 | window bench, schematic |

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which `make test` prints. The main points of this round are:

- The loop gain is calibrated on the chip (doc/calibration.md). During the search's last two windows the FLL pump's two 8.7 µA sweep sources trace a ±75 mV triangle on vtune about mid, the sampler's window comparator reads the hold against a bandgap-referenced 250 mV (`cal`), and the logic counts its duty over 256 reference edges. The register block maps the count and the band to one of 16 transconductor codes in steps of about 8% (50 to 160 µS at tt), from tables that `model/calibration.py` generates from the model bench's corners.
- With the calibration, every lock point at every corner meets the bandwidth, margin and spread rows at the mean count. The count itself scatters by up to two gain steps over the offsets and start phases that the search can leave, and at those counts the loop runs from 2.9 to 6.5 MHz at tt and fast. That scatter stands pending as two project rows.
- The ring's four varactor sections a side hold Kvco within 1.15:1 across every band's lock window at every corner (1.47, 1.37 and 2.04:1 before), with every band row still met.
- The logic has its repairs: two rising-edge synchroniser stages, the short `lor` limit in every attempt, a gap rule for the search's count window, `lor` in every state with a sticky `cal_fail` bit, budgets counted in reference toggles, and registered outputs with the register port's reset from `rst_n` alone. A Yosys synthesis on the kit's cells runs in `make test` (1730 cells and 358 flops on the typical library, no latch and no falling-edge flop). The logic bench runs each corner's own band table and blocks and has 466 checks, 12 of them listed misses (`tb/listed_misses.txt`).
- The ten-cycle run on transistors alone no longer starts: with the four-section ring and with the sampler's calibration threshold, each on its own, the whole deck reaches no DC operating point, so its rows stand pending (doc/failures/transistor-operating-point-calibration-cells.md).
- The planted circuit fault is back on a model row: a lost decimal point in the transconductor's degeneration takes `loop_bandwidth` to 1.3 MHz at tt.

Each run's wall time in that CI run, set-up included, with eight runs at a time on 8 cores. Every run is inside its budget. The ten-cycle run stopped at its operating point, so its time is that of its fits and measurements only.

| Bench | Budget (min) | tt (s) | slow (s) | fast (s) |
|---|---|---|---|---|
| loop (settling run) | 35 | 1663 | 1931 | 1832 |
| transistor_loop (ten-cycle run, stopped) | 35 | 442 | 548 | 533 |
| capture | 15 | 601 | 724 | 808 |
| model | 10 | 443 | 588 | 510 |
| ring | 6 | 262 | 270 | 337 |
| sampler | 3 | 115 | 116 | 134 |
| window | 3 | 92 | 84 | 115 |
| pfd | 3 | 85 | 77 | 84 |
| fcp | 3 | 80 | 84 | 73 |
| bias | 3 | 46 | 46 | 44 |
| sstx | 3 | 14 | 35 | 18 |
| logic (no corners) | 10 | 60 | | |

The plots in `doc/plots` are drawn by `make plots` from the tt runs of the last `make test`, here the CI run of ecb2001, whose tt runs of those benches gave the same figures as that of 3286e3b.

| Plot | What it shows |
|---|---|
| `doc/plots/ring_tuning_tt.png` | All 64 bands against vtune at tt, ring loaded by the phase buffers (schematic) |
| `doc/plots/lock_transient_tt.png` | Reference-to-ring timing and vtune at each reference edge, settling run at tt |
| `doc/plots/phase_noise_tt.png` | Phase noise by source at tt, model from device-noise estimates (model bench) |

## Use

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: the closed loop at the typical corner, as the settling run (phase-domain ring and divider, every other loop block on transistors), with its figures (`build/runs/lock_tt`) |
| `make test` | What CI runs: the pytest tests, `signoff run` on `signoff/addax.toml` at every corner, each run's wall time against its budget, and the pending list |

`make ring` runs the band sweep at tt, `make handover` the settling run at tt from the farther acquisition-window edge to the end (about 40 minutes), `make loop-behavioural` the development loop with behavioural blocks, `make crossings` each block's shortest bench at the specification's crossings and the calibrated loop's model bench at slow_cold and fast_hot_low (outside CI, recorded in `doc/crossings.md`), and `make plots` redraws the figures in `doc/plots`.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It judges every row of `signoff/addax.limits.toml` (the locked limits) through `signoff/addax.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, which `make venv` installs from PyPI into `.venv`, and Icarus Verilog for the logic bench, which `.ci/run` installs.
