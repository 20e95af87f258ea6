#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import waves  # noqa: E402
from benches.common import BenchError, run_ngspice  # noqa: E402
from benches.ring_bench import parse_measures  # noqa: E402

BAND = 33
VTUNE = 1.21
IB = 50e-6

# ring transient
WARMUP = 2.5e-9                      # period within 0.3 ps of its final value
STEP = 3e-12
KICKS = 20
KICK_SPACING = 3                     # periods between kicks
KICK_CURRENT = 0.2e-3
KICK_RISE = 1e-12
KICK_WIDTH = 4e-12
KICK_CHARGE = KICK_CURRENT * (KICK_WIDTH + KICK_RISE)   # 1 fC, about 3% of the node's charge swing
SETTLED_PERIODS = 1                  # the shift is read over the last period before the next kick

# bias points and spectra
INSTANTS = 2                         # snapshots inside one eighth of a period, so the eight nodes interleave
FREQUENCIES = "dec 6 100 30g"
FLICKER_BAND = (1e3, 1e5)
WHITE_HZ = 10e6
LOOP_BAND_HZ = 4.5e6                 # sstx and vtune densities are read at the loop bandwidth
PULSE_WIDTH = 1.25e-9
PATH_STAGES = 4                      # phase buffer, gate, line driver, tap buffer

RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]


# ISF ARITHMETIC

def settled_shifts(reference, kicked, kick_times, period, settled_periods=SETTLED_PERIODS, stop=None):
    """Edge shift (kicked minus reference) that each kick leaves, from matched crossing times of two copies.

    The shift is averaged over the last settled_periods before the next kick (or before stop after the last one).
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if reference.size == 0 or reference.size != kicked.size:
        raise BenchError(f"{reference.size} reference crossings against {kicked.size} kicked ones")
    delay = kicked - reference
    if not np.all(np.isfinite(delay)) or np.max(np.abs(delay)) > period / 16:
        raise BenchError("the kicked copy lost track of the reference copy")
    ends = list(kick_times) + [reference[-1] if stop is None else stop]
    levels = []
    for end in ends:
        inside = (reference > end - settled_periods * period) & (reference < end - 0.02 * period)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no settled crossings before {end:.4e} s")
        levels.append(float(np.mean(delay[inside])))
    return np.diff(levels), levels[0]


def phase_sensitivity(shifts, period, charge):
    """Phase step per injected charge (rad/C) from the edge shifts that the kicks leave; earlier edges count
    as a positive phase step."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / period / charge


def periodic_mean(phases, values):
    """Mean over one cycle of samples at any phases (rad), by the trapezoid rule around the circle."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.size != values.size:
        raise BenchError("a periodic mean needs three samples or more")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    closed_phases = np.concatenate([phases, [phases[0] + 2 * math.pi]])
    closed_values = np.concatenate([values, [values[0]]])
    widths = np.diff(closed_phases)
    return float(np.sum(widths * 0.5 * (closed_values[:-1] + closed_values[1:])) / (2 * math.pi))


def periodic_interp(phases, values, at):
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    return np.interp(np.mod(at, 2 * math.pi), phases, np.asarray(values, dtype=float), period=2 * math.pi)


def isf_statistics(phases, gamma):
    """rms and mean of an impulse sensitivity function sampled at the given phases."""
    gamma = np.asarray(gamma, dtype=float)
    return math.sqrt(periodic_mean(phases, gamma ** 2)), periodic_mean(phases, gamma)


def ring_coefficients(kick_phases, sensitivity, noise_phases, low, carrier, flicker, nodes, coherent=False):
    """a2 and a3 of the one-sided S_phi(f) = a2/f^2 + a3/f^3 of a ring of equal nodes.

    sensitivity is the phase step per injected charge (rad/C) at the kicked node against its own phase.
    low and carrier (A^2/Hz) are one node's white current noise near the offset and near the carrier, and
    flicker (A^2) the K of its K/f, each at that node's own phases, pooled from every node. Noise near the
    offset reaches the phase through the mean of the effective sensitivity h*sqrt(S), noise near the carrier
    and its harmonics through the rest of its mean square. A white source with h constant gives a phase
    random walk of S_phi = h^2 in^2/(2 pi f)^2, twice the L(f) of Hajimiri and Lee.

    The nodes' sources are taken as independent. coherent=True adds the slow parts of every node in
    amplitude instead, the bound for noise that the ring's shared bias puts into every tail.
    """
    h = periodic_interp(kick_phases, sensitivity, noise_phases)
    low_mean = periodic_mean(noise_phases, h * np.sqrt(np.asarray(low)))
    carrier_mean = periodic_mean(noise_phases, h * np.sqrt(np.asarray(carrier)))
    carrier_square = periodic_mean(noise_phases, h ** 2 * np.asarray(carrier))
    slow = nodes if coherent else 1
    a2 = nodes * (slow * low_mean ** 2 + carrier_square - carrier_mean ** 2) / (2 * math.pi) ** 2
    flicker_mean = periodic_mean(noise_phases, h * np.sqrt(np.clip(flicker, 0, None)))
    a3 = nodes * slow * flicker_mean ** 2 / (2 * math.pi) ** 2
    return a2, a3


def edge_floor(sigma_v2, slope, frequency):
    """One-sided white phase floor (rad^2/Hz) of edges with voltage noise sigma_v2 (V^2) at a crossing of slope
    (V/s), one edge a period: the per-edge phase variance spread over the band up to half the edge rate."""
    jitter2 = sigma_v2 / slope ** 2
    return 2 * (2 * math.pi * frequency) ** 2 * jitter2 / frequency


# SPECTRA

def check_spectrum(frequency, density, name):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or frequency.size != density.size:
        raise BenchError(f"{name}: {density.size} noise points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise BenchError(f"{name}: noise density is negative or not a number")
    if not np.any(density > 0):
        raise BenchError(f"{name}: noise density is zero everywhere")
    return frequency, density ** 2


def integrate_spectrum(frequency, power, upper=None):
    """Integral of a power density over frequency, trapezoids on the sweep's grid, up to upper if given."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if upper is not None:
        if not frequency[0] < upper < frequency[-1]:
            raise BenchError(f"integration limit {upper:.3e} Hz lies outside the sweep")
        edge = density_at(frequency, power, upper)
        inside = frequency < upper
        frequency = np.append(frequency[inside], upper)
        power = np.append(power[inside], edge)
    return float(np.trapezoid(power, frequency))


def density_at(frequency, power, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.maximum(power, 1e-300)))))


def band_level(frequency, power, centre):
    """Geometric mean of a density over half an octave either side of centre."""
    near = (frequency > centre / 1.42) & (frequency < centre * 1.42)
    if not np.any(near):
        raise BenchError(f"no noise points near {centre:.3e} Hz")
    return float(np.exp(np.mean(np.log(np.maximum(power[near], 1e-300)))))


def white_and_flicker(frequency, power, carrier):
    """White level near the offsets (10 MHz) and near the carrier, and the K of K/f below the former."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    low = band_level(frequency, power, WHITE_HZ)
    high = band_level(frequency, power, carrier)
    inside = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1])
    if not np.any(inside):
        raise BenchError("no noise points in the flicker band")
    flicker = float(np.median((power[inside] - low) * frequency[inside]))
    return low, high, max(flicker, 0.0)


# DECKS

def head(title, header, netlist, vcc, vdd):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
            f"vcc vcc 0 {vcc}", f"vdd vdd 0 {vdd}"]


def buffer_load():
    # Buffer outputs carry capacitance only, about a gate input or a lane pair each, because followers
    # there would add a third to the transient's time for a small Miller effect.
    return [".subckt noise_load vcc vss op on ap an",
            "xcop op vss cparasitic c=20f", "xcon on vss cparasitic c=20f",
            "xcap ap vss cparasitic c=20f", "xcan an vss cparasitic c=20f",
            ".ends noise_load"]


def loaded_ring():
    lines = buffer_load()
    lines += [".subckt noise_ring vcc vss vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 o0p o0n",
              f"iring vcc ib {IB}",
              "xring vcc vss ib vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ring"]
    for phase in range(4):
        lines += [f"ibuf{phase} vcc ibuf{phase} {IB}",
                  f"xbuf{phase} vcc vss ibuf{phase} p{phase} n{phase} o{phase}p o{phase}n a{phase}p a{phase}n phbuf",
                  f"xload{phase} vcc vss o{phase}p o{phase}n a{phase}p a{phase}n noise_load"]
    return lines + [".ends noise_ring"]


def band_sources(setup):
    lines = [f"vb{bit} b{bit} 0 {setup['vcc'] if setup['band'] >> bit & 1 else 0}" for bit in range(6)]
    return lines + [f"vtune vtune 0 dc {setup['vtune']} ac 1"]


def ring_port(copy):
    nodes = " ".join(f"{node}_{copy}" for node in RING_NODES)
    return f"x{copy} vcc 0 vtune b0 b1 b2 b3 b4 b5 {nodes} o0p_{copy} o0n_{copy} noise_ring"


def ring_deck(setup, kicks, stop, raw):
    """Two equal rings started alike, then kicked at the same instants with opposite charges.

    Half the difference of their edges is a kick's shift without its even-order part. Both copies sit in
    one matrix, so they share every time step and the integration error cancels in the difference.
    """
    lines = head("ring impulse sensitivity", *setup["files"]) + band_sources(setup)
    lines += loaded_ring()
    lines += [ring_port("a")]
    start = "pulse(0 0.3m 0.1n 10p 10p 50p 1)"
    lines += [f"istart_a p0_a 0 {start}"]
    if kicks is not None:
        lines += [ring_port("b"), f"istart_b p0_b 0 {start}"]
        points = [(0.0, 0.0)]
        for moment in kicks:
            points += [(moment, 0.0), (moment + KICK_RISE, KICK_CURRENT),
                       (moment + KICK_RISE + KICK_WIDTH, KICK_CURRENT), (moment + 2 * KICK_RISE + KICK_WIDTH, 0.0)]
        pwl = "pwl(" + " ".join(f"{t:.6e} {i:.4e}" for t, i in points) + ")"
        lines += [f"ikick_a 0 p0_a {pwl}", f"ikick_b p0_b 0 {pwl}"]
    copies = "ab" if kicks is not None else "a"
    saves = [f"v({node}_{copy})" for copy in copies for node in RING_NODES] + ["v(o0p_a)", "v(o0n_a)"]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set filetype=binary",
              f"save {' '.join(saves)}", f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
              f"write {raw} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_control(runs, prefix, before=()):
    """A .control block that runs each (alterations, output) pair as one .noise and writes its spectrum."""
    lines = [".options sparse gminsteps=1", ".control", "set num_threads=1", "set filetype=binary", *before]
    for index, (alterations, output) in enumerate(runs):
        lines += alterations
        lines += [f"noise {output} vtune {FREQUENCIES}", "setplot previous",
                  f"write {prefix}_{index}.raw onoise_spectrum"]
    return lines + [".endc", ".end"]


def read_spectrum(folder, name):
    path = Path(folder) / f"{name}.raw"
    if not path.is_file():
        raise BenchError(f"{name}: ngspice wrote no spectrum")
    data = waves.read_raw(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise BenchError(f"{name}: no noise spectrum written")
    return check_spectrum(data["frequency"], data["onoise_spectrum"], name)


def frozen_ring_deck(setup, snapshots):
    """Every ring node held at its level at each snapshot; a 1 ohm sense reads the noise current into each."""
    lines = head("ring node noise at frozen instants", *setup["files"]) + band_sources(setup)
    lines += loaded_ring()
    lines += ["xa vcc 0 vtune b0 b1 b2 b3 b4 b5 " + " ".join(RING_NODES) + " o0p o0n noise_ring"]
    first = snapshots[0]
    for node in RING_NODES:
        lines += [f"vhold_{node} {node} 0 dc {first[node]:.6f}", f"hsense_{node} sense_{node} 0 vhold_{node} 1"]
    runs = []
    for snapshot in snapshots:
        alterations = [f"alter vhold_{node} dc={snapshot[node]:.6f}" for node in RING_NODES]
        for node in RING_NODES:
            runs.append((alterations, f"v(sense_{node})"))
            alterations = []
    return "\n".join(lines + noise_control(runs, "node")) + "\n", len(runs)


def floor_decks(setup, levels):
    """Stage 0 and one phase buffer with their inputs held at the crossing, outputs free."""
    ring = head("ring stage at its crossing", *setup["files"]) + band_sources(setup)
    ring += loaded_ring()
    ring += ["xa vcc 0 vtune b0 b1 b2 b3 b4 b5 " + " ".join(RING_NODES) + " o0p o0n noise_ring"]
    for node in ("p1", "p2", "n1", "n2", "p3", "n3"):
        ring.append(f"vhold_{node} {node} 0 dc {levels[node]:.6f}")
    ring += noise_control([([], "v(p0,n0)")], "ring_floor")

    buffer = head("phase buffer at its crossing", *setup["files"]) + [f"vtune vtune 0 dc {setup['vtune']} ac 1"]
    buffer += buffer_load()
    buffer += [f"vinp inp 0 dc {levels['common']:.6f}", f"vinn inn 0 dc {levels['common']:.6f}",
               f"ibuf vcc ibuf {IB}", "xbuf vcc 0 ibuf inp inn outp outn auxp auxn phbuf",
               "xload vcc 0 outp outn auxp auxn noise_load"]
    buffer += noise_control([([], "v(outp,outn)")], "buffer_floor")
    return "\n".join(ring) + "\n", "\n".join(buffer) + "\n"


def sampler_deck(setup):
    """Sampler tracking a balanced phase 0 behind the 585 ohm aux loads, transconductor on its outputs."""
    vcc = setup["vcc"]
    lines = head("sampler in track", *setup["files"]) + [f"vtune vtune 0 dc {setup['vtune']} ac 1"]
    lines += ["vsp sp 0 dc 2.325", "vsn sn 0 dc 2.325",
              "xrsp sp inp 0 rppd w=1u l=2.0u", "xrsn sn inn 0 rppd w=1u l=2.0u",
              f"iib vcc ib {IB}", "vclk clk 0 dc 0",
              "xdut vcc vdd 0 ib clk inp inn outp outn lo ssok sampler", "cssok ssok 0 5f",
              f"iib2 vcc ib2 {IB}", f"vhi hi 0 dc {vcc}", "vlo lo 0 dc 0",
              "xtx vcc 0 ib2 lo hi hi lo outp outn hi lo vtune sstx"]
    lines += [".options sparse", ".control", "set num_threads=1", "set filetype=binary",
              "alter vsp dc=2.335", "op", "let held = v(xdut.hp) - v(xdut.hn)", "let out = v(outp) - v(outn)",
              'set held_plus = "$&held"', 'set out_plus = "$&out"',
              "alter vsp dc=2.315", "op",
              "let gain = ($out_plus - v(outp) + v(outn))/($held_plus - v(xdut.hp) + v(xdut.hn))",
              "echo follower_gain = $&gain",
              "let track = ($held_plus - v(xdut.hp) + v(xdut.hn))/0.02", "echo track_gain = $&track",
              "alter vsp dc=2.325",
              f"noise v(xdut.hp,xdut.hn) vtune {FREQUENCIES}", "setplot previous",
              "write sampler_hold.raw onoise_spectrum",
              f"noise v(outp,outn) vtune {FREQUENCIES}", "setplot previous", "write sampler_out.raw onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sstx_deck(setup):
    """Transconductor at code 6, near the calibrated typical code, with the pulse on and vtune held; its sense
    reads the output current noise.

    The inputs come from noiseless 3 k resistors, the sampler followers' output resistance, because the
    followers' own noise is in the sampler's figure.
    """
    vcc = setup["vcc"]
    lines = head("transconductor output noise", *setup["files"])
    lines += ["vcm cm 0 dc 1.74", "rinp cm inp 3k noisy=0", "rinn cm inn 3k noisy=0", f"iib vcc ib {IB}",
              f"vhi hi 0 dc {vcc}", "vlo lo 0 dc 0", f"vtune vtune 0 dc {setup['vtune']} ac 1",
              "vhold vt vtune 0", "hsense sense 0 vhold 1",
              "xdut vcc 0 ib lo hi hi lo inp inn hi hi vt sstx"]
    return "\n".join(lines + noise_control([([], "v(sense)")], "sstx")) + "\n"


def bias_deck(setup):
    """vtune in lock: bias cell feeding the disabled pump and the transconductor between pulses."""
    vcc = setup["vcc"]
    outputs = ["ib_ring", "ib_buf0", "ib_buf1", "ib_buf2", "ib_buf3", "ib_div", "ib_c2c0", "ib_c2c1", "ib_c2c2",
               "ib_ss", "ib_tx", "ib_pul", "ib_cp", "ib_gate", "ib_spine"]
    lines = head("vtune noise in lock", *setup["files"])
    lines += [".subckt noise_sink ib vss", "xq ib ib e vss npn13G2 Nx=1", "xr e vss vss rppd w=1u l=19u",
              ".ends noise_sink",
              f"ven en 0 dc {vcc}", "xbias vcc 0 en vbg " + " ".join(outputs) + " bias"]
    lines += [f"xsink_{name} {name} 0 noise_sink" for name in outputs if name not in ("ib_cp", "ib_tx")]
    lines += [f"vtune vtune 0 dc {setup['vtune']} ac 1", "vhold vt vtune 0", "hsense sense 0 vhold 1",
              "vlow low 0 dc 0", f"vpre vpre 0 dc {setup['vtune']}",
              "xfcp vcc vdd 0 ib_cp low low low low vpre vt low low fcp",
              f"vhi hi 0 dc {vcc}", "vcm cm 0 dc 1.74", "rinp cm inp 3k noisy=0", "rinn cm inn 3k noisy=0",
              "xtx vcc 0 ib_tx low hi hi low inp inn hi low vt sstx"]
    # A bandgap can also rest with no current, and then only leakage would reach vtune
    check = ["op", "echo vbg_v = $&v(vbg)"]
    return "\n".join(lines + noise_control([([], "v(sense)")], "bias", check)) + "\n"


def r1_deck(setup, netlist_text):
    """R1 of the loop filter, the device as the lf cell draws it, with 1 V across it."""
    inside = False
    device = None
    for line in netlist_text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "lf"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower() == "xr1":
            device = words
    if device is None:
        raise BenchError("the lf cell has no xr1")
    lines = head("loop filter resistor", *setup["files"])
    lines += ["vr1 top 0 dc 1", " ".join(["xr1", "top", "0", "0"] + device[4:]),
              ".control", "set num_threads=1", "op", "let r1 = -1/i(vr1)", "echo r1_ohm = $&r1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RING MEASUREMENT

def node_edges(data, copy, node):
    """Rising edges of one single-ended node against its complement."""
    other = {"p": "n", "n": "p"}[node[0]] + node[1]
    return waves.crossings(data["time"], data[f"v({node}_{copy})"] - data[f"v({other}_{copy})"], edge="rise")


def ring_timing(data, start):
    """Period, node delays behind p0 (rad) and slope of p0 - n0 at its rising crossings, all after start."""
    edges = node_edges(data, "a", "p0")
    edges = edges[edges > start]
    if edges.size < 6:
        raise BenchError(f"the ring gave {edges.size} edges after {start:.3e} s")
    period = float(np.mean(np.diff(edges)))
    delays = {}
    for node in RING_NODES:
        own = node_edges(data, "a", node)
        own = own[own > edges[0]][:edges.size - 1]
        angles = 2 * math.pi * (own - edges[:own.size]) / period
        delays[node] = float(np.angle(np.mean(np.exp(1j * angles)))) % (2 * math.pi)
    return period, edges, delays


def crossing_slope(time_axis, value, edges):
    slopes = np.interp(edges, time_axis[1:], np.diff(value) / np.diff(time_axis))
    return float(np.mean(np.abs(slopes)))


def paired_crossings(a, b, period, what):
    """Crossings of the two kicked copies, the last one dropped where only one copy crosses before the stop."""
    count = min(a.size, b.size)
    if count == 0 or max(a.size, b.size) - count > 1 or abs(a[count - 1] - b[count - 1]) > period / 8:
        raise BenchError(f"the two kicked copies have different {what} counts")
    return a[:count], b[:count]


def measure_ring(setup):
    folder = setup["folder"]

    # Short free run, only to place the kicks
    run_ngspice(ring_deck(setup, None, WARMUP + 1e-9, "ring_free.raw"), folder, "ring_free")
    free = waves.read_raw(folder / "ring_free.raw")
    guess = node_edges(free, "a", "p0")
    guess = guess[guess > WARMUP - 0.5e-9]
    if guess.size < 3:
        raise BenchError(f"the ring gave {guess.size} edges by {WARMUP + 1e-9:.2e} s")
    period = float(np.mean(np.diff(guess)))

    # Two copies kicked with opposite charges, kicks spread evenly over the phase
    kicks = [guess[-1] + (index * KICK_SPACING + (index + 0.5) / KICKS) * period for index in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    run_ngspice(ring_deck(setup, kicks, stop, "ring_kicks.raw"), folder, "ring_kicks")
    data = waves.read_raw(folder / "ring_kicks.raw")
    period, edges, delays = ring_timing(data, guess[-1])
    time_axis = data["time"]
    late = time_axis > guess[-1]
    swing = float(np.ptp(data["v(p0_a)"][late]))
    if swing < 0.1:
        raise BenchError(f"the ring swings only {swing:.3f} V at p0")

    # The copies cross together until the first kick, so they can differ in count only at the end, where one
    # crosses just before the stop and the other just after. Such a last crossing is left out of both.
    pushed, pulled = [], []
    for phase in range(4):
        for edge in ("rise", "fall"):
            found = [waves.crossings(time_axis, data[f"v(p{phase}_{copy})"] - data[f"v(n{phase}_{copy})"], edge=edge)
                     for copy in ("a", "b")]
            a, b = paired_crossings(*found, period, "edge")
            pushed.append(a)
            pulled.append(b)
    pushed = np.concatenate(pushed)
    pulled = np.concatenate(pulled)
    order = np.argsort(pulled)
    steps, baseline = settled_shifts(pulled[order], pushed[order], kicks, period, stop=stop)
    if abs(baseline) > 1e-16:
        raise BenchError(f"the copies differ by {baseline:.3e} s before the first kick")
    shifts = steps / 2

    # Phase of each kick on the copies' mean p0 edge, and the node capacitance from the voltage step
    edges_a, edges_b = paired_crossings(node_edges(data, "a", "p0"), node_edges(data, "b", "p0"), period, "p0 edge")
    middle_edges = 0.5 * (edges_a + edges_b)
    difference = data["v(p0_a)"] - data["v(p0_b)"]
    phases, jumps = [], []
    for moment in kicks:
        centre = moment + KICK_RISE + KICK_WIDTH / 2
        last = middle_edges[middle_edges <= centre][-1]
        phases.append(2 * math.pi * ((centre - last) / period % 1.0))
        end = moment + 2 * KICK_RISE + KICK_WIDTH
        jumps.append(float(np.interp(end, time_axis, difference) - np.interp(moment, time_axis, difference)))
    phases = np.array(phases)
    capacitance = 2 * KICK_CHARGE / float(np.median(jumps))
    if not 0 < capacitance < 1e-12:
        raise BenchError(f"node capacitance from the kick step is {capacitance:.3e} F")
    sensitivity = phase_sensitivity(shifts, period, KICK_CHARGE)
    qmax = capacitance * swing
    isf_rms, isf_dc = isf_statistics(phases, sensitivity * qmax)

    with open(folder / "isf.csv", "w") as handle:
        handle.write("phase_rad,shift_s,gamma\n")
        for phase, shift, value in sorted(zip(phases, shifts, sensitivity * qmax)):
            handle.write(f"{phase:.5f},{shift:.6e},{value:.6e}\n")

    # Snapshots of the first copy inside one eighth of a period, after the last kick
    anchor = edges[-2]
    snapshots = []
    for index in range(INSTANTS):
        moment = anchor + index * period / (8 * INSTANTS)
        snapshots.append({node: float(np.interp(moment, time_axis, data[f"v({node}_a)"])) for node in RING_NODES}
                         | {"time": moment})

    return {"period": period, "delays": delays, "snapshots": snapshots, "swing": swing, "phases": phases,
            "sensitivity": sensitivity, "qmax": qmax, "capacitance": capacitance, "isf_rms": isf_rms,
            "isf_dc": isf_dc, "waves": data, "edges": edges, "anchor": anchor, "start": guess[-1]}


def measure_ring_noise(setup, ring):
    folder = setup["folder"]
    period = ring["period"]
    deck, count = frozen_ring_deck(setup, ring["snapshots"])
    run_ngspice(deck, folder, "ring_nodes")
    noise_phases, low, carrier, flicker = [], [], [], []
    index = 0
    for snapshot in ring["snapshots"]:
        offset = 2 * math.pi * (snapshot["time"] - ring["anchor"]) / period
        for node in RING_NODES:
            levels = white_and_flicker(*read_spectrum(folder, f"node_{index}"), 1 / period)
            noise_phases.append(offset - ring["delays"][node])
            for store, value in zip((low, carrier, flicker), levels):
                store.append(value)
            index += 1
    if index != count:
        raise BenchError(f"read {index} node spectra of {count}")
    samples = (ring["phases"], ring["sensitivity"], np.array(noise_phases), np.array(low), np.array(carrier),
               np.array(flicker), len(RING_NODES))
    a2, a3 = ring_coefficients(*samples)
    bounds = ring_coefficients(*samples, coherent=True)
    with open(folder / "node_noise.csv", "w") as handle:
        handle.write("phase_rad,low_a2hz,carrier_a2hz,flicker_a2\n")
        for row in sorted(zip(np.mod(noise_phases, 2 * math.pi), low, carrier, flicker)):
            handle.write(f"{row[0]:.5f},{row[1]:.5e},{row[2]:.5e},{row[3]:.5e}\n")
    return a2, a3, {"ring_s2_coherent_bound": bounds[0], "ring_s3_coherent_bound": bounds[1]}


def measure_floors(setup, ring):
    folder = setup["folder"]
    free = ring["waves"]
    time_axis = free["time"]
    period = ring["period"]

    # Stage 0 input crossing: p3 against n3, just before the anchor edge of p0
    stage_input = waves.crossings(time_axis, free["v(n3_a)"] - free["v(p3_a)"], edge="rise")
    moment = stage_input[stage_input < ring["anchor"]][-1]
    levels = {node: float(np.interp(moment, time_axis, free[f"v({node}_a)"])) for node in RING_NODES}
    common = 0.5 * (levels["p3"] + levels["n3"])
    levels |= {"p3": common, "n3": common, "common": common}

    ring_text, buffer_text = floor_decks(setup, levels)
    run_ngspice(ring_text, folder, "ring_floor")
    run_ngspice(buffer_text, folder, "buffer_floor")
    ring_sigma = integrate_spectrum(*read_spectrum(folder, "ring_floor_0"))
    buffer_sigma = integrate_spectrum(*read_spectrum(folder, "buffer_floor_0"))

    late = time_axis > ring["start"]
    ring_slope = crossing_slope(time_axis, free["v(p0_a)"] - free["v(n0_a)"], ring["edges"])
    output = free["v(o0p_a)"] - free["v(o0n_a)"]
    buffer_edges = waves.crossings(time_axis[late], output[late], edge="rise")
    buffer_slope = crossing_slope(time_axis, output, buffer_edges)
    frequency = 1 / period
    return (edge_floor(ring_sigma, ring_slope, frequency),
            PATH_STAGES * edge_floor(buffer_sigma, buffer_slope, frequency),
            {"ring_sigma_v": math.sqrt(ring_sigma), "ring_slope_v_per_ps": ring_slope * 1e-12,
             "buffer_sigma_v": math.sqrt(buffer_sigma), "buffer_slope_v_per_ps": buffer_slope * 1e-12})


def measure_sampler(setup):
    folder = setup["folder"]
    log = run_ngspice(sampler_deck(setup), folder, "sampler_noise")
    values = parse_measures(log, ["follower_gain", "track_gain"])
    gain = values["follower_gain"]
    # A switch left off by the operating point would put all its kT/C below the sweep and read low
    if not 0.5 < values["track_gain"] < 1.2:
        raise BenchError(f"the sampler does not track in its operating point (gain {values['track_gain']:.3f})")
    if not 0.3 < gain < 1.2:
        raise BenchError(f"sampler follower gain {gain:.3f}")
    hold = integrate_spectrum(*read_spectrum(folder, "sampler_hold"))
    frequency, power = read_spectrum(folder, "sampler_out")
    # The transconductor averages the held output over the pulse, a noise bandwidth of 1/(2 width)
    follower = integrate_spectrum(frequency, power, upper=1 / (2 * PULSE_WIDTH))
    details = {"sampler_hold_v2": hold, "sampler_follower_v2": follower, "follower_gain": gain}
    return gain ** 2 * hold + follower, details


def measure_densities(setup):
    folder = setup["folder"]
    run_ngspice(sstx_deck(setup), folder, "sstx_noise")
    sstx = density_at(*read_spectrum(folder, "sstx_0"), LOOP_BAND_HZ)
    log = run_ngspice(bias_deck(setup), folder, "bias_noise")
    vbg = parse_measures(log, ["vbg_v"])["vbg_v"]
    if not 1.0 < vbg < 1.4:
        raise BenchError(f"the bias cell rests at vbg {vbg:.3f} V")
    bias = density_at(*read_spectrum(folder, "bias_0"), LOOP_BAND_HZ)
    return sstx, bias


def measure_r1(setup):
    text = Path(setup["files"][1]).read_text()
    log = run_ngspice(r1_deck(setup, text), setup["folder"], "r1")
    value = parse_measures(log, ["r1_ohm"])["r1_ohm"]
    if not 100 < value < 1e6:
        raise BenchError(f"R1 reads {value:.4g} ohm")
    return value


# RUN

def measure_noise(header, netlist, folder, band=BAND, vtune=VTUNE, vcc=2.5, vdd=1.2):
    """Device-noise estimates at one corner, band and vtune, all from ngspice runs in folder."""
    band, vtune, vcc, vdd = int(band), float(vtune), float(vcc), float(vdd)
    setup = {"files": (header, netlist, vcc, vdd), "folder": Path(folder), "band": band, "vtune": vtune,
             "vcc": vcc, "vdd": vdd}

    # Ring: impulse sensitivity from kicks, node noise at frozen instants
    ring = measure_ring(setup)
    a2, a3, bounds = measure_ring_noise(setup, ring)
    ring_floor, buffer_floor, floor_details = measure_floors(setup, ring)

    # Sampler, transconductor, vtune and filter
    sampler, sampler_details = measure_sampler(setup)
    sstx, bias = measure_densities(setup)
    r1 = measure_r1(setup)

    figures = {
        "ring_s2_rad2hz": a2,               # kicked ISF with node noise from .noise at frozen instants
        "ring_s3_rad2hz2": a3,              # the same, flicker K/f of each node below 100 kHz
        "ring_floor_rad2hz": ring_floor,    # .noise of stage 0 at its crossing over the slope there
        "buffer_floor_rad2hz": buffer_floor,  # one phase buffer the same way, times the path's four stages
        "sampler_vn2_v2": sampler,          # .noise in track, hold nodes full band, outputs over the pulse
        "sstx_in2_a2hz": sstx,              # .noise into held vtune with the pulse on, at 4.5 MHz
        "bias_in2_a2hz": bias,              # .noise into held vtune, pump off, pulse off, at 4.5 MHz
        "r1_ohm": r1,                       # operating point of the lf cell's own R1 device
        "isf_rms": ring["isf_rms"],
        "qmax_c": ring["qmax"],             # node capacitance from the kick's voltage step, times the swing
    }
    details = {"ring_ghz": 1e-9 / ring["period"], "isf_dc": ring["isf_dc"], "node_cap_f": ring["capacitance"],
               "ring_swing_v": ring["swing"]} | bounds | floor_details | sampler_details
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is {value}")
    with open(Path(folder) / "noise.json", "w") as handle:
        json.dump({"band": band, "vtune": vtune, "vcc": vcc, "vdd": vdd, "figures": figures, "details": details},
                  handle, indent=1)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vtune", type=float, default=VTUNE)
    args = parser.parse_args()
    started = time.time()
    figures = measure_noise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                            args.band, args.vtune, float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"noise bench wall time {time.time() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"noise bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
