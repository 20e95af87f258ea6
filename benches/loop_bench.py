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

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 100e6
RATIO = 32
TARGET_HZ = REF_HZ * RATIO
LAST = 20                 # reference cycles judged at the end
START_OFFSET = 35e-12     # sampling instant after the settling crossing at the first edge
PRE_EDGE = 10e-9          # the pre-run's single reference edge
MID_TUNE = 1.25
FIT_TUNES = [0.6, 0.95, 1.25, 1.55, 1.9]
STOP = 0.6e-6
SETTLE_TOLERANCE = 1e-12
ERRORS = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)")

# logic outputs held after the handover: FLL and sampler enabled, preset released, clear low
HELD = {"en": 1, "ss_en": 1, "pfd_clr": 0, "gate_en": 1}
PRESET_END = 2e-9
GM_CODE = 3


class BenchError(RuntimeError):
    pass


# NGSPICE

def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERRORS.match(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}; see {folder / (name + '.log')}")
    return log


# DECKS

class Setup:
    """Corner, files and the held logic levels that every deck of one run shares.

    mode is "settling" (ring and divider behavioural, fitted to the ring at this corner), "transistor" (every block,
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
            lines += [f'.include "{ROOT}/cells/addax_core.spice"', f'.include "{ROOT}/cells/addax.spice"',
                      f'.include "{ROOT}/benches/lane_load.spice"']
        else:
            lines += [f'.include "{self.folder / "addax_core_fitted.spice"}"', f'.include "{ROOT}/benches/lane_load.spice"',
                      f'.include "{ROOT}/benches/behavioural/ring_fitted.spice"',
                      f'.include "{ROOT}/benches/behavioural/div32_fitted.spice"']
        lines += [f"vcc vcc 0 {self.vcc}", f"vdd vdd 0 {self.vdd}"]
        return lines

    def kick(self):
        """Start the oscillator at full swing, the same way in every run.

        A short current into one state or output does it. Initial conditions are never used here: forcing a node,
        even vtune, left the whole loop's operating point unsolved (the kit's self-heating HBTs went to NaN).
        """
        if self.mode != "transistor":
            return ["ikick 0 xdut.xring.x pulse(0 1m 0 1p 1p 10p 1)"]
        return ["ikick 0 xdut.xcore.r0p pwl(0 0 10p 0 20p 200u 50p 200u 60p 0)"]

    def logic(self, band):
        """Held logic levels, after the preset that the run begins with.

        As in the logic's own sequence, vtune is preset with the FLL disabled, which also holds the PFD in reset,
        so the operating point has vtune at the preset and no pending PFD edge. At PRESET_END the preset is
        released and the FLL enabled, which is the state just after the handover.
        """
        levels = dict(HELD)
        levels |= {f"b{bit}": band >> bit & 1 for bit in range(6)}
        levels |= {f"g{bit}": GM_CODE >> bit & 1 for bit in range(3)}
        lines = [f"vlogic_{name} {name} 0 {self.vdd if level else 0}" for name, level in levels.items()]
        step = f"{PRESET_END:.3e} {{0}} {PRESET_END + 50e-12:.3e} {{1}}"
        return lines + [f"vlogic_vt_pre vt_pre 0 pwl(0 {self.vdd} {step.format(self.vdd, 0)})",
                        f"vlogic_fcp_en fcp_en 0 pwl(0 0 {step.format(0, self.vdd)})"]


def band_deck(setup, band, tunes):
    """Ring with its four phase buffers, loaded as in the loop, at one code and several vtune values."""
    lines = setup.head("band pick")[:3] + [f"vcc vcc 0 {setup.vcc}"]
    lines += [f"vb{bit} band{bit} 0 {setup.vcc if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vtune vtune 0 {tunes[0]}", "ibias vcc ib 50u"]
    lines += ["xring vcc 0 ib vtune band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for phase in range(4):
        lines += [f"ibuf{phase} vcc ibuf{phase} 50u",
                  f"xbuf{phase} vcc 0 ibuf{phase} p{phase} n{phase} o{phase}p o{phase}n a{phase}p a{phase}n phbuf",
                  f"xload{phase} vcc 0 o{phase}p o{phase}n a{phase}p a{phase}n band_load"]
    lines += [".subckt band_load vcc vss op on ap an",
              "xq1 vcc op e1 vss npn13G2", "xq2 vcc on e2 vss npn13G2", "xq3 vcc ap e3 vss npn13G2", "xq4 vcc an e4 vss npn13G2",
              "xr1 e1 vss vss rppd w=0.5u l=8u", "xr2 e2 vss vss rppd w=0.5u l=8u",
              "xr3 e3 vss vss rppd w=0.5u l=8u", "xr4 e4 vss vss rppd w=0.5u l=8u", ".ends band_load"]
    lines += ["ikick p0 0 pulse(0 0.3m 0.1n 10p 10p 50p 1)", ".control", f"foreach tune {' '.join(map(str, tunes))}",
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


def fitted_core(setup, fit):
    """The loop's own netlist with the ring and the divider swapped for their fitted stand-ins.

    The band shifters go with the ring. The pump's preset switch takes its level from the bench (vpre_bench), so
    that the run starts at the vtune that the fitted ring needs for the target, where the product presets to vbg
    and leaves the rest to the FLL.
    """
    lines = []
    for line in (ROOT / "cells" / "addax_core.spice").read_text().split("\n"):
        words = line.split()
        if line.startswith(".subckt addax_core "):
            line = line.replace("addax_core", "addax_core_fitted", 1) + " vpre_bench"
        elif line.startswith(".ends addax_core"):
            line = ".ends addax_core_fitted"
        elif line.startswith("xlv_b"):
            continue
        elif words[:1] == ["xring"]:
            line = " ".join(words[:-1] + ["ring_fitted"] + [f"{name}={value:.6g}" for name, value in fit.items()])
        elif words[:1] == ["xdiv"]:
            line = " ".join(words[:-1] + ["div32_fitted"])
        elif words[:1] == ["xfcp"]:
            line = " ".join(words[:-3] + ["vpre_bench"] + words[-2:])
        lines.append(line)
    (setup.folder / "addax_core_fitted.spice").write_text("\n".join(lines))


def loop_deck(setup, band, vtune, first_edge, stop, raw, saves, step, edges=0):
    """The closed loop. edges = 0 gives a periodic reference from first_edge; a count gives that many edges only."""
    lines = setup.head("closed loop")
    lines += setup.logic(band)
    period = 1 / REF_HZ
    cycles = f" {edges}" if edges else ""
    lines.append(f"vref refsrc 0 pulse(0 {setup.vdd} {first_edge:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e}{cycles})")
    lines.append("rref refsrc ref 50")
    taps = " ".join(f"t{lane}_{phase}{side}" for lane in range(4) for phase in range(4) for side in "pn")
    if setup.mode == "behavioural":
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic addax_core", "cloadref ref 0 5f"]
    elif setup.mode == "settling":
        lines += ["xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune "
                  "c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic ib_gate ib_spine vpre_bench addax_core_fitted",
                  f"vpre_bench vpre_bench 0 {vtune:.5f}"]
        lines += [f"xgate_in{phase} vcc 0 c{phase}p c{phase}n lane_load" for phase in range(4)]
        lines += ["xsink_gate ib_gate 0 ib_sink", "xsink_spine ib_spine 0 ib_sink",
                  ".subckt ib_sink ib vss", "xq ib ib e vss npn13G2", "xr e vss vss rppd w=0.5u l=14u", ".ends ib_sink"]
    else:
        lines += [f"xdut vcc vdd 0 en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr gate_en vtune far ssok "
                  f"clk_logic {taps} addax"]
        lines += [f"xlane{lane}_{phase} vcc 0 t{lane}_{phase}p t{lane}_{phase}n lane_load" for lane in range(4) for phase in range(4)]
    lines += setup.kick()
    lines += [".options method=trap reltol=1e-3", ".control", "set filetype=binary", f"save {' '.join(saves)}",
              f"tran {step} {stop:.6e} 0 {step}", f"write {raw} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes(setup):
    """Phase 0 at the phase buffer's output, the sampler's clock and the divider edge at the PFD."""
    if setup.mode == "transistor":
        return "v(xdut.c0p)", "v(xdut.c0n)", "v(xdut.xcore.sclk)", "v(xdut.xcore.div)"
    if setup.mode == "settling":
        return "v(c0p)", "v(c0n)", "v(xdut.sclk)", "v(xdut.div)"
    return "v(c0p)", "v(c0n)", "v(ref)", "v(ref)"


def ring_edges(data, setup, edge="rise"):
    plus, minus = probes(setup)[:2]
    return waves.crossings(data["time"], data[plus] - data[minus], edge=edge)


# RUN

def preset(setup):
    """Band and vtune and, for the settling run, the fitted ring."""
    if setup.mode == "behavioural":
        return 32, MID_TUNE
    band, tried = pick_band(setup)
    print(f"band search: {', '.join(f'{code}: {hz / 1e9:.4f} GHz' for code, hz in sorted(tried.items()))}", file=sys.stderr)
    fit, vtune = fit_band(setup, band)
    print(f"band {band} fit: {fit}, vtune for the target {vtune:.4f} V", file=sys.stderr)
    if setup.mode == "settling":
        fitted_core(setup, fit)
    return band, vtune


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["settling", "transistor", "behavioural"], default="settling")
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()
    started = time.time()
    setup = Setup(args.mode)
    saves = list(dict.fromkeys(["v(ref)", "v(vtune)", *probes(setup), "i(vcc)", "i(vdd)"]))
    band, vtune = preset(setup)

    # Pre-run: one reference edge late in the run gives the sampler clock's delay; before it the ring runs free.
    run_ngspice(loop_deck(setup, band, vtune, PRE_EDGE, PRE_EDGE + 1e-9, "pre.raw", saves, "4p", edges=1), setup.folder, "pre")
    data = waves.read_raw(setup.folder / "pre.raw")
    rising = ring_edges(data, setup)
    settled = rising[(rising > PRESET_END + 1e-9) & (rising < PRE_EDGE)]
    free = (len(settled) - 1) / (settled[-1] - settled[0])
    print(f"pre-run: band {band}, vtune {vtune:.4f} V, ring {free / 1e9:.5f} GHz", file=sys.stderr)
    clock_delay, divider = sampler_timing(data, setup)

    # The first reference edge goes to the first divider edge, offset so that the sampler's instant sits
    # START_OFFSET after the falling crossing of phase 0 on which the loop settles.
    falling = ring_edges(data, setup, "fall")
    crossing = falling[np.argmin(np.abs(falling - (divider + clock_delay)))]
    first_edge = crossing - clock_delay + START_OFFSET
    print(f"sampler clock delay {clock_delay * 1e12:.1f} ps, divider edge {divider * 1e9:.4f} ns, "
          f"first ref edge {first_edge * 1e9:.4f} ns", file=sys.stderr)
    run_ngspice(loop_deck(setup, band, vtune, first_edge, args.stop, "loop.raw", saves, "6p"), setup.folder, "loop")
    data = waves.read_raw(setup.folder / "loop.raw")
    report(data, setup, band, vtune, free)
    print(f"wall time: {time.time() - started:.0f} s, corner {setup.corner}, mode {setup.mode}")


def sampler_timing(data, setup):
    """Delay from the reference edge to the sampler's clock, and the first divider edge at the PFD after start-up."""
    if setup.mode == "behavioural":
        return 0.0, PRE_EDGE - 2e-9
    time_axis = data["time"]
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2)
    clock = waves.crossings(time_axis, data[probes(setup)[2]], level=setup.vcc / 2)
    divider = waves.crossings(time_axis, data[probes(setup)[3]], level=setup.vdd / 2)
    divider = divider[divider > 2e-9]
    if ref.size != 1 or clock.size < 1 or divider.size < 1:
        raise BenchError(f"pre-run found {ref.size} ref, {clock.size} sampler clock and {divider.size} divider edges")
    return float(clock[clock > ref[0]][0] - ref[0]), float(divider[0])


def lock_figures(ring, ref):
    """Start error, ratio, wander, settling and the settled offset of ref edges against ring edges."""
    period = 1 / TARGET_HZ
    offset, at = waves.offsets(ring, ref)
    offset = waves.unwrap_offsets(offset, period)
    if offset.size < LAST + 2:
        raise BenchError(f"only {offset.size} reference edges inside the run")
    final = float(np.mean(offset[-LAST:]))
    return {
        "start_err_ps": abs(offset[0] - final) * 1e12,
        "cycles_per_ref": waves.cycles_per_ref(ring, ref, LAST),
        "wander_ps": waves.wander(offset, LAST) * 1e12,
        "settle_ns": (waves.settle_time(at, offset, final, SETTLE_TOLERANCE) - at[0]) * 1e9,
        "lock_offset_ps": final * 1e12,
    }, at, offset


def report(data, setup, band, vtune, free):
    time_axis = data["time"]
    ring = ring_edges(data, setup)
    ref = waves.crossings(time_axis, data["v(ref)"], level=setup.vdd / 2, edge="rise")
    lock, at, offset = lock_figures(ring, ref)
    first = int(np.searchsorted(ring, ref[-LAST - 1]))
    whole = ring[first:first + LAST * RATIO + 1]
    start, stop = ref[-LAST - 1], ref[-1]
    power = sum(waves.mean_power(time_axis, volts, data[f"i({name})"], start, stop)
                for name, volts in (("vcc", setup.vcc), ("vdd", setup.vdd)))
    with open(setup.folder / "offsets.csv", "w") as table:
        table.write("time_s,offset_s,vtune_v\n")
        for moment, value in zip(at, offset):
            table.write(f"{moment:.6e},{value:.6e},{np.interp(moment, time_axis, data['v(vtune)']):.6f}\n")
    # Power and spur are the transistors' own. A run with a fitted ring gives them under other names, which no row reads.
    prefix = "" if setup.mode == "transistor" else f"{setup.mode}_"
    figures = {"band_code": band, "vtune_preset_v": vtune, "free_ghz": free / 1e9} | lock | {
        "vtune_final_v": float(np.interp(ref[-1], time_axis, data["v(vtune)"])),
        f"{prefix}spur_dbc": waves.spur_dbc(whole, REF_HZ, harmonics=3),
        f"{prefix}power_mw": power * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError, KeyError, IndexError) as error:
        print(f"loop bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
