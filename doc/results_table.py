#!/usr/bin/env python3
"""Print the README's results table from the figures of one signoff run.

Usage: doc/results_table.py [build/signoff/addax/spec]
"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def figure(root, bench, corner, name, log):
    path = root / bench / corner / log
    if not path.exists():
        return None
    for line in path.read_text().splitlines():
        found = re.match(rf"^\s*{name}\s*=\s*(\S+)", line)
        if found:
            try:
                return float(found.group(1))
            except ValueError:
                pass
    return None


def row(root, label, limit, bench, name, form, view, log="command.log", corners=CORNERS):
    cells = []
    for corner in CORNERS:
        value = figure(root, bench, corner, name, log) if corner in corners else None
        cells.append(form.format(value) if value is not None else "")
    return f"| {label} | {limit} | {' | '.join(cells)} | {view} |"


# ROWS
# (label, limit, bench, figure, format, run and view, log file, corners)
ROWS = [
    ("band_low (GHz)", "at most 3.0", "ring", "fmin_ghz", "{:.3f}", "ring bench, schematic"),
    ("band_high (GHz)", "at least 3.4", "ring", "fmax_ghz", "{:.3f}", "ring bench, schematic"),
    ("band_overlap (%)", "at least 2", "ring", "overlap_pct", "{:.2f}", "ring bench, schematic"),
    ("ring drift, -40 to 125 C (%)", "", "ring", "drift_pct", "{:.2f}", "ring bench, schematic, band nearest 3.2 GHz"),
    ("ring_drift margin (%, project row)", "at least 0", "ring", "drift_margin_pct", "{:.2f}",
     "ring bench, reach left after the search less the drift"),
    ("sampler gain in the loop (V/rad)", "", "model", "sampler_gain_v_per_rad", "{:.3f}",
     "model bench, sampling path deck built like the loop"),
    ("sampler null after its clock's 50% crossing (ps)", "", "model", "sampler_null_ps", "{:.1f}",
     "model bench, sampling path deck"),
    ("phase detector (fC/rad)", "", "model", "kpd_fc_per_rad", "{:.1f}", "model bench, charge per cycle at the gm code in use"),
    ("Kvco at the lock points (MHz/V)", "", "model", "kvco_min_mhz_per_v", "{:.0f}",
     "model bench, least, ring with the bias cell at vtune ±50 mV"),
    ("", "", "model", "kvco_max_mhz_per_v", "{:.0f}", "model bench, greatest"),
    ("loop_bandwidth (MHz)", "3 to 6", "model", "bw_mhz", "{:.2f}", "model bench, model (sampled form, worst lock point)"),
    ("phase_margin (deg)", "at least 55", "model", "pm_deg", "{:.1f}", "model bench, model"),
    ("loop_gain_spread (project row)", "at most 1.6", "model", "loop_gain_spread", "{:.2f}", "model bench, model"),
    ("cold_start (µs)", "at most 20", "model", "coldstart_us", "{:.1f}", "model bench, logic RTL around the model's event loop"),
    ("gate_shut (ns)", "at most 50", "model", "gate_shut_ns", "{:.1f}", "model bench, logic RTL around the model's event loop"),
    ("relock (µs)", "at most 5", "model", "relock_us", "{:.2f}", "model bench, logic RTL around the model's event loop"),
    ("jitter (ps, estimate)", "at most 6 (4.5 stretch)", "model", "jitter_ps", "{:.2f}", "model bench, model from device noise"),
    ("lock_start (ps)", "at least 20", "loop", "start_err_ps", "{:.1f}", "loop bench, settling run (phase-domain ring and divider, rest schematic)"),
    ("lock_ratio_tt, lock_ratio", "31.99 to 32.01", "loop", "cycles_per_ref", "{:.4f}", "loop bench, settling run"),
    ("lock_wander_tt, lock_wander (ps)", "at most 1", "loop", "wander_ps", "{:.2f}", "loop bench, settling run"),
    ("settled_acq_edge_low (ring periods)", "-0.45 to -0.2", "loop", "acq_edge_lo_t", "{:.3f}", "loop bench, settling run"),
    ("settled_acq_edge_high (ring periods)", "0.2 to 0.45", "loop", "acq_edge_hi_t", "{:.3f}", "loop bench, settling run"),
    ("settled_lock_edge_low (ring periods)", "at most -0.6", "loop", "lock_edge_lo_t", "{:.3f}", "loop bench, settling run"),
    ("settled_lock_edge_high (ring periods)", "at least 0.6", "loop", "lock_edge_hi_t", "{:.3f}", "loop bench, settling run"),
    ("settled_fll_charge (fC, project row)", "at most 1", "loop", "fll_charge_fc", "{:.2f}", "loop bench, settling run"),
    ("capture_start (ps, project row)", "at least 37", "capture", "start_err_ps", "{:.1f}", "capture bench, settling deck"),
    ("capture_correction (project row)", "0.5 to 1.5", "capture", "correction", "{:.2f}", "capture bench"),
    ("capture_clamp (ps, project row)", "at most 31", "capture", "tail_err_ps", "{:.1f}", "capture bench, last 5 of 15 cycles"),
    ("capture_far (project row)", "at most 0", "capture", "far_edges", "{:.0f}", "capture bench"),
    ("capture_fll_charge (fC, project row)", "at most 1", "capture", "fll_charge_fc", "{:.2f}", "capture bench"),
    ("transistor_ring_fit (%, project row)", "at most 0.3", "transistor_loop", "free_vs_fit_abs_pct", "{:.3f}",
     "transistor_loop bench pre-run against the band fit"),
    ("transistor_start (ps)", "at least 20", "transistor_loop", "start_err_ps", "{:.1f}",
     "transistor_loop bench, ten-cycle run, schematic"),
    ("transistor_count", "31.95 to 32.05", "transistor_loop", "cycles_per_ref", "{:.4f}", "transistor_loop bench"),
    ("transistor_correction", "0.3 to 1.5", "transistor_loop", "correction", "{:.2f}", "transistor_loop bench"),
    ("model_agreement (%)", "at most 20", "transistor_loop", "model_err_pct", "{:.1f}", "transistor_loop bench against the model"),
    ("spur (dBc)", "at most -35 (-40 stretch)", "transistor_loop", "spur_dbc", "{:.1f}", "transistor_loop bench"),
    ("power (mW)", "at most 90", "transistor_loop", "power_mw", "{:.1f}", "transistor_loop bench, every supply",
     "command.log", ("tt",)),
    ("bias_start (ns, project row)", "at most 20", "bias", "start_ns", "{:.1f}", "bias bench, schematic", "run.log"),
    ("bias_settle (ns, project row)", "at most 100", "bias", "settle_ns", "{:.1f}", "bias bench, schematic", "run.log"),
    ("pfd_deadzone_acq_low (ring periods)", "-0.45 to -0.2", "pfd", "deadzone_acq_lo_t", "{:.3f}", "pfd bench, schematic", "run.log"),
    ("pfd_gate_acq_low (ring periods)", "-0.45 to -0.2", "pfd", "gate_acq_lo_t", "{:.3f}", "pfd bench, schematic", "run.log"),
    ("pfd_gate_acq_high (ring periods)", "0.2 to 0.45", "pfd", "gate_acq_hi_t", "{:.3f}", "pfd bench, schematic", "run.log"),
    ("sampler_gain (V/rad, project row)", "0.215 to 0.29", "sampler", "gain_v_per_rad", "{:.3f}", "sampler bench, schematic", "run.log"),
    ("sampler_toff_spread (ps)", "at most 5", "sampler", "toff_spread_ps", "{:.1f}", "sampler bench, schematic", "run.log"),
    ("sampler_window_lag (deg)", "30 to 60", "sampler", "ssok_thr_lag_deg", "{:.1f}", "sampler bench, schematic", "run.log"),
    ("sampler_window_lead (deg)", "30 to 60", "sampler", "ssok_thr_lead_deg", "{:.1f}", "sampler bench, schematic", "run.log"),
    ("window_null_offset (ring periods)", "at most 0.1", "window", "null_offset_t", "{:.3f}", "window bench, schematic", "run.log"),
    ("window_acq_edge_min (ring periods)", "at least 0.2", "window", "acq_edge_min_t", "{:.3f}", "window bench, schematic", "run.log"),
]


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/addax/spec")
    if not root.is_dir():
        sys.exit(f"{root}: no signoff run there")
    print("| Row | Limit | tt | slow | fast | Run, view |")
    print("|---|---|---|---|---|---|")
    for entry in ROWS:
        print(row(root, *entry))


if __name__ == "__main__":
    main()
