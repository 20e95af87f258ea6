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
| Logic (`rtl/`) | RTL, Icarus | self-checking bench around the model's event-driven loop, reset test; the OpenROAD flow is not written yet |
| Loop model (`model/`) | Python | time-invariant and sampled loops, folded plateau, jitter by source, phase step, gm table |
| Closed loop | schematic | settling run (fitted ring and divider) and ten-cycle run on transistors alone, both in CI at every corner |

## Results

Every figure is from the clean-clone CI run of commit 35dc7ec (`.ci/run`, `signoff run` on `signoff/addax.toml`), at the three corners of the locked limits. The commits after it change only the pending list, the documents, the planted transconductor fault's target, and the way the model bench writes its ring, which we checked gives the same decks byte for byte. Its `signoff run` took 126 minutes on this machine, 101 of them in the spec check, where the settling runs take the longest, and 25 in the planted faults. Its verdict was SIGNOFF FAIL for one reason only, the loop-gain spread at slow and fast, which was not yet on the pending list and now is. The planted transconductor fault ran the model bench at every corner there, and it now aims at the sampler bench's window_lead row instead, because the model's bandwidth row fails without it. Circuit figures are schematic with estimated wire loads, and nothing is drawn yet. Model figures come from the Python model, whose parameters the model bench measures on the block schematics at the same corner. Jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The table is printed by `doc/results_table.py` from the run's `build/signoff/addax/spec`.

| Row | Limit | tt | slow | fast | Run, view |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.0 | 2.312 | 2.006 | 2.757 | ring bench, schematic |
| band_high (GHz) | at least 3.4 | 4.957 | 4.082 | 6.000 | ring bench, schematic |
| band_overlap (%) | at least 2 | 5.49 | 4.34 | 5.82 | ring bench, schematic |
| ring drift, -40 to 125 C (%) |  | -0.05 | -0.09 | -0.23 | ring bench, schematic, band nearest 3.2 GHz |
| ring_drift margin (%, project row) | at least 0 | 1.76 | 0.90 | 1.05 | ring bench, reach left after the search less the drift |
| sampler gain on the ring (V/rad) |  | 0.417 | 0.287 | 0.566 | model bench, sampler on the running ring, clock through lvlup |
| sampler null after its clock's 50% crossing (ps) |  | -17.9 | -16.7 | -21.1 | model bench, sampler on the running ring |
| loop_bandwidth (MHz) | 3 to 6 | 8.74 | 7.46 | 11.70 | model bench, model (sampled form, worst lock point) |
| phase_margin (deg) | at least 55 | 54.2 | 53.7 | 51.3 | model bench, model |
| loop_gain_spread (project row) | at most 1.6 | 1.35 | 2.43 | 2.53 | model bench, model |
| cold_start (µs) | at most 20 | 12.6 | 11.7 | 12.1 | model bench, logic RTL around the model's event loop |
| gate_shut (ns) | at most 50 | 23.4 | 23.4 | 23.4 | model bench, logic RTL around the model's event loop |
| relock (µs) | at most 5 | 4.58 | 3.99 | 3.99 | model bench, logic RTL around the model's event loop |
| jitter (ps, estimate) | at most 6 (4.5 stretch) | 1.83 | 2.07 | 1.96 | model bench, model from device noise |
| lock_start (ps) | at least 20 | 131.3 | 137.0 | 119.5 | loop bench, settling run (fitted ring and divider) |
| lock_ratio_tt, lock_ratio | 31.99 to 32.01 | 32.0001 | 32.0000 | 32.0001 | loop bench, settling run |
| lock_wander_tt, lock_wander (ps) | at most 1 | 0.61 | 0.45 | 0.62 | loop bench, settling run |
| settled_acq_edge_low (ring periods) | -0.45 to -0.2 | -0.263 | -0.250 | -0.289 | loop bench, settling run |
| settled_acq_edge_high (ring periods) | 0.2 to 0.45 | 0.377 | 0.390 | 0.325 | loop bench, settling run |
| settled_lock_edge_low (ring periods) | at most -0.6 | -0.749 | -0.696 | -0.765 | loop bench, settling run |
| settled_lock_edge_high (ring periods) | at least 0.6 | 0.787 | 0.865 | 0.720 | loop bench, settling run |
| settled_fll_charge (fC, project row) | at most 1 | 0.05 | 0.31 | 0.14 | loop bench, settling run |
| transistor_start (ps) | at least 20 | 59.6 | 60.5 | 59.7 | transistor_loop bench, ten-cycle run, schematic |
| transistor_count | 31.95 to 32.05 | 31.9794 | 31.9773 | 31.9787 | transistor_loop bench |
| transistor_correction | 0.3 to 1.5 | 1.06 | 1.16 | 1.08 | transistor_loop bench |
| model_agreement (%) | at most 20 | 33.3 | 42.6 | 32.8 | transistor_loop bench against the model |
| spur (dBc) | at most -35 (-40 stretch) | -58.0 | -58.8 | -56.7 | transistor_loop bench |
| power (mW) | at most 90 | 83.6 |  |  | transistor_loop bench, every supply |
| bias_start (ns, project row) | at most 20 | 4.4 | 5.9 | 3.6 | bias bench, schematic |
| bias_settle (ns, project row) | at most 100 | 83.4 | 86.2 | 71.0 | bias bench, schematic |
| pfd_deadzone_acq_low (ring periods) | -0.45 to -0.2 | -0.280 | -0.328 | -0.295 | pfd bench, schematic |
| pfd_gate_acq_low (ring periods) | -0.45 to -0.2 | -0.274 | -0.269 | -0.279 | pfd bench, schematic |
| pfd_gate_acq_high (ring periods) | 0.2 to 0.45 | 0.360 | 0.370 | 0.336 | pfd bench, schematic |
| sampler_gain (V/rad, project row) | 0.215 to 0.29 | 0.261 | 0.201 | 0.319 | sampler bench, schematic |
| sampler_toff_spread (ps) | at most 5 | 3.2 | 4.1 | 4.0 | sampler bench, schematic |
| sampler_window_lag (deg) | 30 to 60 | 45.0 | 45.0 | 57.5 | sampler bench, schematic |
| sampler_window_lead (deg) | 30 to 60 | 45.0 | 57.5 | 45.0 | sampler bench, schematic |
| window_null_offset (ring periods) | at most 0.1 | 0.030 | 0.017 | 0.062 | window bench, schematic |
| window_acq_edge_min (ring periods) | at least 0.2 | 0.271 | 0.217 | 0.231 | window bench, schematic |

The settling run and the ten-cycle run place their start on the acquisition window as the PFD's gates see it, except the ten-cycle run at slow, where none reaches them and the window at the cml2cmos output is used. The full table of every row is in the run's `build/signoff/addax/spec/table.md`. Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which `make test` prints. The main open points are:

- The model bench now takes the sampler on the running ring, clocked through lvlup, and the transconductor's gm from the charge of each pulse, as the loop sees them. The sampler works there at 1.4 to 1.8 times the gain of its own bench, because phase 0 reaches it with a steeper crossing than a sine and lvlup's slow edge opens the switch about 18 ps before the clock's 50% crossing. With the gm table that was set from the bench's gain, the loop runs above its 3 to 6 MHz row and below its 55° margin at the fastest lock points, and the table and the transconductor's range must be set again (doc/failures/model-sampler-surroundings.md). The ten-cycle run's phase steps still differ from the model's (model_agreement).
- At slow no acquisition window reaches the PFD's gates in the whole transistor deck, because the cml2cmos turns the divider's 152 ps window into a 0.85 V runt. The settling run, whose divider is fitted, does see it at every corner.
- The ring's tail current now rises with temperature, from a follower on the tail bases and an rsil share in the reference's degeneration, so at a fixed code the ring drifts by less than 0.25% from -40 to 125 °C, against 6 to 13% before. The bands that the search picks moved at slow and fast, so the gm table's entries now spread the loop gain by 2.4 to 2.5:1 there (doc/failures/ring-drift-temperature.md, doc/failures/model-gm-table.md).
- The sampler's gain spreads from 0.201 to 0.319 V/rad over the corners. Its ssok window now meets its rows at every corner, since the threshold follows a Vbe.
- The PFD stretches its up pulses with gates like those in which the pump loses them, so that the charge edges land on the window's edges (doc/failures/pfd-acquisition-edges-from-gate-delays.md).
- The settling run now runs up to 0.9 µs, because the loop's slow tail at the filter's zero kept the slow corner from settling by 0.6 µs (doc/failures/loop-slow-settling-tail.md).
- The off band plates float after power-up and put the ring about 1% above its operating-point frequency. The bias draws 2.115 mW at tt against its 2 mW budget, of which its 15 references take 1.877 mW (doc/failures/bias-power-budget.md).

The plots in `doc/plots` are drawn by `make plots` from the tt runs of the last `make test`, here the CI run named above.

| Plot | What it shows |
|---|---|
| `doc/plots/ring_tuning_tt.png` | All 64 bands against vtune at tt, ring loaded by the phase buffers (schematic) |
| `doc/plots/lock_transient_tt.png` | Reference-to-ring timing and vtune at each reference edge, settling run at tt |
| `doc/plots/phase_noise_tt.png` | Phase noise by source at tt, model from device-noise estimates (model bench) |

## Use

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: the closed loop at the typical corner, as the settling run (fitted ring and divider, every other loop block on transistors), with its figures (`build/runs/lock_tt`) |
| `make test` | What CI runs: the pytest tests, `signoff run` on `signoff/addax.toml` at every corner, each bench's wall time, and the pending list |

`make ring` runs the band sweep at tt, `make loop-behavioural` the development loop with behavioural blocks, `make crossings` each block's shortest bench at the specification's crossings (outside CI, recorded in `doc/crossings.md`), and `make plots` redraws the figures in `doc/plots`.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It judges every row of `signoff/addax.limits.toml` (the locked limits) through `signoff/addax.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, which `make venv` installs from PyPI into `.venv`, and Icarus Verilog for the logic bench, which `.ci/run` installs.
