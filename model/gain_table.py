import math

from .bands import kvco_hz_per_v, lock_window, picked_band
from .events import pulse_width_s

REFERENCES_HZ = (96e6, 104e6)
TARGET_PRODUCT_HZ = 4.2e6        # near the geometric middle of the 3 to 6 MHz row
CODES_PER_ENTRY = 8              # the register block indexes its table with band[5:3]

# Reset defaults of the register block, one gm code for each eight band codes. The band that the search picks
# tells the corner: slow picks codes near 9 to 15, tt near 30 to 37 and fast near 50 to 59. Entry 6 stays one
# code below what propose() gives, because with code 1 the fast corner's 104 MHz lock points reach 5.7 MHz.
GM_TABLE = (5, 5, 5, 2, 2, 2, 0, 1)


def gm_code(table, band):
    return table[band // CODES_PER_ENTRY]


def loop_gain_product_hz(parameters, code, vtune, gm_code, ref_hz):
    """Kpd R1 Kvco: the crossover, in Hz, of the loop with C1 shorted and C2 left out."""
    pulse_s = pulse_width_s(parameters, ref_hz * parameters.ratio)
    kpd = parameters.gm_a_per_v[gm_code] * parameters.sampler_gain_v_per_rad * pulse_s * ref_hz
    return kpd * parameters.r1_ohm * kvco_hz_per_v(parameters, code, vtune)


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


def propose(corners, target_hz=TARGET_PRODUCT_HZ):
    """One gm code for each table entry, from the parameters of one or more corners.

    Every code that a corner's search can pick asks for the gm that puts that corner's product at the target,
    at the band's middle and 100 MHz. An entry takes the geometric mean of the wishes of its eight codes, and an
    entry that no corner reaches takes the nearest reached entry's choice.
    """
    wishes = {}
    for parameters in corners:
        for code in reachable_codes(parameters):
            unit = loop_gain_product_hz(parameters, code, parameters.vtune_mid, 0, 100e6) / parameters.gm_a_per_v[0]
            wishes.setdefault(code // CODES_PER_ENTRY, []).append((math.log(target_hz / unit), parameters.gm_a_per_v))
    if not wishes:
        raise ValueError("no corner can pick a band")
    table = []
    for entry in range(64 // CODES_PER_ENTRY):
        nearest = min(sorted(wishes), key=lambda reached: abs(reached - entry))
        wanted = sum(log_gm for log_gm, _ in wishes[nearest]) / len(wishes[nearest])
        gm_values = wishes[nearest][0][1]
        table.append(min(range(len(gm_values)), key=lambda code: abs(math.log(gm_values[code]) - wanted)))
    return tuple(table)


def products(parameters, table, references=REFERENCES_HZ):
    return [loop_gain_product_hz(parameters, code, vtune, gm_code(table, code), ref_hz)
            for ref_hz, code, vtune in lock_points(parameters, references)]


def spread(corners, table, references=REFERENCES_HZ):
    """Largest over smallest loop-gain product over the lock points of every corner, with the table's gm codes."""
    every = [value for parameters in corners for value in products(parameters, table, references)]
    return max(every) / min(every)
