import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.md"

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

def run_one(bench, corner, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (folder.parent / f"{folder.name}.out").write_text(result.stdout + result.stderr)
    label = f"{bench} {corner}:"
    lines = [line[len(label):].strip() for line in result.stdout.splitlines() if line.startswith(label)]
    tail = (result.stdout + result.stderr).strip().splitlines()
    summary = lines[0] if lines else (tail[-1] if tail else "no output")
    finished = datetime.now(timezone.utc).strftime("%H:%M")
    return {"bench": bench, "corner": corner, "rc": result.returncode, "seconds": round(seconds, 1), "finished": finished, "summary": summary}


def collect(run, folder):
    log = bench_log(folder, run["bench"], run["corner"])
    figures = read_figures(log.read_text(errors="replace")) if log else {}
    shown = (str(log.relative_to(ROOT)) if log.is_relative_to(ROOT) else str(log)) if log else None
    return run | {"figures": figures, "log": shown, "version": version(log) if log else None}


def next_run(todo, runs):
    """Every tt run first, then the benches from the shortest tt run up, each across every crossing.

    A set stopped early then still has the short benches at every crossing."""
    if first := [pair for pair in todo if pair[1] == "tt"]:
        return first[0]
    cost = {bench: run["seconds"] for (bench, corner), run in runs.items() if corner == "tt"}
    return min(todo, key=lambda pair: cost.get(pair[0], math.inf))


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


def record(runs, corners, started, wall_seconds, keys=KEYS, left_out=(), planned=(), sessions=1):
    names = [corner["name"] for corner in corners]
    misses, cells = judge(runs, names, keys)
    benches = list(dict.fromkeys(key.bench for key in keys))
    ran = [bench for bench in benches if any((bench, name) in runs for name in names)]
    skipped = f"The {', '.join(left_out)} bench was left out of this set. " if len(left_out) == 1 else \
        f"The {', '.join(left_out)} benches were left out of this set. " if left_out else ""
    lines = [
        "This file is generated by benches/crossings.py from its runs in build/crossings; edit the script, not this file.",
        "",
        "# Crossings",
        "",
        "The locked corners pair slow devices with heat and low supply, and fast devices with cold and high supply. "
        "The specification's ranges (supply 5% either way, -40 to 125 C) also allow the crossings in the table below. "
        "We run each block bench once at each of them and at tt, outside CI, through "
        "`signoff sim benches/crossings.toml BENCH --corner NAME`, one run at a time on one core. "
        "Every figure is from the schematics with estimated wire loads.",
        "",
        *corner_table(corners),
        "",
        f"This set started at {started} UTC and took {wall_seconds / 60:.1f} minutes of wall time for {len(runs)} runs"
        + (f", in {sessions} sessions. " if sessions > 1 else ". ")
        + skipped
        + ("The ring bench takes about 4 minutes a corner with its drift runs, so it runs only when named (`--bench ring`)." if "ring" in left_out else ""),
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
        "`python3 benches/crossings.py` repeats the set, `--resume` makes only the runs that a stopped set lacks, "
        "and `--again` rewrites this file from the last set's runs. "
        "The blocks can change between the runs of one set, so the Version column under Runs fingerprints the deck and cells that each run simulated.",
        "",
        "## Misses",
        "",
    ]
    if misses:
        lines += [f"- {bench} at {corner}: {words}" for bench, corner, words in misses]
    else:
        lines.append("No bench failed to run and no judged figure left its range.")
    if missing := [f"{bench} at {corner}" for bench, corner in planned if (bench, corner) not in runs]:
        lines += ["", f"The set was stopped before these runs, which are not in it: {', '.join(missing)}."]
    for bench in ran:
        seconds = [runs[bench, name]["seconds"] for name in names if (bench, name) in runs]
        lines += ["", f"## {bench}", "",
                  f"Bench `{bench}`, {sum(seconds):.0f} s of wall time over {len(seconds)} run{'s' * (len(seconds) != 1)}."
                  + changed(runs, bench, names), "",
                  "| Figure | Range | Basis | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        for key in (key for key in keys if key.bench == bench):
            row = [cells.get((bench, key.name, name), "not run") for name in names]
            lines.append(f"| {key.name} | {range_text(key)} | {key.basis or ' '} | " + " | ".join(row) + " |")
    lines += ["", "## Runs", "", "| Bench | Corner | Exit | Wall time (s) | Finished (UTC) | Version | Log |", "|---|---|---|---|---|---|---|"]
    for (bench, name), run in runs.items():
        lines.append(f"| {bench} | {name} | {run['rc']} | {run['seconds']:.0f} | {run['finished']} | {run.get('version') or 'none'} "
                     f"| {run['log'] or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the crossing corners, one run at a time.")
    parser.add_argument("--bench", action="append", help="only this bench (may repeat)")
    parser.add_argument("--corner", action="append", help="only this corner (may repeat); tt is always kept")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--again", action="store_true", help="write the record from the last set's runs.json without running")
    parser.add_argument("--resume", action="store_true", help="keep the last set's runs and make only the missing ones")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [corner for corner in config["corner"] if not args.corner or corner["name"] in {"tt", *args.corner}]
    # The ring bench takes about 4 minutes a corner with its drift runs, so it runs only when named.
    benches = [bench["name"] for bench in config["bench"] if bench["name"] in args.bench] if args.bench \
        else [bench["name"] for bench in config["bench"] if bench["name"] != "ring"]
    out = ROOT / args.out
    ledger = out / "runs.json"

    saved = json.loads(ledger.read_text()) if args.again or args.resume else {"runs": [], "wall_seconds": 0, "sessions": 0}
    runs = {(run["bench"], run["corner"]): collect(run, out / run["bench"] / run["corner"]) for run in saved["runs"]}
    started = saved.get("started") or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    wall, sessions = saved["wall_seconds"], saved.get("sessions", 1)
    if not args.again:
        out.mkdir(parents=True, exist_ok=True)
        begin, sessions = time.monotonic(), sessions + 1
        done = list(saved["runs"])
        planned = [(bench, corner["name"]) for corner in corners for bench in benches]
        while todo := [pair for pair in planned if pair not in runs]:
            bench, corner = next_run(todo, runs)
            folder = out / bench / corner
            folder.parent.mkdir(parents=True, exist_ok=True)
            run = run_one(bench, corner, folder)
            print(f"{bench} at {corner}: exit {run['rc']}, {run['seconds']:.0f} s", flush=True)
            done.append(run)
            runs[bench, corner] = collect(run, folder)
            ledger.write_text(json.dumps({"started": started, "wall_seconds": wall + time.monotonic() - begin,
                                          "sessions": sessions, "runs": done}, indent=1))
        wall += time.monotonic() - begin

    benches += [name for name in dict.fromkeys(name for name, _ in runs) if name not in benches]
    left_out = [bench["name"] for bench in config["bench"] if bench["name"] not in benches]
    planned = [(bench, corner["name"]) for corner in corners for bench in benches]
    text = record(runs, corners, started, wall, left_out=left_out, planned=planned, sessions=sessions)
    (ROOT / args.record).write_text(text)
    misses, _ = judge(runs, [corner["name"] for corner in corners])
    print(f"{len(misses)} misses, record in {args.record}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
