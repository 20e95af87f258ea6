import csv
import json
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
VTUNES = (0.6, 1.25, 1.9)


def band_points(corner):
    """(band, vtune, hz) of every code in the corner's band table under tests/cases."""
    with open(CASES / f"bands_{corner}.csv", newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return [(int(row["code"]), float(row["vtune_v"]), float(row["frequency_ghz"]) * 1e9) for row in rows]


def blocks(corner):
    """Block figures of the model bench at the corner, as tests/cases holds them."""
    with open(CASES / f"blocks_{corner}.json") as handle:
        figures = json.load(handle)
    figures.pop("generated")
    return figures


def defaults(corner="tt"):
    """The corner's own band table and block figures."""
    points = band_points(corner)
    ends = {VTUNES[0]: [], VTUNES[2]: []}
    middles = []
    for code in range(64):
        tunes, freqs = zip(*[(vtune, hz) for band, vtune, hz in points if band == code])
        middles.append(float(np.polyval(np.polyfit(tunes, freqs, 2), VTUNES[1])))
        for vtune in ends:
            ends[vtune].append(freqs[tunes.index(vtune)])
    return {
        "corner": corner,
        "ref_hz": 100e6,
        "ratio": 32,
        "vtune_low": VTUNES[0],
        "vtune_mid": VTUNES[1],
        "vtune_high": VTUNES[2],
        "band_low_hz": ends[VTUNES[0]],
        "band_mid_hz": middles,
        "band_high_hz": ends[VTUNES[2]],
        "tuning_points": [list(point) for point in points],
        **blocks(corner),
    }


def scaled(source, factor):
    result = dict(source)
    for key in ("band_low_hz", "band_mid_hz", "band_high_hz"):
        result[key] = [f * factor for f in source[key]]
    result["tuning_points"] = [[band, vtune, hz * factor] for band, vtune, hz in source.get("tuning_points", [])]
    return result


def load(path):
    with open(path) as handle:
        return json.load(handle)
