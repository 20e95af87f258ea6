#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop_measures  # noqa: E402
from benches.common import BenchError, Setup, run_ngspice  # noqa: E402
from benches.ring_bench import parse_measures  # noqa: E402
from model import calibration, folding, gain_table, sampled  # noqa: E402
from model import continuous as time_invariant  # noqa: E402
from model.bands import SEARCH_CODES, kvco_hz_per_v, lock_window, picked_band, vtune_for  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402
from model.events import pulse_width_s  # noqa: E402
from model.parameters import BAND_CODES, GM_CODES, LoopParameters, ParameterError, noise_from_dict, save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCES_HZ = (96e6, 104e6)
NOMINAL_REF_HZ = 100e6
RATIO = 32
VTUNES = (0.6, 1.25, 1.9)
ANCHOR_CODES = (1, 62)
BANDWIDTH_ROW = (3.0, 6.0)
NOISE_RETRY_V = 0.01


# DECKS

def head(setup, title):
    return setup.head(title)[:3] + [f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]


def control(lines, method="trap"):
    return [".control", "set num_threads=1", f"option method={method}", *lines, ".endc", ".end", ""]


def fcp_deck(setup):
    """Pump current up and down into vtune held at mid."""
    lines = head(setup, "FLL pump current") + [
        "iib vcc ib 50u", "vpre vpre 0 1.2", "vpreset pre 0 0", f"ven en 0 {setup.vdd}",
        "vup up 0 0", "vdn dn 0 0", "vtun vtune 0 1.25", "xdut vcc vdd 0 ib up dn en pre vpre vtune 0 0 fcp",
    ]
    body = [f"alter vup dc={setup.vdd}", "op", "let iup = abs(i(vtun))", 'echo "iup = $&iup"',
            "alter vup dc=0", f"alter vdn dc={setup.vdd}", "op", "let idn = abs(i(vtun))", 'echo "idn = $&idn"']
    return "\n".join(lines + control(body))


def filter_deck(setup):
    """Impedance of the loop filter cell from 1 kHz to 10 GHz."""
    lines = head(setup, "loop filter impedance") + [
        "xdut vtune 0 lf", "iac 0 vtune dc 0 ac 1", "rdc vtune 0 1e12",
    ]
    body = ["ac dec 10 1k 10g", "wrdata filter_z.txt v(vtune)"]
    return "\n".join(lines + control(body))


# BLOCK FIGURES

def figures(log, names, block):
    try:
        return parse_measures(log, names)
    except ValueError as error:
        raise BenchError(f"{block}: {error}") from None


def fit_filter(frequency, impedance):
    """R1, C1 and C2 from the measured impedance, fitted on log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BenchError("loop filter: impedance sweep is empty or not finite")

    def model(values):
        r1, c1, c2 = np.exp(values)
        s = 2j * math.pi * frequency
        series = r1 + 1 / (s * c1)
        return series / (1 + s * c2 * series)

    def residual(values):
        error = np.log(model(values) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([4e3, 36e-12, 1.8e-12])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success or np.max(np.abs(residual(fit.x))) > 0.05:
        raise BenchError(f"loop filter: R1 + 1/sC1 parallel C2 does not fit the cell (worst error {np.max(np.abs(residual(fit.x))):.3f})")
    return tuple(float(value) for value in np.exp(fit.x))


def band_tables(measured, vtunes=VTUNES):
    """Fill all 64 codes from the measured ones: 1/f straight in code between measured codes, per vtune.

    The bank's capacitance is binary-weighted, so the ring's period grows in steps nearly linear in the code.
    Codes outside the measured ones are extrapolated from the nearest two.
    """
    codes = sorted(measured)
    if len(codes) < 2:
        raise BenchError("ring: at least two codes must be measured")
    tables = []
    for index in range(len(vtunes)):
        periods = np.array([1 / measured[code][index] for code in codes])
        filled = []
        for code in range(BAND_CODES):
            right = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
            x0, x1 = codes[right - 1], codes[right]
            period = periods[right - 1] + (periods[right] - periods[right - 1]) * (code - x0) / (x1 - x0)
            filled.append(1 / period)
        tables.append(filled)
    return tables


def worst(values, limits=None):
    """The value nearest its limits, or past them: the smallest margin to (low, high), or the smallest value."""
    if not values:
        raise BenchError("no lock points to judge")
    if limits is None:
        return min(values)
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


# MEASUREMENT

def middles_of(setup, codes, middles):
    """Frequency at mid vtune of each code not yet measured, in one run."""
    wanted = sorted(set(codes) - set(middles))
    if wanted:
        found = loop_measures.ring_frequencies(setup, [(code, VTUNES[1]) for code in wanted],
                                               f"band_middles_{len(middles)}")
        middles.update(zip(wanted, found))
    return wanted


def picks(middles, references=REFERENCES_HZ):
    """Codes that the search picks on the mid-vtune table filled from the measured codes."""
    filled = band_tables({code: [value] for code, value in middles.items()}, vtunes=VTUNES[1:2])[0]
    return {min(SEARCH_CODES, key=lambda code: abs(filled[code] - ref_hz * RATIO)) for ref_hz in references}


def measure_ring(setup):
    """Codes 1 and 62 at mid vtune, then codes at mid until the picks settle, then the picked bands at both ends.

    The ring runs from the bias cell, with its four phase buffers and their loads. The band picked at 100 MHz,
    where the noise is taken, needs its middle only.
    """
    middles = {}
    middles_of(setup, ANCHOR_CODES, middles)
    for _ in range(4):
        if not middles_of(setup, picks(middles, REFERENCES_HZ + (NOMINAL_REF_HZ,)), middles):
            break
    else:
        raise BenchError("ring: the picked bands keep moving after four rounds")
    codes = sorted(picks(middles))
    found = loop_measures.ring_frequencies(setup, [(code, tune) for code in codes for tune in (VTUNES[0], VTUNES[2])],
                                           "band_ends")
    ends = {code: (found[2 * index], found[2 * index + 1]) for index, code in enumerate(codes)}
    return middles, ends


def whole_bands(middles, ends):
    """Codes measured at mid vtune alone take the relative span of the nearest band measured at both ends."""
    bands = {}
    for code, middle in middles.items():
        nearest = min(ends, key=lambda other: abs(other - code))
        low, high = ends[nearest]
        scale = middle / middles[nearest]
        bands[code] = [low * scale, middle, high * scale]
    return bands


def lock_vtunes(bands, band):
    """vtune at both ends of the band's lock window and at 100 MHz, on the band tables alone."""
    parameters = parameters_from("tables", bands, {})
    vtunes = list(lock_window(parameters, band))
    middle = vtune_for(parameters, band, NOMINAL_REF_HZ * RATIO)
    return vtunes, middle


def measure_kvco(setup, bands, nominal, judged, timings):
    """Kvco at each lock point that the model judges, on the ring fed by the bias cell.

    The bands picked at 96 and 104 MHz are measured at both ends of their lock window, and the band picked
    at 100 MHz, where the noise is taken, at its 100 MHz vtune. Each band's points also set its tuning curve.
    """
    points = []
    for band in sorted(judged | {nominal}):
        ends, middle = lock_vtunes(bands, band)
        points += [(band, vtune) for vtune in ends] if band in judged else []
        if band == nominal:
            if middle is None:
                raise BenchError(f"ring: band {band} does not reach {NOMINAL_REF_HZ * RATIO / 1e9} GHz")
            points.append((band, middle))
    return loop_measures.timed(timings, "Kvco", loop_measures.kvco_at, setup, points)


def tuning_points(kvco):
    return [[row["band"], row["vtune_v"] + sign * loop_measures.KVCO_STEP, row[key]]
            for row in kvco for sign, key in ((-1, "low_hz"), (1, "high_hz"))]


def measure_blocks(setup, bands, nominal, judged, timings, tables):
    """Every block figure as the loop sees it, and the parameters that the model takes from them.

    The transconductor is measured at the code that the calibration picks from the sampler's gain and the
    calibration threshold, so the sampler is measured first.
    """
    folder = setup.folder
    kvco = measure_kvco(setup, bands, nominal, judged, timings)
    points = tuning_points(kvco)
    parameters = parameters_from(setup.corner, bands, {"tuning_points": points})
    vtune = vtune_for(parameters, nominal, NOMINAL_REF_HZ * RATIO)
    if vtune is None:
        raise BenchError(f"ring: band {nominal} on the bias cell does not reach {NOMINAL_REF_HZ * RATIO / 1e9} GHz")

    started = time.time()
    log = run_ngspice(loop_measures.sweep_deck(setup), folder, "model_sweep")
    sweep = loop_measures.sweep_currents(figures(log, ["sweep_up", "sweep_dn", "sweep_off"], "FLL pump sweep"))
    timings["sweep"] = time.time() - started

    sampler = loop_measures.sampler_figures(setup, nominal, vtune, timings)
    gm_code, count, threshold = loop_measures.timed(timings, "threshold", loop_measures.calibrated_code, setup,
                                                    nominal, sampler, tables)
    detector = loop_measures.phase_detector(setup, nominal, vtune, gm_code, timings, sampler=sampler)

    names = [f"{name}{code}" for code in range(GM_CODES) for name in ("up", "down")]
    log = loop_measures.timed(timings, "gm per code", run_ngspice, loop_measures.sstx_gm_deck(setup), folder, "model_sstx_gm")
    small = loop_measures.small_signal_gm(figures(log, names, "transconductor gm"))
    # Operating points give the steps between codes, and the charge deck the level at the code in use.
    scale = detector["gm_in_use_a_per_v"] / small[gm_code]
    values = {"tuning_points": points, "sampler_gain_v_per_rad": detector["sampler_gain_v_per_rad"],
              "count_gain_v_per_rad": detector["count_gain_v_per_rad"],
              "gm_a_per_v": [value * scale for value in small], "clamp_a": detector["clamp_a"],
              "pulse_s": detector["pulse_s"], "pulse_delay_s": detector["pulse_delay_s"],
              "cal_threshold_v": threshold["cal_threshold_v"], "sweep_current_a": sweep["sweep_current_a"]}

    started = time.time()
    log = run_ngspice(fcp_deck(setup), folder, "model_fcp")
    pump = figures(log, ["iup", "idn"], "fcp")
    values["fcp_a"] = min(pump["iup"], pump["idn"])
    run_ngspice(filter_deck(setup), folder, "model_filter")
    table = np.loadtxt(folder / "filter_z.txt")
    values["r1_ohm"], values["c1_f"], values["c2_f"] = fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 2])
    timings["pump and filter"] = time.time() - started
    return values, {"kvco": kvco, "detector": detector, "vtune_v": vtune, "gm_code": gm_code, "cal_count": count,
                    "gm_small_signal_a_per_v": small, "threshold": threshold, "sweep": sweep}


def parameters_from(corner, bands, blocks):
    low, mid, high = band_tables(bands)
    try:
        return LoopParameters(corner=corner, ref_hz=NOMINAL_REF_HZ, ratio=RATIO, vtune_low=VTUNES[0],
                              vtune_mid=VTUNES[1], vtune_high=VTUNES[2], band_low_hz=low, band_mid_hz=mid,
                              band_high_hz=high, **blocks)
    except ParameterError as error:
        raise BenchError(f"parameters: {error}") from None

# LOOP FIGURES

GAIN_ERROR = 0.02                # a count taken from a gain this far off either way


def lock_point_figures(parameters, tables, gain_scale=1.0):
    """Count, calibrated code, loop-gain product, and sampled and time-invariant bandwidth and margin at every
    lock point. gain_scale errs the gain that the count sees, and not the loop's own."""
    count = calibration.count_for(parameters.counted_gain_v_per_rad * gain_scale, parameters.cal_threshold_v)
    rows = []
    for ref_hz, code, vtune in gain_table.lock_points(parameters, REFERENCES_HZ):
        gm = calibration.code_for_count(tables, count, code)
        point = OperatingPoint.from_parameters(parameters, code, vtune, gm, ref_hz=ref_hz)
        bw, pm = sampled.bandwidth_and_margin(point)
        bw_ti, pm_ti = time_invariant.bandwidth_and_margin(point)
        rows.append({"ref_mhz": ref_hz / 1e6, "band": code, "vtune_v": vtune, "count": count, "gm_code": gm,
                     "target_code": calibration.target_code(parameters, code, vtune, ref_hz),
                     "kvco_mhz_per_v": point.kvco_hz_per_v / 1e6,
                     "product_mhz": gain_table.loop_gain_product_hz(parameters, code, vtune, gm, ref_hz) / 1e6,
                     "bw_mhz": bw / 1e6, "pm_deg": pm, "bw_ti_mhz": bw_ti / 1e6, "pm_ti_deg": pm_ti})
    return rows


def swept_spread(parameters, tables, rows):
    """Counts that the sweep gives over the search's offsets and start phases, and the bandwidths of the codes
    they pick at each lock point, against the sinusoidal average that the rows take."""
    found = []
    for row in rows:
        kvco = kvco_hz_per_v(parameters, row["band"], parameters.vtune_mid)
        check = calibration.sweep_check(parameters, kvco)
        bandwidths = []
        for count in (check["count_low"], check["count_high"]):
            gm = calibration.code_for_count(tables, count, row["band"])
            point = OperatingPoint.from_parameters(parameters, row["band"], row["vtune_v"], gm, ref_hz=row["ref_mhz"] * 1e6)
            bandwidths.append(sampled.bandwidth_and_margin(point)[0] / 1e6)
        found.append(check | {"bw_low_count_mhz": bandwidths[0], "bw_high_count_mhz": bandwidths[1]})
    return found


def print_lock_points(rows, swept):
    print(f"{'ref MHz':>7} {'band':>4} {'vtune V':>7} {'count':>5} {'code':>4} {'aim':>4} {'Kvco MHz/V':>10} "
          f"{'product MHz':>11} {'bw MHz':>6} {'pm deg':>6} {'bw_ti MHz':>9} {'pm_ti deg':>9} {'swept counts':>12} "
          f"{'bw there MHz':>13}", file=sys.stderr)
    for row, check in zip(rows, swept):
        print(f"{row['ref_mhz']:7.0f} {row['band']:4d} {row['vtune_v']:7.4f} {row['count']:5d} {row['gm_code']:4d} "
              f"{row['target_code']:4d} {row['kvco_mhz_per_v']:10.1f} {row['product_mhz']:11.3f} {row['bw_mhz']:6.3f} "
              f"{row['pm_deg']:6.2f} {row['bw_ti_mhz']:9.3f} {row['pm_ti_deg']:9.2f} "
              f"{check['count_low']:5d} to {check['count_high']:3d} "
              f"{check['bw_low_count_mhz']:5.2f} to {check['bw_high_count_mhz']:5.2f}", file=sys.stderr)


def calibrated_spread(parameters, tables, gain_scale=1.0):
    products = [row["product_mhz"] for row in lock_point_figures(parameters, tables, gain_scale)]
    return gain_table.spread(products)


def noise_point(parameters, tables):
    code = picked_band(parameters, parameters.ring_hz)
    vtune = vtune_for(parameters, code, parameters.ring_hz)
    if vtune is None:
        raise BenchError(f"band {code} does not reach {parameters.ring_hz / 1e9} GHz")
    return code, vtune, OperatingPoint.from_parameters(parameters, code, vtune,
                                                       calibration.calibrated_code(tables, parameters, code))


def measure_noise_figures(setup, code, vtune):
    try:
        from benches.noise_bench import measure_noise
    except ImportError as error:
        raise BenchError(f"noise: benches/noise_bench.py has no measure_noise ({error})") from None
    try:
        figures_dict = measure_noise(setup.header, setup.netlist, setup.folder, band=code, vtune=vtune,
                                     vcc=setup.vcc, vdd=setup.vdd)
    except BenchError as error:
        # The noise bench's ring deck can stop on its first time step at one vtune and run 4 to 10 mV either side
        # of it (note model-noise-ring-start), so it is run once more 10 mV lower.
        if "too small" not in str(error):
            raise
        print(f"noise: {error}; measured again at {vtune - NOISE_RETRY_V:.4f} V", file=sys.stderr)
        figures_dict = measure_noise(setup.header, setup.netlist, setup.folder, band=code, vtune=vtune - NOISE_RETRY_V,
                                     vcc=setup.vcc, vdd=setup.vdd)
    try:
        return noise_from_dict(figures_dict)
    except ParameterError as error:
        raise BenchError(f"noise: {error}") from None


def logic_figures(params_path, folder):
    runner = ROOT / "tb" / "run_logic.py"
    if not runner.exists():
        raise BenchError("logic: tb/run_logic.py does not exist")
    done = subprocess.run([sys.executable, str(runner), "--measure", str(params_path)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder / "logic")})
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"logic: tb/run_logic.py --measure failed with {done.returncode}; see logic.log")
    return figures(done.stdout, ["coldstart_us", "gate_shut_ns", "relock_us"], "logic")


# RUN

def print_measures(extra, parameters, rows):
    detector = extra["detector"]
    print(f"sampling path: ring {detector['ring_hz'] / 1e9:.4f} GHz at {extra['vtune_v']:.4f} V, gm code "
          f"{extra['gm_code']}, sampler clock {detector['sampler_clock_delay_s'] * 1e12:.1f} ps after the reference",
          file=sys.stderr)
    print("charge per cycle against lag about the null (rad, fC): " +
          ", ".join(f"{lag:+.3f}/{charge * 1e15:+.2f}" for lag, charge in detector["charge_curve"]), file=sys.stderr)
    print("held sample during the pulse (lag rad, mV): " +
          ", ".join(f"{row['lag_rad']:+.3f}/{row['held_v'] * 1e3:+.1f}" for row in detector["cycles"]), file=sys.stderr)
    print("transconductor charges at the code in use (V: fC): " +
          ", ".join(f"{level}: {value * 1e15:.2f}" for level, value in detector["charges_c"].items()), file=sys.stderr)
    print("gm per code (uS): " + ", ".join(f"{value * 1e6:.1f}" for value in parameters.gm_a_per_v), file=sys.stderr)
    threshold, sweep = extra["threshold"], extra["sweep"]
    print(f"window threshold {threshold['threshold_v'] * 1e3:.1f} mV, with cal {threshold['cal_threshold_v'] * 1e3:.1f} mV; "
          f"sweep sources {sweep['sweep_up_a'] * 1e6:.3f} uA up and {sweep['sweep_dn_a'] * 1e6:.3f} uA down "
          f"({sweep['sweep_off_a'] * 1e12:+.1f} pA with both off); count {extra['cal_count']} at band "
          f"{extra['tables_band']} gives gm code {extra['gm_code']}", file=sys.stderr)
    for row in extra["kvco"]:
        print(f"Kvco band {row['band']} at {row['vtune_v']:.4f} V: {row['kvco_hz_per_v'] / 1e6:.1f} MHz/V "
              f"({row['low_hz'] / 1e9:.5f} and {row['high_hz'] / 1e9:.5f} GHz)", file=sys.stderr)
    for ref_hz in (REFERENCES_HZ[0], NOMINAL_REF_HZ, REFERENCES_HZ[1]):
        print(f"pulse at {ref_hz / 1e6:.0f} MHz: {pulse_width_s(parameters, ref_hz * RATIO) * 1e9:.4f} ns wide, "
              f"{parameters.pulse_delay_s * 1e9:.4f} ns after the reference", file=sys.stderr)


def model_run(setup, started):
    folder = setup.folder
    temperature_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    failures = []
    timings = {}

    try:
        tables = calibration.read_tables()
    except (OSError, ParameterError) as error:
        raise BenchError(f"calibration tables: {error}") from None
    print(f"calibration tables: {tables['first_line']}", file=sys.stderr)

    # Block measurements
    middles, ends = loop_measures.timed(timings, "ring bands", measure_ring, setup)
    bands = whole_bands(middles, ends)
    nominal = min(picks(middles, (NOMINAL_REF_HZ,)))
    judged = picks(middles)
    blocks, extra = measure_blocks(setup, bands, nominal, judged, timings, tables)
    extra["tables_band"] = nominal
    parameters = parameters_from(setup.corner, bands, blocks)
    params_path = folder / "loop_params.json"
    save(parameters, params_path)
    print(f"ring: codes {sorted(middles)} measured at {VTUNES[1]} V and {sorted(ends)} also at {VTUNES[0]} and "
          f"{VTUNES[2]} V; every other code filled with 1/f straight in code; bands {sorted(judged | {nominal})} "
          "take their tuning curve from the ring fed by the bias cell", file=sys.stderr)

    # Loop at every lock point
    started_model = time.time()
    rows = lock_point_figures(parameters, tables)
    swept = swept_spread(parameters, tables, rows)
    print_measures(extra, parameters, rows)
    print_lock_points(rows, swept)
    bandwidths = [row["bw_mhz"] for row in rows]
    detector = extra["detector"]
    results = {
        "bw_mhz": worst(bandwidths, BANDWIDTH_ROW),
        "bw_min_mhz": min(bandwidths),
        "bw_max_mhz": max(bandwidths),
        "pm_deg": worst([row["pm_deg"] for row in rows]),
        "bw_ti_mhz": worst([row["bw_ti_mhz"] for row in rows], BANDWIDTH_ROW),
        "pm_ti_deg": worst([row["pm_ti_deg"] for row in rows]),
        "loop_gain_spread": gain_table.spread([row["product_mhz"] for row in rows]),
        "loop_gain_spread_gain_low": calibrated_spread(parameters, tables, 1 - GAIN_ERROR),
        "loop_gain_spread_gain_high": calibrated_spread(parameters, tables, 1 + GAIN_ERROR),
        "cal_count": extra["cal_count"],
        "gm_code": extra["gm_code"],
        "cal_threshold_mv": extra["threshold"]["cal_threshold_v"] * 1e3,
        "window_threshold_mv": extra["threshold"]["threshold_v"] * 1e3,
        "sweep_up_ua": extra["sweep"]["sweep_up_a"] * 1e6,
        "sweep_dn_ua": extra["sweep"]["sweep_dn_a"] * 1e6,
        "swept_count_low": min(check["count_low"] for check in swept),
        "swept_count_high": max(check["count_high"] for check in swept),
        # the bandwidth at the counts that the sweep's worst offsets and start phases give
        "bw_swept_min_mhz": min(min(check["bw_low_count_mhz"], check["bw_high_count_mhz"]) for check in swept),
        "bw_swept_max_mhz": max(max(check["bw_low_count_mhz"], check["bw_high_count_mhz"]) for check in swept),
        "sampler_gain_v_per_rad": detector["sampler_gain_v_per_rad"],
        "count_gain_v_per_rad": detector["count_gain_v_per_rad"],
        "sampler_null_ps": detector["sampler_delay_s"] * 1e12,
        "kpd_fc_per_rad": detector["kpd_c_per_rad"] * 1e15,
        "kpd_ua_per_rad": detector["kpd_c_per_rad"] * NOMINAL_REF_HZ * 1e6,
        "gm_in_use_us": detector["gm_in_use_a_per_v"] * 1e6,
        "clamp_ua": detector["clamp_a"] * 1e6,
        "pulse_ns": pulse_width_s(parameters, NOMINAL_REF_HZ * RATIO) * 1e9,
        "pulse_delay_ns": parameters.pulse_delay_s * 1e9,
        "kvco_min_mhz_per_v": min(row["kvco_mhz_per_v"] for row in rows),
        "kvco_max_mhz_per_v": max(row["kvco_mhz_per_v"] for row in rows),
    }
    fewest = min(check["fewest_changes"] for check in swept)
    results["cal_fewest_changes"] = fewest
    if not calibration.count_valid(tables, extra["cal_count"], fewest):
        failures.append(f"calibration: a count of {extra['cal_count']} with {fewest} changes at fewest is not valid "
                        f"against {tables['CAL_COUNT_MIN']} to {tables['CAL_COUNT_MAX']} and "
                        f"{tables['CAL_MIN_CHANGES']} changes, so the logic would set cal_fail")
    summary = {"corner": setup.corner, "calibration_tables": tables, "lock_points": rows, "swept_counts": swept,
               "measures": extra}

    # Noise and jitter
    code, vtune, point = noise_point(parameters, tables)
    timings["model"] = time.time() - started_model
    noise_started = time.time()
    try:
        noise = measure_noise_figures(setup, code, vtune)
        each, frequency, spectra = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k)
        each_ti, _, spectra_ti = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k,
                                                          "time-invariant")
        results |= {
            "jitter_ps": each["total"] * 1e12,
            "plateau_dbc_hz": float(folding.dbc_hz(folding.plateau(noise, point.ref_hz, parameters.ratio))),
            "jitter_ti_ps": each_ti["total"] * 1e12,
        }
        results |= {f"jitter_{name}_ps": value * 1e12 for name, value in each.items() if name != "total"}
        summary["noise"] = {"band": code, "vtune_v": vtune, "figures": noise.__dict__,
                            "frequency_hz": frequency.tolist(),
                            "sampled": {name: values.tolist() for name, values in spectra.items()},
                            "time_invariant": {name: values.tolist() for name, values in spectra_ti.items()}}
    except (BenchError, ValueError, KeyError, IndexError) as error:
        failures.append(f"noise: {error!r}")
    timings["noise"] = time.time() - noise_started

    # Logic on these parameters
    logic_started = time.time()
    try:
        results |= logic_figures(params_path, folder)
    except BenchError as error:
        failures.append(str(error))
    timings["logic"] = time.time() - logic_started

    summary["figures"] = results
    summary["wall_time_s"] = timings
    (folder / "model_results.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print("wall time by step: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timings.items()),
          file=sys.stderr)
    print(f"model bench wall time: {time.time() - started:.0f} s, corner {setup.corner}; "
          "bw_mhz and pm_deg are the sampled form, bw_ti_mhz and pm_ti_deg the time-invariant one", file=sys.stderr)
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0

def transistor_mode(setup, started):
    from benches import transistor_run

    figures_found = transistor_run.run(setup)
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time: {time.time() - started:.0f} s, corner {setup.corner}, mode transistor", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["model", "transistor"], default="model",
                        help="the model from the block measurements, or the ten-cycle run on transistors alone")
    args = parser.parse_args()
    started = time.time()
    setup = Setup("transistor")
    return (model_run if args.mode == "model" else transistor_mode)(setup, started)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError, KeyError, IndexError, OSError, ValueError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
