import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.common import MID_TUNE, REF_HZ, TARGET_HZ  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402


def operating_point(setup, band, fit, vtune, gm_code):
    """The model's lock point for this run: the block benches' gains and filter, and the fitted ring's Kvco.

    The sampler's gain, null and characteristic come from the sampler on the running ring at this band.
    """
    from benches import model_bench

    blocks = model_bench.measure_blocks(setup, band)
    on_ring = blocks["sampler_on_ring"]
    return OperatingPoint(ref_hz=REF_HZ, ring_hz=TARGET_HZ, kvco_hz_per_v=fit["kvco"] + 2 * fit["kcurve"] * (vtune - MID_TUNE),
                          gm_a_per_v=blocks["gm_a_per_v"][gm_code], sampler_gain_v_per_rad=blocks["sampler_gain_v_per_rad"],
                          pulse_s=blocks["pulse_s"], r1_ohm=blocks["r1_ohm"], c1_f=blocks["c1_f"], c2_f=blocks["c2_f"],
                          clamp_a=blocks["clamp_a"], pulse_delay_s=blocks["pulse_delay_s"],
                          sampler_curve=tuple(on_ring["sampler_curve"])), on_ring
