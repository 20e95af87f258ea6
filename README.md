# Addax

Addax is the 3.2 GHz eight-phase receive clock of a four-lane 12.8 Gb/s serial receiver on IHP SG13G2. It is a sub-sampling PLL. A bootstrapped sampler takes the ring's phase directly at every 100 MHz reference edge, so no divider sits in the locked loop. A divide-by-32 frequency-locked helper brings the ring within reach of the sampler and then stands back behind a dead zone counted in ring periods. A four-stage differential HBT ring with a 6-bit switched-capacitor band bank gives eight phases, and a CML spine with a runt-free gate carries them to four lane taps.

```
 ref ─┬─► sampler ─► sstx ─(pulse)─┐            ┌──► phbuf ×4 ─► gate ─► spine ─► taps (4 lanes × 8 phases)
      │      ▲          ▲          ▼            │        │
      │      │       pulser ◄── div32 d4        │        └─► div32 ─┬─ d32, window ─► cml2cmos ─► pfd ─► fcp ─┐
      │      └─ phase 0 (isolation output) ─ ring ◄── vtune ◄── lf ◄────────────────────────────────────────┘
      │                                        ▲ band[5:0]                  └─ d16 ─► cml2cmos ─► clk_logic
      └──────────────────────────────► logic (clk_logic): sequencer, band search, handover, LOR, lock, registers
 bias (bandgap) ─► one 50 µA reference to every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `cells/`. `cells/addax_core.spice` (the loop) and `cells/addax.spice` (loop, gate and spine) connect them.

## Results

This is a first cut. Every block is transistors on the kit, simulated as schematic with estimated wire loads, and nothing is drawn yet. The closed loop in CI is the settling run that the specification allows where the loop on transistors alone takes too long: the ring and the divider are replaced by stand-ins fitted to the ring at the same corner (a band search and a quadratic fit of frequency against vtune, measured on the transistor ring loaded by the real phase buffers), and every other block of the loop is transistors. The loop on transistors alone, gate, spine and taps included (1,937 devices), does not yet reach an operating point in ngspice and would take about 90 minutes a corner, so it is on the pending list.

All figures are schematic with estimated wire loads, from `signoff run` on a clean clone of this project (CI's `make test`), at the three corners of the locked limits.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.0 | 2.312 | 1.830 | 2.866 | ring bench, transistors |
| band_high (GHz) | at least 3.4 | 4.969 | 3.738 | 6.324 | ring bench, transistors |
| band_overlap (%) | at least 2 | 5.50 | 4.79 | 5.86 | ring bench, transistors |
| lock_start (ps) | at least 20 | 93.8 | 95.2 | 90.6 | loop bench, settling run |
| lock_ratio_tt, lock_ratio | 31.99 to 32.01 | 32.0002 | 32.0003 | 32.0000 | loop bench, settling run |
| lock_wander_tt, lock_wander (ps) | at most 1 | 0.862 | 1.266 (unmet) | 0.066 | loop bench, settling run |
| settle (ns) | stretch, no limit | 360 | 400 | 290 | loop bench, settling run |
| pfd_deadzone_low (ring periods, project row) | -0.85 to -0.65 | -0.805 | -0.851 (unmet) | -0.747 | pfd bench, transistors |
| pfd_deadzone_high (ring periods, project row) | 0.65 to 0.85 | 0.701 | 0.651 | 0.701 | pfd bench, transistors |

The settling run picks band 33 at tt, 12 at slow and 55 at fast, and the loop settles with vtune at 1.21, 1.26 and 1.36 V. The ring's Kvco at the picked band is 191, 188 and 181 MHz/V. A settling run takes 35 to 50 minutes a corner on one core (2261, 2086 and 3014 s), and the ring bench 4.5 to 6 minutes. The rows of the model, the logic, the gate and spine benches, spur and power are not measured yet.

Every row of the specification that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which `make test` prints. The plots in `doc/plots` are drawn by `doc/plots/make_plots.py` (`make plots`) from the tt runs of the ring and loop benches.

| Plot | What it shows |
|---|---|
| `doc/plots/ring_tuning_tt.png` | All 64 bands against vtune at tt, ring loaded by the phase buffers (schematic) |
| `doc/plots/lock_transient_tt.png` | Reference-to-ring timing and vtune at each reference edge, settling run at tt |

## Use

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: the closed loop at the typical corner, as the settling run (fitted ring and divider, every other loop block on transistors), with its figures (`build/runs/lock_tt`) |
| `make test` | What CI runs: the pytest tests, `signoff run` on `signoff/addax.toml` at every corner, each bench's wall time, and the pending list |

`make lock` exits non-zero while rows at tt are still open (the model's, spur and power), as `signoff sim` does. `make test` took 47 minutes on 8 cores on a clean clone, over the 30 minutes that CI aims at, because each corner's settling run takes 34 to 50 minutes. `make ring` runs the band sweep at tt, `make loop-behavioural` the development loop with behavioural blocks, and `make plots` redraws the figures in `doc/plots` from the tt runs of the last `make test`.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It judges every row of `signoff/addax.limits.toml` (the locked limits) through `signoff/addax.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest, which `make venv` installs from PyPI into `.venv`. SciPy, which the specification names for the model, is served and will be installed with the model.
