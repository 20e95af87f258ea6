import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loop_measures, waves  # noqa: E402
from benches.common import (MID_TUNE, PERIOD, PRESET_END, RATIO, REF_HZ, ROOT, TARGET_HZ, BenchError,  # noqa: E402
                            Session, Setup, fit_band, pick_band, run_ngspice)
from benches.ring_bench import parse_measures  # noqa: E402

LAST = 20                 # reference cycles judged at the end of the settling run
PRE_EDGE = 10e-9          # the pre-run's single reference edge
# Pre-run breakpoints lie off its 6 ps grid: ngspice stopped with "timestep too small" on a breakpoint that
# the grid reached with a rounding gap of 1e-22 s.
PRE_WIDE = 14.0011e-9     # wide rises in the pre-run, so that its next window is a lock window
PRE_STOP = 21.5011e-9
STOP = 0.9e-6             # the settling run's longest, if it never settles
CHECK_CYCLES = 5          # reference cycles between the settling run's checks
WIDE_CYCLES = 3           # reference cycles with the lock window after the judged ones
SETTLE_TOLERANCE = 1e-12     # settle_ns: within this of the final offset
STOP_TOLERANCE = 0.5e-12     # the run stops once its last LAST offsets lie within this of their mean, half the wander row
START_ERROR = 25e-12      # settling run's start from the settled null, inside the transconductor's clamp
# The sampler's settled null lies this far after the estimate, which takes phase 0's falling crossing at the
# sampler clock's 50% point (handover run at tt 16.4 ps, settling run at fast 20.5 ps).
SAMPLER_NULL = 18.5e-12
START_MARGIN = 0.08       # ring periods inside the farther acquisition edge, where the FLL stops pumping
CAPTURE_CYCLES = 15
CAPTURE_TAIL = 5          # capture cycles judged for the clamp and the FLL charge
STEP = 6e-12
CAPTURE_STEP = 12e-12     # moves offsets by about 0.1 ps against 6 ps, far inside the capture rows
RING_ROUT = 390           # ring's output resistance in the stand-in and in the divider fit
FIT_PERIODS = 92          # divider fit: past the third d32 edge and its lock window

DIVIDER_FIGURES = ["fit_d32_ps", "fit_wopen_acq_ps", "fit_wclose_acq_ps", "fit_wopen_lock_ps",
                   "fit_wclose_lock_ps", "fit_d4_after_d32_ps", "fit_d16_after_d32_ps"]
AFTER_D32 = {"acq_open": "fit_wopen_acq_ps", "acq_close": "fit_wclose_acq_ps", "lock_open": "fit_wopen_lock_ps",
             "lock_close": "fit_wclose_lock_ps", "d4": "fit_d4_after_d32_ps", "d16": "fit_d16_after_d32_ps"}


# DIVIDER STAND-IN

def divider_stand_in(figures, period=PERIOD):
    """Phase offsets, in ring cycles after a phase-0 rising crossing, of every divider edge that the fit saw."""
    missing = [name for name in DIVIDER_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"divider fit lacks {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in DIVIDER_FIGURES):
        raise BenchError(f"divider fit holds a value that is not finite: {figures}")
    d32 = figures["fit_d32_ps"] * 1e-12
    if not 0 <= d32 < period:
        raise BenchError(f"fit_d32_ps {figures['fit_d32_ps']} lies outside one ring period")
    offsets = {"d32": d32 / period}
    offsets |= {name: (d32 + figures[figure] * 1e-12) / period for name, figure in AFTER_D32.items()}
    for side in ("acq", "lock"):
        opens, closes = offsets[f"{side}_open"], offsets[f"{side}_close"]
        # The stand-in builds a window from two half-duty edges, so it must be shorter than 16 cycles.
        if not opens < offsets["d32"] < closes or closes - opens >= RATIO / 2:
            raise BenchError(f"the {side} window does not hold the d32 edge: {figures}")
    return offsets


def divider_fit_deck(setup, swing):
    """The transistor div32 behind four phase buffers, fed by ideal ring phases at the target, for a few divider
    periods. Edges are taken against the phases' own rising zero, which is the stand-in's phase origin."""
    period = PERIOD
    step = period / 60
    starts = [line for line in (ROOT / "benches" / "div32.sp").read_text().split("\n") if line.startswith(".ic ")]
    lines = [f"* divider fit at {setup.corner}", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f'.include "{ROOT}/benches/lane_load.spice"', f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]

    # ring phases
    for phase in range(4):
        for side, sign in (("p", 1), ("n", -1)):
            lines += [f"v{side}{phase} s{phase}{side} 0 sin({setup.vcc - swing / 2:.5f} {sign * swing / 2:.5f} "
                      f"{TARGET_HZ:.6e} 0 0 {-45 * phase})",
                      f"r{side}{phase} s{phase}{side} r{phase}{side} {RING_ROUT}"]
        lines += [f"ibuf{phase} vcc ibuf{phase} 50u",
                  f"xbuf{phase} vcc 0 ibuf{phase} r{phase}p r{phase}n o{phase}p o{phase}n a{phase}p a{phase}n phbuf",
                  f"xload{phase} vcc 0 o{phase}p o{phase}n lane_load"]

    # divider and its loads, as in the div32 bench
    lines += ["ibd vcc ibd 50u", f"vwide wide 0 pwl(0 0 {31 * period:.6e} 0 {31 * period + 100e-12:.6e} {setup.vcc})",
              "xdut vcc 0 ibd wide a0p a0n a1p a1n a2p a2n a3p a3n d4p d4n d16p d16n d32p d32n wp wn div32",
              "xql1 vcc d4p el 0 npn13G2 Nx=1", "xql2 vcc d4n el 0 npn13G2 Nx=1", "rel el 0 10k",
              "cl4p d4p 0 10f", "cl4n d4n 0 10f"]
    for name, (plus, minus) in {"16": ("d16p", "d16n"), "32": ("d32p", "d32n"), "w": ("wp", "wn")}.items():
        lines += [f"ib{name} vcc ib{name} 50u", f"xc{name} vcc vdd 0 ib{name} {plus} {minus} out{name} cml2cmos",
                  f"cout{name} out{name} 0 10f"]
    lines += starts

    # edges, with the lock window at the third d32 edge as the div32 bench takes it
    lines += [".control", "set num_threads=1", "option method=trap",
              f"tran {step:.4e} {FIT_PERIODS * period:.6e} 0 {step:.4e}",
              "let vck0 = v(s0p) - v(s0n)", "let vd4 = v(d4p) - v(d4n)", "let vd16 = v(d16p) - v(d16n)",
              "let vd32 = v(d32p) - v(d32n)", "let vw = v(wp) - v(wn)",
              "meas tran t32f when vd32=0 rise=1", "meas tran t32b when vd32=0 rise=3",
              f"let tbefore = t32f - {period:.6e}", f"let tsearch = t32f - {2 * period:.6e}",
              f"let tlater = t32b - {2 * period:.6e}",
              "meas tran tp0 when vck0=0 rise=1 td=$&tbefore", "meas tran tao when vw=0 rise=1 td=$&tsearch",
              "meas tran tac when vw=0 fall=1 td=$&tsearch", "meas tran t4n when vd4=0 rise=1 td=$&t32f",
              "meas tran t16n when vd16=0 rise=1 td=$&t32f", "meas tran tlo when vw=0 rise=1 td=$&tlater",
              "meas tran tlc when vw=0 fall=1 td=$&tlater",
              "let fit_d32_ps = (t32f - tp0)*1e12", "let fit_wopen_acq_ps = (tao - t32f)*1e12",
              "let fit_wclose_acq_ps = (tac - t32f)*1e12", "let fit_wopen_lock_ps = (tlo - t32b)*1e12",
              "let fit_wclose_lock_ps = (tlc - t32b)*1e12", "let fit_d4_after_d32_ps = (t4n - t32f)*1e12",
              "let fit_d16_after_d32_ps = (t16n - t32f)*1e12", f"print {' '.join(DIVIDER_FIGURES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_fit(setup, swing):
    log = run_ngspice(divider_fit_deck(setup, swing), setup.folder, "divider_fit")
    try:
        return parse_measures(log, DIVIDER_FIGURES)
    except ValueError as error:
        raise BenchError(f"divider fit: {error}") from None


def core_netlist(setup, ring_fit=None, divider=None):
    """The loop's own netlist with an ammeter on the FLL pump's output.

    With fits it becomes the settling run's core: the ring and divider swap for one phase-domain stand-in,
    the band shifters go with the ring, and the pump's preset switch takes its level from the bench
    (vpre_bench), so that the run starts at the vtune that the fitted ring needs for the target.
    """
    fitted = ring_fit is not None
    name = "addax_core_fitted" if fitted else "addax_core"
    source = (ROOT / "cells" / "addax_core.spice").read_text().split("\n")
    divider_words = next(line.split() for line in source if line.split()[:1] == ["xdiv"])
    lines = []
    for line in source:
        words = line.split()
        if line.startswith(".subckt addax_core ") and fitted:
            line = line.replace("addax_core", name, 1) + " vpre_bench"
        elif line.startswith(".ends addax_core"):
            line = f".ends {name}"
        elif words[:1] == ["xfcp"]:
            at = words.index("vtune")
            vpre = "vpre_bench" if fitted else words[at - 1]
            line = " ".join(words[:at - 1] + [vpre, "vtune_fll"] + words[at + 1:]) + "\nvfll vtune_fll vtune 0"
        elif fitted and line.startswith("xlv_b"):
            continue
        elif fitted and words[:1] == ["xdiv"]:
            continue
        elif fitted and words[:1] == ["xring"]:
            # The stand-in keeps the ring's ports, then the divider's bias, wide and outputs.
            settings = {key: ring_fit[key] for key in ("fcenter", "kvco", "kcurve", "swing")} | {"rout": RING_ROUT} | divider
            line = " ".join(words[:-1] + divider_words[3:5] + divider_words[13:-1] + ["phase_stand_in"]
                            + [f"{key}={value:.8g}" for key, value in settings.items()])
        lines.append(line)
    (setup.folder / f"{'addax_core_fitted' if fitted else 'addax_core_probed'}.spice").write_text("\n".join(lines))


# SETTLING RUN DECKS

def loop_deck(setup, band, gm_code, vtune, first_edge, stop, raw, saves, step, edges=0, wide_at=1.0):
    """The settling run. edges = 0 gives a periodic reference from first_edge; a count gives that many edges only.
    With no stop the deck has no control part, for a session. wide rises at wide_at, which a session can move."""
    lines = setup.logic(band, gm_code)
    if setup.mode == "settling":
        lines = [line for line in lines if not line.startswith(("vlogic_wide ", "vlogic_pfd_clr "))]
        lines.append(f"vlogic_wide wide 0 pulse(0 {setup.vdd} {wide_at:.6e} 50p 50p 1 2)")
        # far's latch comes out of the operating point set, so clr is pulsed during the preset, as the logic
        # clears it before the handover. The corners lie off the 6 and 12 ps grids.
        lines.append(f"vlogic_pfd_clr pfd_clr 0 pwl(0 0 0.5011n 0 0.5511n {setup.vdd} 1.0011n {setup.vdd} 1.0511n 0)")
    lines = setup.head("closed loop") + lines
    period = 1 / REF_HZ
    cycles = f" {edges}" if edges else ""
    lines.append(f"vref refsrc 0 pulse(0 {setup.vdd} {first_edge:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e}{cycles})")
    lines.append("rref refsrc ref 50")
    if setup.mode == "behavioural":
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic addax_core", "cloadref ref 0 5f",
                  "ikick 0 xdut.xring.x pulse(0 1m 0 1p 1p 10p 1)"]
    else:
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 vt_pre fcp_en pfd_en ss_en wide pfd_clr cal sweep_up sweep_dn vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic ib_gate ib_spine vpre_bench addax_core_fitted",
                  f"vpre_bench vpre_bench 0 {vtune:.5f}"]
        lines += [f"xgate_in{phase} vcc 0 c{phase}p c{phase}n lane_load" for phase in range(4)]
        lines += ["xsink_gate ib_gate 0 ib_sink", "xsink_spine ib_spine 0 ib_sink",
                  ".subckt ib_sink ib vss", "xq ib ib e vss npn13G2", "xr e vss vss rppd w=0.5u l=14u", ".ends ib_sink"]
    # trtol=1 is what the XSPICE divider used to force. At the default of 7 a 12 ps run at fast stopped with
    # "timestep too small" at a reference edge.
    lines += [".options method=trap reltol=1e-3 trtol=1 klu"]
    if stop is not None:
        lines += [".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(saves)}",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {raw} {' '.join(saves)}", ".endc"]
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
                "fll": "i(v.xdut.vfll)", "d32p": "v(xdut.d32p)", "d32n": "v(xdut.d32n)", "wp": "v(xdut.wp)",
                "wn": "v(xdut.wn)", "inp": "v(xdut.xring.sp0)", "inn": "v(xdut.xring.sn0)", "far": "v(far)"}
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


# STAND-IN CHECK

def stand_in_edges(phase0, d32, opens, closes, figures, wide_at):
    """The stand-in's d32 and window edges in its pre-run less the divider fit's, in ps: the first d32 edge with
    its acquisition window, and the first after wide_at with its lock window."""
    phase0, d32 = np.asarray(phase0, dtype=float), np.asarray(d32, dtype=float)
    opens, closes = np.asarray(opens, dtype=float), np.asarray(closes, dtype=float)
    errors = {}
    for side, edges in (("acq", d32[d32 < wide_at]), ("lock", d32[d32 > wide_at])):
        if edges.size == 0:
            raise BenchError(f"pre-run found no d32 edge for the {side} window")
        edge = edges[0]
        before, after, earlier = phase0[phase0 <= edge], closes[closes > edge], opens[opens < edge]
        if before.size == 0 or after.size == 0 or earlier.size == 0 or edge - before[-1] > PERIOD:
            raise BenchError(f"pre-run found no phase-0 crossing or no {side} window about the d32 edge at {edge * 1e9:.4f} ns")
        if side == "acq":
            errors["stand_in_d32_ps"] = (edge - before[-1]) * 1e12 - figures["fit_d32_ps"]
        errors[f"stand_in_{side}_open_ps"] = (earlier[-1] - edge) * 1e12 - figures[f"fit_wopen_{side}_ps"]
        errors[f"stand_in_{side}_close_ps"] = (after[0] - edge) * 1e12 - figures[f"fit_wclose_{side}_ps"]
    return errors


def fitted_hz(fit, vtune):
    return fit["fcenter"] + fit["kvco"] * (vtune - MID_TUNE) + fit["kcurve"] * (vtune - MID_TUNE) ** 2


def stand_in_check(data, setup, fit, figures):
    """The stand-in's frequency against the band fit and its divider edges against the divider fit."""
    probe = probes(setup)
    time_axis = data["time"]
    # Phase 0 ahead of the stand-in's output resistance, the origin that the divider fit takes too.
    phase0 = waves.crossings(time_axis, data[probe["inp"]] - data[probe["inn"]], edge="rise")
    span = phase0[(phase0 > PRESET_END + 1e-9) & (phase0 < PRE_EDGE)]
    if span.size < 10:
        raise BenchError(f"pre-run found {span.size} stand-in cycles before its reference edge")
    measured = (span.size - 1) / (span[-1] - span[0])
    inside = (time_axis >= span[0]) & (time_axis <= span[-1])
    vtune = float(np.mean(data["v(vtune)"][inside]))
    d32 = waves.crossings(time_axis, data[probe["d32p"]] - data[probe["d32n"]], edge="rise")
    window = data[probe["wp"]] - data[probe["wn"]]
    opens = waves.crossings(time_axis, window, edge="rise")
    closes = waves.crossings(time_axis, window, edge="fall")
    errors = stand_in_edges(phase0, d32[d32 > PRESET_END + 1e-9], opens, closes, figures, PRE_WIDE + 1e-9)
    errors["stand_in_freq_ppm"] = (measured / fitted_hz(fit, vtune) - 1) * 1e6
    print(f"pre-run: stand-in {measured / 1e9:.6f} GHz against {fitted_hz(fit, vtune) / 1e9:.6f} GHz from the band fit "
          f"at {vtune:.4f} V; edges less the divider fit, ps: "
          + ", ".join(f"{name[9:-3]} {value:+.2f}" for name, value in errors.items() if name.endswith("_ps")), file=sys.stderr)
    return {"free_ghz": measured / 1e9} | errors


# SETTLING AND CAPTURE RUNS

def prepare(setup):
    """Band, fits, the stand-in core and the pre-run, which gives the estimated null and the window about it.

    The pre-run has one reference edge, for the sampler clock's delay and the PFD's reference path, and
    raises wide once the first window has passed, so that both windows can be checked against the fit.
    """
    band, tried = pick_band(setup)
    print(f"band search: {', '.join(f'{code}: {hz / 1e9:.4f} GHz' for code, hz in sorted(tried.items()))}", file=sys.stderr)
    fit, vtune = fit_band(setup, band)
    sampler = loop_measures.sampler_figures(setup, band, vtune, {})
    gm_code, count, threshold = loop_measures.calibrated_code(setup, band, sampler)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V, sampler {sampler['sampler_gain_v_per_rad']:.4f} "
          f"V/rad, calibration count {count} against {threshold['cal_threshold_v'] * 1e3:.1f} mV, gm code {gm_code}",
          file=sys.stderr)
    divider_figures = divider_fit(setup, fit["swing"])
    print(f"divider fit: {divider_figures}", file=sys.stderr)
    core_netlist(setup, fit, divider_stand_in(divider_figures))
    saves = save_names(setup)
    probe = probes(setup)

    run_ngspice(loop_deck(setup, band, gm_code, vtune, PRE_EDGE, PRE_STOP, "pre.raw", saves, STEP, edges=1,
                          wide_at=PRE_WIDE), setup.folder, "pre")
    data = waves.read_raw(setup.folder / "pre.raw")
    check = stand_in_check(data, setup, fit, divider_figures)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2)
    clock = waves.crossings(time_axis, data[probe["clock"]], level=setup.vcc / 2)
    refd = waves.crossings(time_axis, data[probe["refd"]], level=setup.vdd / 2)
    if ref.size != 1 or clock[clock > ref[0]].size < 1 or refd[refd > ref[0]].size < 1:
        raise BenchError(f"pre-run found {ref.size} ref, {clock.size} sampler clock and {refd.size} delayed ref edges")
    clock_delay = clock[clock > ref[0]][0] - ref[0]
    ref_delay = refd[refd > ref[0]][0] - ref[0]
    # Every time here is a crossing of ref, which comes this long after the pulse's own start.
    ref_lag = ref[0] - PRE_EDGE
    print(f"pre-run: sampler clock {clock_delay * 1e12:.1f} ps and PFD reference {ref_delay * 1e12:.1f} ps after ref",
          file=sys.stderr)

    opens, closes, at_gates = window_pulses(data, setup, PRESET_END + 1e-9)
    if not at_gates:
        print("pre-run: no window reaches the PFD's gates; the start is placed on the cml2cmos output's window",
              file=sys.stderr)
    window_open, window_close = opens[0], closes[closes > opens[0]][0]
    if window_close > PRE_WIDE:
        raise BenchError(f"the pre-run's first window closes at {window_close * 1e9:.3f} ns, after wide rises")
    falling = waves.crossings(time_axis, data[probe["ap"]] - data[probe["an"]], edge="fall")

    # The null nearest the window's centre, in reference time, and the window's edges about it.
    centre = 0.5 * (window_open + window_close)
    nulls = falling - clock_delay
    null = nulls[np.argmin(np.abs(nulls + ref_delay - centre))]
    return {"band": band, "gm_code": gm_code, "vtune": vtune, "saves": saves, "null": null - ref_lag,
            "low": window_open - ref_delay - null, "high": window_close - ref_delay - null,
            "figures": {"band_code": band, "gm_code": gm_code, "cal_count": count, "vtune_preset_v": vtune} | check}


def start_offset(low, high, edge):
    """First reference edge from the estimated null: just inside the farther acquisition edge, or START_ERROR
    from the settled null towards it."""
    farther = max([low + START_MARGIN * PERIOD, high - START_MARGIN * PERIOD], key=abs)
    return farther if edge == "farther" else SAMPLER_NULL + math.copysign(START_ERROR, farther)


def settling_run(setup, stop, edge, step):
    prepared = prepare(setup)
    start = start_offset(prepared["low"], prepared["high"], edge)
    first_edge = prepared["null"] + start
    print(f"window {prepared['low'] / PERIOD:+.3f} to {prepared['high'] / PERIOD:+.3f} ring periods about the estimated "
          f"null; first ref edge at {first_edge * 1e9:.4f} ns, {start * 1e12:+.1f} ps off it", file=sys.stderr)
    deck = loop_deck(setup, prepared["band"], prepared["gm_code"], prepared["vtune"], first_edge, None, None,
                     prepared["saves"], step)
    data, wide_at = run_until_settled(setup, deck, prepared["saves"], first_edge, stop, step)
    figures = settling_figures(data, setup, wide_at)
    # The sampler's null lies a little off the falling crossing that the estimate takes.
    print(f"settled null {start * 1e12 - figures['start_offset_ps']:+.2f} ps from the estimated one, "
          f"{SAMPLER_NULL * 1e12:+.1f} assumed", file=sys.stderr)
    return prepared["figures"] | {"start_window_t": start / PERIOD} | figures


def capture_run(setup, step):
    prepared = prepare(setup)
    start = start_offset(prepared["low"], prepared["high"], "farther")
    first_edge = prepared["null"] + start
    stop = first_edge + (CAPTURE_CYCLES + 0.3) / REF_HZ
    print(f"window {prepared['low'] / PERIOD:+.3f} to {prepared['high'] / PERIOD:+.3f} ring periods about the estimated "
          f"null; first ref edge at {first_edge * 1e9:.4f} ns, {start * 1e12:+.1f} ps off it", file=sys.stderr)
    deck = loop_deck(setup, prepared["band"], prepared["gm_code"], prepared["vtune"], first_edge, stop, "capture.raw",
                     prepared["saves"], step)
    run_ngspice(deck, setup.folder, "capture")
    data = waves.read_raw(setup.folder / "capture.raw")
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"the capture run ended at {data['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    probe = probes(setup)
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2, edge="rise")
    offset, at = waves.offsets(ring_edges(data, setup), ref[ref > first_edge - 0.5 / REF_HZ])
    if at.size < CAPTURE_TAIL + 1:
        raise BenchError(f"only {at.size} reference edges inside the capture run")
    charges = cycle_charges(time_axis, data[probe["fll"]], at[-CAPTURE_TAIL - 1:])
    # far already high at the start counts as one edge
    since = first_edge - 0.5 / REF_HZ
    far = waves.crossings(time_axis, data[probe["far"]], level=setup.vdd / 2, edge="rise")
    far_edges = int(np.sum(far > since)) + int(np.interp(since, time_axis, data[probe["far"]]) > setup.vdd / 2)
    figures, errors = capture_figures(offset, start - SAMPLER_NULL, charges, far_edges)
    with open(setup.folder / "capture.csv", "w") as table:
        table.write("time_s,error_s,vtune_v\n")
        for moment, value in zip(at, errors):
            table.write(f"{moment:.6e},{value:.6e},{np.interp(moment, time_axis, data['v(vtune)']):.6f}\n")
    print("capture errors, ps: " + ", ".join(f"{value * 1e12:.1f}" for value in errors), file=sys.stderr)
    return prepared["figures"] | {"start_window_t": start / PERIOD} | figures


def capture_figures(offset, start, charges, far_edges):
    """Capture figures from the offsets of ref against the ring, the first of which lies start from the
    centred null, and the FLL charge of each of the last CAPTURE_TAIL cycles."""
    offset = waves.unwrap_offsets(offset, PERIOD)
    charges = np.asarray(charges, dtype=float)
    if offset.size < CAPTURE_CYCLES + 1:
        raise BenchError(f"only {offset.size} reference edges in the capture run, fewer than {CAPTURE_CYCLES + 1}")
    if charges.size != CAPTURE_TAIL or not np.all(np.isfinite(charges)):
        raise BenchError(f"{charges.size} FLL charges for the last {CAPTURE_TAIL} capture cycles")
    errors = start + offset - offset[0]
    return {
        "start_err_ps": abs(errors[0]) * 1e12,
        "correction": correction(errors),
        "tail_err_ps": float(np.max(np.abs(errors[-CAPTURE_TAIL:]))) * 1e12,
        "far_edges": far_edges,
        "fll_charge_fc": float(np.max(np.abs(charges))) * 1e15,
    }, errors


def settled(offset):
    """The last LAST offsets all lie within the stop tolerance of their mean."""
    offset = waves.unwrap_offsets(offset, PERIOD)
    if offset.size < LAST + 2:
        return False
    tail = offset[-LAST:]
    return bool(np.max(np.abs(tail - tail.mean())) <= STOP_TOLERANCE)


def run_until_settled(setup, deck, saves, first_edge, stop, step):
    """Run in steps of CHECK_CYCLES reference cycles until the last LAST cycles are settled or stop is reached,
    then raise wide for WIDE_CYCLES more, as the logic does on lock."""
    saved = " ".join(saves)
    session = Session(deck, setup.folder, "loop")
    try:
        moment = first_edge + (LAST + 2.6) / REF_HZ
        session.command(f"set num_threads=1\nset filetype=binary\nsave {saved}\nstop when time > {moment:.6e}\n"
                        f"tran {step:.4e} {stop + (CHECK_CYCLES + WIDE_CYCLES + 2) / REF_HZ:.6e} 0 {step:.4e}")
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
        "start_offset_ps": float(offset[0] - lock["lock_offset_ps"] * 1e-12) * 1e12,
        "vtune_final_v": float(np.interp(judged[-1], time_axis, data["v(vtune)"])),
        **edges,
        "fll_charge_fc": float(np.max(np.abs(charges))) * 1e15,
        "settling_spur_dbc": waves.spur_dbc(whole, REF_HZ, harmonics=3),
        "settling_power_mw": power * 1e3,
    }


# RUN

def behavioural_run(setup, stop):
    saves = save_names(setup)
    run_ngspice(loop_deck(setup, 32, 3, MID_TUNE, 2e-9, stop, "loop.raw", saves, STEP), setup.folder, "loop")
    data = waves.read_raw(setup.folder / "loop.raw")
    ring = ring_edges(data, setup)
    ref = waves.crossings(data["time"], data["v(ref)"], level=setup.vdd / 2, edge="rise")
    return lock_figures(ring, ref)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["settling", "capture", "behavioural"], default="settling")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--edge", choices=["null", "farther"], default="null",
                        help="settling run's start: START_ERROR from the estimated null, or the farther acquisition-window edge")
    parser.add_argument("--step", type=float, help="largest time step of the closed-loop run, s")
    args = parser.parse_args()
    started = time.time()
    setup = Setup("behavioural" if args.mode == "behavioural" else "settling")
    if args.mode == "settling":
        figures = settling_run(setup, args.stop, args.edge, args.step or STEP)
    elif args.mode == "capture":
        figures = capture_run(setup, args.step or CAPTURE_STEP)
    else:
        figures = behavioural_run(setup, args.stop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time: {time.time() - started:.0f} s, corner {setup.corner}, mode {args.mode}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, IndexError) as error:
        print(f"loop bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
