import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from .bands import SEARCH_RESIDUAL, kvco_hz_per_v, lock_window
from .gain_table import TARGET_PRODUCT_HZ, reachable_codes, unit_product_hz
from .parameters import BAND_CODES, GM_CODES, ParameterError, load

ROOT = Path(__file__).resolve().parent.parent
TABLES_PATH = ROOT / "rtl" / "addax_cal_tables.svh"

COUNT_TOGGLES = 256
EDGES = GM_CODES - 1
GAIN_STEP = 1.08                 # one gm code, and one step of the gain that the count implies
WORKING_GAIN = (0.5, 2.0)        # a working sampler's gain against the range of the three corners
CHANGES_SHARE = 0.5              # of the fewest changes that the sweep gives over the corners' gains
BASE_RANGE = (-32, 31)
RING_MID_V = 1.25                # the ring bench's Kvco is its chord about this vtune

# Sweep pattern of one 256-cycle window, in clk cycles (ring / 16): sink, source, sink.
SWEEP_PATTERN = ((64, -1), (128, 1), (64, -1))
WINDOWS = 2
CLK_DIVIDE = 16


# COUNT

def expected_duty(gain_v_per_rad, threshold_v):
    """Share of a uniformly swept phase over which |gain sin(phase)| stays below the threshold."""
    if gain_v_per_rad <= 0 or threshold_v <= 0:
        raise ValueError(f"gain {gain_v_per_rad!r} and threshold {threshold_v!r} must be positive")
    return 2 / math.pi * math.asin(min(1.0, threshold_v / gain_v_per_rad))


def count_for(gain_v_per_rad, threshold_v):
    """The count of COUNT_TOGGLES samples that a sinusoidal characteristic gives on average."""
    return int(round(COUNT_TOGGLES * expected_duty(gain_v_per_rad, threshold_v)))


def gain_for_count(count, threshold_v):
    """The gain that a count implies, the inverse of expected_duty. Zero and full counts have none."""
    if not 0 < count < COUNT_TOGGLES:
        raise ValueError(f"a count of {count} implies no gain")
    return threshold_v / math.sin(math.pi / 2 * count / COUNT_TOGGLES)


# THE RTL'S MAP

def gain_steps(tables, count):
    return sum(1 for edge in tables["CAL_EDGES"] if count >= edge)


def count_valid(tables, count, changes):
    return tables["CAL_COUNT_MIN"] <= count <= tables["CAL_COUNT_MAX"] and changes >= tables["CAL_MIN_CHANGES"]


def code_for_count(tables, count, band, trim=0):
    """gm code from a valid count and the band, exactly as the logic computes it."""
    if not 0 <= band < BAND_CODES:
        raise ValueError(f"band {band} is not a band code")
    if not -8 <= trim <= 7:
        raise ValueError(f"trim {trim} is not a signed 4-bit value")
    return min(max(tables["GM_BASE"][band] + gain_steps(tables, count) + trim, 0), GM_CODES - 1)


def calibrated_code(tables, parameters, band, gain_v_per_rad=None):
    """The code that the chip picks at this corner: the count from its sampler, then the map."""
    gain = parameters.counted_gain_v_per_rad if gain_v_per_rad is None else gain_v_per_rad
    return code_for_count(tables, count_for(gain, parameters.cal_threshold_v), band)


# TARGET

def nearest_code(gm_values, wanted_a_per_v):
    return min(range(len(gm_values)), key=lambda code: abs(math.log(gm_values[code] / wanted_a_per_v)))


def target_code(parameters, band, vtune, ref_hz):
    """The code whose loop-gain product lies nearest TARGET_PRODUCT_HZ at that lock point, on a log scale."""
    unit = unit_product_hz(parameters, kvco_hz_per_v(parameters, band, vtune), ref_hz)
    return nearest_code(parameters.gm_a_per_v, TARGET_PRODUCT_HZ / unit)


# SWEPT PHASE

def sweep_phase_rad(parameters, kvco_hz_per_v):
    """Ring phase that the sweep adds at each of COUNT_TOGGLES reference edges, from the first edge of the
    penultimate window.

    The sources step vtune through R1 at once and ramp C1 between steps, so the ring sees a triangle on C1
    plus a square of I R1. Each clk cycle is solved exactly on the filter's state.
    """
    r1, c1, c2 = parameters.r1_ohm, parameters.c1_f, parameters.c2_f
    block = np.zeros((4, 4))
    block[:3, :3] = [[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                     [1 / (r1 * c2), -1 / (r1 * c2), 0.0],
                     [0.0, 2 * math.pi * kvco_hz_per_v, 0.0]]
    block[1, 3] = 1 / c2
    solved = expm(block * CLK_DIVIDE / parameters.ring_hz)
    move, push = solved[:3, :3], solved[:3, 3]

    per_ref = parameters.ratio // CLK_DIVIDE
    signs = [sign for _ in range(WINDOWS) for length, sign in SWEEP_PATTERN for _ in range(length)]
    state = np.zeros(3)
    phases = []
    for index, sign in enumerate(signs):
        if index % per_ref == 0:
            phases.append(state[2])
        state = move @ state + push * sign * parameters.sweep_current_a
    if len(phases) < COUNT_TOGGLES:
        raise ValueError(f"the sweep windows hold {len(phases)} reference edges, fewer than {COUNT_TOGGLES}")
    return np.array(phases[:COUNT_TOGGLES])


def swept_counts(gain_v_per_rad, threshold_v, sweep_rad, ref_hz, offsets_hz, starts=8):
    """Count and changes of ssok over the toggles, for each start phase (rows) and frequency offset (columns).

    The window comparator is symmetric, so ssok repeats every half ring period.
    """
    level = min(1.0, threshold_v / gain_v_per_rad)
    edges = np.arange(sweep_rad.size)
    start = np.linspace(0, math.pi, starts, endpoint=False)[:, None, None]
    drift = 2 * math.pi * np.asarray(offsets_hz, dtype=float)[None, :, None] * edges / ref_hz
    inside = np.abs(np.sin(start + drift + sweep_rad)) < level
    counts = inside.sum(axis=-1)
    changes = np.abs(np.diff(inside.astype(int), axis=-1)).sum(axis=-1)
    return counts, changes


def offsets_hz(parameters, points=241):
    """Ring frequency offsets that the search can leave, within its residual of the target."""
    return np.linspace(-SEARCH_RESIDUAL, SEARCH_RESIDUAL, points) * parameters.ring_hz


def sweep_check(parameters, kvco_hz_per_v, gain_v_per_rad=None):
    """Fewest changes and the count's worst error against the sinusoidal average, over offsets and starts."""
    gain = parameters.counted_gain_v_per_rad if gain_v_per_rad is None else gain_v_per_rad
    sweep = sweep_phase_rad(parameters, kvco_hz_per_v)
    counts, changes = swept_counts(gain, parameters.cal_threshold_v, sweep, parameters.ref_hz, offsets_hz(parameters))
    expected = COUNT_TOGGLES * expected_duty(gain, parameters.cal_threshold_v)
    return {"fewest_changes": int(changes.min()), "count_low": int(counts.min()), "count_high": int(counts.max()),
            "count_expected": expected, "sweep_span_rad": float(np.ptp(sweep))}


# TABLES FILE

def write_tables(tables, path, sources):
    edges = ", ".join(f"9'd{value}" for value in reversed(tables["CAL_EDGES"]))
    bases = ", ".join(f"-6'sd{-value}" if value < 0 else f"6'sd{value}" for value in reversed(tables["GM_BASE"]))
    lines = [f"// Generated by model/calibration.py from {sources}; do not edit.",
             f"localparam int CAL_COUNT_MIN = {tables['CAL_COUNT_MIN']};",
             f"localparam int CAL_COUNT_MAX = {tables['CAL_COUNT_MAX']};",
             f"localparam int CAL_MIN_CHANGES = {tables['CAL_MIN_CHANGES']};",
             f"localparam logic [{EDGES}*9-1:0] CAL_EDGES = {{{edges}}};",
             f"localparam logic [{BAND_CODES}*6-1:0] GM_BASE = {{{bases}}};"]
    Path(path).write_text("\n".join(lines) + "\n")


def _integer(text, name):
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise ParameterError(f"{name} is missing or not a whole number")
    return int(found.group(1))


def _packed(text, name, width, count, signed):
    found = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\{{([^}}]*)\}}\s*;", text)
    if not found:
        raise ParameterError(f"{name} is missing")
    marker = "'sd" if signed else "'d"
    values = []
    for item in found.group(1).split(","):
        parsed = re.fullmatch(rf"\s*(-?)\s*{width}{marker}(\d+)\s*", item)
        if not parsed:
            raise ParameterError(f"{name} holds {item.strip()!r}, not a {width}-bit literal")
        value = int(parsed.group(2)) * (-1 if parsed.group(1) else 1)
        low, high = (-(1 << width - 1), (1 << width - 1) - 1) if signed else (0, (1 << width) - 1)
        if not low <= value <= high:
            raise ParameterError(f"{name} holds {value}, outside {width} bits")
        values.append(value)
    if len(values) != count:
        raise ParameterError(f"{name} holds {len(values)} values, not {count}")
    return list(reversed(values))


def read_tables(path=TABLES_PATH):
    """The constants of the generated file, element k of each vector at list index k."""
    text = Path(path).read_text()
    tables = {name: _integer(text, name) for name in ("CAL_COUNT_MIN", "CAL_COUNT_MAX", "CAL_MIN_CHANGES")}
    tables["CAL_EDGES"] = _packed(text, "CAL_EDGES", 9, EDGES, signed=False)
    tables["GM_BASE"] = _packed(text, "GM_BASE", 6, BAND_CODES, signed=True)
    if any(later < earlier for earlier, later in zip(tables["CAL_EDGES"], tables["CAL_EDGES"][1:])):
        raise ParameterError("CAL_EDGES must not fall with k")
    if not tables["CAL_COUNT_MIN"] <= tables["CAL_COUNT_MAX"] <= COUNT_TOGGLES:
        raise ParameterError("CAL_COUNT_MIN and CAL_COUNT_MAX must rise in that order, within the toggles")
    tables["first_line"] = text.split("\n", 1)[0]
    return tables


# GENERATOR

def ring_kvco(path):
    """Kvco per band from the ring bench's table, the chord of the two vtune points either side of mid."""
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                table.setdefault(int(row["code"]), {})[float(row["vtune_v"])] = float(row["frequency_ghz"]) * 1e9
            except (KeyError, TypeError, ValueError):
                raise ParameterError(f"{path}: a row is not code, vtune_v, frequency_ghz: {row}") from None
    if sorted(table) != list(range(BAND_CODES)):
        raise ParameterError(f"{path}: the table does not hold every band code")
    kvco = []
    for code in range(BAND_CODES):
        points = table[code]
        below = max((vtune for vtune in points if vtune < RING_MID_V), default=None)
        above = min((vtune for vtune in points if vtune > RING_MID_V), default=None)
        if below is None or above is None:
            raise ParameterError(f"{path}: band {code} has no points either side of {RING_MID_V} V")
        slope = (points[above] - points[below]) / (above - below)
        if not slope > 0:
            raise ParameterError(f"{path}: band {code} does not tune upward")
        kvco.append(slope)
    return kvco


def owners(corners):
    """For each band, the corner whose search picks that band over the reference range, or the nearest one."""
    ranges = [reachable_codes(parameters) for parameters in corners]

    def distance(code, codes):
        return 0 if code in codes else min(abs(code - codes[0]), abs(code - codes[-1]))

    return [min(range(len(corners)), key=lambda index: distance(code, ranges[index])) for code in range(BAND_CODES)]


def band_kvco(parameters, ring):
    """Kvco at the middle of every band's lock window.

    A band that the model bench measured takes the geometric mean of its Kvco at the two ends of its lock
    window. Every other band takes the ring bench's chord, smoothed over the codes because a single chord
    scatters by up to 30% between neighbours at fast, and scaled to the model bench's surroundings by the mean
    ratio of the two over the measured bands.
    """
    measured = sorted({band for band, _, _ in parameters.tuning_points})
    if not measured:
        raise ParameterError(f"{parameters.corner}: the parameter file has no measured tuning points")
    codes = np.arange(BAND_CODES)
    smooth = np.exp(np.polyval(np.polyfit(codes, np.log(ring), 2), codes))
    middle = {}
    for band in measured:
        ends = lock_window(parameters, band)
        middle[band] = math.sqrt(kvco_hz_per_v(parameters, band, ends[0]) * kvco_hz_per_v(parameters, band, ends[1]))
    scale = math.exp(np.mean([math.log(middle[band] / smooth[band]) for band in measured]))
    return [middle.get(code, float(smooth[code] * scale)) for code in range(BAND_CODES)]


def generate(corners, rings):
    """Tables for the logic from the corners' loop parameters and the ring bench's Kvco at each corner."""
    threshold = math.exp(np.mean([math.log(parameters.cal_threshold_v) for parameters in corners]))
    counts = [count_for(parameters.counted_gain_v_per_rad, parameters.cal_threshold_v) for parameters in corners]
    implied = [gain_for_count(count, threshold) for count in counts]
    gains = [parameters.counted_gain_v_per_rad for parameters in corners]

    # Edges in steps of GAIN_STEP about the middle of the corners' implied gains.
    centre = math.sqrt(min(implied) * max(implied))
    top = centre * GAIN_STEP ** (EDGES / 2)
    edges = [math.ceil(COUNT_TOGGLES * expected_duty(top * GAIN_STEP ** -(k + 0.5), threshold) - 1e-9)
             for k in range(EDGES)]

    # Changes that the sweep gives, at the lowest Kvco that each corner's search can leave.
    checks = []
    for parameters, ring in zip(corners, rings):
        kvco = band_kvco(parameters, ring)
        slowest = min(kvco[code] for code in reachable_codes(parameters))
        checks.append(sweep_check(parameters, slowest))
    fewest = min(check["fewest_changes"] for check in checks)
    min_changes = max(1, int(CHANGES_SHARE * fewest))
    count_min = max(math.floor(COUNT_TOGGLES * expected_duty(WORKING_GAIN[1] * max(gains), threshold)),
                    math.ceil(min_changes / 2))
    count_max = min(math.ceil(COUNT_TOGGLES * expected_duty(WORKING_GAIN[0] * min(gains), threshold)),
                    COUNT_TOGGLES - math.ceil(min_changes / 2))

    tables = {"CAL_COUNT_MIN": count_min, "CAL_COUNT_MAX": count_max, "CAL_MIN_CHANGES": min_changes,
              "CAL_EDGES": edges}
    owner = owners(corners)
    kvcos = [band_kvco(parameters, ring) for parameters, ring in zip(corners, rings)]
    bases = []
    for code in range(BAND_CODES):
        index = owner[code]
        parameters = corners[index]
        unit = unit_product_hz(parameters, kvcos[index][code], parameters.ref_hz)
        wanted = nearest_code(parameters.gm_a_per_v, TARGET_PRODUCT_HZ / unit)
        bases.append(min(max(wanted - gain_steps(tables, counts[index]), BASE_RANGE[0]), BASE_RANGE[1]))
    tables["GM_BASE"] = bases
    report = {"threshold_v": threshold, "counts": counts, "implied_gain_v_per_rad": implied,
              "gain_steps": [gain_steps(tables, count) for count in counts], "sweep": checks, "owner": owner,
              "kvco_hz_per_v": [kvcos[owner[code]][code] for code in range(BAND_CODES)]}
    return tables, report


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write rtl/addax_cal_tables.svh from the model bench's corners")
    parser.add_argument("--params", nargs="+", required=True, metavar="LOOP_PARAMS.json",
                        help="the model bench's loop_params.json of each corner")
    parser.add_argument("--rings", nargs="+", required=True, metavar="RING_BANDS.csv",
                        help="the ring bench's ring_bands.csv of the same corners, in the same order")
    parser.add_argument("--runs", required=True, help="the runs that made those files, for the file's first line")
    parser.add_argument("--out", default=str(TABLES_PATH))
    args = parser.parse_args(arguments)
    if len(args.params) != len(args.rings):
        parser.error("give one ring table for each parameter file")
    corners = [load(path) for path in args.params]
    rings = [ring_kvco(path) for path in args.rings]
    tables, report = generate(corners, rings)
    write_tables(tables, args.out, args.runs)

    print(f"threshold {report['threshold_v']:.4f} V; edges {tables['CAL_EDGES']}")
    print(f"counts valid from {tables['CAL_COUNT_MIN']} to {tables['CAL_COUNT_MAX']} with at least "
          f"{tables['CAL_MIN_CHANGES']} changes")
    for parameters, count, implied, steps, check in zip(corners, report["counts"], report["implied_gain_v_per_rad"],
                                                         report["gain_steps"], report["sweep"]):
        print(f"{parameters.corner}: gain {parameters.sampler_gain_v_per_rad:.4f} V/rad, threshold "
              f"{parameters.cal_threshold_v:.4f} V, count {count} (implies {implied:.4f} V/rad), {steps} steps; "
              f"swept counts {check['count_low']} to {check['count_high']} against {check['count_expected']:.1f}, "
              f"fewest changes {check['fewest_changes']}, sweep {check['sweep_span_rad']:.1f} rad")
    print("GM_BASE by band: " + " ".join(f"{code}:{value}" for code, value in enumerate(tables["GM_BASE"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParameterError, OSError, ValueError) as error:
        print(f"calibration tables: {error}", file=sys.stderr)
        sys.exit(1)
