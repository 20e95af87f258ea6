import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import waves  # noqa: E402
from benches.ring_bench import parse_measures  # noqa: E402
from model import gain_table, step  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 100e6
RATIO = 32
TARGET_HZ = REF_HZ * RATIO
PERIOD = 1 / TARGET_HZ
LAST = 20                 # reference cycles judged at the end of the settling run
PRE_EDGE = 10e-9          # the settling pre-run's single reference edge
MID_TUNE = 1.25
FIT_TUNES = [0.6, 0.95, 1.25, 1.55, 1.9]
STOP = 0.9e-6             # the settling run's longest, if it never settles
CHECK_CYCLES = 5          # reference cycles between the settling run's checks
WIDE_CYCLES = 3           # reference cycles with the lock window after the judged ones
SETTLE_TOLERANCE = 1e-12     # settle_ns: within this of the final offset
STOP_TOLERANCE = 0.5e-12     # the run stops once its last LAST offsets lie within this of their mean, half the wander row
START_MARGIN = 0.03       # ring periods inside the farther acquisition edge
ERRORS = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)")

# logic outputs held after the handover: FLL and sampler enabled, acquisition window, preset released
HELD = {"en": 1, "ss_en": 1, "pfd_clr": 0, "gate_en": 1, "wide": 0}
PRESET_END = 2e-9

# divider stand-in: input bridge, counter and output bridge together, and the window's gates on top,
# measured on the stand-in alone at 3.2 GHz
STAND_IN_LAG = 14e-12
WINDOW_GATES = {"open": 2e-12, "close": 3e-12}
FIRST_COUNT = 22
DIVIDER_FIGURES = ["fit_d32_ps", "fit_wopen_acq_ps", "fit_wclose_acq_ps", "fit_wopen_lock_ps",
                   "fit_wclose_lock_ps", "fit_d4_after_d32_ps", "fit_d16_after_d32_ps"]

# ten-cycle run on transistors alone
RAMP = 2e-9
KICK = 22e-9              # the bias is up by 20 ns
PLACE = 120e-9            # the run stops here while the first reference edge is placed, after the
                          # bias has settled within 1e-4 (row bias_settle)
PROBE_EDGE = PLACE - 8e-9 # single reference edge that times the sampler's clock and the PFD's reference path
TEN = 10
START_ERROR = 0.1         # ring periods between the first sampling instant and its null
SPUR_CYCLES = 5


class BenchError(RuntimeError):
    pass


# NGSPICE

def failed_lines(log):
    return [line.strip() for line in log.split("\n") if ERRORS.match(line)]


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failed_lines(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}; see {folder / (name + '.log')}")
    return log


class Session:
    """One interactive ngspice on a pipe, so a run can stop, be measured, have its sources moved and go on."""

    def __init__(self, deck, folder, name):
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, text):
        self.count += 1
        mark = f"addax_session_mark_{self.count}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during: {text.splitlines()[0]}; see {self.path.with_suffix('.log')}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.flush()
        bad = failed_lines("".join(lines))
        if bad:
            raise BenchError(f"ngspice failed during {text.splitlines()[0]!r}: {bad[:2]}")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()


# SETUP

class Setup:
    """Corner, files and the held logic levels that every deck of one run shares.

    mode is "settling" (ring and divider behavioural, fitted at this corner), "transistor" (every block,
    gate, spine and loaded taps) or "behavioural" (the development loop).
    """

    def __init__(self, mode):
        self.mode = mode
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")

    def head(self, title):
        lines = [f"* {title} at {self.corner}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if self.mode == "behavioural":
            lines += [f'.include "{ROOT}/benches/behavioural/addax_core.spice"',
                      f'.include "{ROOT}/benches/behavioural/ring_fitted.spice"']
        elif self.mode == "transistor":
            lines += [f'.include "{self.folder / "addax_core_probed.spice"}"', f'.include "{ROOT}/cells/addax.spice"',
                      f'.include "{ROOT}/benches/lane_load.spice"']
        else:
            lines += [f'.include "{self.folder / "addax_core_fitted.spice"}"', f'.include "{ROOT}/benches/lane_load.spice"',
                      f'.include "{ROOT}/benches/behavioural/ring_fitted.spice"',
                      f'.include "{ROOT}/benches/behavioural/div32_fitted.spice"']
        return lines

    def logic(self, band, gm_code):
        """Held logic levels, after the preset that the settling run begins with.

        As in the logic's own sequence, vtune is preset with the FLL and the PFD disabled, so the operating
        point has vtune at the preset and no pending PFD edge. At PRESET_END the preset is released and the
        FLL enabled, which is the state just after the handover.
        """
        levels = dict(HELD)
        levels |= {f"b{bit}": band >> bit & 1 for bit in range(6)}
        levels |= {f"g{bit}": gm_code >> bit & 1 for bit in range(3)}
        lines = [f"vcc vcc 0 {self.vcc}", f"vdd vdd 0 {self.vdd}"]
        lines += [f"vlogic_{name} {name} 0 {self.vdd if level else 0}" for name, level in levels.items()]
        step = f"{PRESET_END:.3e} {{0}} {PRESET_END + 50e-12:.3e} {{1}}"
        lines += [f"vlogic_vt_pre vt_pre 0 pwl(0 {self.vdd} {step.format(self.vdd, 0)})"]
        lines += [f"vlogic_{name} {name} 0 pwl(0 0 {step.format(0, self.vdd)})" for name in ("fcp_en", "pfd_en")]
        return lines


def block_figures(setup, bench, names):
    """Figures of one of the project's block benches, run at this corner on the same netlist."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([f"* {bench} block bench at {setup.corner}", f'.include "{setup.header}"',
                      f'.include "{setup.netlist}"', body])
    log = run_ngspice(deck, setup.folder, f"block_{bench}")
    try:
        return parse_measures(log, names)
    except ValueError as error:
        raise BenchError(f"{bench} block bench: {error}") from None


# BAND PICK

def ring_with_loads(bias):
    """The ring, its four phase buffers from ideal 50 uA references, and a pair of followers on each output."""
    lines = [f"xring vcc 0 {bias} vtune band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for phase in range(4):
        lines += [f"ibuf{phase} vcc ibuf{phase} 50u",
                  f"xbuf{phase} vcc 0 ibuf{phase} p{phase} n{phase} o{phase}p o{phase}n a{phase}p a{phase}n phbuf",
                  f"xload{phase} vcc 0 o{phase}p o{phase}n a{phase}p a{phase}n band_load"]
    lines += [".subckt band_load vcc vss op on ap an",
              "xq1 vcc op e1 vss npn13G2", "xq2 vcc on e2 vss npn13G2", "xq3 vcc ap e3 vss npn13G2", "xq4 vcc an e4 vss npn13G2",
              "xr1 e1 vss vss rppd w=0.5u l=8u", "xr2 e2 vss vss rppd w=0.5u l=8u",
              "xr3 e3 vss vss rppd w=0.5u l=8u", "xr4 e4 vss vss rppd w=0.5u l=8u", ".ends band_load"]
    return lines


def band_deck(setup, band, tunes):
    """Ring with its four phase buffers, loaded as in the loop, at one code and several vtune values."""
    lines = setup.head("band pick")[:3] + [f"vcc vcc 0 {setup.vcc}"]
    lines += [f"vb{bit} band{bit} 0 {setup.vcc if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vtune vtune 0 {tunes[0]}", "ibias vcc ib 50u"] + ring_with_loads("ib")
    lines += ["ikick p0 0 pulse(0 0.3m 0.1n 10p 10p 50p 1)", ".control", "set num_threads=1",
              f"foreach tune {' '.join(map(str, tunes))}",
              "alter vtune dc=$tune", "tran 2p 5n", "let d = v(p0) - v(n0)", "meas tran t1 when d=0 rise=3",
              "meas tran t2 when d=0 rise=9", "meas tran swing pp v(p0) from=3n to=5n", "let freq = 6/(t2 - t1)",
              "echo point $&freq $&swing", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_points(setup, band, tunes):
    """Frequency and single-ended swing of phase 0 at each vtune."""
    log = run_ngspice(band_deck(setup, band, tunes), setup.folder, f"band_{band}")
    points = re.findall(r"(?m)^point (\S+) (\S+)\s*$", log)
    try:
        freqs = [float(freq) for freq, _ in points]
        swings = [float(swing) for _, swing in points]
    except ValueError:
        raise BenchError(f"band {band}: a measure found nothing: {points}") from None
    if len(freqs) != len(tunes) or len(swings) != len(tunes) or not all(map(math.isfinite, freqs + swings)):
        raise BenchError(f"band {band}: {len(freqs)} frequencies for {len(tunes)} vtune points")
    return np.array(freqs), np.array(swings)


def pick_band(setup):
    """Binary search for the code whose frequency at mid vtune lies nearest the target; frequency falls with code."""
    low, high = 1, 62
    tried = {}
    while low < high:
        middle = (low + high) // 2
        tried[middle] = ring_points(setup, middle, [MID_TUNE])[0][0]
        if tried[middle] > TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    for code in (low - 1, low):
        if 1 <= code <= 62 and code not in tried:
            tried[code] = ring_points(setup, code, [MID_TUNE])[0][0]
    return min((code for code in tried if 1 <= code <= 62), key=lambda code: abs(tried[code] - TARGET_HZ)), tried


def fit_band(setup, band):
    """Quadratic frequency against vtune about its middle, the swing, and the vtune that gives the target."""
    freqs, swings = ring_points(setup, band, FIT_TUNES)
    curve, slope, centre = np.polyfit(np.array(FIT_TUNES) - MID_TUNE, freqs, 2)
    if slope <= 0:
        raise BenchError(f"band {band} tunes the wrong way: {freqs[0]:.4g} Hz at {FIT_TUNES[0]} V, {freqs[-1]:.4g} Hz at {FIT_TUNES[-1]} V")
    roots = np.roots([curve, slope, centre - TARGET_HZ]) + MID_TUNE
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.6 <= root.real <= 1.9]
    if not inside:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9} GHz between 0.6 and 1.9 V")
    return {"fcenter": centre, "kvco": slope, "kcurve": curve, "swing": float(np.median(swings))}, min(inside, key=lambda v: abs(v - MID_TUNE))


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


# TRANSISTOR RUN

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


def transistor_run(setup):
    band, tried = pick_band(setup)
    fit, vtune = fit_band(setup, band)
    gm_code = gain_table.gm_code(gain_table.GM_TABLE, band)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V, gm code {gm_code}", file=sys.stderr)
    point, on_ring = model_point(setup, band, fit, vtune, gm_code)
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


def model_point(setup, band, fit, vtune, gm_code):
    """The model's lock point for this run: the block benches' gains and filter, and the fitted ring's Kvco.

    The sampler's gain, null and characteristic come from the sampler on the running ring at this band.
    """
    from benches import model_bench

    blocks = model_bench.measure_blocks(setup, band)
    on_ring = blocks["sampler_on_ring"]
    return OperatingPoint(ref_hz=REF_HZ, ring_hz=TARGET_HZ, kvco_hz_per_v=fit["kvco"] + 2 * fit["kcurve"] * (vtune - MID_TUNE),
                          gm_a_per_v=blocks["gm_a_per_v"][gm_code], sampler_gain_v_per_rad=blocks["sampler_gain_v_per_rad"],
                          pulse_s=blocks["pulse_s"], r1_ohm=blocks["r1_ohm"], c1_f=blocks["c1_f"], c2_f=blocks["c2_f"],
                          clamp_a=blocks["clamp_a"], pulse_delay_s=blocks["pulse_delay_s"],
                          sampler_curve=tuple(on_ring["sampler_curve"])), on_ring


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
    parser.add_argument("--mode", choices=["settling", "transistor", "behavioural"], default="settling")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--edge", choices=["farther", "nearer"], default="farther",
                        help="acquisition-window edge that the settling run starts from")
    args = parser.parse_args()
    started = time.time()
    setup = Setup(args.mode)
    if args.mode == "settling":
        figures = settling_run(setup, args.stop, args.edge)
    elif args.mode == "transistor":
        figures = transistor_run(setup)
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
