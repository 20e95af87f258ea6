import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def rows(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def tuning_curves(source):
    table = rows(source)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for code in sorted({int(row["code"]) for row in table}):
        points = sorted((row["vtune_v"], row["frequency_ghz"]) for row in table if int(row["code"]) == code)
        axes.plot(*zip(*points), color="tab:blue" if code % 8 else "tab:red", linewidth=0.6 if code % 8 else 1.2)
    axes.axhspan(3.072, 3.328, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Ring bands at tt, schematic (every eighth code in red)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "ring_tuning_tt.png")
    return source


def lock_transient(source):
    table = rows(source)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    times = [row["time_s"] * 1e9 for row in table]
    top.plot(times, [row["offset_s"] * 1e12 for row in table], marker=".", markersize=3)
    top.set_ylabel("ref minus ring edge (ps)")
    top.set_title("Settling run at tt, phase-domain ring and divider")
    bottom.plot(times, [row["vtune_v"] for row in table], marker=".", markersize=3, color="tab:green")
    bottom.set_ylabel("vtune at ref edge (V)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient_tt.png")
    return source


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: make_plots.py RING_BANDS_CSV LOOP_OFFSETS_CSV (the tt runs of the ring and loop benches)")
    for made in (tuning_curves(sys.argv[1]), lock_transient(sys.argv[2])):
        print(f"plotted {made}")
