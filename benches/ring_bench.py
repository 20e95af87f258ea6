#!/usr/bin/env python3
import csv
import math
import os
import re
import subprocess
import sys
import time

CODES = range(64)
VTUNE_LOW = 0.6
VTUNE_HIGH = 1.9
VTUNE_MID = 1.25
MID_STEP = 0.1                              # Kvco at mid from 1.15 and 1.35 V
VTUNE_LEVELS = (VTUNE_LOW, VTUNE_MID - MID_STEP, VTUNE_MID + MID_STEP, VTUNE_HIGH)

VTUNE_SETTLE = 6e-9                         # coupled varactor nodes, about 1 ns time constant
START_SETTLE = 2e-9                         # ring start after the kick, the operating point is at the first vtune
CODE_SETTLE = 0.2e-9
WIDE_CODE_SETTLE = 0.8e-9                   # bit 3 and up: their plates recover from the switch charge more slowly
SLOWEST_PERIOD = 0.62e-9                    # code 63 at the slow corner, with margin
FASTEST_PERIOD = 0.32e-9
BIT_EDGE = 20e-12
MAX_STEP = 5e-12

# The sweep's windows are sized from codes 0 and 63 measured at the lowest vtune in a short probe at the same
# corner. The period is concave in the code, so a straight line between the two overestimates the middle codes.
PROBE_SETTLE = 3e-9
PROBE_WINDOW = 2 * SLOWEST_PERIOD
WINDOW_MARGIN = 1.1

DRIFT_TARGET = 3.2e9
DRIFT_TEMPERATURES = (27, -40, 125)
DRIFT_SETTLE = 3e-9                         # amplitude of a kicked ring, the bias is at its operating point
DRIFT_PERIODS = 12                          # each of two groups, which must agree
DRIFT_AGREEMENT = 1e-3
DRIFT_LONGEST_PERIOD = 0.4e-9               # a 3.2 GHz band that slows by a fifth
DRIFT_STOP_MARGIN = 1.1                     # over a period estimated from the sweep or the 27 C run
DRIFT_TRIES = 3
SEARCH_RESIDUAL = 1.8                       # lock point from the band's middle after the neighbour comparison, %

# Kvco across each lock window, on the bands whose window reaches into the loop's range
LOCK_LOW = 3.072e9
LOCK_HIGH = 3.328e9
KVCO_STEP = 0.05                            # Kvco from the frequencies this far either side, as in the model bench
KVCO_GRID = 0.1                             # frequency points a band, aligned on the middle vtune
KVCO_FINE_GRID = 0.05                       # for a window narrower than KVCO_FINE_BELOW
KVCO_FINE_BELOW = 0.5
KVCO_MARGIN = 0.05                          # grid beyond the window estimated from the sweep, V
KVCO_SELECT_MARGIN = 0.3                    # bands taken beyond the estimated overlap, %
KVCO_POINTS_MIN = 5
KVCO_SETTLE = 0.4e-9                        # equal steps, so what is left of one is nearly the same at each
KVCO_BAND_SETTLE = 1.5e-9                   # after a code switch
KVCO_PERIODS = 1
KVCO_WINDOW_MARGIN = 1.1
KVCO_RAMP = 0.2e-9                          # vtune step, 10 to 90% in about half of it
KVCO_EDGE = 0.05e-9
KVCO_DECK_POINTS = 45                       # about 55 ns a deck
KVCO_KICKS = (0.1e-9, 0.137e-9)             # a deck stuck on a time step runs again with the ring's phase moved


# PHASE BUFFER INPUT, LOCAL COPY
# Stands in for phbuf when the netlist does not carry it.
LOCAL_LOAD = [
    "* PHASE BUFFER INPUT, LOCAL COPY",
    ".subckt ring_bench_load vcc vss inp inn",
    "xqo1 on inp tailo vss npn13G2 Nx=1",
    "xqo2 on inp tailo vss npn13G2 Nx=1",
    "xqo3 op inn tailo vss npn13G2 Nx=1",
    "xqo4 op inn tailo vss npn13G2 Nx=1",
    "xqa1 an inp taila vss npn13G2 Nx=1",
    "xqa2 ap inn taila vss npn13G2 Nx=1",
    "xrop vcc op vss rppd w=1u l=2.21u",
    "xron vcc on vss rppd w=1u l=2.21u",
    "xrap vcc ap vss rppd w=1u l=2.0u",
    "xran vcc an vss rppd w=1u l=2.0u",
    "xqto tailo bias eto vss npn13G2 Nx=8",
    "xreto eto vss vss rppd w=1u l=1.78u",
    "xqta taila bias eta vss npn13G2 Nx=8",
    "xreta eta vss vss rppd w=1u l=1.6u",
    "xqb bias bias eb vss npn13G2 Nx=1",
    "xrb eb vss vss rppd w=0.5u l=11.5u",
    "ibias vcc bias 50u",
    "xwp inp vss cparasitic c=2f",
    "xwn inn vss cparasitic c=2f",
    ".ends ring_bench_load",
]


# FIGURE ARITHMETIC

def parse_measures(text, names):
    """Return {name: value} for every name, raising if one is missing or not a number."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)
    for name, value in pattern.findall(text):
        found.setdefault(name.lower(), value)
    values = {}
    for name in names:
        raw = found.get(name.lower())
        if raw is None:
            raise ValueError(f"measure {name} found nothing")
        try:
            number = float(raw)
        except ValueError:
            raise ValueError(f"measure {name} is not a number: {raw}") from None
        if not math.isfinite(number):
            raise ValueError(f"measure {name} is not finite: {raw}")
        values[name] = number
    return values


def band_table(rows):
    """Collect (code, vtune, frequency) rows into {code: {vtune: frequency}}."""
    table = {}
    for code, vtune, frequency in rows:
        if not (frequency > 0 and math.isfinite(frequency)):
            raise ValueError(f"code {code} at {vtune} V has no frequency")
        table.setdefault(int(code), {})[round(float(vtune), 3)] = float(frequency)
    if not table:
        raise ValueError("no bands measured")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("band codes are not contiguous")
    needed = {round(v, 3) for v in (VTUNE_LOW, VTUNE_HIGH, VTUNE_MID - MID_STEP, VTUNE_MID + MID_STEP)}
    for code in codes:
        missing = needed - set(table[code])
        if missing:
            raise ValueError(f"code {code} lacks vtune {sorted(missing)}")
    return table


def band_figures(table):
    """Summary figures of a band table, frequencies in Hz."""
    low = round(VTUNE_LOW, 3)
    high = round(VTUNE_HIGH, 3)
    below = round(VTUNE_MID - MID_STEP, 3)
    above = round(VTUNE_MID + MID_STEP, 3)
    codes = sorted(table)

    per_band = {}
    for code in codes:
        band = table[code]
        middle = band.get(round(VTUNE_MID, 3), 0.5 * (band[below] + band[above]))
        per_band[code] = {
            "kvco": (band[above] - band[below]) / (above - below),
            "reach_low": 100.0 * (middle - band[low]) / middle,
            "reach_high": 100.0 * (band[high] - middle) / middle,
            "middle": middle,
        }

    # Adjacent codes: the higher code is the lower band, so its top edge must pass the other's bottom.
    overlaps = []
    for code in codes[:-1]:
        bottom = table[code][low]
        top_of_next = table[code + 1][high]
        overlaps.append(200.0 * (top_of_next - bottom) / (top_of_next + bottom))

    if not overlaps:
        raise ValueError("at least two bands are needed")
    frequencies = [f for band in table.values() for f in band.values()]
    return {
        "fmin_ghz": min(frequencies) / 1e9,
        "fmax_ghz": max(frequencies) / 1e9,
        "overlap_pct": min(overlaps),
        "kvco_mhz_per_v_min": min(b["kvco"] for b in per_band.values()) / 1e6,
        "kvco_mhz_per_v_max": max(b["kvco"] for b in per_band.values()) / 1e6,
        "reach_low_pct_min": min(b["reach_low"] for b in per_band.values()),
        "reach_high_pct_min": min(b["reach_high"] for b in per_band.values()),
    }, per_band


# SCHEDULE

def nominal_windows():
    """Windows that hold one period of every code at every corner, for when no probe is at hand."""
    return [1.15 * (FASTEST_PERIOD + (SLOWEST_PERIOD - FASTEST_PERIOD) * code / 63) for code in CODES]


def probed_windows(first_period, last_period):
    """Windows from the probed periods of codes 0 and 63, a straight line in the code with a margin."""
    if not (0 < first_period <= last_period and math.isfinite(last_period)):
        raise ValueError(f"probe periods {first_period:.4g} s and {last_period:.4g} s are not rising with the code")
    return [WINDOW_MARGIN * (first_period + (last_period - first_period) * code / 63) for code in CODES]


def schedule(windows=None):
    """Dwell windows in one transient: vtune outer, codes inner, high codes (slow bands) get longer windows."""
    windows = windows or nominal_windows()
    points = []
    t = 2e-9
    for level, vtune in enumerate(VTUNE_LEVELS):
        vtune_start = t
        t += VTUNE_SETTLE if level else START_SETTLE
        for code in CODES:
            start = t + (CODE_SETTLE if code % 8 else WIDE_CODE_SETTLE)
            points.append({"code": code, "vtune": vtune, "switch": t, "start": start,
                           "vtune_start": vtune_start})
            t = start + windows[code]
    return points, t


def probe_schedule():
    """Codes 0 and 63 at the lowest vtune, the slowest point of each end of the bank."""
    first = {"code": 0, "vtune": VTUNE_LOW, "switch": 0.0, "start": PROBE_SETTLE, "vtune_start": 0.0}
    switch = PROBE_SETTLE + PROBE_WINDOW
    last = {"code": 63, "vtune": VTUNE_LOW, "switch": switch, "start": switch + WIDE_CODE_SETTLE,
            "vtune_start": 0.0}
    return [first, last], last["start"] + PROBE_WINDOW


def pwl(pairs):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pairs) + ")"


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", "", *LOCAL_LOAD, "", "* SUPPLIES AND BIAS"]


def ring_and_loads(use_phbuf, bias_cell):
    """The ring and its four loads. Buffers take their 50 uA from the bias cell when it is there."""
    lines = ["", "* RING AND LOADS", "xring vcc 0 ib vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for phase in range(4):
        if use_phbuf:
            if not bias_cell:
                lines.append(f"ibuf{phase} vccl ibuf{phase} 50u")
            lines.append(f"xl{phase} vccl 0 ibuf{phase} p{phase} n{phase} o{phase}p o{phase}n a{phase}p a{phase}n phbuf")
        else:
            lines.append(f"xl{phase} vccl 0 p{phase} n{phase} ring_bench_load")
            if bias_cell:
                lines.append(f"vs_buf{phase} ibuf{phase} 0 0")
    return lines


def write_deck(path, header, netlist, vcc, points, stop, use_phbuf=False, title="ring band sweep"):
    vtune_pairs = [(0.0, VTUNE_LEVELS[0])]
    bit_pairs = [[(0.0, 0.0)] for _ in range(6)]
    level = VTUNE_LEVELS[0]
    state = [0] * 6
    for point in points:
        if point["vtune"] != level:
            vtune_pairs += [(point["vtune_start"], level), (point["vtune_start"] + 0.2e-9, point["vtune"])]
            level = point["vtune"]
        for bit in range(6):
            value = (point["code"] >> bit) & 1
            if value != state[bit]:
                edge = point["switch"]
                bit_pairs[bit] += [(edge, state[bit] * vcc), (edge + BIT_EDGE, value * vcc)]
                state[bit] = value

    lines = deck_head(title, header, netlist) + [
        "vcc vcc 0 {vcc}",
        "vccl vccl 0 {vcc}",
        "iring vcc ib 50u",
        "vtune vtune 0 " + pwl(vtune_pairs),
    ]
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 " + pwl(bit_pairs[bit]))
    lines += ring_and_loads(use_phbuf, bias_cell=False) + [
        "ikick p0 0 pulse(0 0.3m 0.1n 10p 10p 50p 1)",
        "",
        "* MEASURES",
        ".options method=trap klu",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".save v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) i(vcc)",
    ]
    # The first rising and falling crossing of each of the four phases after a window opens are eight
    # consecutive crossings, T/8 apart, so their spread is 7T/8 and the window needs only one period.
    for index, point in enumerate(points):
        names = []
        for phase in range(4):
            for edge in ("rise", "fall"):
                name = f"c{index}_{phase}{edge[0]}"
                names.append(name)
                lines.append(f".meas tran {name} when v(p{phase})=v(n{phase}) {edge}=1 td={point['start']:.6e}")
        latest = names[0]
        earliest = names[0]
        for name in names[1:]:
            latest = f"max({latest},{name})"
            earliest = f"min({earliest},{name})"
        lines.append(f".meas tran last{index} param='{latest}'")
        lines.append(f".meas tran period{index} param='8/7*({latest}-{earliest})'")
    if len(points) > 63:
        first_window = points[0]["start"]
        lines += [
            f".meas tran iring avg i(vcc) from={first_window:.6e} to={points[63]['start']:.6e}",
            f".meas tran amp max v(p0) from={first_window:.6e} to={points[40]['start']:.6e}",
            f".meas tran low min v(p0) from={first_window:.6e} to={points[40]['start']:.6e}",
        ]
    lines += [".end", ""]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))


# DRIFT AT A FIXED CODE

def drift_header(header, temperature, path):
    """Copy the corner's header with its temperature replaced."""
    with open(header) as handle:
        lines = [line for line in handle.read().splitlines() if not re.match(r"^\s*\.temp\b", line, re.I)]
    lines.append(f".temp {temperature}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_drift_deck(path, header, netlist, vcc, code, use_phbuf, period=None):
    longest = DRIFT_LONGEST_PERIOD if period is None else min(DRIFT_LONGEST_PERIOD, DRIFT_STOP_MARGIN * period)
    stop = DRIFT_SETTLE + (2 * DRIFT_PERIODS + 2) * longest
    lines = deck_head(f"ring drift at code {code}", header, netlist) + [
        "* The bias has its own supply source, so that i(vcc) is the ring alone.",
        "vcc vcc 0 {vcc}",
        "vccl vccl 0 {vcc}",
        "vccb vccb 0 {vcc}",
        "ven en 0 {vcc}",
        "xbias vccb 0 en vbg ib ibuf0 ibuf1 ibuf2 ibuf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss ib_tx ib_pul"
        " ib_cp ib_gate ib_spine bias",
    ]
    for name in ("div", "c2c0", "c2c1", "c2c2", "ss", "tx", "pul", "cp", "gate", "spine"):
        lines.append(f"vs_{name} ib_{name} 0 0")
    lines.append(f"vtune vtune 0 {VTUNE_MID}")
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 {((code >> bit) & 1) * vcc}")
    lines += ring_and_loads(use_phbuf, bias_cell=True) + [
        "ikick p0 0 pulse(0 0.3m 0.1n 10p 10p 50p 1)",
        "",
        "* MEASURES",
        ".options method=trap klu",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".save v(p0) v(n0) i(vcc)",
        f".meas tran first when v(p0)=v(n0) rise=1 td={DRIFT_SETTLE:.6e}",
        f".meas tran middle when v(p0)=v(n0) rise={DRIFT_PERIODS + 1} td={DRIFT_SETTLE:.6e}",
        f".meas tran last when v(p0)=v(n0) rise={2 * DRIFT_PERIODS + 1} td={DRIFT_SETTLE:.6e}",
        f".meas tran early param='(middle-first)/{DRIFT_PERIODS}'",
        f".meas tran late param='(last-middle)/{DRIFT_PERIODS}'",
        f".meas tran iring avg i(vcc) from={DRIFT_SETTLE:.6e} to={stop:.6e}",
        ".end",
        "",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))


def run_deck(deck, folder, log_name, temperature=None):
    """Run one ngspice deck, keep its log, and return the log text or raise."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"simulation interrupted|doAnalyses: TRAN:|timestep too small", log, re.I):
        raise ValueError(f"ngspice failed, see {log_name}")
    if temperature is not None:
        seen = re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", log)
        if not seen or any(abs(float(celsius) - temperature) > 0.01 for celsius in seen):
            raise ValueError(f"{log_name} did not run at {temperature} C")
    return log


def drift_run(header, netlist, folder, vcc, code, temperature, use_phbuf, period=None):
    """Frequency and ring current at one code and temperature, vtune at its middle."""
    tag = f"c{code}_t{temperature}".replace("-", "m")
    run_header = os.path.join(folder, f"ring_drift_{tag}_header.spice")
    deck = os.path.join(folder, f"ring_drift_{tag}.sp")
    drift_header(header, temperature, run_header)
    names = ["first", "middle", "last", "early", "late", "iring"]
    write_drift_deck(deck, run_header, netlist, vcc, code, use_phbuf, period)
    log = run_deck(deck, folder, f"ring_drift_{tag}.log", temperature)

    # A run cut short by a poor period estimate runs again to the full length.
    try:
        values = parse_measures(log, names)
    except ValueError:
        if period is None:
            raise
        write_drift_deck(deck, run_header, netlist, vcc, code, use_phbuf)
        log = run_deck(deck, folder, f"ring_drift_{tag}.log", temperature)
        values = parse_measures(log, names)
    if abs(values["late"] / values["early"] - 1) > DRIFT_AGREEMENT:
        raise ValueError(f"code {code} at {temperature} C had not settled: "
                         f"{values['early'] * 1e12:.3f} ps then {values['late'] * 1e12:.3f} ps")
    return 1.0 / values["late"], -values["iring"]


def drift(header, netlist, folder, vcc, per_band, use_phbuf):
    """Drift of the band nearest 3.2 GHz at 27 C, from -40 to 125 C."""
    with open(netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+bias\b", handle.read(), re.I | re.M):
            raise ValueError("the drift runs need the bias cell in the bench's cells")

    # The sweep runs at the corner's temperature, so its nearest band is checked and moved at 27 C.
    middles = {code: band["middle"] for code, band in per_band.items()}
    code = min(middles, key=lambda c: abs(middles[c] - DRIFT_TARGET))
    tried = {}
    scale = 1.0
    for _ in range(DRIFT_TRIES):
        estimate = 1.0 / (middles[code] * scale)
        tried[code] = drift_run(header, netlist, folder, vcc, code, 27, use_phbuf, estimate)
        scale = tried[code][0] / middles[code]
        best = min(middles, key=lambda c: abs(middles[c] * scale - DRIFT_TARGET))
        if best == code or best in tried:
            break
        code = best
    code = min(tried, key=lambda c: abs(tried[c][0] - DRIFT_TARGET))

    runs = {27: tried[code]}
    for temperature in DRIFT_TEMPERATURES:
        if temperature not in runs:
            runs[temperature] = drift_run(header, netlist, folder, vcc, code, temperature, use_phbuf,
                                          1.0 / runs[27][0])
    band = per_band[code]
    reach_left = min(band["reach_low"], band["reach_high"]) - SEARCH_RESIDUAL
    drift_pct = 100.0 * (runs[125][0] - runs[-40][0]) / runs[27][0]
    figures = {
        "drift_code": code,
        "drift_f27_ghz": runs[27][0] / 1e9,
        "drift_pct": drift_pct,
        "reach_left_pct": reach_left,
        "drift_margin_pct": reach_left - abs(drift_pct),
    }
    return figures, runs


# KVCO ACROSS THE LOCK WINDOWS

def curve_crossing(curve, target, upward):
    """vtune where a band's piecewise-linear curve first passes target, walking away from the middle."""
    points = sorted(curve.items())
    if not upward:
        points = points[::-1]
    middle = round(VTUNE_MID, 3)
    started = False
    previous = None
    for vtune, frequency in points:
        if vtune == middle:
            started = True
        if not started:
            continue
        if previous is not None and (frequency - target) * (previous[1] - target) <= 0 and frequency != previous[1]:
            share = (target - previous[1]) / (frequency - previous[1])
            return previous[0] + share * (vtune - previous[0])
        previous = (vtune, frequency)
    return None


def estimated_window(band, middle):
    """Lock window of a band from its sweep points, with the middle from the sweep."""
    curve = dict(band)
    curve[round(VTUNE_MID, 3)] = middle
    residual = SEARCH_RESIDUAL / 100
    low = curve_crossing(curve, middle * (1 - residual), upward=False)
    high = curve_crossing(curve, middle * (1 + residual), upward=True)
    return (VTUNE_LOW if low is None else low, VTUNE_HIGH if high is None else high)


def kvco_bands(table, per_band):
    """Bands to measure, each with its vtune grid: every band whose estimated window nears the lock range."""
    margin = 1 + KVCO_SELECT_MARGIN / 100
    residual = SEARCH_RESIDUAL / 100
    grids = {}
    for code in sorted(table):
        middle = per_band[code]["middle"]
        if middle * (1 - residual) > LOCK_HIGH * margin or middle * (1 + residual) < LOCK_LOW / margin:
            continue
        low, high = estimated_window(table[code], middle)
        spacing = KVCO_GRID if high - low >= KVCO_FINE_BELOW else KVCO_FINE_GRID
        below = math.ceil(round((VTUNE_MID - low + KVCO_MARGIN) / spacing, 6))
        above = math.ceil(round((high - VTUNE_MID + KVCO_MARGIN) / spacing, 6))
        grid = [round(VTUNE_MID + step * spacing, 3) for step in range(-below, above + 1)]
        grids[code] = [vtune for vtune in grid if VTUNE_LOW - 1e-9 <= vtune <= VTUNE_HIGH + 1e-9]
    if not grids:
        raise ValueError("no band's window nears the lock range")
    return grids


def kvco_schedule(grids, periods):
    """Points of the Kvco deck: codes in turn, vtune up one band's grid and down the next's."""
    points = []
    t = 2e-9
    for turn, code in enumerate(sorted(grids)):
        grid = grids[code] if turn % 2 == 0 else grids[code][::-1]
        dwell = KVCO_WINDOW_MARGIN * (KVCO_PERIODS + 1) * periods[code]
        for index, vtune in enumerate(grid):
            settle = KVCO_BAND_SETTLE if index == 0 else KVCO_SETTLE
            points.append({"code": code, "vtune": vtune, "switch": t, "start": t + settle})
            t += settle + dwell
    return points, t


def smooth_steps(start, steps):
    """A B-source expression that starts at start and takes each (time, change) as a tanh step."""
    terms = [f"{start:.4f}"]
    for moment, change in steps:
        terms.append(f"{change / 2:+.4f}*(1+tanh((time-{moment:.9e})/{KVCO_EDGE:.3e}))")
    lines = [f"v = {terms[0]}"]
    for index in range(1, len(terms), 4):
        lines.append("+ " + " ".join(terms[index:index + 4]))
    return lines


def write_kvco_deck(path, header, netlist, vcc, points, stop, use_phbuf=False, kick=KVCO_KICKS[0]):
    # vtune steps are smooth and set no breakpoints, because a pwl ramp was where the slow corner's deck
    # first stopped with "timestep too small".
    vtune_steps = []
    bit_pairs = [[(0.0, ((points[0]["code"] >> bit) & 1) * vcc)] for bit in range(6)]
    for before, point in zip(points, points[1:]):
        edge = point["switch"]
        if point["vtune"] != before["vtune"]:
            vtune_steps.append((edge + KVCO_RAMP / 2, point["vtune"] - before["vtune"]))
        for bit in range(6):
            old = (before["code"] >> bit) & 1
            new = (point["code"] >> bit) & 1
            if old != new:
                bit_pairs[bit] += [(edge, old * vcc), (edge + BIT_EDGE, new * vcc)]

    lines = deck_head("ring kvco across the lock windows", header, netlist) + [
        "vcc vcc 0 {vcc}",
        "vccl vccl 0 {vcc}",
        "iring vcc ib 50u",
    ]
    vtune_lines = smooth_steps(points[0]["vtune"], vtune_steps)
    lines += ["bvtune vtune 0 " + vtune_lines[0], *vtune_lines[1:]]
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 " + pwl(bit_pairs[bit]))
    lines += ring_and_loads(use_phbuf, bias_cell=False) + [
        f"ikick p0 0 pulse(0 0.3m {kick:.4e} 10p 10p 50p 1)",
        "",
        "* MEASURES",
        ".options method=trap klu",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".save v(p0) v(n0)",
    ]
    # Every phase and edge over several periods: a single period reads up to 0.7% apart from cycle to cycle,
    # and a 0.1 V step moves the frequency by only about 0.6%.
    for index, point in enumerate(points):
        spans = []
        ends = []
        for phase in range(4):
            for edge in ("rise", "fall"):
                name = f"k{index}_{phase}{edge[0]}"
                lines.append(f".meas tran {name}a when v(p{phase})=v(n{phase}) {edge}=1 td={point['start']:.6e}")
                lines.append(f".meas tran {name}b when v(p{phase})=v(n{phase}) {edge}={KVCO_PERIODS + 1} "
                             f"td={point['start']:.6e}")
                spans.append(f"{name}b-{name}a")
                ends.append(f"{name}b")
        latest = ends[0]
        for name in ends[1:]:
            latest = f"max({latest},{name})"
        lines.append(f".meas tran last{index} param='{latest}'")
        lines.append(f".meas tran period{index} param='({'+'.join(spans)})/{8 * KVCO_PERIODS}'")
    lines += [".end", ""]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))


def window_kvco(curve):
    """Lock window of one measured band and Kvco at every point inside it, frequencies in Hz."""
    middle = curve.get(round(VTUNE_MID, 3))
    if middle is None:
        raise ValueError("the band lacks its middle vtune")
    residual = SEARCH_RESIDUAL / 100
    edges = []
    for sign, end in ((-1, VTUNE_LOW), (1, VTUNE_HIGH)):
        upward = sign > 0
        edge = curve_crossing(curve, middle * (1 + sign * residual), upward)
        if edge is None:
            outermost = max(curve) if upward else min(curve)
            if abs(outermost - end) > 1e-6:
                raise ValueError(f"the window runs past the measured {outermost:.2f} V")
            edge = end
        edges.append(edge)
    low, high = edges
    points = []
    for vtune in sorted(curve):
        centre = round(vtune + KVCO_STEP, 3)
        above = curve.get(round(vtune + 2 * KVCO_STEP, 3))
        if above is not None and low - 1e-9 <= centre <= high + 1e-9:
            points.append((centre, (above - curve[vtune]) / (2 * KVCO_STEP)))
    if len(points) < KVCO_POINTS_MIN:
        raise ValueError(f"{len(points)} Kvco points inside the window from {low:.3f} to {high:.3f} V")
    if min(kvco for _, kvco in points) <= 0:
        raise ValueError("Kvco is not positive across the window")
    return {"middle": middle, "low": low, "high": high, "points": points,
            "f_low": curve_value(curve, low), "f_high": curve_value(curve, high)}


def curve_value(curve, vtune):
    points = sorted(curve.items())
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 - 1e-9 <= vtune <= v1 + 1e-9:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)
    raise ValueError(f"{vtune:.3f} V is outside the measured curve")


def kvco_figures(curves):
    """Windows and Kvco ranges of the measured bands, and the worst spread over those judged."""
    bands = {}
    for code, curve in sorted(curves.items()):
        try:
            band = window_kvco(curve)
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        values = [kvco for _, kvco in band["points"]]
        band["kvco_min"] = min(values)
        band["kvco_max"] = max(values)
        band["spread"] = band["kvco_max"] / band["kvco_min"]
        band["judged"] = band["f_low"] <= LOCK_HIGH and band["f_high"] >= LOCK_LOW
        bands[code] = band
    judged = [band for band in bands.values() if band["judged"]]
    if not judged:
        raise ValueError("no measured band's window overlaps the lock range")
    return {
        "kvco_window_spread": max(band["spread"] for band in judged),
        "kvco_window_min_mhz_per_v": min(band["kvco_min"] for band in judged) / 1e6,
        "kvco_window_max_mhz_per_v": max(band["kvco_max"] for band in judged) / 1e6,
        "kvco_window_bands": len(judged),
    }, bands


def kvco_decks(points, stop):
    """The schedule cut between bands into decks of at most KVCO_DECK_POINTS points, each timed from zero."""
    bands = []
    for point in points:
        if not bands or point["code"] != bands[-1][-1]["code"]:
            bands.append([])
        bands[-1].append(point)
    groups = []
    for band in bands:
        if groups and len(groups[-1]) + len(band) <= KVCO_DECK_POINTS:
            groups[-1] += band
        else:
            groups.append(list(band))
    decks = []
    for index, group in enumerate(groups):
        end = groups[index + 1][0]["switch"] if index + 1 < len(groups) else stop
        offset = group[0]["switch"] - points[0]["switch"]
        moved = [dict(point, switch=point["switch"] - offset, start=point["start"] - offset) for point in group]
        decks.append((moved, end - offset))
    return decks


def run_kvco(setup, points, stop):
    """Run the Kvco decks and return each point's frequency."""
    header, netlist, folder, vcc, use_phbuf = setup
    frequencies = []
    for index, (group, end) in enumerate(kvco_decks(points, stop)):
        name = f"ring_kvco_{index + 1}"
        deck = os.path.join(folder, f"{name}.sp")

        # Late in a long deck at slow, ngspice stopped twice with "timestep too small" at the corner of a
        # source's ramp, once of vtune and once of a band bit. A stuck deck runs again with its ring started
        # 37 ps later, so that no edge of the ring falls where it did.
        for attempt, kick in enumerate(KVCO_KICKS):
            write_kvco_deck(deck, header, netlist, vcc, group, end, use_phbuf, kick)
            try:
                log = run_deck(deck, folder, f"{name}.log")
                break
            except ValueError:
                with open(os.path.join(folder, f"{name}.log")) as handle:
                    stuck = "timestep too small" in handle.read().lower()
                if not stuck or attempt + 1 == len(KVCO_KICKS):
                    raise
                later = KVCO_KICKS[attempt + 1]
                print(f"ring bench: {name} stopped on a time step, run again with the kick at {later * 1e9:.3f} ns",
                      file=sys.stderr)
        periods, _ = window_periods(log, group, end)
        frequencies += [1.0 / period for period in periods]
    return frequencies


def kvco_windows(setup, table, per_band):
    grids = kvco_bands(table, per_band)
    periods = {code: 1.0 / per_band[code]["middle"] for code in grids}
    points, stop = kvco_schedule(grids, periods)
    frequencies = run_kvco(setup, points, stop)
    curves = {}
    for point, frequency in zip(points, frequencies):
        if not (frequency > 0 and math.isfinite(frequency)):
            raise ValueError(f"code {point['code']} at {point['vtune']} V has no frequency")
        curves.setdefault(point["code"], {})[round(point["vtune"], 3)] = frequency
    figures, bands = kvco_figures(curves)
    return figures, bands, curves


def write_kvco_results(folder, figures, bands, curves):
    with open(os.path.join(folder, "ring_kvco_points.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "frequency_ghz"])
        for code, curve in sorted(curves.items()):
            for vtune, frequency in sorted(curve.items()):
                writer.writerow([code, vtune, f"{frequency / 1e9:.6f}"])
    with open(os.path.join(folder, "ring_kvco.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "middle_ghz", "window_low_v", "window_high_v", "kvco_points",
                         "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "spread", "judged"])
        for code, band in sorted(bands.items()):
            writer.writerow([code, f"{band['middle'] / 1e9:.5f}", f"{band['low']:.3f}", f"{band['high']:.3f}",
                             len(band["points"]), f"{band['kvco_min'] / 1e6:.1f}", f"{band['kvco_max'] / 1e6:.1f}",
                             f"{band['spread']:.3f}", int(band["judged"])])
    with open(os.path.join(folder, "ring_bench.log"), "a") as handle:
        handle.write(f"kvco across the lock windows, +-{KVCO_STEP * 1e3:.0f} mV, window +-{SEARCH_RESIDUAL}% of the "
                     f"middle, judged where it overlaps {LOCK_LOW / 1e9:.3f} to {LOCK_HIGH / 1e9:.3f} GHz\n")
        handle.write("code  middle_ghz  window_v       kvco_mhz_per_v at each point\n")
        for code, band in sorted(bands.items()):
            values = " ".join(f"{centre:.2f}:{kvco / 1e6:.0f}" for centre, kvco in band["points"])
            handle.write(f"{code:4d}  {band['middle'] / 1e9:10.5f}  {band['low']:.3f}-{band['high']:.3f}  "
                         f"{values}  spread {band['spread']:.3f}{'' if band['judged'] else ' (not judged)'}\n")


# RUN

class WindowOverrun(ValueError):
    pass


def run_windows(name, title, setup, points, stop, extra=()):
    """Run one deck of dwell windows and return each window's period, with the deck's other measures."""
    header, netlist, folder, vcc, use_phbuf = setup
    deck = os.path.join(folder, f"{name}.sp")
    write_deck(deck, header, netlist, vcc, points, stop, use_phbuf, title=title)
    log = run_deck(deck, folder, f"{name}.log")
    return window_periods(log, points, stop, extra)


def window_periods(log, points, stop, extra=()):
    """Each window's period from a sweep log, checked to have ended inside its window."""
    # Crossing times print with six digits, about 1 ps this late in the run, so the periods are worked out
    # inside ngspice and read from there.
    names = [f"{kind}{index}" for index in range(len(points)) for kind in ("period", "last")]
    values = parse_measures(log, names + list(extra))
    periods = []
    for index, point in enumerate(points):
        window_end = points[index + 1]["switch"] if index + 1 < len(points) else stop
        if values[f"last{index}"] > window_end:
            raise WindowOverrun(f"code {point['code']} at {point['vtune']} V ran past its window")
        if not values[f"period{index}"] > 0:
            raise ValueError(f"code {point['code']} at {point['vtune']} V has no period")
        periods.append(values[f"period{index}"])
    return periods, values


def sweep():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))

    # The phase buffers load the ring when the netlist carries them, else the local copy of their input does.
    with open(netlist) as handle:
        use_phbuf = re.search(r"^\s*\.subckt\s+phbuf\b", handle.read(), re.I | re.M) is not None
    setup = (header, netlist, folder, vcc, use_phbuf)
    averages = ["iring", "amp", "low"]
    notes = []

    # PROBE
    points, stop = probe_schedule()
    try:
        periods, _ = run_windows("ring_probe", "ring period probe", setup, points, stop)
        windows = probed_windows(*periods)
        notes.append(f"probe at {VTUNE_LOW} V: code 0 {periods[0] * 1e12:.2f} ps, code 63 {periods[1] * 1e12:.2f} ps")
    except ValueError as error:
        print(f"ring bench: probe: {error}, the sweep takes its nominal windows", file=sys.stderr)
        notes.append(f"probe failed ({error}), nominal windows")
        windows = None

    # SWEEP
    # A window that the ring outruns is swept again with the nominal windows, which hold every corner.
    points, stop = schedule(windows)
    try:
        try:
            periods, values = run_windows("ring_sweep", "ring band sweep", setup, points, stop, averages)
        except WindowOverrun as error:
            if windows is None:
                raise
            print(f"ring bench: {error}, swept again with the nominal windows", file=sys.stderr)
            notes.append(f"{error}, swept again with the nominal windows")
            points, stop = schedule()
            periods, values = run_windows("ring_sweep_nominal", "ring band sweep", setup, points, stop, averages)
        rows = [(point["code"], point["vtune"], 1.0 / period) for point, period in zip(points, periods)]
        table = band_table(rows)
        figures, per_band = band_figures(table)
    except ValueError as error:
        print(f"ring bench: {corner}: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "ring_bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "frequency_ghz"])
        for code, vtune, frequency in rows:
            writer.writerow([code, vtune, f"{frequency / 1e9:.6f}"])

    with open(os.path.join(folder, "ring_bench.log"), "w") as handle:
        handle.write(f"corner {corner}, vcc {vcc} V, load {'phbuf' if use_phbuf else 'local copy of the phbuf input'}\n")
        for note in notes:
            handle.write(note + "\n")
        handle.write(f"ring supply current {-values['iring'] * 1e3:.3f} mA, power {-values['iring'] * vcc * 1e3:.2f} mW\n")
        handle.write(f"phase 0 single-ended swing, codes 0 to 40 at 0.6 V: {values['amp'] - values['low']:.3f} V\n")
        handle.write("code  f_low_ghz  f_mid_ghz  f_high_ghz  kvco_mhz_per_v  reach_low_pct  reach_high_pct\n")
        for code in sorted(table):
            band = per_band[code]
            handle.write(f"{code:4d}  {table[code][VTUNE_LOW] / 1e9:9.4f}  {band['middle'] / 1e9:9.4f}  "
                         f"{table[code][VTUNE_HIGH] / 1e9:10.4f}  {band['kvco'] / 1e6:14.1f}  "
                         f"{band['reach_low']:13.2f}  {band['reach_high']:14.2f}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()

    # KVCO ACROSS THE LOCK WINDOWS
    # A failure here fails the bench, but the drift still runs so that the log holds its figures.
    status = 0
    try:
        kvco_results = kvco_windows(setup, table, per_band)
    except ValueError as error:
        print(f"ring bench: kvco: {error}", file=sys.stderr)
        status = 1
    else:
        write_kvco_results(folder, *kvco_results)
        for name, value in kvco_results[0].items():
            print(f"{name} = {value:.4f}")
        sys.stdout.flush()

    try:
        drift_figures, runs = drift(header, netlist, folder, vcc, per_band, use_phbuf)
    except ValueError as error:
        print(f"ring bench: drift: {error}", file=sys.stderr)
        return 1

    code = drift_figures["drift_code"]
    with open(os.path.join(folder, "ring_bench.log"), "a") as handle:
        handle.write(f"drift at code {code}, vtune {VTUNE_MID} V, bias cell at each temperature\n")
        handle.write("temp_c  frequency_ghz  ring_current_ma\n")
        for temperature in sorted(runs):
            frequency, current = runs[temperature]
            handle.write(f"{temperature:6d}  {frequency / 1e9:13.5f}  {current * 1e3:15.3f}\n")
        handle.write(f"band middle in the sweep at {corner}: {per_band[code]['middle'] / 1e9:.5f} GHz, reach "
                     f"{per_band[code]['reach_low']:.2f}% down and {per_band[code]['reach_high']:.2f}% up\n")

    print(f"drift_code = {code:d}")
    for name in ("drift_f27_ghz", "drift_pct", "reach_left_pct", "drift_margin_pct"):
        print(f"{name} = {drift_figures[name]:.4f}")
    return status


def main():
    started = time.time()
    try:
        return sweep()
    finally:
        print(f"ring bench wall time {time.time() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
