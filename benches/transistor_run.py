import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop_measures, waves  # noqa: E402
from benches.common import (HELD, PERIOD, RATIO, REF_HZ, TARGET_HZ, BenchError, Session,  # noqa: E402
                            fit_band, pick_band)
from benches.loop_bench import (correction, core_netlist, probes, ring_edges, sampling_errors,  # noqa: E402
                                save_names, window_edges, window_pulses)
from model import gain_table, step  # noqa: E402

RAMP = 2e-9
KICK = 22e-9              # the bias is up by 20 ns
PLACE = 120e-9            # the run stops here while the first reference edge is placed, after the
                          # bias has settled within 1e-4 (row bias_settle)
PROBE_EDGE = PLACE - 8e-9 # single reference edge that times the sampler's clock and the PFD's reference path
TEN = 10
START_ERROR = 0.1         # ring periods between the first sampling instant and its null
SPUR_CYCLES = 5


def transistor_deck(setup, band, gm_code, vtune, share):
    """Every block, gate, spine and loaded taps from a supply ramp, with the filter's C1 at the preset.

    Every held-high logic input ramps with the supplies. The reference is parked a second away and the
    PFD and sampling path are off until the session places the reference after the probe edge.

    An initial condition on vtune itself stops the first step, because the pump's preset pmos has its
    well on vcc, which starts at zero. C1 alone starts charged, high by the share of C2 that it hands
    over through R1 in the first few tens of nanoseconds.
    """
    lines = setup.head("transistor loop")
    ramp = f"pwl(0 0 {RAMP:.3e} {{}})"
    lines += [f"vcc vcc 0 {ramp.format(setup.vcc)}", f"vdd vdd 0 {ramp.format(setup.vdd)}"]
    levels = dict(HELD) | {"vt_pre": 0, "fcp_en": 1}
    levels |= {f"b{bit}": band >> bit & 1 for bit in range(6)}
    levels |= {f"g{bit}": gm_code >> bit & 1 for bit in range(3)}
    for name in ("ss_en", "pfd_en"):
        levels.pop(name, None)
        lines.append(f"vlogic_{name} {name} 0 pulse(0 {setup.vdd} 1 50p 50p 1 2)")
    lines += [f"vlogic_{name} {name} 0 {ramp.format(setup.vdd) if level else 0}" for name, level in levels.items()]
    half = 0.5 / REF_HZ - 50e-12
    lines += [f"vprobe refprobe 0 pwl(0 0 {PROBE_EDGE:.4e} 0 {PROBE_EDGE + 50e-12:.4e} {setup.vdd} "
              f"{PROBE_EDGE + half:.4e} {setup.vdd} {PROBE_EDGE + half + 50e-12:.4e} 0)",
              f"vref refsrc refprobe pulse(0 {setup.vdd} 1 50p 50p {half:.4e} {1 / REF_HZ:.4e})", "rref refsrc ref 50"]
    taps = " ".join(f"t{lane}_{phase}{side}" for lane in range(4) for phase in range(4) for side in "pn")
    lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en pfd_en ss_en wide pfd_clr gate_en vtune "
              f"far ssok clk_logic {taps} addax"]
    lines += [f"xlane{lane}_{phase} vcc 0 t{lane}_{phase}p t{lane}_{phase}n lane_load" for lane in range(4) for phase in range(4)]
    lines += [f"ikick 0 xdut.xcore.r0p pwl(0 0 {KICK:.3e} 0 {KICK + 10e-12:.4e} 200u {KICK + 40e-12:.4e} 200u {KICK + 50e-12:.4e} 0)"]
    # The kit's cap_cmim holds its charge behind a 55 mohm series resistor, on its internal node 1.
    preset = vtune * (1 + share)
    lines += [f".ic v(xdut.xcore.xlf.z)={preset:.5f} v(xdut.xcore.xlf.xc1.1)={preset:.5f}",
              ".options method=trap reltol=1e-3 klu", ".end"]
    return "\n".join(lines) + "\n"


def run(setup):
    band, tried = pick_band(setup)
    fit, vtune = fit_band(setup, band)
    gm_code = gain_table.gm_code(gain_table.GM_TABLE, band)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V, gm code {gm_code}", file=sys.stderr)
    point, on_ring = loop_measures.operating_point(setup, band, fit, vtune, gm_code)
    sample_delay = on_ring["sampler_delay_s"]
    print(f"sampler on the ring: {on_ring['sampler_gain_v_per_rad']:.4f} V/rad, null {sample_delay * 1e12:.1f} ps "
          "after the sampler clock's 50% crossing", file=sys.stderr)
    core_netlist(setup)
    probe = probes(setup)
    saves = " ".join(save_names(setup))
    longest = PLACE + 3e-9 + (TEN + 2) / REF_HZ * 1.02

    session = Session(transistor_deck(setup, band, gm_code, vtune, point.c2_f / point.c1_f), setup.folder, "transistor")
    try:
        session.command(f"set num_threads=1\nset filetype=binary\nsave {saves}\nstop when time > {PLACE:.4e}\n"
                        f"tran 6p {longest:.6e} 0 6p uic")
        session.command(f"write pre.raw {saves}")
        data = waves.read_raw(setup.folder / "pre.raw")
        placed = place_reference(data, setup, sample_delay, fit)
        on = max(placed["first_edge"] - 2e-9, PLACE + 0.2e-9)
        period = 1e-9 / placed["ref_mhz"] * 1e3
        stop = placed["first_edge"] + (TEN + 0.6) * period
        session.command("\n".join([
            f"alter @vref[pulse] = [ 0 {setup.vdd} {placed['first_edge']:.6e} 50p 50p {0.5 * period - 50e-12:.4e} {period:.6e} ]",
            f"alter @vlogic_ss_en[pulse] = [ 0 {setup.vdd} {on:.6e} 50p 50p 1 2 ]",
            f"alter @vlogic_pfd_en[pulse] = [ 0 {setup.vdd} {on:.6e} 50p 50p 1 2 ]",
            f"delete all\nstop when time > {stop:.6e}", "resume"]))
        session.command(f"write loop.raw {saves}")
    finally:
        session.close()
    data = waves.read_raw(setup.folder / "loop.raw")
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the run ended at {data['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    figures, errors = ten_cycle_figures(data, setup, sample_delay)
    _, predicted = step.phase_step_response(point, errors[0], cycles=errors.size)
    print("model against transistors, ps: " + ", ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(predicted, errors)),
          file=sys.stderr)
    figures["model_err_pct"] = step.largest_difference_pct(predicted, errors, errors[0])
    return {"band_code": band, "gm_code": gm_code, "vtune_preset_v": vtune} | placed | figures


def place_reference(data, setup, sample_delay, fit):
    """First reference edge, START_ERROR periods late on the null that the first window after PLACE centres."""
    probe = probes(setup)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2)
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2)
    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2)
    if ref.size < 1 or clock[clock > ref[0]].size < 1 or refd[refd > ref[0]].size < 1:
        raise BenchError(f"the probe edge gave {ref.size} ref, {clock.size} sampler clock and {refd.size} delayed ref edges")
    sample = clock[clock > ref[0]][0] - ref[0] + sample_delay
    ref_delay = refd[refd > ref[0]][0] - ref[0]
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")
    falling = falling[falling > KICK + 5e-9]
    if falling.size < 16:
        raise BenchError(f"the ring gave {falling.size} falling crossings before {PLACE * 1e9:.0f} ns")
    ring_period = float(np.mean(np.diff(falling[-9:])))
    opens, closes, at_gates = window_pulses(data, setup, KICK + 5e-9)
    opens = opens[opens < closes[-1]]
    if not at_gates:
        print("no window reaches the PFD's gates; the reference is placed on the cml2cmos output's window", file=sys.stderr)

    # The window repeats every 32 ring periods; the last whole one before PLACE is carried on to the start.
    centre = 0.5 * (opens[-1] + closes[-1])
    centre += math.ceil((PLACE + 3e-9 - centre) / (RATIO * ring_period)) * RATIO * ring_period
    reach = np.arange(1, int((centre + 2e-9 - falling[-1]) / ring_period) + 2)
    future = falling[-1] + reach * ring_period
    nulls = future - sample
    null = nulls[np.argmin(np.abs(nulls + ref_delay - centre))]
    # The reference runs at the ring's own rate over 32, so the loop starts in lock with no frequency error.
    return {"first_edge": float(null + START_ERROR * ring_period), "ref_mhz": 1e-6 / (RATIO * ring_period),
            "free_ghz": 1e-9 / ring_period, "free_vs_fit_pct": 100 * (1 / ring_period / TARGET_HZ - 1),
            "ref_path_ps": ref_delay * 1e12, "sample_path_ps": sample * 1e12}


def ten_cycle_figures(data, setup, sample_delay):
    probe = probes(setup)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2, edge="rise")
    ref = ref[ref > PLACE]
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2, edge="rise")
    instants = np.array([clock[clock > moment][0] for moment in ref]) + sample_delay
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")
    if ref.size < TEN + 1:
        raise BenchError(f"{ref.size} reference edges in the run proper, fewer than {TEN + 1}")
    errors = sampling_errors(instants[:TEN + 1], falling)
    ring = ring_edges(data, setup)
    span = waves.phase_at(ring, ref[[0, TEN]])

    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2, edge="rise")
    refd = np.array([refd[refd > moment][0] for moment in ref[:TEN + 1]])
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

    start, stop = ref[TEN - SPUR_CYCLES], ref[TEN]
    whole = ring[(ring >= start) & (ring <= stop)]
    ref_hz = TEN / (ref[TEN] - ref[0])
    try:
        spur = {"spur_dbc": waves.spur_dbc(whole, ref_hz, harmonics=3, trend=2)}
    except waves.MeasureError as error:
        spur = {}
        print(f"spur not measured: {error}", file=sys.stderr)
    power = sum(waves.mean_power(time_axis, volts, data[f"i({name})"], start, stop)
                for name, volts in (("vcc", setup.vcc), ("vdd", setup.vdd)))
    with open(setup.folder / "errors.csv", "w") as table:
        table.write("time_s,error_s,vtune_v\n")
        for moment, value in zip(ref, errors):
            table.write(f"{moment:.6e},{value:.6e},{np.interp(moment, time_axis, data['v(vtune)']):.6f}\n")
    return {
        "start_err_ps": abs(errors[0]) * 1e12, "end_err_ps": abs(errors[-1]) * 1e12,
        "cycles_per_ref": float(span[1] - span[0]) / TEN, "correction": correction(errors),
        **edges, **spur,
        "power_mw": power * 1e3,
    }, errors
