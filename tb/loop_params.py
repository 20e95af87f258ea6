import json
import sys
from pathlib import Path

# the model's parameter file is loaded on its own, like events.py in the harness
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from parameters import first_cut_bands  # noqa: E402

# Frequency scale of the band tables against tt, taken from the ring bench's band ends.
CORNER_SCALE = {"tt": 1.0, "slow": 0.79, "fast": 1.27}


def defaults(corner="tt"):
    low, mid, high = first_cut_bands()
    scale = CORNER_SCALE[corner]
    return {
        "corner": corner,
        "ref_hz": 100e6,
        "ratio": 32,
        "vtune_low": 0.6,
        "vtune_mid": 1.25,
        "vtune_high": 1.9,
        "band_low_hz": [f * scale for f in low],
        "band_mid_hz": [f * scale for f in mid],
        "band_high_hz": [f * scale for f in high],
        "sampler_gain_v_per_rad": 0.31,
        "gm_a_per_v": [40e-6 + 120e-6 * code / 7 for code in range(8)],
        "clamp_a": 30e-6,
        "pulse_s": 1.25e-9,
        "fcp_a": 0.45e-3,
        "r1_ohm": 4.0e3,
        "c1_f": 36e-12,
        "c2_f": 1.8e-12,
        "window_acq_t": [-0.3, 0.3],
        "window_lock_t": [-0.75, 0.75],
        "ssok_deg": 60,
        "pulse_delay_s": 1.0e-9,
    }


def scaled(source, factor):
    result = dict(source)
    for key in ("band_low_hz", "band_mid_hz", "band_high_hz"):
        result[key] = [f * factor for f in source[key]]
    return result


def load(path):
    with open(path) as handle:
        return json.load(handle)
