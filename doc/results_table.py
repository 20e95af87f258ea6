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
    ("kvco_window_spread (project row)", "at most 1.2", "ring", "kvco_window_spread", "{:.3f}",
     "ring bench, worst band whose lock window meets 3.072 to 3.328 GHz"),
    ("kvco_window_max (MHz/V, project row)", "at most 220", "ring", "kvco_window_max_mhz_per_v", "{:.0f}",
     "ring bench, those lock windows"),
    ("sampler gain in the loop (V/rad)", "", "model", "sampler_gain_v_per_rad", "{:.3f}",
     "model bench, sampling path deck built like the loop"),
    ("sampler gain as the comparator latches (V/rad)", "", "model", "count_gain_v_per_rad", "{:.3f}",
     "model bench, the same deck, hold read as the clock falls"),
    ("calibration threshold (mV)", "", "model", "cal_threshold_mv", "{:.1f}", "model bench, sampler with the bias cell"),
    ("calibration count of 256", "", "model", "cal_count", "{:.0f}", "model bench, from the comparator's gain"),
    ("", "", "model", "swept_count_low", "{:.0f}", "model bench, least over the search's offsets and start phases"),
    ("", "", "model", "swept_count_high", "{:.0f}", "model bench, greatest"),
    ("gm code at the target", "", "model", "gm_code", "{:.0f}", "model bench, the map at 3.2 GHz's band"),
    ("sampler null after its clock's 50% crossing (ps)", "", "model", "sampler_null_ps", "{:.1f}",
     "model bench, sampling path deck"),
    ("phase detector (fC/rad)", "", "model", "kpd_fc_per_rad", "{:.1f}", "model bench, charge per cycle at the gm code in use"),
    ("Kvco at the lock points (MHz/V)", "", "model", "kvco_min_mhz_per_v", "{:.0f}",
     "model bench, least, ring with the bias cell at vtune ±50 mV"),
    ("", "", "model", "kvco_max_mhz_per_v", "{:.0f}", "model bench, greatest"),
    ("loop_bandwidth (MHz, unity-gain crossover of the sampled open loop)", "3 to 6", "model", "bw_mhz", "{:.2f}",
     "model bench, model (sampled form, lock point nearest a limit)"),
    ("", "", "model", "bw_max_mhz", "{:.2f}", "model bench, model (greatest over the lock points)"),
    ("loop_bandwidth_swept_low (MHz, unity-gain crossover of the sampled open loop, project row)",
     "at least 3", "model", "bw_swept_min_mhz", "{:.2f}",
     "model bench, model at the least swept count"),
    ("loop_bandwidth_swept_high (MHz, unity-gain crossover of the sampled open loop, project row)",
     "at most 6", "model", "bw_swept_max_mhz", "{:.2f}",
     "model bench, model at the greatest swept count"),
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
    ("sampler_cal_threshold_pos (mV, project row)", "242.5 to 257.5", "sampler", "cal_threshold_pos_mv", "{:.1f}",
     "sampler bench, schematic", "run.log"),
    ("sampler_cal_gain (%, project row)", "-15 to 15", "sampler", "cal_gain_error_pct", "{:.1f}",
     "sampler bench, duty over 33 swept samples", "run.log"),
    ("sampler_cal_decision_time (ns, project row)", "at most 4.8", "sampler", "cal_decision_ns", "{:.2f}",
     "sampler bench, schematic", "run.log"),
    ("sstx gm, code 0 to 15 (µS)", "at most 64", "sstx", "gm_code0_us", "{:.1f}", "sstx bench, small-signal, code 0", "run.log"),
    ("", "at least 130", "sstx", "gm_code15_us", "{:.1f}", "sstx bench, code 15", "run.log"),
    ("sstx gm steps (%, project rows)", "at least 5", "sstx", "gm_step_min_pct", "{:.1f}", "sstx bench, least step", "run.log"),
    ("", "at most 11", "sstx", "gm_step_max_pct", "{:.1f}", "sstx bench, greatest step", "run.log"),
    ("fcp sweep source and sink (µA, project rows)", "7.5 to 9.5", "fcp", "sweep_up_ua", "{:.2f}", "fcp bench, source at 1.25 V", "run.log"),
    ("", "7.5 to 9.5", "fcp", "sweep_dn_ua", "{:.2f}", "fcp bench, sink at 1.25 V", "run.log"),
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
