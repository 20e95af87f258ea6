import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop_measures, waves  # noqa: E402
from benches.common import (HELD, MID_TUNE, PERIOD, RATIO, REF_HZ, TARGET_HZ, BenchError, Session,  # noqa: E402
                            fit_band, pick_band)
from benches.loop_bench import (correction, core_netlist, cycle_charges, probes, ring_edges,  # noqa: E402
                                sampling_errors, save_names, window_edges, window_pulses)
from model import step  # noqa: E402

SHUNTS = (None, "1e12")     # the operating point's tries: none, then a shunt on every node
PRESET_PASSES = 2
PRESET_TOLERANCE = 2e-4   # ring frequency from 32 times the reference that needs no second pass
KICK = 1e-9               # the ring sits balanced at the operating point until this kick
SETTLED = 4e-9            # ring period and divider steady from here
PROBE_EDGE = 7e-9         # single reference edge that times the sampler's clock and the PFD's reference path
PLACE = 15e-9             # the pre-run stops here, one whole window after SETTLED at every corner
ENABLE_LEAD = 2e-9        # ss_en and pfd_en rise this long before the first reference edge
TEN = 10
TAIL = 0.15               # reference periods after the last judged edge, for its sample and window
START_ERROR = 0.08        # ring periods from the first sampling instant to its null, 25 ps at 3.2 GHz
SPUR_CYCLES = 5


# DECK

def transistor_deck(setup, band, gm_code, vtune, shunt=None):
    """Every block, gate, spine and loaded taps from the whole deck's DC operating point.

    The filter starts at the preset vtune, C2 included. The reference is parked a second away, and the PFD
    and sampling path are off until the session places the reference after the probe edge.
    """
    lines = setup.head("transistor loop")
    lines += [f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]
    levels = dict(HELD) | {"vt_pre": 0, "fcp_en": 1}
    levels |= {f"b{bit}": band >> bit & 1 for bit in range(6)}
    levels |= {f"g{bit}": gm_code >> bit & 1 for bit in range(4)}
    for name in ("ss_en", "pfd_en"):
        levels.pop(name, None)
        lines.append(f"vlogic_{name} {name} 0 pulse(0 {setup.vdd} 1 50p 50p 1 2)")
    lines += [f"vlogic_{name} {name} 0 {setup.vdd if level else 0}" for name, level in levels.items()]
    half = 0.5 / REF_HZ - 50e-12
    lines += [f"vprobe refprobe 0 pwl(0 0 {PROBE_EDGE:.4e} 0 {PROBE_EDGE + 50e-12:.4e} {setup.vdd} "
              f"{PROBE_EDGE + half:.4e} {setup.vdd} {PROBE_EDGE + half + 50e-12:.4e} 0)",
              f"vref refsrc refprobe pulse(0 {setup.vdd} 1 50p 50p {half:.4e} {1 / REF_HZ:.4e})", "rref refsrc ref 50"]
    taps = " ".join(f"t{lane}_{phase}{side}" for lane in range(4) for phase in range(4) for side in "pn")
    lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 vt_pre fcp_en pfd_en ss_en wide pfd_clr cal sweep_up sweep_dn gate_en vtune "
              f"far ssok clk_logic {taps} addax"]
    lines += [f"xlane{lane}_{phase} vcc 0 t{lane}_{phase}p t{lane}_{phase}n lane_load" for lane in range(4) for phase in range(4)]
    lines += [f"ikick 0 xdut.xcore.r0p pwl(0 0 {KICK:.3e} 0 {KICK + 10e-12:.4e} 200u {KICK + 40e-12:.4e} 200u "
              f"{KICK + 50e-12:.4e} 0)"]
    # Only C1's node is held. An initial condition on vtune itself, on the ring's tail or on the divider's
    # latches stops the operating point, and vtune follows C1 through R1 at DC anyway.
    # At slow the operating point fails on floating nodes (vbg, the pulser's reset) without a shunt, and at tt
    # and fast it fails with one, so the run tries both. 1 Tohm leaks about 1 pA a node, 0.01 fC a reference
    # cycle on vtune.
    options = "method=trap reltol=1e-3 klu" + (f" rshunt={shunt}" if shunt else "")
    lines += [f".ic v(xdut.xcore.xlf.z)={vtune:.5f}", f".options {options}", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_usage(text):
    """Time and Newton iterations of the operating point, from rusage after the first transient."""
    values = {}
    for name, key in (("Total iterations", "total"), ("Transient iterations", "tran"),
                      ("Total analysis time \\(seconds\\)", "total_s"), ("Transient analysis time", "tran_s")):
        found = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not found:
            raise BenchError(f"rusage gave no {name.replace(chr(92), '')}")
        values[key] = float(found.group(1))
    return {"op_iterations": values["total"] - values["tran"], "op_s": values["total_s"] - values["tran_s"]}


# RUN

def run(setup, model=True, sampler_delay=None, gm_code=None):
    """Band pick and fit, the calibration's gm code and the model's lock point, then the whole deck's ten
    reference cycles.

    model=False skips the calibration, the model's measurements and the comparison for a development run,
    which must then give the sampler's null after its clock (sampler_delay, seconds) and the gm code.
    """
    started = time.time()
    band, tried = pick_band(setup)
    print(f"band search: {', '.join(f'{code}: {hz / 1e9:.4f} GHz' for code, hz in sorted(tried.items()))}", file=sys.stderr)
    fit, vtune = fit_band(setup, band)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V", file=sys.stderr)
    fitted = time.time()
    point = None
    count = None
    if model:
        sampler = loop_measures.sampler_figures(setup, band, vtune, {})
        gm_code, count, threshold = loop_measures.calibrated_code(setup, band, sampler)
        print(f"calibration: sampler {sampler['sampler_gain_v_per_rad']:.4f} V/rad, count {count} against "
              f"{threshold['cal_threshold_v'] * 1e3:.1f} mV, gm code {gm_code}", file=sys.stderr)
        point, on_ring = loop_measures.operating_point(setup, band, fit, vtune, gm_code, sampler=sampler)
        sampler_delay = on_ring["sampler_delay_s"]
    elif sampler_delay is None or gm_code is None:
        raise BenchError("a run without the model's measurements needs the sampler's delay and the gm code")
    print(f"sampler null {sampler_delay * 1e12:.1f} ps after its clock's 50% crossing", file=sys.stderr)
    measured = time.time()

    core_netlist(setup)
    saves = " ".join(save_names(setup))
    longest = PLACE + ENABLE_LEAD + RATIO * PERIOD * 1.1 + (TEN + 1) / REF_HZ
    # The fit's own error in the deck is the row's figure. The ring then starts again at a preset moved by
    # that error, because 0.1% of frequency walks 10 ps a reference cycle against a 25 ps step.
    preset = vtune
    shunts = SHUNTS
    for attempt in range(PRESET_PASSES):
        session, usage, shunt = pre_run_session(setup, band, gm_code, preset, saves, longest, shunts)
        shunts = (shunt,)
        try:
            session.command(f"write pre.raw {saves}")
            placed = place_reference(waves.read_raw(setup.folder / "pre.raw"), setup, sampler_delay)
        except BenchError:
            session.close()
            raise
        if attempt == 0:
            fit_check = {key: placed[key] for key in ("free_vs_fit_pct", "free_vs_fit_abs_pct")}
        offset_hz = placed["free_ghz"] * 1e9 - TARGET_HZ
        print(f"pre-run {attempt + 1}: ring {placed['free_ghz']:.5f} GHz at vtune {preset:.4f} V", file=sys.stderr)
        if attempt == PRESET_PASSES - 1 or abs(offset_hz) <= PRESET_TOLERANCE * TARGET_HZ:
            break
        session.close()
        preset -= offset_hz / (fit["kvco"] + 2 * fit["kcurve"] * (preset - MID_TUNE))
    pre_run = time.time()
    try:
        on = placed["first_edge"] - ENABLE_LEAD
        stop = placed["first_edge"] + (TEN + TAIL) / REF_HZ
        session.command("\n".join([
            f"alter @vref[pulse] = [ 0 {setup.vdd} {placed['first_edge']:.6e} 50p 50p {0.5 / REF_HZ - 50e-12:.4e} {1 / REF_HZ:.6e} ]",
            f"alter @vlogic_ss_en[pulse] = [ 0 {setup.vdd} {on:.6e} 50p 50p 1 2 ]",
            f"alter @vlogic_pfd_en[pulse] = [ 0 {setup.vdd} {on:.6e} 50p 50p 1 2 ]",
            f"delete all\nstop when time > {stop:.6e}", "resume"]))
        session.command(f"write loop.raw {saves}")
    finally:
        session.close()
    proper = time.time() - pre_run
    data = waves.read_raw(setup.folder / "loop.raw")
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the run ended at {data['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    figures, errors = ten_cycle_figures(data, setup, sampler_delay)
    if point is not None:
        # The ring runs free_vs_fit_pct off 32 times the reference, so the model gets the same drift on top
        # of the step. The step alone is kept for the record.
        drift = drift_per_cycle(placed["free_ghz"] * 1e9)
        alone = model_response(point, errors[0], 0.0, errors.size)
        predicted = model_response(point, errors[0], drift, errors.size)
        print(f"model with {drift * 1e12:+.2f} ps a cycle of drift, model without, transistors, ps: " +
              ", ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}/{c * 1e12:.1f}" for a, b, c in zip(predicted, alone, errors)),
              file=sys.stderr)
        figures["model_err_pct"] = step.largest_difference_pct(predicted, errors, errors[0])
        figures["model_step_err_pct"] = step.largest_difference_pct(alone, errors, errors[0])
    print(f"wall time: fits {fitted - started:.0f} s, model's measurements {measured - fitted:.0f} s, operating point "
          f"{usage['op_s']:.0f} s ({usage['op_iterations']:.0f} iterations), pre-run to {PLACE * 1e9:.0f} ns "
          f"{pre_run - measured:.0f} s, run proper {proper:.0f} s for {(stop - PLACE) * 1e9:.1f} ns "
          f"({proper / ((stop - PLACE) * 1e9):.1f} s a ns), in all {time.time() - started:.0f} s", file=sys.stderr)
    placed = {key: value for key, value in placed.items() if key not in ("first_edge", "free_vs_fit_abs_pct")}
    placed["free_vs_preset_pct"] = placed.pop("free_vs_fit_pct")
    calibrated = {} if count is None else {"cal_count": count}
    return ({"band_code": band, "gm_code": gm_code, "vtune_fit_v": vtune, "vtune_preset_v": preset} | calibrated |
            usage | fit_check | placed | figures)


def pre_run_session(setup, band, gm_code, vtune, saves, longest, shunts=SHUNTS):
    """The whole deck from its operating point to PLACE, trying each shunt until the operating point holds."""
    for shunt in shunts:
        session = Session(transistor_deck(setup, band, gm_code, vtune, shunt), setup.folder, "transistor")
        try:
            session.command(f"set num_threads=1\nset filetype=binary\nsave {saves}\nstop when time > {PLACE:.4e}\n"
                            f"tran 6p {longest:.6e} 0 6p")
            return session, operating_point_usage(session.command("rusage all")), shunt
        except BenchError as error:
            session.close()
            if shunt == shunts[-1]:
                raise
            print(f"operating point with rshunt {shunt}: {error}; trying the next", file=sys.stderr)


def drift_per_cycle(free_hz):
    """Seconds of ring time that the free-running ring gains on 32 times the reference in one reference cycle."""
    if not free_hz > 0:
        raise BenchError(f"the free-running ring's frequency is {free_hz}")
    return RATIO * (1 / TARGET_HZ - 1 / free_hz)


def model_response(point, start, drift, cycles):
    """The model's error at each reference edge after a phase step of start, with the reference drifting by
    drift a cycle against the ring. The drift enters as a further step at every later cycle, which holds
    while the errors stay inside the transconductor's clamp."""
    _, response = step.phase_step_response(point, start, cycles=cycles)
    if drift:
        _, later = step.phase_step_response(point, drift, cycles=cycles)
        for cycle in range(1, cycles):
            response[cycle:] += later[:cycles - cycle]
    return response


def place_reference(data, setup, sample_delay):
    """First reference edge, START_ERROR periods late on the null that the first window after PLACE centres."""
    probe = probes(setup)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2)
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2)
    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2)
    if ref.size != 1 or clock[clock > ref[0]].size < 1 or refd[refd > ref[0]].size < 1:
        raise BenchError(f"the probe edge gave {ref.size} ref, {clock.size} sampler clock and {refd.size} delayed ref edges")
    sample = clock[clock > ref[0]][0] - ref[0] + sample_delay
    ref_delay = refd[refd > ref[0]][0] - ref[0]
    # The source's delay sets the start of its edge, which crosses mid-supply about 30 ps later.
    lag = ref[0] - PROBE_EDGE
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")
    falling = falling[falling > SETTLED]
    ring_period = free_period(falling)
    opens, closes, at_gates = window_pulses(data, setup, SETTLED)
    opens = opens[opens < closes[-1]]
    if not at_gates:
        print("no window reaches the PFD's gates; the reference is placed on the cml2cmos output's window", file=sys.stderr)

    # The window repeats every 32 ring periods; the last whole one before PLACE is carried on far enough
    # that the enables can rise ENABLE_LEAD before the first edge.
    centre = 0.5 * (opens[-1] + closes[-1])
    earliest = PLACE + ENABLE_LEAD + lag + ref_delay + ring_period
    centre += math.ceil((earliest - centre) / (RATIO * ring_period)) * RATIO * ring_period
    reach = np.arange(1, int((centre + 2e-9 - falling[-1]) / ring_period) + 2)
    nulls = falling[-1] + reach * ring_period - sample
    null = nulls[np.argmin(np.abs(nulls + ref_delay - centre))]
    first_edge = float(null + START_ERROR * ring_period - lag)
    return {"first_edge": first_edge, "first_edge_ns": first_edge * 1e9, "ref_lag_ps": lag * 1e12,
            "free_ghz": 1e-9 / ring_period, "free_vs_fit_pct": 100 * (1 / ring_period / TARGET_HZ - 1),
            "free_vs_fit_abs_pct": abs(100 * (1 / ring_period / TARGET_HZ - 1)),
            "ref_path_ps": ref_delay * 1e12, "sample_path_ps": sample * 1e12}


def free_period(falling):
    """Ring period from a straight line through the crossings, which must hold it to 0.1%."""
    falling = np.asarray(falling, dtype=float)
    if falling.size < 16:
        raise BenchError(f"the ring gave {falling.size} falling crossings in the pre-run, fewer than 16")
    index = np.arange(falling.size)
    slope, offset = np.polyfit(index, falling, 1)
    spread = np.max(np.abs(falling - (slope * index + offset)))
    if not 0 < slope or spread > 1e-3 * slope * falling.size:
        raise BenchError(f"the ring does not hold its period: {spread * 1e12:.1f} ps off a straight line")
    return float(slope)


def ten_cycle_figures(data, setup, sample_delay):
    probe = probes(setup)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2, edge="rise")
    ref = ref[ref > PLACE]
    if ref.size < TEN + 1:
        raise BenchError(f"{ref.size} reference edges in the run proper, fewer than {TEN + 1}")
    ref = ref[:TEN + 1]
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2, edge="rise")
    instants = np.array([clock[clock > moment][0] for moment in ref]) + sample_delay
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")
    errors = sampling_errors(instants, falling)
    ring = ring_edges(data, setup)
    span = waves.phase_at(ring, ref[[0, TEN]])

    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2, edge="rise")
    refd = np.array([refd[refd > moment][0] for moment in ref])
    edges = {}
    try:
        opens, closes, at_gates = window_pulses(data, setup, PLACE)
        if not at_gates:
            raise BenchError("no window reaches the PFD's gates")
        low, high = window_edges(refd, opens, closes)
        # A reference edge that is late by e on its null puts the null e earlier than the delayed edge.
        low, high = low + errors / PERIOD, high + errors / PERIOD
        edges = {"acq_edge_lo_t": float(np.max(low)), "acq_edge_hi_t": float(np.min(high))}
    except BenchError as error:
        print(f"window figures not measured: {error}", file=sys.stderr)
    charges = cycle_charges(time_axis, data[probe["fll"]], ref)

    start, stop = ref[TEN - SPUR_CYCLES], ref[TEN]
    whole = ring[(ring >= start) & (ring <= stop)]
    try:
        spur = {"spur_dbc": waves.spur_dbc(whole, REF_HZ, harmonics=3, trend=2)}
    except waves.MeasureError as error:
        spur = {}
        print(f"spur not measured: {error}", file=sys.stderr)
    power = sum(waves.mean_power(time_axis, volts, data[f"i({name})"], start, stop)
                for name, volts in (("vcc", setup.vcc), ("vdd", setup.vdd)))
    with open(setup.folder / "errors.csv", "w") as table:
        table.write("time_s,error_s,vtune_v,fll_charge_c\n")
        for moment, value, charge in zip(ref, errors, np.append(charges, np.nan)):
            table.write(f"{moment:.6e},{value:.6e},{np.interp(moment, time_axis, data['v(vtune)']):.6f},{charge:.4e}\n")
    return {
        "start_err_ps": abs(errors[0]) * 1e12, "end_err_ps": abs(errors[-1]) * 1e12,
        "cycles_per_ref": float(span[1] - span[0]) / TEN, "correction": correction(errors),
        **edges, **spur,
        "fll_charge_fc": float(np.max(np.abs(charges))) * 1e15,
        "power_mw": power * 1e3,
    }, errors
