import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
LABELS = {
    "ring": "ring (with folding)",
    "sampler": "sampler",
    "transconductor": "transconductor",
    "bias": "bias on vtune",
    "filter_resistor": "filter R1",
    "buffers": "phase buffers, gate, spine",
}


def dbc(values):
    return 10 * np.log10(np.asarray(values) / 2)


def phase_noise(source, run_name):
    results = json.loads(Path(source).read_text())
    noise = results["noise"]
    frequency = np.asarray(noise["frequency_hz"])
    sampled = noise["sampled"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.semilogx(frequency, dbc(np.sum([sampled[name] for name in LABELS], axis=0)), color="0.7", linewidth=4.0,
                  label="total, sampled")
    for name, label in LABELS.items():
        axes.semilogx(frequency, dbc(sampled[name]), linewidth=1.0, label=label)
    axes.semilogx(frequency, dbc(np.sum([noise["time_invariant"][name] for name in LABELS], axis=0)), color="black",
                  linestyle="--", linewidth=1.0, label="total, time-invariant")
    axes.axhline(results["figures"]["plateau_dbc_hz"], color="0.5", linestyle=":", linewidth=1.0,
                 label="folded plateau")
    figures = results["figures"]
    axes.set_title(f"Phase noise by source at {results['corner']}, model estimate ({run_name})\n"
                   f"{figures['jitter_ps']:.2f} ps sampled, {figures['jitter_ti_ps']:.2f} ps time-invariant, "
                   "10 kHz to 50 MHz", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(top=max(dbc(np.sum([sampled[name] for name in LABELS], axis=0))) + 10)
    axes.set_ylim(bottom=axes.get_ylim()[1] - 80)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    target = HERE / f"phase_noise_{results['corner']}.png"
    figure.savefig(target)
    return target


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: phase_noise.py MODEL_RESULTS_JSON RUN_NAME (model bench output and the run that made it)")
    print(f"plotted {phase_noise(sys.argv[1], sys.argv[2])}")
