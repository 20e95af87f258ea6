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

Status of this release: the loop is first-cut transistors, simulated as schematic with estimated wire loads. Nothing is drawn yet. The figures come from the runs named in each row.

RESULTS_TABLE

Every row of the specification that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which `make test` prints.

## Use

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: the closed loop on transistors at the typical corner, with its figures (`build/runs/lock_tt`) |
| `make test` | What CI runs: the pytest tests, `signoff run` on `signoff/addax.toml` at every corner, each bench's wall time, and the pending list |

`make ring` runs the band sweep at tt, `make loop-behavioural` the development loop with behavioural blocks, and `make plots` redraws the figures in `doc/plots` from those runs.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It judges every row of `signoff/addax.limits.toml` (the locked limits) through `signoff/addax.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice with the kit's OSDI models, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy, SciPy, Matplotlib and pytest, which `make venv` installs from PyPI into `.venv`. Every package that the specification names is served.
