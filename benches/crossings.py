import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.md"
HISTORY = "doc/crossings.json"

# The calibrated loop runs only at the two crossings that bound its gain, from block benches at that corner.
ONLY_AT = {"model": ("slow_cold", "fast_hot_low")}
# A command bench reads more than a deck, so its version covers these files as they were when it started.
SOURCES = ("benches/*.py", "benches/*.sp", "model/*.py", "cells/*.spice", "rtl/*", "tb/*")
LOCK_POINT_COLUMNS = (("ref_mhz", "ref (MHz)"), ("band", "Band"), ("vtune_v", "vtune (V)"), ("count", "Count"),
                      ("gm_code", "Code"), ("target_code", "Aim"), ("bw_mhz", "bw (MHz)"), ("pm_deg", "pm (deg)"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)\s*$")
CORNER_LINE = re.compile(r"^(\*|\.lib\b|\.temp\b|\.option seed|\.param (vdd|vcc|signoff_spare))", re.I)


@dataclass(frozen=True)
class Key:
    bench: str
    name: str
    low: float = None
    high: float = None
    relative: bool = False  # low and high are percent of the tt figure
    basis: str = ""


# KEY FIGURES
# A key with no low and no high is shown beside the others and judged against nothing.
KEYS = [
    Key("ring", "fmin_ghz", high=3.0, basis="row band_low"),
    Key("ring", "fmax_ghz", low=3.4, basis="row band_high"),
    Key("ring", "overlap_pct", low=2, basis="row band_overlap"),
    Key("ring", "kvco_mhz_per_v_min"),
    Key("ring", "kvco_mhz_per_v_max"),

    Key("bias", "vbg_v"),
    Key("bias", "ib_ua"),
    Key("bias", "ib_reg_pct", high=0.5, basis="cell comment, output mirrors (0.4 to 1.5 V out)"),
    Key("bias", "vbg_tc_ppm"),
    Key("bias", "startup_us", high=1.3, basis="architecture, cold-start budget for bias and qualification"),
    Key("bias", "restart_us", high=1.5, basis="bench comment, 1.5 reads as never settled"),
    Key("bias", "power_mw"),

    Key("lvlup", "delay_rise_ps", high=300, basis="failure note lvlup-slow-pulldown, sampler clock"),
    Key("lvlup", "delay_fall_ps", high=300, basis="failure note lvlup-slow-pulldown, sampler clock"),
    Key("lvlup", "duty_err_pct"),
    Key("lvlup", "out_high_v"),

    Key("lvlst", "delay_rise_ns"),
    Key("lvlst", "delay_fall_ns"),
    Key("lvlst", "out_high_v"),
    Key("lvlst", "outb_high_v"),

    Key("phbuf", "delay_out_ps"),
    Key("phbuf", "delay_aux_ps"),
    Key("phbuf", "out_swing_v"),
    Key("phbuf", "aux_swing_v"),
    Key("phbuf", "power_mw"),

    Key("div32", "fmax_ghz", low=3.4, basis="row band_high, every ratio right up to there"),
    Key("div32", "win_start_div_acq_f32", low=-0.45, high=-0.2, basis="architecture, acquisition edges 0.2 to 0.45 T from the null"),
    Key("div32", "win_end_div_acq_f32", low=0.2, high=0.45, basis="architecture, acquisition edges 0.2 to 0.45 T from the null"),
    Key("div32", "win_start_div_f32", high=-0.6, basis="architecture, lock edges at least 0.6 T from the null"),
    Key("div32", "win_end_div_f32", low=0.6, basis="architecture, lock edges at least 0.6 T from the null"),
    Key("div32", "win_centre_f32"),
    Key("div32", "power_mw_f32"),

    Key("cml2cmos", "delay_rise_ps"),
    Key("cml2cmos", "delay_fall_ps"),
    Key("cml2cmos", "duty_pct"),
    Key("cml2cmos", "power_mw"),

    Key("pfd", "deadzone_lock_lo_t", low=-0.85, high=-0.65, basis="project row pfd_deadzone_low"),
    Key("pfd", "deadzone_lock_hi_t", low=0.65, high=0.85, basis="project row pfd_deadzone_high"),
    Key("pfd", "deadzone_acq_lo_t", low=-0.45, high=-0.2, basis="architecture, acquisition edges 0.2 to 0.45 T from the null"),
    Key("pfd", "deadzone_acq_hi_t", low=0.2, high=0.45, basis="architecture, acquisition edges 0.2 to 0.45 T from the null"),
    Key("pfd", "far_gap_acq_lo_t", low=-0.05, high=0.05, basis="architecture, far within 0.05 T of the charge edge"),
    Key("pfd", "far_gap_acq_hi_t", low=-0.05, high=0.05, basis="architecture, far within 0.05 T of the charge edge"),
    Key("pfd", "far_gap_lock_lo_t", low=-0.05, high=0.05, basis="architecture, far within 0.05 T of the charge edge"),
    Key("pfd", "far_gap_lock_hi_t", low=-0.05, high=0.05, basis="architecture, far within 0.05 T of the charge edge"),
    Key("pfd", "q_en_low_fc"),

    Key("fcp", "imin_ua", low=400, basis="architecture, FLL pump at least 0.4 mA over 0.6 to 1.9 V"),
    Key("fcp", "mismatch_pct_1v25"),
    Key("fcp", "leak_na", high=1, basis="failure note fcp-disabled-leakage, 1 nA with en low"),
    Key("fcp", "preset_from_bottom_ns"),
    Key("fcp", "preset_from_top_ns"),
    Key("fcp", "power_mw"),

    Key("sampler", "gain_v_per_rad", low=-5, high=5, relative=True, basis="architecture, sampler gain within 5% over corners"),
    Key("sampler", "offset_deg", low=-36, high=36, basis="architecture, null within 0.1 T of the window centre"),
    Key("sampler", "droop_mv"),
    Key("sampler", "ssok_inner_count", low=4.5, basis="bench comment, ssok high at all five lags within 20 degrees"),
    Key("sampler", "ssok_thr_lag_deg", high=80, basis="bench comment, 90 reads as never low within 80 degrees"),
    Key("sampler", "ssok_thr_lead_deg", high=80, basis="bench comment, 90 reads as never low within 80 degrees"),
    Key("sampler", "power_mw"),

    Key("sstx", "gm_r1_code3", low=-5, high=5, relative=True, basis="architecture, gm times R1 within 5% over corners"),
    Key("sstx", "gm_us_code3"),
    Key("sstx", "clamp_ua_pos"),
    Key("sstx", "clamp_ua_neg"),
    Key("sstx", "leak_na"),
    Key("sstx", "power_mw"),

    Key("pulser", "pulse_t", low=3.8, high=4.2, basis="architecture, pulse of 4 ring periods within 5% over corners"),
    Key("pulser", "pulse_spread_ps"),
    Key("pulser", "delay_max_ns"),
    Key("pulser", "pulse_max_disabled_v"),
    Key("pulser", "power_mw"),

    Key("model", "bw_mhz", low=3, high=6, basis="row loop_bandwidth, the lock point nearest a limit"),
    Key("model", "bw_min_mhz", low=3, high=6, basis="row loop_bandwidth, the narrowest lock point"),
    Key("model", "bw_max_mhz", low=3, high=6, basis="row loop_bandwidth, the widest lock point"),
    Key("model", "pm_deg", low=55, basis="row phase_margin, the worst lock point"),
    Key("model", "bw_swept_min_mhz", basis="the counts that the search's offsets and start phases can give"),
    Key("model", "bw_swept_max_mhz", basis="the counts that the search's offsets and start phases can give"),
    Key("model", "loop_gain_spread"),
    Key("model", "cal_count"),
    Key("model", "gm_code"),
]


# FIGURES FROM A LOG

def read_figures(text):
    """Every 'name = number' line of a bench log, in lower case; a failed measure reads nan."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = math.nan if match[2] == "failed" else float(match[2])
            found.setdefault(match[1].lower(), []).append(value)
    return found


def bench_log(folder, bench, corner):
    place = folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", corner)
    for name in ("run.log", "command.log"):
        if (place / name).is_file():
            return place / name
    return None


def version(log):
    """A short fingerprint of the deck and cells that a run simulated, without the corner's own lines."""
    deck, cells = log.parent / "run.sp", log.parent / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        return None
    kept = [line for line in deck.read_text(errors="replace").splitlines() if not CORNER_LINE.match(line)]
    return hashlib.sha1(("\n".join(kept) + cells.read_text(errors="replace")).encode()).hexdigest()[:8]


# JUDGING

def bounds(key, reference=None):
    """The key's range in the figure's own unit; a relative key needs the tt figure."""
    if not key.relative:
        return key.low, key.high
    if reference is None or not math.isfinite(reference):
        raise ValueError(f"{key.bench}.{key.name} is judged against tt, and tt has no figure")
    ends = [reference * (1 + percent / 100) for percent in (key.low, key.high) if percent is not None]
    if len(ends) == 1:
        return (ends[0], None) if key.low is not None else (None, ends[0])
    return min(ends), max(ends)


def outside(values, low, high):
    """The values that leave the range. nan is always outside, and an empty list is a miss of its own."""
    return [value for value in values
            if not math.isfinite(value) or low is not None and value < low or high is not None and value > high]


def range_text(key):
    unit = "% of tt" if key.relative else ""
    if key.low is None and key.high is None:
        return "not judged"
    if key.relative and key.low is not None and key.high is not None and key.low == -key.high:
        return f"tt ± {key.high:g}%"
    if key.high is None:
        return f"at least {key.low:g}{unit}"
    if key.low is None:
        return f"at most {key.high:g}{unit}"
    return f"{key.low:g} to {key.high:g}{unit}"


def number_text(values):
    if not values:
        return "none"
    shown = [f"{value:.4g}" if math.isfinite(value) else "failed" for value in values]
    if len(set(shown)) == 1:
        return shown[0]
    finite = [value for value in values if math.isfinite(value)]
    if len(finite) < len(values):
        return "failed"
    return f"{min(finite):.4g} to {max(finite):.4g}"


def judge(runs, corners, keys=KEYS):
    """Misses as (bench, corner, words), in bench and corner order, and the table cells as {(bench, name, corner): text}."""
    misses, cells = [], {}
    for bench in dict.fromkeys(key.bench for key in keys):
        for corner in corners:
            run = runs.get((bench, corner))
            if run is None:
                continue
            if run["rc"] != 0:
                misses.append((bench, corner, f"the run failed ({run['summary']})"))
        for key in (key for key in keys if key.bench == bench):
            tt_run = runs.get((bench, "tt"))
            tt_values = tt_run["figures"].get(key.name, []) if tt_run and tt_run["rc"] == 0 else []
            reference = tt_values[-1] if tt_values else None
            for corner in corners:
                run = runs.get((bench, corner))
                if run is None:
                    continue
                values = run["figures"].get(key.name, [])
                text = number_text(values)
                judged = key.low is not None or key.high is not None
                if run["rc"] != 0:
                    cells[bench, key.name, corner] = f"{text} (void)" if values else "run failed"
                    continue
                if not values:
                    cells[bench, key.name, corner] = "none"
                    if judged:
                        misses.append((bench, corner, f"{key.name} was not printed"))
                    continue
                if judged:
                    try:
                        low, high = bounds(key, reference)
                    except ValueError as error:
                        misses.append((bench, corner, str(error)))
                        cells[bench, key.name, corner] = text
                        continue
                    bad = outside(values, low, high)
                    if bad:
                        text += " (miss)"
                        misses.append((bench, corner, f"{key.name} = {number_text(bad)}, range {range_text(key)}"
                                       + (f" ({fmt_bounds(low, high)})" if key.relative else "")))
                cells[bench, key.name, corner] = text
    order = {name: index for index, name in enumerate(corners)}
    benches = {name: index for index, name in enumerate(dict.fromkeys(key.bench for key in keys))}
    misses.sort(key=lambda miss: (benches[miss[0]], order[miss[1]]))
    return misses, cells


def fmt_bounds(low, high):
    if low is None:
        return f"at most {high:.4g}"
    if high is None:
        return f"at least {low:.4g}"
    return f"{low:.4g} to {high:.4g}"


# RUNS

def source_version(patterns=SOURCES):
    """A short fingerprint of the files that a command bench may read."""
    digest = hashlib.sha1()
    for pattern in patterns:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:8]


def run_one(bench, corner, folder, command_bench=False):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    sources = source_version() if command_bench else None
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (folder.parent / f"{folder.name}.out").write_text(result.stdout + result.stderr)
    label = f"{bench} {corner}:"
    lines = [line[len(label):].strip() for line in result.stdout.splitlines() if line.startswith(label)]
    tail = (result.stdout + result.stderr).strip().splitlines()
    summary = lines[0] if lines else (tail[-1] if tail else "no output")
    finished = datetime.now(timezone.utc).strftime("%H:%M")
    run = {"bench": bench, "corner": corner, "rc": result.returncode, "seconds": round(seconds, 1), "finished": finished,
           "summary": summary}
    return run | {"version": sources} if sources else run


def lock_points(log):
    """The calibrated loop's lock points from the model bench's results beside its log, or None."""
    place = log.parent / "model_results.json"
    if not place.is_file():
        return None
    rows = json.loads(place.read_text()).get("lock_points", [])
    return [{name: row.get(name) for name, _ in LOCK_POINT_COLUMNS} for row in rows]


def collect(run, folder):
    log = bench_log(folder, run["bench"], run["corner"])
    figures = read_figures(log.read_text(errors="replace")) if log else {}
    shown = log.relative_to(folder.parent.parent).as_posix() if log else None
    found = run | {"figures": figures, "log": shown, "version": run.get("version") or (version(log) if log else None)}
    if log and (points := lock_points(log)) is not None:
        found["lock_points"] = points
    return found


def next_run(todo, runs):
    """Every tt run first, then the benches from the shortest tt run up, each across every crossing.

    A set stopped early then still has the short benches at every crossing."""
    if first := [pair for pair in todo if pair[1] == "tt"]:
        return first[0]
    cost = {bench: run["seconds"] for (bench, corner), run in runs.items() if corner == "tt"}
    return min(todo, key=lambda pair: cost.get(pair[0], math.inf))


def plan(benches, corners):
    """(bench, corner) pairs in corner order, with each ONLY_AT bench kept to its own corners."""
    return [(bench, corner) for corner in corners for bench in benches if corner in ONLY_AT.get(bench, corners)]


# SETS
# A set is one pass of `python3 benches/crossings.py` with its --resume sessions. Every set stays in HISTORY
# with its key figures, so a partial set adds to the record and never replaces an earlier one.

def kept_figures(run, keys=KEYS):
    names = {key.name for key in keys if key.bench == run["bench"]}
    return {name: values for name, values in run.get("figures", {}).items() if name in names}


def set_entry(runs, started, wall_seconds, sessions, planned, source="runs", keys=KEYS):
    entry_runs = []
    for (bench, corner), run in runs.items():
        kept = {"bench": bench, "corner": corner} | {name: value for name, value in run.items() if name != "figures"}
        if kept.get("rc") == 0:
            kept.pop("summary", None)
        entry_runs.append(kept | {"figures": kept_figures(kept | run, keys)})
    return {"started": started, "wall_seconds": round(wall_seconds, 1), "sessions": sessions, "source": source,
            "planned": [list(pair) for pair in planned], "runs": entry_runs}


def runs_of(entry):
    return {(run["bench"], run["corner"]): run for run in entry["runs"]}


def to_json(value):
    """NaN as null, so that the history stays plain JSON; from_json turns it back."""
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, dict):
        return {name: to_json(item) for name, item in value.items()}
    if isinstance(value, list):
        return [to_json(item) for item in value]
    return value


def from_json(entry):
    for run in entry["runs"]:
        run["figures"] = {name: [math.nan if value is None else value for value in values]
                          for name, values in run["figures"].items()}
    return entry


def load_history(path):
    if not path.is_file():
        return []
    return [from_json(entry) for entry in json.loads(path.read_text())["sets"]]


def save_history(path, sets):
    """One line for each run, so that a new set shows in a diff as lines added."""
    lines = ['{"sets": [']
    for number, entry in enumerate(to_json(sets), 1):
        head = json.dumps({name: value for name, value in entry.items() if name != "runs"})
        lines.append(f" {head[:-1]}, \"runs\": [")
        lines += [f"  {json.dumps(run)}" + ("," if index < len(entry["runs"]) else "") for index, run in enumerate(entry["runs"], 1)]
        lines.append(" ]}" + ("," if number < len(sets) else ""))
    path.write_text("\n".join([*lines, "]}"]) + "\n")


def merge(sets, entry):
    """The sets with entry in place of any set that started at the same minute, oldest first."""
    kept = [each for each in sets if each["started"] != entry["started"]]
    return sorted([*kept, entry], key=lambda each: each["started"])


# AN EARLIER RECORD
# Reads a record written before HISTORY existed back into a set. Its figures are as printed, to four digits.

RECORD_CELL = re.compile(rf"^({NUMBER}|failed)(?: to ({NUMBER}))?(?: \((?:miss|void)\))?$")
RECORD_START = re.compile(r"This set started at (\d{4}-\d\d-\d\d \d\d:\d\d) UTC and took ([\d.]+) minutes"
                          r" of wall time for \d+ runs(?:, in (\d+) sessions)?")
RECORD_FAILED = re.compile(r"^- (\w+) at (\w+): the run failed \((.*)\)$")
RECORD_MISS = re.compile(r"^- (\w+) at (\w+): (.*)$")
RECORD_BENCH = re.compile(r"^Bench `(\w+)`, (\d+) s of wall time")


def record_cell(text):
    match = RECORD_CELL.match(text.strip())
    if not match:
        return []
    first = math.nan if match[1] == "failed" else float(match[1])
    return [first, float(match[2])] if match[2] else [first]


def adopt(text, keys=KEYS):
    """One set from a single-set record: its start, wall time, runs and the key figures of its tables.

    The misses and each bench's wall time are kept as the record printed them, because its relative ranges
    came from tt figures with more digits than the tables hold."""
    start = RECORD_START.search(text)
    if not start:
        raise ValueError("the record has no line that says when its set started")
    lines = text.splitlines()
    failed = {(match[1], match[2]): match[3] for match in map(RECORD_FAILED.match, lines) if match}
    runs, figures, bench, corners = {}, {}, None, []
    known = {key.name for key in keys}
    for line in lines:
        if line.startswith("## "):
            bench, corners = line[3:].strip(), []
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if not cells or set(line) <= set("|-"):
            continue
        if bench == "Runs" and cells[0] != "Bench":
            name, corner, rc, seconds, finished, version_text, log = cells[:7]
            runs[name, corner] = {"bench": name, "corner": corner, "rc": int(rc), "seconds": float(seconds),
                                  "finished": finished, "summary": failed.get((name, corner), ""),
                                  "version": None if version_text == "none" else version_text,
                                  "log": None if log == "none" else log.removeprefix(OUT + "/")}
        elif cells[0] == "Figure":
            corners = cells[3:]
        elif corners and cells[0] in known:
            for corner, cell in zip(corners, cells[3:]):
                if values := record_cell(cell):
                    figures.setdefault((bench, corner), {})[cells[0]] = values
    if not runs:
        raise ValueError("the record has no Runs table")
    for pair, run in runs.items():
        run["figures"] = figures.get(pair, {})
    misses_part = text.partition("\n## Misses\n")[2].partition("\n## ")[0]
    entry = set_entry(runs, start[1], float(start[2]) * 60, int(start[3] or 1), list(runs), source="record", keys=keys)
    return entry | {"misses": [list(match.groups()) for match in map(RECORD_MISS.match, misses_part.splitlines()) if match],
                    "bench_seconds": {match[1]: float(match[2]) for match in map(RECORD_BENCH.match, lines) if match}}


# RECORD

def corner_table(corners):
    lines = ["| Corner | Devices | vdd (V) | vcc (V) | Temperature (C) | Resistors, capacitors, HBT |", "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['params']['vcc']:g} | {corner['temp']:g} | {passives} |")
    return lines


def changed(runs, bench, names):
    versions = {runs[bench, name].get("version") for name in names if (bench, name) in runs} - {None}
    if len(versions) < 2:
        return ""
    return (f" Note that its deck or cells changed while the set ran, so its runs simulated {len(versions)} versions "
            "(column Version under Runs) and its corners do not compare exactly.")


def plain_summary(words):
    """A failed run's summary without the folder of its log, which is in the Runs table."""
    return re.sub(r";? see \S+?(?=\)?$)", "", words).strip()


def set_words(entry, names, keys):
    runs = runs_of(entry)
    benches = list(dict.fromkeys(run["bench"] for run in entry["runs"]))
    shown = [bench for bench in dict.fromkeys(key.bench for key in keys) if bench in benches]
    shown += [bench for bench in benches if bench not in shown]
    parts = []
    for bench in shown:
        where = [name for name in names if (bench, name) in runs]
        parts.append(bench if len(where) == len(names) else f"{bench} at {' and '.join(where)}")
    last = ", and " if " at " in parts[-1] and len(parts) > 1 else " and "
    listed = parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])}{last}{parts[-1]}"
    words = (f"- The set of {entry['started']} UTC ran {listed} ({len(runs)} run{'s' * (len(runs) != 1)}) in "
             f"{entry['wall_seconds'] / 60:.1f} minutes of wall time"
             + (f" over {entry['sessions']} sessions." if entry["sessions"] > 1 else "."))
    if entry.get("source") == "record":
        words += (" Its run folders are gone, so its figures were read back from the record that it wrote, "
                  "to four significant digits.")
    return words


def record(runs, corners, started, wall_seconds, keys=KEYS, left_out=(), planned=(), sessions=1, earlier=()):
    """The record of this set and the earlier ones, newest first."""
    current = set_entry(runs, started, wall_seconds, sessions, planned or list(runs), keys=keys)
    sets = merge(list(earlier), current)
    return render(sets, corners, keys, left_out)


def render(sets, corners, keys=KEYS, left_out=()):
    names = [corner["name"] for corner in corners]
    newest = list(reversed(sets))
    judged = []
    for entry in newest:
        misses, cells = judge(runs_of(entry), names, keys)
        judged.append((entry, runs_of(entry), [tuple(miss) for miss in entry.get("misses", misses)], cells))
    skipped = "The ring bench runs only when named (`--bench ring`), because its drift runs take several minutes a corner. " \
        if "ring" in left_out else ""
    lines = [
        "This file is generated by benches/crossings.py from its runs and doc/crossings.json; edit the script, not this file.",
        "",
        "# Crossings",
        "",
        "The locked corners pair slow devices with heat and low supply, and fast devices with cold and high supply. "
        "The specification's ranges (supply 5% either way, -40 to 125 C) also allow the crossings in the table below. "
        "We run each block bench once at each of them and at tt, outside CI, through "
        "`signoff sim benches/crossings.toml BENCH --corner NAME`, one run at a time on one core unless `--jobs` allows more. "
        "Every figure is from the schematics with estimated wire loads.",
        "",
        *corner_table(corners),
        "",
        ("The loop model's bench (`model`) runs at " + " and ".join(ONLY_AT["model"]) + " only. "
         "It measures the blocks at that corner, takes the loop-gain calibration's count there and the transconductor code "
         "that the count picks at each lock point, and gives the sampled loop's bandwidth and phase margin at every lock point. "
         "The lock points, with their counts and codes, are listed under its figures. " + skipped).strip(),
        "",
        "A figure is judged only where the block's design gives it a range, and the basis is named in its row. "
        "A relative range (tt ± 5%) is taken against the tt run of the same set. "
        "Window and dead-zone edges are read from the div edge at the pfd, where the replica paths place the sampler's null, "
        "and the sampler's own offset from that point is judged by its offset_deg. "
        "Figures without a range are shown for comparison. "
        "signoff rejects a run on any ngspice error or on a failed measure that other figures use, and such a run is a miss. "
        "Its figures are still shown, marked void and not judged. Those printed ahead of the failing step tell where the block stood, "
        "and the log tells which they are.",
        "",
        "`python3 benches/crossings.py` makes a new set, and `--bench NAME` a partial one. `--resume` makes only the runs "
        "that a stopped set lacks, and `--again` rewrites this file without running. "
        "Every set is kept in doc/crossings.json, and a new set is added beside the earlier ones. "
        "The blocks can change between the runs of one set, so the Version column under Runs fingerprints the deck and cells "
        "that each run simulated (for a command bench, the scripts, model, logic and cells as the run started). "
        "Logs are named inside the set's output folder, build/crossings unless `--out` names another.",
        "",
        "## Sets",
        "",
        *[set_words(entry, names, keys) for entry in newest],
        "",
        "## Misses",
    ]
    for entry, runs, misses, _ in judged:
        lines += ["", f"### Set of {entry['started']}", ""]
        if misses:
            lines += [f"- {bench} at {corner}: {plain_summary(words)}" for bench, corner, words in misses]
        else:
            lines.append("No bench failed to run and no judged figure left its range.")
        planned = [tuple(pair) for pair in entry.get("planned", [])]
        if missing := [f"{bench} at {corner}" for bench, corner in planned if (bench, corner) not in runs]:
            lines += ["", f"The set was stopped before these runs, which are not in it: {', '.join(missing)}."]
    benches = list(dict.fromkeys(key.bench for key in keys))
    benches += [bench for entry in sets for bench in dict.fromkeys(run["bench"] for run in entry["runs"]) if bench not in benches]
    for bench in benches:
        having = [(entry, runs, cells) for entry, runs, _, cells in judged if any((bench, name) in runs for name in names)]
        if not having:
            continue
        lines += ["", f"## {bench}", ""]
        for entry, runs, _ in having:
            seconds = [runs[bench, name]["seconds"] for name in names if (bench, name) in runs]
            total = entry.get("bench_seconds", {}).get(bench, sum(seconds))
            lines.append(f"Set of {entry['started']}: {total:.0f} s of run time over {len(seconds)} "
                         f"run{'s' * (len(seconds) != 1)}." + changed(runs, bench, names))
        lines += ["", "| Figure | Range | Basis | " + " | ".join(names) + " | Set |", "|---|---|---|" + "---|" * len(names) + "---|"]
        for key in (key for key in keys if key.bench == bench):
            for entry, runs, cells in having:
                row = [cells.get((bench, key.name, name), "not run") for name in names]
                lines.append(f"| {key.name} | {range_text(key)} | {key.basis or ' '} | " + " | ".join(row) + f" | {entry['started']} |")
        lines += lock_point_table(having, bench, names)
    lines += ["", "## Runs", "", "| Bench | Corner | Exit | Wall time (s) | Finished (UTC) | Version | Log | Set |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in newest:
        for run in entry["runs"]:
            lines.append(f"| {run['bench']} | {run['corner']} | {run['rc']} | {run['seconds']:.0f} | {run['finished']} "
                         f"| {run.get('version') or 'none'} | {run.get('log') or 'none'} | {entry['started']} |")
    return "\n".join(lines) + "\n"


def lock_point_table(having, bench, names):
    found = [(entry, name, runs[bench, name]["lock_points"]) for entry, runs, _ in having for name in names
             if (bench, name) in runs and runs[bench, name].get("lock_points")]
    if not found:
        return []
    lines = ["", "Lock points of the calibrated loop, as the model bench found them.", "",
             "| Corner | " + " | ".join(title for _, title in LOCK_POINT_COLUMNS) + " | Set |",
             "|---|" + "---|" * len(LOCK_POINT_COLUMNS) + "---|"]
    for entry, name, points in found:
        for point in points:
            shown = [" " if point.get(column) is None else f"{point[column]:.4g}" if isinstance(point[column], float)
                     else str(point[column]) for column, _ in LOCK_POINT_COLUMNS]
            lines.append(f"| {name} | " + " | ".join(shown) + f" | {entry['started']} |")
    return lines


def left_out_of(config, sets):
    """The configuration's benches that no set has run."""
    ran = {run["bench"] for entry in sets for run in entry["runs"]}
    return [bench["name"] for bench in config["bench"] if bench["name"] not in ran]


def run_set(planned, runs, out, ledger, saved, command_benches, jobs):
    """Make the planned runs that are missing, up to jobs at once, and write the ledger after each.

    Returns the wall time in seconds."""
    begin, before = time.monotonic(), saved["wall_seconds"]
    running = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while (todo := [pair for pair in planned if pair not in runs and pair not in running.values()]) or running:
            while todo and len(running) < jobs:
                bench, corner = next_run(todo, runs)
                folder = out / bench / corner
                folder.parent.mkdir(parents=True, exist_ok=True)
                running[pool.submit(run_one, bench, corner, folder, bench in command_benches)] = (bench, corner)
                todo.remove((bench, corner))
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                bench, corner = running.pop(future)
                run = future.result()
                print(f"{bench} at {corner}: exit {run['rc']}, {run['seconds']:.0f} s", flush=True)
                saved["runs"].append(run)
                runs[bench, corner] = collect(run, out / bench / corner)
                ledger.write_text(json.dumps(saved | {"wall_seconds": before + time.monotonic() - begin}, indent=1))
    return time.monotonic() - begin


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the crossing corners.")
    parser.add_argument("--bench", action="append", help="only this bench (may repeat)")
    parser.add_argument("--corner", action="append", help="only this corner (may repeat); tt is always kept")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--history", default=HISTORY)
    parser.add_argument("--again", action="store_true", help="write the record from the last set's runs.json, or from the history alone, without running")
    parser.add_argument("--resume", action="store_true", help="keep the last set's runs and make only the missing ones")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once (default 1)")
    parser.add_argument("--adopt", action="store_true",
                        help="start the history from a record written without one, and run nothing")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [corner for corner in config["corner"] if not args.corner or corner["name"] in {"tt", *args.corner}]
    names = [corner["name"] for corner in corners]
    history = ROOT / args.history
    if args.adopt:
        if history.exists():
            raise SystemExit(f"{args.history} exists already; --adopt only starts it")
        entry = adopt((ROOT / args.record).read_text())
        save_history(history, [entry])
        print(f"{len(entry['runs'])} runs of the set of {entry['started']} kept in {args.history}")
        return 0

    # The ring bench runs only when named, because its drift runs take minutes a corner.
    benches = [bench["name"] for bench in config["bench"] if bench["name"] in args.bench] if args.bench \
        else [bench["name"] for bench in config["bench"] if bench["name"] != "ring"]
    command_benches = {bench["name"] for bench in config["bench"] if "command" in bench}
    out = ROOT / args.out
    ledger = out / "runs.json"

    if args.again and not ledger.is_file():
        sets = load_history(history)
        if not sets:
            raise SystemExit(f"neither {ledger} nor {args.history} holds a set")
        (ROOT / args.record).write_text(render(sets, corners, left_out=left_out_of(config, sets)))
        print(f"record of {len(sets)} sets in {args.record}")
        return 0
    saved = json.loads(ledger.read_text()) if args.again or args.resume else {"runs": [], "wall_seconds": 0, "sessions": 0}
    runs = {(run["bench"], run["corner"]): collect(run, out / run["bench"] / run["corner"]) for run in saved["runs"]}
    saved["started"] = saved.get("started") or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    if args.again:
        planned = [tuple(pair) for pair in saved.get("planned") or list(runs)]
    else:
        out.mkdir(parents=True, exist_ok=True)
        planned = [tuple(pair) for pair in saved.get("planned", [])]
        planned += [pair for pair in plan(benches, names) if pair not in planned]
        saved |= {"sessions": saved.get("sessions", 0) + 1, "planned": planned}
        saved["wall_seconds"] += run_set(planned, runs, out, ledger, saved, command_benches, max(1, args.jobs))
        ledger.write_text(json.dumps(saved, indent=1))

    entry = set_entry(runs, saved["started"], saved["wall_seconds"], saved.get("sessions", 1), planned)
    sets = merge(load_history(history), entry)
    save_history(history, sets)
    (ROOT / args.record).write_text(render(sets, corners, left_out=left_out_of(config, sets)))
    misses, _ = judge(runs, names)
    print(f"{len(misses)} misses in this set, record in {args.record}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
