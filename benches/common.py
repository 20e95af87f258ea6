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
ERRORS = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)")

# logic outputs held after the handover: FLL and sampler enabled, acquisition window, preset released
HELD = {"en": 1, "ss_en": 1, "pfd_clr": 0, "gate_en": 1, "wide": 0}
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

