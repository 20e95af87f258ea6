import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.ring_bench import parse_measures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 100e6
RATIO = 32
TARGET_HZ = REF_HZ * RATIO
PERIOD = 1 / TARGET_HZ
MID_TUNE = 1.25
FIT_TUNES = [0.6, 0.95, 1.25, 1.55, 1.9]
LOCAL_SPAN = 0.05         # vtune either side of the target for the fit that is returned
BAND_STEP = "6p"
BAND_STOP = "7.5n"
BAND_LONG_STOP = "16n"
TIMED_OUT = re.compile(r"(?m)^\s*meas tran t2 when .* failed!")
BAND_FIRST = 6            # rising crossings of phase 0 before the timed ones
BAND_PERIODS = 12
ERRORS = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)")

# logic outputs held after the handover: FLL and sampler enabled, acquisition window, preset released
HELD = {"en": 1, "ss_en": 1, "pfd_clr": 0, "gate_en": 1, "wide": 0, "cal": 0, "sweep_up": 0, "sweep_dn": 0}
PRESET_END = 2e-9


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
                      f'.include "{ROOT}/benches/behavioural/phase_stand_in.spice"']
        return lines

    def logic(self, band, gm_code):
        """Held logic levels, after the preset that the settling run begins with.

        As in the logic's own sequence, vtune is preset with the FLL and the PFD disabled, so the operating
        point has vtune at the preset and no pending PFD edge. At PRESET_END the preset is released and the
        FLL enabled, which is the state just after the handover.
        """
        levels = dict(HELD)
        levels |= {f"b{bit}": band >> bit & 1 for bit in range(6)}
        levels |= {f"g{bit}": gm_code >> bit & 1 for bit in range(4)}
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
    """The ring and its four phase buffers as the whole deck has them.

    The bias cell feeds the ring (its output is the node bias) and the buffers, the gate takes the buffers'
    outputs and the divider's phase followers their isolation outputs. Fed from ideal 50 uA references and
    loaded by followers alone, the ring ran 2.9% slower than in the whole deck at fast.
    """
    idle = ["ib_div", "ib_c2c0", "ib_c2c1", "ib_c2c2", "ib_ss", "ib_tx", "ib_pul", "ib_cp", "ib_gate", "ib_spine"]
    lines = [f"xbias vcc 0 vcc vbg {bias} ib_buf0 ib_buf1 ib_buf2 ib_buf3 {' '.join(idle)} bias"]
    lines += [f"vidle_{name} {name} 0 0" for name in idle]
    # The gate fed by the bias cell stops the operating point at slow. Its current moves the ring by
    # 0.003% at fast, so an ideal reference stands in.
    lines += ["igate vcc gate_ref 50u"]
    lines += [f"xring vcc 0 {bias} vtune band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for phase in range(4):
        lines += [f"xbuf{phase} vcc 0 ib_buf{phase} p{phase} n{phase} o{phase}p o{phase}n a{phase}p a{phase}n phbuf",
                  f"xfollow{phase} vcc 0 a{phase}p a{phase}n k{phase}p k{phase}n div32_follower cur=60u"]
    lines += ["xgate vcc 0 gate_ref vcc o0p o0n o1p o1n o2p o2n o3p o3n s0p s0n s1p s1n s2p s2n s3p s3n gate"]
    return lines


def band_deck(setup, band, tunes, stop=None):
    """The ring at one code and several vtune values, each from its own operating point and kick.

    The step and options are the whole deck's, so that both integrate the ring alike. Twelve periods are
    timed from the sixth rising crossing, by which the ring has reached its full swing.
    """
    lines = setup.head("band pick")[:3] + [f"vcc vcc 0 {setup.vcc}"]
    lines += [f"vb{bit} band{bit} 0 {setup.vcc if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vtune vtune 0 {tunes[0]}"] + ring_with_loads("ib")
    lines += ["ikick p0 0 pulse(0 0.3m 0.1n 10p 10p 50p 1)", ".options method=trap reltol=1e-3 klu", ".control",
              "set num_threads=1", f"foreach tune {' '.join(map(str, tunes))}",
              "alter vtune dc=$tune", f"tran {BAND_STEP} {stop or BAND_STOP} 0 {BAND_STEP}", "let d = v(p0) - v(n0)",
              f"meas tran t1 when d=0 rise={BAND_FIRST}", f"meas tran t2 when d=0 rise={BAND_FIRST + BAND_PERIODS}",
              "meas tran swing pp v(p0) from=$&t1 to=$&t2", f"let freq = {BAND_PERIODS}/(t2 - t1)",
              "echo point $&freq $&swing", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_points(setup, band, tunes):
    """Frequency and single-ended swing of phase 0 at each vtune.

    A code below about 2.5 GHz has not run its timed periods by BAND_STOP, so its deck runs once more
    to BAND_LONG_STOP.
    """
    try:
        log = run_ngspice(band_deck(setup, band, tunes), setup.folder, f"band_{band}")
    except BenchError:
        log = (setup.folder / f"band_{band}.log").read_text()
        if not TIMED_OUT.search(log) or "operating point could not" in log:
            raise
        log = run_ngspice(band_deck(setup, band, tunes, BAND_LONG_STOP), setup.folder, f"band_{band}_long")
    return parse_points(log, band, tunes)


def parse_points(log, band, tunes):
    points = re.findall(r"(?m)^point (\S+) (\S+)\s*$", log)
    try:
        freqs = [float(freq) for freq, _ in points]
        swings = [float(swing) for _, swing in points]
    except ValueError:
        raise BenchError(f"band {band}: a measure found nothing: {points}") from None
    if len(freqs) != len(tunes) or not all(map(math.isfinite, freqs + swings)) or min(freqs + swings) <= 0:
        raise BenchError(f"band {band}: {len(freqs)} frequencies for {len(tunes)} vtune points: {points}")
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
    """Frequency against vtune as a quadratic about MID_TUNE, the swing, and the vtune that gives the target.

    A quadratic over the whole vtune range misses the varactor's steps by up to 0.4%, so it only aims a
    second deck at the target vtune and LOCAL_SPAN either side, and the quadratic through those three
    points is the fit that is returned.
    """
    freqs, swings = ring_points(setup, band, FIT_TUNES)
    wide = np.polyfit(np.array(FIT_TUNES) - MID_TUNE, freqs, 2)
    if wide[1] <= 0:
        raise BenchError(f"band {band} tunes the wrong way: {freqs[0]:.4g} Hz at {FIT_TUNES[0]} V, {freqs[-1]:.4g} Hz at {FIT_TUNES[-1]} V")
    aim = target_vtune(wide, band, 0.6 + LOCAL_SPAN, 1.9 - LOCAL_SPAN)
    tunes = [aim - LOCAL_SPAN, aim, aim + LOCAL_SPAN]
    near, near_swings = ring_points(setup, band, tunes)
    local = np.polyfit(np.array(tunes) - MID_TUNE, near, 2)
    if local[1] + 2 * local[0] * (aim - MID_TUNE) <= 0:
        raise BenchError(f"band {band} tunes the wrong way near {aim:.3f} V: {near}")
    vtune = target_vtune(local, band, 0.6, 1.9, aim)
    curve, slope, centre = local
    swing = float(np.median(np.concatenate([swings, near_swings])))
    return {"fcenter": centre, "kvco": slope, "kcurve": curve, "swing": swing}, vtune


def target_vtune(coefficients, band, lowest, highest, near=MID_TUNE):
    """The root of a quadratic about MID_TUNE at the target that lies within the range, nearest near."""
    curve, slope, centre = coefficients
    roots = np.roots([curve, slope, centre - TARGET_HZ]) + MID_TUNE
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and lowest <= root.real <= highest]
    if not inside:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9} GHz between {lowest:.2f} and {highest:.2f} V")
    return float(min(inside, key=lambda root: abs(root - near)))
