import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import waves  # noqa: E402
from benches.common import (MID_TUNE, PERIOD, PRESET_END, RATIO, REF_HZ, ROOT, BenchError,  # noqa: E402
                            Session, Setup, block_figures, fit_band, pick_band, run_ngspice)
from model import gain_table  # noqa: E402

LAST = 20                 # reference cycles judged at the end of the settling run
PRE_EDGE = 10e-9          # the settling pre-run's single reference edge
STOP = 0.9e-6             # the settling run's longest, if it never settles
CHECK_CYCLES = 5          # reference cycles between the settling run's checks
WIDE_CYCLES = 3           # reference cycles with the lock window after the judged ones
SETTLE_TOLERANCE = 1e-12     # settle_ns: within this of the final offset
STOP_TOLERANCE = 0.5e-12     # the run stops once its last LAST offsets lie within this of their mean, half the wander row
START_MARGIN = 0.03       # ring periods inside the farther acquisition edge

# divider stand-in: input bridge, counter and output bridge together, and the window's gates on top,
# measured on the stand-in alone at 3.2 GHz
STAND_IN_LAG = 14e-12
WINDOW_GATES = {"open": 2e-12, "close": 3e-12}
FIRST_COUNT = 22
DIVIDER_FIGURES = ["fit_d32_ps", "fit_wopen_acq_ps", "fit_wclose_acq_ps", "fit_wopen_lock_ps",
                   "fit_wclose_lock_ps", "fit_d4_after_d32_ps", "fit_d16_after_d32_ps"]


# DIVIDER STAND-IN

def divider_stand_in(figures, period=PERIOD, lag=STAND_IN_LAG, first=FIRST_COUNT):
    """Counter settings and delays that put every stand-in edge where the div32 bench saw it.

    Each edge is a time after the phase-0 rising crossing that d32 is counted from. A counter whose
    initial count is n lower rises n ring periods later, and its delay cell adds the rest.
    """
    missing = [name for name in DIVIDER_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"div32 bench lacks {', '.join(missing)}")
    d32 = figures["fit_d32_ps"] * 1e-12
    if not 0 <= d32 < period:
        raise BenchError(f"fit_d32_ps {figures['fit_d32_ps']} lies outside one ring period")
    edges = {
        "d32": (d32, 32),
        "acq_open": (d32 + figures["fit_wopen_acq_ps"] * 1e-12, 32),
        "acq_close": (d32 + figures["fit_wclose_acq_ps"] * 1e-12, 32),
        "lock_open": (d32 + figures["fit_wopen_lock_ps"] * 1e-12, 32),
        "lock_close": (d32 + figures["fit_wclose_lock_ps"] * 1e-12, 32),
        "d4": (d32 + figures["fit_d4_after_d32_ps"] * 1e-12, 4),
        "d16": (d32 + figures["fit_d16_after_d32_ps"] * 1e-12, 16),
    }
    for side in ("acq", "lock"):
        if not edges[f"{side}_open"][0] < d32 < edges[f"{side}_close"][0]:
            raise BenchError(f"the {side} window does not hold the d32 edge: {figures}")
    params = {}
    for name, (after, modulus) in edges.items():
        after -= lag + WINDOW_GATES.get(name.split("_")[-1], 0.0)
        cycles = math.floor(after / period)
        params[f"{name}_count"] = (first - cycles) % modulus
        params[f"{name}_delay"] = max(after - cycles * period, 1e-12)
    return params


def core_netlist(setup, ring_fit=None, divider=None):
    """The loop's own netlist with an ammeter on the FLL pump's output.

    With fits it becomes the settling run's core: the ring and divider swap for their fitted stand-ins,
    the band shifters go with the ring, and the pump's preset switch takes its level from the bench
    (vpre_bench), so that the run starts at the vtune that the fitted ring needs for the target.
    """
    fitted = ring_fit is not None
    name = "addax_core_fitted" if fitted else "addax_core"
    lines = []
    for line in (ROOT / "cells" / "addax_core.spice").read_text().split("\n"):
        words = line.split()
        if line.startswith(".subckt addax_core ") and fitted:
            line = line.replace("addax_core", name, 1) + " vpre_bench"
        elif line.startswith(".ends addax_core"):
            line = f".ends {name}"
        elif words[:1] == ["xfcp"]:
            vpre = "vpre_bench" if fitted else words[-3]
            line = " ".join(words[:-3] + [vpre, "vtune_fll", words[-1]]) + "\nvfll vtune_fll vtune 0"
        elif fitted and line.startswith("xlv_b"):
            continue
        elif fitted and words[:1] == ["xring"]:
            line = " ".join(words[:-1] + ["ring_fitted"] + [f"{key}={value:.6g}" for key, value in ring_fit.items()])
        elif fitted and words[:1] == ["xdiv"]:
            line = " ".join(words[:-1] + ["div32_fitted"] + [f"{key}={value:.6g}" for key, value in divider.items()])
        lines.append(line)
    (setup.folder / f"{'addax_core_fitted' if fitted else 'addax_core_probed'}.spice").write_text("\n".join(lines))


# SETTLING RUN DECKS

def loop_deck(setup, band, gm_code, vtune, first_edge, stop, raw, saves, step, edges=0):
    """The settling run. edges = 0 gives a periodic reference from first_edge; a count gives that many edges only.
    With no stop the deck has no control part, for a session; wide is then parked until the session moves it."""
    lines = setup.logic(band, gm_code)
    if stop is None and setup.mode == "settling":
        lines = [line for line in lines if not line.startswith("vlogic_wide ")]
        lines.append(f"vlogic_wide wide 0 pulse(0 {setup.vdd} 1 50p 50p 1 2)")
    lines = setup.head("closed loop") + lines
    period = 1 / REF_HZ
    cycles = f" {edges}" if edges else ""
    lines.append(f"vref refsrc 0 pulse(0 {setup.vdd} {first_edge:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e}{cycles})")
    lines.append("rref refsrc ref 50")
    if setup.mode == "behavioural":
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic addax_core", "cloadref ref 0 5f"]
    else:
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en pfd_en ss_en wide pfd_clr vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic ib_gate ib_spine vpre_bench addax_core_fitted",
                  f"vpre_bench vpre_bench 0 {vtune:.5f}"]
        lines += [f"xgate_in{phase} vcc 0 c{phase}p c{phase}n lane_load" for phase in range(4)]
        lines += ["xsink_gate ib_gate 0 ib_sink", "xsink_spine ib_spine 0 ib_sink",
                  ".subckt ib_sink ib vss", "xq ib ib e vss npn13G2", "xr e vss vss rppd w=0.5u l=14u", ".ends ib_sink"]
    lines += ["ikick 0 xdut.xring.x pulse(0 1m 0 1p 1p 10p 1)"]
    lines += [".options method=trap reltol=1e-3 klu"]
    if stop is not None:
        lines += [".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(saves)}",
                  f"tran {step} {stop:.6e} 0 {step}", f"write {raw} {' '.join(saves)}", ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def probes(setup):
    """Phase 0 at the phase buffer, phase 0 at the sampler's input, the sampler's clock, the divider edge at the
    PFD, the PFD's delayed reference, the window as its gates see it, and the FLL pump's output current."""
    if setup.mode == "transistor":
        core = "xdut.xcore."
        return {"p": "v(xdut.c0p)", "n": "v(xdut.c0n)", "ap": f"v({core}a0p)", "an": f"v({core}a0n)",
                "clock": f"v({core}sclk)", "div": f"v({core}div)", "refd": f"v({core}xpfd.refd)",
                "window": f"v({core}xpfd.wind)", "win": f"v({core}win)", "fll": f"i(v.{core}vfll)"}
    if setup.mode == "settling":
        return {"p": "v(c0p)", "n": "v(c0n)", "ap": "v(xdut.a0p)", "an": "v(xdut.a0n)", "clock": "v(xdut.sclk)",
                "div": "v(xdut.div)", "refd": "v(xdut.xpfd.refd)", "window": "v(xdut.xpfd.wind)", "win": "v(xdut.win)",
                "fll": "i(v.xdut.vfll)", "d32p": "v(xdut.d32p)", "d32n": "v(xdut.d32n)",
                "inp": "v(xdut.a0p)", "inn": "v(xdut.a0n)"}
    return {"p": "v(c0p)", "n": "v(c0n)", "clock": "v(ref)", "div": "v(ref)"}


def save_names(setup):
    names = ["v(ref)", "v(vtune)", "i(vcc)", "i(vdd)"] + list(probes(setup).values())
    return [name.replace("i(v.", "v.").replace(")", "#branch") if name.startswith("i(v.") else name
            for name in dict.fromkeys(names)]


def window_pulses(data, setup, after=0.0):
    """Window edges as the PFD's gates see them, or else at the cml2cmos output, with which one it is.

    A window that never reaches the gates still places the start, but gives no window figure.
    """
    probe = probes(setup)
    for name in ("window", "win"):
        opens = waves.crossings(data["time"], data[probe[name]], level=setup.vdd / 2, edge="rise")
        closes = waves.crossings(data["time"], data[probe[name]], level=setup.vdd / 2, edge="fall")
        opens = opens[opens > after]
        if opens.size and closes[closes > opens[0]].size:
            return opens, closes, name == "window"
    raise BenchError("no whole window at the PFD's gates or at the cml2cmos output")


def ring_edges(data, setup, edge="rise"):
    return waves.crossings(data["time"], data[probes(setup)["p"]] - data[probes(setup)["n"]], edge=edge)


# FIGURE ARITHMETIC

def lock_figures(ring, ref):
    """Start error, ratio, wander, settling and the settled offset of ref edges against ring edges."""
    offset, at = waves.offsets(ring, ref)
    offset = waves.unwrap_offsets(offset, PERIOD)
    if offset.size < LAST + 2:
        raise BenchError(f"only {offset.size} reference edges inside the run")
    final = float(np.mean(offset[-LAST:]))
    figures = {
        "start_err_ps": abs(offset[0] - final) * 1e12,
        "cycles_per_ref": waves.cycles_per_ref(ring, ref, LAST),
        "wander_ps": waves.wander(offset, LAST) * 1e12,
        "lock_offset_ps": final * 1e12,
    }
    # A run that ends unsettled has no settling time, and still gives its other figures.
    try:
        figures["settle_ns"] = (waves.settle_time(at, offset, final, SETTLE_TOLERANCE) - at[0]) * 1e9
    except waves.MeasureError as error:
        print(f"settle_ns not measured: {error}", file=sys.stderr)
    return figures, at, offset


def window_edges(ref_delayed, opens, closes):
    """Window edges against each delayed reference edge, in ring periods: the open edge before it and the
    close edge after it. A reference edge outside every window has no pair and fails."""
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    low, high = [], []
    for moment in np.atleast_1d(ref_delayed):
        before = opens[opens <= moment]
        after = closes[closes >= moment]
        if before.size == 0 or after.size == 0 or (after[0] - before[-1]) > 2 * PERIOD:
            raise BenchError(f"the delayed reference edge at {moment * 1e9:.4f} ns lies outside the window")
        later_open = opens[(opens > before[-1]) & (opens < after[0])]
        if later_open.size:
            raise BenchError(f"the delayed reference edge at {moment * 1e9:.4f} ns lies outside the window")
        low.append((before[-1] - moment) / PERIOD)
        high.append((after[0] - moment) / PERIOD)
    return np.array(low), np.array(high)


def cycle_charges(time_axis, current, edges):
    """Charge a branch current carries in each interval between consecutive edges (ngspice sign reversed,
    so positive charge flows out of the source's positive node into the circuit)."""
    time_axis = np.asarray(time_axis, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time_axis[0] or edges[-1] > time_axis[-1]:
        raise BenchError("the charge intervals lie outside the run")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * 0.5 * (current[1:] + current[:-1]))])
    return -np.diff(np.interp(edges, time_axis, charge))


def sampling_errors(sample_instants, falling):
    """Each sampling instant minus the falling crossing of phase 0 nearest to it: the sampler's own phase error."""
    falling = np.asarray(falling, dtype=float)
    instants = np.asarray(sample_instants, dtype=float)
    if falling.size < 2 or instants.size == 0 or instants[0] < falling[0] or instants[-1] > falling[-1]:
        raise BenchError("the sampling instants lie outside the ring's run")
    index = np.searchsorted(falling, instants)
    before, after = falling[index - 1], falling[index]
    return np.where(instants - before <= after - instants, instants - before, instants - after)


def correction(errors):
    """Share of the first error removed by the last one; negative when the loop made it worse."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] == 0:
        raise BenchError("a correction needs a first error that is not zero and a later one")
    return float(1 - errors[-1] / errors[0])


# SETTLING RUN

def settling_run(setup, stop, edge="farther"):
    band, tried = pick_band(setup)
    print(f"band search: {', '.join(f'{code}: {hz / 1e9:.4f} GHz' for code, hz in sorted(tried.items()))}", file=sys.stderr)
    fit, vtune = fit_band(setup, band)
    gm_code = gain_table.gm_code(gain_table.GM_TABLE, band)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V, gm code {gm_code}", file=sys.stderr)
    divider_figures = block_figures(setup, "div32", DIVIDER_FIGURES)
    divider = divider_stand_in(divider_figures)
    print(f"div32 bench: {divider_figures}", file=sys.stderr)
    core_netlist(setup, fit, divider)
    saves = save_names(setup)
    probe = probes(setup)

    # Pre-run: one reference edge gives the sampler clock's delay and the PFD's reference path, and the
    # windows around the first divider edges give the start. Before it the ring runs free at the target.
    run_ngspice(loop_deck(setup, band, gm_code, vtune, PRE_EDGE, PRE_EDGE + 1.5e-9, "pre.raw", saves, "4p", edges=1),
                setup.folder, "pre")
    data = waves.read_raw(setup.folder / "pre.raw")
    time_axis = data["time"]
    rising = ring_edges(data, setup)
    settled = rising[(rising > PRESET_END + 1e-9) & (rising < PRE_EDGE)]
    free = (len(settled) - 1) / (settled[-1] - settled[0])
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2)
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2)
    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2)
    if ref.size != 1 or clock[clock > ref[0]].size < 1 or refd[refd > ref[0]].size < 1:
        raise BenchError(f"pre-run found {ref.size} ref, {clock.size} sampler clock and {refd.size} delayed ref edges")
    clock_delay = clock[clock > ref[0]][0] - ref[0]
    ref_delay = refd[refd > ref[0]][0] - ref[0]
    fit_error = divider_fit_error(data, probe, time_axis, divider_figures)
    print(f"pre-run: ring {free / 1e9:.5f} GHz, sampler clock {clock_delay * 1e12:.1f} ps and PFD reference "
          f"{ref_delay * 1e12:.1f} ps after ref, stand-in d32 {fit_error * 1e12:+.1f} ps off the div32 bench", file=sys.stderr)

    opens, closes, at_gates = window_pulses(data, setup, PRESET_END + 1e-9)
    if not at_gates:
        print("pre-run: no window reaches the PFD's gates; the start is placed on the cml2cmos output's window",
              file=sys.stderr)
    window_open, window_close = opens[0], closes[closes > opens[0]][0]
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")

    # The null nearest the window's centre, in reference time, and the farther window edge from it.
    centre = 0.5 * (window_open + window_close)
    nulls = falling - clock_delay
    null = nulls[np.argmin(np.abs(nulls + ref_delay - centre))]
    low = window_open - ref_delay - null
    high = window_close - ref_delay - null
    edges = sorted([low + START_MARGIN * PERIOD, high - START_MARGIN * PERIOD], key=abs)
    start = edges[1] if edge == "farther" else edges[0]
    first_edge = null + start
    print(f"window {low / PERIOD:+.3f} to {high / PERIOD:+.3f} ring periods about the estimated null; "
          f"first ref edge at {first_edge * 1e9:.4f} ns, {start / PERIOD:+.3f} periods off it", file=sys.stderr)

    data, wide_at = run_until_settled(setup, loop_deck(setup, band, gm_code, vtune, first_edge, None, None, saves, "6p"),
                                      saves, first_edge, stop)
    figures = settling_figures(data, setup, wide_at)
    return {"band_code": band, "gm_code": gm_code, "vtune_preset_v": vtune, "free_ghz": free / 1e9,
            "divider_fit_error_ps": fit_error * 1e12, "start_window_t": start / PERIOD} | figures


def settled(offset):
    """The last LAST offsets all lie within the stop tolerance of their mean."""
    offset = waves.unwrap_offsets(offset, PERIOD)
    if offset.size < LAST + 2:
        return False
    tail = offset[-LAST:]
    return bool(np.max(np.abs(tail - tail.mean())) <= STOP_TOLERANCE)


def run_until_settled(setup, deck, saves, first_edge, stop):
    """Run in steps of CHECK_CYCLES reference cycles until the last LAST cycles are settled or stop is reached,
    then raise wide for WIDE_CYCLES more, as the logic does on lock."""
    saved = " ".join(saves)
    session = Session(deck, setup.folder, "loop")
    try:
        moment = first_edge + (LAST + 2.6) / REF_HZ
        session.command(f"set num_threads=1\nset filetype=binary\nsave {saved}\nstop when time > {moment:.6e}\n"
                        f"tran 6p {stop + (CHECK_CYCLES + WIDE_CYCLES + 2) / REF_HZ:.6e} 0 6p")
        while True:
            session.command(f"write loop.raw {saved}")
            data = waves.read_raw(setup.folder / "loop.raw")
            ring = ring_edges(data, setup)
            ref = waves.crossings(data["time"], data["v(ref)"], level=setup.vdd / 2, edge="rise")
            offset, _ = waves.offsets(ring, ref)
            if settled(offset) or moment >= stop:
                break
            moment += CHECK_CYCLES / REF_HZ
            session.command(f"delete all\nstop when time > {moment:.6e}\nresume")
        wide_at = ref[-1] + 0.5 / REF_HZ
        ending = wide_at + (WIDE_CYCLES + 0.1) / REF_HZ
        session.command(f"alter @vlogic_wide[pulse] = [ 0 {setup.vdd} {wide_at:.6e} 50p 50p 1 2 ]\n"
                        f"delete all\nstop when time > {ending:.6e}\nresume")
        session.command(f"write loop.raw {saved}")
    finally:
        session.close()
    print(f"settling run ended at {ending * 1e9:.1f} ns, lock window from {wide_at * 1e9:.1f} ns", file=sys.stderr)
    return waves.read_raw(setup.folder / "loop.raw"), wide_at


def divider_fit_error(data, probe, time_axis, figures):
    """The stand-in's d32 crossing after its phase-0 crossing, against the div32 bench's."""
    phase0 = waves.crossings(time_axis, data[probe["inp"]] - data[probe["inn"]], edge="rise")
    d32 = waves.crossings(time_axis, data[probe["d32p"]] - data[probe["d32n"]], edge="rise")
    d32 = d32[d32 > PRESET_END]
    if d32.size == 0:
        raise BenchError("pre-run found no d32 edge")
    before = phase0[phase0 < d32[0]]
    if before.size == 0:
        raise BenchError("pre-run found no phase-0 edge before d32")
    return (d32[0] - before[-1]) - figures["fit_d32_ps"] * 1e-12


def settling_figures(data, setup, wide_at):
    probe = probes(setup)
    time_axis = data["time"]
    ring = ring_edges(data, setup)
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2, edge="rise")
    judged = ref[ref < wide_at]
    lock, at, offset = lock_figures(ring, judged)
    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2, edge="rise")
    acquisition = refd[(refd > judged[-LAST - 1]) & (refd < wide_at)]
    locked = refd[refd > wide_at + 1 / REF_HZ]
    edges = {}
    try:
        if acquisition.size < LAST - 1 or locked.size == 0:
            raise BenchError(f"{acquisition.size} delayed reference edges in the judged cycles, {locked.size} with the lock window")
        opens, closes, at_gates = window_pulses(data, setup)
        if not at_gates:
            raise BenchError("no window reaches the PFD's gates")
        acq_low, acq_high = window_edges(acquisition, opens, closes)
        lock_low, lock_high = window_edges(locked, opens, closes)
        edges = {"acq_edge_lo_t": float(np.max(acq_low)), "acq_edge_hi_t": float(np.min(acq_high)),
                 "lock_edge_lo_t": float(np.max(lock_low)), "lock_edge_hi_t": float(np.min(lock_high))}
    except BenchError as error:
        print(f"window figures not measured: {error}", file=sys.stderr)
    charges = cycle_charges(time_axis, data[probe["fll"]], judged[-LAST - 1:])

    first = int(np.searchsorted(ring, judged[-LAST - 1]))
    whole = ring[first:first + LAST * RATIO + 1]
    power = sum(waves.mean_power(time_axis, volts, data[f"i({name})"], judged[-LAST - 1], judged[-1])
                for name, volts in (("vcc", setup.vcc), ("vdd", setup.vdd)))
    with open(setup.folder / "offsets.csv", "w") as table:
        table.write("time_s,offset_s,vtune_v\n")
        for moment, value in zip(at, offset):
            table.write(f"{moment:.6e},{value:.6e},{np.interp(moment, time_axis, data['v(vtune)']):.6f}\n")
    # Power and spur here lack the ring, divider, gate and spine, so they go under names that no row reads.
    return lock | {
        "vtune_final_v": float(np.interp(judged[-1], time_axis, data["v(vtune)"])),
        **edges,
        "fll_charge_fc": float(np.max(np.abs(charges))) * 1e15,
        "settling_spur_dbc": waves.spur_dbc(whole, REF_HZ, harmonics=3),
        "settling_power_mw": power * 1e3,
    }


# RUN

def behavioural_run(setup, stop):
    saves = save_names(setup)
    run_ngspice(loop_deck(setup, 32, 3, MID_TUNE, 2e-9, stop, "loop.raw", saves, "6p"), setup.folder, "loop")
    data = waves.read_raw(setup.folder / "loop.raw")
    ring = ring_edges(data, setup)
    ref = waves.crossings(data["time"], data["v(ref)"], level=setup.vdd / 2, edge="rise")
    return lock_figures(ring, ref)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["settling", "behavioural"], default="settling")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--edge", choices=["farther", "nearer"], default="farther",
                        help="acquisition-window edge that the settling run starts from")
    args = parser.parse_args()
    started = time.time()
    setup = Setup(args.mode)
    if args.mode == "settling":
        figures = settling_run(setup, args.stop, args.edge)
    else:
        figures = behavioural_run(setup, args.stop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time: {time.time() - started:.0f} s, corner {setup.corner}, mode {setup.mode}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, IndexError) as error:
        print(f"loop bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
