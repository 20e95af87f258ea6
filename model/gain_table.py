import math

from .bands import kvco_hz_per_v, lock_window, picked_band
from .events import pulse_width_s

REFERENCES_HZ = (96e6, 104e6)
TARGET_PRODUCT_HZ = 4.2e6        # near the geometric middle of the 3 to 6 MHz row


def unit_product_hz(parameters, kvco, ref_hz):
    """Kpd R1 Kvco per A/V of transconductor gm."""
    pulse_s = pulse_width_s(parameters, ref_hz * parameters.ratio)
    return parameters.sampler_gain_v_per_rad * pulse_s * ref_hz * parameters.r1_ohm * kvco


def loop_gain_product_hz(parameters, code, vtune, gm_code, ref_hz):
    """Kpd R1 Kvco: the crossover, in Hz, of the loop with C1 shorted and C2 left out."""
    unit = unit_product_hz(parameters, kvco_hz_per_v(parameters, code, vtune), ref_hz)
    return parameters.gm_a_per_v[gm_code] * unit


def lock_points(parameters, references=REFERENCES_HZ):
    """(reference, band, vtune) at both ends of the lock window of the band that the search picks."""
    points = []
    for ref_hz in references:
        code = picked_band(parameters, ref_hz * parameters.ratio)
        for vtune in lock_window(parameters, code):
            points.append((ref_hz, code, vtune))
    return points


def reachable_codes(parameters, references=REFERENCES_HZ):
    """Codes that the search can pick over the reference range at this corner."""
    codes = {picked_band(parameters, min(references) * parameters.ratio),
             picked_band(parameters, max(references) * parameters.ratio)}
    return range(min(codes), max(codes) + 1)


def spread(products):
    """Largest over smallest of a set of loop-gain products."""
    if not products or min(products) <= 0 or not all(map(math.isfinite, products)):
        raise ValueError(f"loop-gain products must be positive and finite: {products}")
    return max(products) / min(products)
