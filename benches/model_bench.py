#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.common import BenchError, Setup, ring_points, ring_with_loads, run_ngspice  # noqa: E402
from benches.waves import crossings, read_raw  # noqa: E402
from benches.ring_bench import parse_measures  # noqa: E402
from model import folding, gain_table, sampled  # noqa: E402
from model import continuous as time_invariant  # noqa: E402
from model.bands import SEARCH_CODES, lock_window, picked_band, vtune_for  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402
from model.parameters import BAND_CODES, LoopParameters, ParameterError, noise_from_dict, save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCES_HZ = (96e6, 104e6)
NOMINAL_REF_HZ = 100e6
RATIO = 32
VTUNES = (0.6, 1.25, 1.9)
ANCHOR_CODES = (1, 62)
BANDWIDTH_ROW = (3.0, 6.0)
RING_KICK = 12e-9                           # the ring's bias pin charges its 0.25 pF for about 10 ns first
RING_FIRST_EDGE = 18e-9
COARSE_SAMPLES = 12                         # clock edges that walk across the ring's cycle, after one discarded
COARSE_CLOCK = 16                           # ring periods between those edges, and COARSE_STEP twelfths more
COARSE_STEP = 5
FINE_LAGS = (-1.0, -0.67, -0.33, 0.0, 0.33, 0.67, 1.0)   # radians about the walk's null
FINE_CLOCK = 32                             # ring periods between the placed edges, as at 100 MHz
HOLD_READ = 1.3e-9                          # clock edge to the held sample's reading, as in the sampler bench
GAIN_SPAN = 0.3                             # radians either side of the null that the gain is fitted over
CHARGE_STEP = 0.02                          # volts at the transconductor's input for its gm per code
CHARGE_CLAMP = 0.6                          # volts at its input for its largest charge
CHARGE_COMMON = 1.55                        # the held outputs' common mode in the ten-cycle run at tt


# DECKS

def head(setup, title, ramp=False):
    if ramp:
        return setup.head(title)[:3] + [f"vcc vcc 0 pwl(0 0 1n {setup.vcc})", f"vdd vdd 0 pwl(0 0 1n {setup.vdd})"]
    return setup.head(title)[:3] + [f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]


def control(lines, method="trap"):
    return [".control", "set num_threads=1", f"option method={method}", *lines, ".endc", ".end", ""]


def sampler_ring_deck(setup, band, edges, stop, raw, saves):
    """The sampler on phase 0 of the running ring, its clock through lvlup from 1.2 V reference edges.

    The ring and its four phase buffers are loaded as in the band decks. The sampler with the ring has no
    operating point that the transient can start from, so the supplies ramp from zero with uic, as in the
    pulse deck. Each reference edge stays high for half the time to the next.
    """
    ramp = "pwl(0 0 1n {})"
    lines = head(setup, "sampler on the ring", ramp=True)
    lines += [f"vb{bit} band{bit} 0 {ramp.format(setup.vcc) if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vtune vtune 0 {VTUNES[1]}", "iring vcc ibring 50u"] + ring_with_loads("ibring")
    pairs = ["0 0"]
    for edge, after in zip(edges, list(edges[1:]) + [stop + 1e-9]):
        fall = edge + 0.5 * (after - edge)
        pairs += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {setup.vdd}", f"{fall:.6e} {setup.vdd}", f"{fall + 50e-12:.6e} 0"]
    lines += [f"vref refsrc 0 pwl({' '.join(pairs)})",
              "rref refsrc ref 50", "xclk vdd vcc 0 ref sclk sclkb lvlup",
              "iss vcc ibss 50u", "xdut vcc vdd 0 ibss sclk a0p a0n outp outn ssok sampler", "cssok ssok 0 5f",
              "iib2 vcc ib2 50u", f"vh hi 0 {ramp.format(setup.vcc)}", "vl lo 0 0", "vvt vt 0 1.25",
              "xtx vcc 0 ib2 hi hi lo outp outn hi lo vt sstx",
              f"ikick p0 0 pulse(0 0.3m {RING_KICK:.3e} 10p 10p 50p 1)", ".options reltol=1e-3 klu"]
    body = ["set filetype=binary", f"tran 4p {stop:.6e} 0 6p uic", f"write {raw} {' '.join(saves)}"]
    return "\n".join(lines + control(body))


def pulser_deck(setup):
    """Pulse width and delay after three reference edges, with the divider's d4 at 3.2 GHz / 4.

    The pulser with the transconductor behind it has no operating point at the fast corner (the pulser bench
    fails there too), so this deck ramps the supplies from zero with uic and reads the second and third pulses.
    """
    lines = head(setup, "pulse width", ramp=True) + [
        f"vref refx 0 pulse(0 {setup.vdd} 2n 50p 50p 3.475n 7.05n)", "rref refx ref 50",
        f"vd4p d4px 0 pulse({setup.vcc - 0.35} {setup.vcc} 0.3n 60p 60p 565p 1.25n)",
        f"vd4n d4nx 0 pulse({setup.vcc} {setup.vcc - 0.35} 0.3n 60p 60p 565p 1.25n)",
        "xrd4p d4px d4p 0 rppd w=1u l=2.0u", "xrd4n d4nx d4n 0 rppd w=1u l=2.0u",
        f"ven en 0 pwl(0 0 1n {setup.vdd})", "xdut vcc vdd 0 ref d4p d4n en pulse pulser",
        "iib2 vcc ib2 50u", f"vh hi 0 {setup.vcc}", "vl lo 0 0", "vcm cm 0 1.74", "vvt vt 0 1.25",
        "xtx vcc 0 ib2 hi hi lo cm cm hi pulse vt sstx", ".options reltol=1e-4",
    ]
    half = setup.vcc / 2
    body = ["tran 2p 20n 0 5p uic"]
    for edge in (2, 3):
        body += [f"meas tran width{edge} trig v(pulse) val={half} rise={edge} targ v(pulse) val={half} fall={edge}",
                 f"meas tran tref{edge} when v(ref)={setup.vdd / 2} rise={edge}",
                 f"meas tran tpulse{edge} when v(pulse)={half} rise={edge}",
                 f"let delay{edge} = tpulse{edge} - tref{edge}",
                 f'echo "width{edge} = $&width{edge}"', f'echo "delay{edge} = $&delay{edge}"']
    return "\n".join(lines + control(body, "gear"))


def sstx_charge_deck(setup):
    """Charge into vtune over each reference cycle, with the transconductor switched by the pulser.

    Two cycles settle the deck, then each gm code takes +CHARGE_STEP and -CHARGE_STEP at the inputs for a
    cycle each, and code 7 takes +-CHARGE_CLAMP. Inputs and codes change midway between pulses, and the
    inputs sit at the held outputs' common mode in the loop.
    """
    period = 7.05e-9
    levels = [(0, 0.0), (0, 0.0)]
    levels += [(code, sign * CHARGE_STEP) for code in range(8) for sign in (1, -1)]
    levels += [(7, CHARGE_CLAMP), (7, -CHARGE_CLAMP)]
    first = 2e-9

    def steps(values):
        pairs = [f"0 {values[0]}"]
        for index in range(1, len(values)):
            moment = first + (index - 0.5) * period
            pairs += [f"{moment:.5e} {values[index - 1]}", f"{moment + 100e-12:.5e} {values[index]}"]
        return f"pwl({' '.join(pairs)})"

    lines = head(setup, "transconductor charge", ramp=True) + [
        f"vref refx 0 pulse(0 {setup.vdd} {first:.3e} 50p 50p 3.475n {period:.4e})", "rref refx ref 50",
        f"vd4p d4px 0 pulse({setup.vcc - 0.35} {setup.vcc} 0.3n 60p 60p 565p 1.25n)",
        f"vd4n d4nx 0 pulse({setup.vcc} {setup.vcc - 0.35} 0.3n 60p 60p 565p 1.25n)",
        "xrd4p d4px d4p 0 rppd w=1u l=2.0u", "xrd4n d4nx d4n 0 rppd w=1u l=2.0u",
        f"ven en 0 pwl(0 0 1n {setup.vdd})", "xdut vcc vdd 0 ref d4p d4n en pulse pulser",
        "iib2 vcc ib2 50u", f"vh hi 0 {setup.vcc}", "vvt vt 0 1.25",
        f"vsp inp 0 {steps([CHARGE_COMMON + level / 2 for _, level in levels])}",
        f"vsn inn 0 {steps([CHARGE_COMMON - level / 2 for _, level in levels])}",
    ]
    lines += [f"vg{bit} g{bit} 0 {steps([setup.vcc if code >> bit & 1 else 0 for code, _ in levels])}" for bit in range(3)]
    lines += ["xtx vcc 0 ib2 g0 g1 g2 inp inn hi pulse vt sstx", ".options reltol=1e-4"]
    body = [f"tran 2p {first + len(levels) * period:.5e} 0 5p uic"]
    for index in range(2, len(levels)):
        start = first + index * period + 0.5e-9
        body += [f"meas tran charge{index} integ i(vvt) from={start:.5e} to={start + 4e-9:.5e}",
                 f'echo "charge{index} = $&charge{index}"']
    return "\n".join(lines + control(body, "gear")), levels


def fcp_deck(setup):
    """Pump current up and down into vtune held at mid."""
    lines = head(setup, "FLL pump current") + [
        "iib vcc ib 50u", "vpre vpre 0 1.2", "vpreset pre 0 0", f"ven en 0 {setup.vdd}",
        "vup up 0 0", "vdn dn 0 0", "vtun vtune 0 1.25", "xdut vcc vdd 0 ib up dn en pre vpre vtune fcp",
    ]
    body = [f"alter vup dc={setup.vdd}", "op", "let iup = abs(i(vtun))", 'echo "iup = $&iup"',
            "alter vup dc=0", f"alter vdn dc={setup.vdd}", "op", "let idn = abs(i(vtun))", 'echo "idn = $&idn"']
    return "\n".join(lines + control(body))


def filter_deck(setup):
    """Impedance of the loop filter cell from 1 kHz to 10 GHz."""
    lines = head(setup, "loop filter impedance") + [
        "xdut vtune 0 lf", "iac 0 vtune dc 0 ac 1", "rdc vtune 0 1e12",
    ]
    body = ["ac dec 10 1k 10g", "wrdata filter_z.txt v(vtune)"]
    return "\n".join(lines + control(body))


# BLOCK FIGURES

def figures(log, names, block):
    try:
        return parse_measures(log, names)
    except ValueError as error:
        raise BenchError(f"{block}: {error}") from None


def wrapped(radians):
    """Angles folded into -pi to pi."""
    return np.mod(np.asarray(radians, dtype=float) + math.pi, 2 * math.pi) - math.pi


def sampler_curve(lags, held, widest=0.5):
    """Null, gain and characteristic of the sampler from held samples against the ring's lag on its clock.

    The lag is in radians, positive when phase 0 crosses after the sampling edge. The null is where the held
    sample rises through zero between two samples. The gain is the slope of a line through the samples within
    GAIN_SPAN of the null when there are three there with both signs, and else that of the two samples. The
    characteristic is returned about the null as (phase error, volts) with the loop's sign, so that it rises
    through the origin: a reference late by x on its null reads what the sampler holds at a lag of null - x.
    """
    lags = wrapped(lags)
    held = np.asarray(held, dtype=float)
    if lags.size != held.size or lags.size < 6 or not np.all(np.isfinite(held)):
        raise BenchError(f"sampler on the ring: {held.size} held samples, too few to find the null")
    order = np.argsort(lags)
    lags, held = lags[order], held[order]
    following = np.roll(np.arange(lags.size), -1)
    nulls = []
    for index, next_index in enumerate(following):
        if held[index] < 0 <= held[next_index]:
            right = lags[next_index] + (2 * math.pi if next_index == 0 else 0)
            slope = (held[next_index] - held[index]) / (right - lags[index])
            null = float(wrapped(lags[index] - held[index] / slope))
            nulls.append((null, float(slope), float(right - lags[index])))
    if not nulls:
        raise BenchError("sampler on the ring: the held sample never rises through zero")
    null, gain, gap = min(nulls, key=lambda found: abs(found[0]))
    if gap > widest:
        raise BenchError(f"sampler on the ring: the samples either side of the null lie {gap:.2f} rad apart")
    about = wrapped(lags - null)
    near = np.abs(about) <= GAIN_SPAN
    if np.count_nonzero(near) >= 3 and np.any(about[near] < 0) and np.any(about[near] > 0):
        gain = float(np.polyfit(about[near], held[near], 1)[0])
    errors = -about
    order = np.argsort(errors)
    curve = tuple((float(x), float(-y)) for x, y in zip(errors[order], held[order]))
    return null, gain, curve


def falling_edges(data):
    falling = crossings(data["time"], data["v(a0p)"] - data["v(a0n)"], edge="fall")
    return falling[falling > RING_KICK + 2e-9]


def held_samples(setup, band, edges, name):
    """Lag of phase 0 on each sampler clock edge after the first, and the sample held 1.3 ns later."""
    stop = edges[-1] + 0.5e-9 + HOLD_READ + 1e-9
    saves = ["v(ref)", "v(sclk)", "v(a0p)", "v(a0n)", "v(outp)", "v(outn)"]
    run_ngspice(sampler_ring_deck(setup, band, edges, stop, f"{name}.raw", saves), setup.folder, f"model_{name}")
    data = read_raw(setup.folder / f"{name}.raw")
    time_axis = data["time"]
    clock = crossings(time_axis, data["v(sclk)"], level=setup.vcc / 2, edge="rise")
    clock = clock[clock > edges[0]]
    falling = falling_edges(data)
    if clock.size != len(edges) or falling.size < 2:
        raise BenchError(f"sampler on the ring, {name}: {clock.size} clock edges of {len(edges)} and "
                         f"{falling.size} falling crossings of phase 0")
    period = float((falling[-1] - falling[0]) / (falling.size - 1))
    dout = data["v(outp)"] - data["v(outn)"]
    lags, held = [], []
    for edge in clock[1:]:
        later = falling[falling > edge]
        if later.size == 0:
            raise BenchError(f"sampler on the ring, {name}: the ring stopped before the last clock edge")
        lags.append(2 * math.pi * (later[0] - edge) / period)
        start = edge + HOLD_READ
        inside = (time_axis >= start) & (time_axis <= start + period)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"sampler on the ring, {name}: the run ends before the hold read at {start * 1e9:.2f} ns")
        span = time_axis[inside][-1] - time_axis[inside][0]
        held.append(float(np.trapezoid(dout[inside], time_axis[inside]) / span))
    delay = float(np.median(clock - np.asarray(edges) - 25e-12))
    return np.array(lags), np.array(held), falling, period, delay


def sampler_on_ring(setup, band):
    """Gain, null and characteristic of the sampler driven as in the loop.

    A free run gives the ring's frequency in this deck. A walk of edges across the ring's cycle then finds the
    null roughly, and two more runs place edges 10 ns apart, as at 100 MHz, at set lags about that null. Each run
    repeats the same ring up to its first edge, so the walk's crossings before then time the placed edges.
    A first edge in each run is discarded, because the boost capacitors start empty.
    """
    free = falling_edges(held_run_free(setup, band))
    if free.size < 9:
        raise BenchError(f"sampler on the ring: {free.size} falling crossings of phase 0 before the first edge")
    period = (free[-1] - free[0]) / (free.size - 1)

    spacing = (COARSE_CLOCK + COARSE_STEP / COARSE_SAMPLES) * period
    walk = [RING_FIRST_EDGE + index * spacing for index in range(COARSE_SAMPLES + 1)]
    lags, held, falling, period, delay = held_samples(setup, band, walk, "sampler_walk")
    # The ring is still settling when the walk starts, so its edges may bunch. The walk's null only aims the
    # placed edges, which cover a radian either side of it.
    rough, _, _ = sampler_curve(lags, held, widest=2.0)

    anchor = falling[falling < RING_FIRST_EDGE][-1]
    wanted = rough + np.asarray(FINE_LAGS)
    placed = [RING_FIRST_EDGE]
    for index, lag in enumerate(wanted):
        target = RING_FIRST_EDGE + (index + 1) * FINE_CLOCK * period
        crossing = anchor + math.ceil((target - anchor) / period) * period
        placed.append(crossing - lag / (2 * math.pi) * period - delay)
    first_lags, first_held, _, _, _ = held_samples(setup, band, placed, "sampler_placed")

    # The ring drifts by a few tenths of a percent over the run, so the edges are moved by what they missed
    # and placed once more.
    missed = wrapped(first_lags - wanted)
    placed = [placed[0]] + [edge + miss / (2 * math.pi) * period for edge, miss in zip(placed[1:], missed)]
    second_lags, second_held, _, _, _ = held_samples(setup, band, placed, "sampler_replaced")

    outside = np.abs(wrapped(lags - rough)) > max(np.abs(FINE_LAGS)) + 0.1
    all_lags = np.concatenate([first_lags, second_lags, lags[outside]])
    all_held = np.concatenate([first_held, second_held, held[outside]])
    null, gain, curve = sampler_curve(all_lags, all_held)
    return {"sampler_gain_v_per_rad": gain, "sampler_delay_s": null / (2 * math.pi) * period,
            "sampler_curve": curve, "sampler_ring_ghz": 1e-9 / period, "sampler_clock_delay_s": delay,
            "sampler_walk": list(zip(lags.tolist(), held.tolist())),
            "sampler_placed": list(zip(first_lags.tolist() + second_lags.tolist(),
                                       first_held.tolist() + second_held.tolist()))}


def held_run_free(setup, band):
    saves = ["v(a0p)", "v(a0n)"]
    run_ngspice(sampler_ring_deck(setup, band, [], RING_FIRST_EDGE, "sampler_free.raw", saves), setup.folder,
                "model_sampler_free")
    return read_raw(setup.folder / "sampler_free.raw")


def fit_filter(frequency, impedance):
    """R1, C1 and C2 from the measured impedance, fitted on log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BenchError("loop filter: impedance sweep is empty or not finite")

    def model(values):
        r1, c1, c2 = np.exp(values)
        s = 2j * math.pi * frequency
        series = r1 + 1 / (s * c1)
        return series / (1 + s * c2 * series)

    def residual(values):
        error = np.log(model(values) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([4e3, 36e-12, 1.8e-12])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success or np.max(np.abs(residual(fit.x))) > 0.05:
        raise BenchError(f"loop filter: R1 + 1/sC1 parallel C2 does not fit the cell (worst error {np.max(np.abs(residual(fit.x))):.3f})")
    return tuple(float(value) for value in np.exp(fit.x))


def band_tables(measured, vtunes=VTUNES):
    """Fill all 64 codes from the measured ones: 1/f straight in code between measured codes, per vtune.

    The bank's capacitance is binary-weighted, so the ring's period grows in steps nearly linear in the code.
    Codes outside the measured ones are extrapolated from the nearest two.
    """
    codes = sorted(measured)
    if len(codes) < 2:
        raise BenchError("ring: at least two codes must be measured")
    tables = []
    for index in range(len(vtunes)):
        periods = np.array([1 / measured[code][index] for code in codes])
        filled = []
        for code in range(BAND_CODES):
            right = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
            x0, x1 = codes[right - 1], codes[right]
            period = periods[right - 1] + (periods[right] - periods[right - 1]) * (code - x0) / (x1 - x0)
            filled.append(1 / period)
        tables.append(filled)
    return tables


def worst(values, limits=None):
    """The value nearest its limits, or past them: the smallest margin to (low, high), or the smallest value."""
    if not values:
        raise BenchError("no lock points to judge")
    if limits is None:
        return min(values)
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


# MEASUREMENT

def mid_frequency(setup, code):
    return float(ring_points(setup, code, [VTUNES[1]])[0][0])


def picks(middles, references=REFERENCES_HZ):
    """Codes that the search picks on the mid-vtune table filled from the measured codes."""
    filled = band_tables({code: [value] for code, value in middles.items()}, vtunes=VTUNES[1:2])[0]
    return {min(SEARCH_CODES, key=lambda code: abs(filled[code] - ref_hz * RATIO)) for ref_hz in references}


def measure_ring(setup):
    """Codes 1 and 62 at mid vtune, then codes at mid until the picks settle, then the picked bands at both ends.

    The band picked at 100 MHz, where the noise is taken, needs its middle only.
    """
    middles = {code: mid_frequency(setup, code) for code in ANCHOR_CODES}
    for _ in range(4):
        wanted = picks(middles, REFERENCES_HZ + (NOMINAL_REF_HZ,)) - set(middles)
        if not wanted:
            break
        for code in sorted(wanted):
            middles[code] = mid_frequency(setup, code)
    else:
        raise BenchError("ring: the picked bands keep moving after four rounds")
    ends = {}
    for code in sorted(picks(middles)):
        freqs, _ = ring_points(setup, code, [VTUNES[0], VTUNES[2]])
        ends[code] = (float(freqs[0]), float(freqs[1]))
    return middles, ends


def whole_bands(middles, ends):
    """Codes measured at mid vtune alone take the relative span of the nearest band measured at both ends."""
    bands = {}
    for code, middle in middles.items():
        nearest = min(ends, key=lambda other: abs(other - code))
        low, high = ends[nearest]
        scale = middle / middles[nearest]
        bands[code] = [low * scale, middle, high * scale]
    return bands


def measure_blocks(setup, band):
    folder = setup.folder
    values = {}

    on_ring = sampler_on_ring(setup, band)
    values["sampler_gain_v_per_rad"] = on_ring["sampler_gain_v_per_rad"]
    values["sampler_on_ring"] = on_ring

    log = run_ngspice(pulser_deck(setup), folder, "model_pulser")
    pulse = figures(log, ["width2", "width3", "delay2", "delay3"], "pulser")
    values["pulse_s"] = 0.5 * (pulse["width2"] + pulse["width3"])
    values["pulse_delay_s"] = max(pulse["delay2"], pulse["delay3"])

    # The loop sees the charge of each pulse, so gm and the clamp are taken from it over the pulse's width.
    deck, levels = sstx_charge_deck(setup)
    log = run_ngspice(deck, folder, "model_sstx_charge")
    charge = figures(log, [f"charge{index}" for index in range(2, len(levels))], "sstx charge")
    by_level = {levels[index]: charge[f"charge{index}"] for index in range(2, len(levels))}
    values["gm_a_per_v"] = [abs(by_level[(code, CHARGE_STEP)] - by_level[(code, -CHARGE_STEP)]) /
                            (2 * CHARGE_STEP * values["pulse_s"]) for code in range(8)]
    values["clamp_a"] = min(abs(by_level[(7, CHARGE_CLAMP)]), abs(by_level[(7, -CHARGE_CLAMP)])) / values["pulse_s"]

    log = run_ngspice(fcp_deck(setup), folder, "model_fcp")
    pump = figures(log, ["iup", "idn"], "fcp")
    values["fcp_a"] = min(pump["iup"], pump["idn"])

    run_ngspice(filter_deck(setup), folder, "model_filter")
    table = np.loadtxt(folder / "filter_z.txt")
    values["r1_ohm"], values["c1_f"], values["c2_f"] = fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return values


def parameters_from(corner, bands, blocks):
    low, mid, high = band_tables(bands)
    try:
        return LoopParameters(
            corner=corner, ref_hz=NOMINAL_REF_HZ, ratio=RATIO, vtune_low=VTUNES[0], vtune_mid=VTUNES[1],
            vtune_high=VTUNES[2], band_low_hz=low, band_mid_hz=mid, band_high_hz=high,
            **{key: value for key, value in blocks.items()
               if key not in ("pulse_delay_s", "sampler_on_ring")})
    except ParameterError as error:
        raise BenchError(f"parameters: {error}") from None


# LOOP FIGURES

def lock_point_figures(parameters, pulse_delay_s, table=gain_table.GM_TABLE):
    """Sampled and time-invariant bandwidth and margin at every lock point."""
    rows = []
    for ref_hz in REFERENCES_HZ:
        code = picked_band(parameters, ref_hz * parameters.ratio)
        for vtune in lock_window(parameters, code):
            gm = gain_table.gm_code(table, code)
            point = OperatingPoint.from_parameters(parameters, code, vtune, gm, ref_hz=ref_hz,
                                                   pulse_delay_s=pulse_delay_s)
            bw, pm = sampled.bandwidth_and_margin(point)
            bw_ti, pm_ti = time_invariant.bandwidth_and_margin(point)
            rows.append({"ref_mhz": ref_hz / 1e6, "band": code, "vtune_v": vtune, "gm_code": gm,
                         "kvco_mhz_per_v": point.kvco_hz_per_v / 1e6, "bw_mhz": bw / 1e6, "pm_deg": pm,
                         "bw_ti_mhz": bw_ti / 1e6, "pm_ti_deg": pm_ti})
    return rows


def noise_point(parameters, pulse_delay_s, table=gain_table.GM_TABLE):
    code = picked_band(parameters, parameters.ring_hz)
    vtune = vtune_for(parameters, code, parameters.ring_hz)
    if vtune is None:
        raise BenchError(f"band {code} does not reach {parameters.ring_hz / 1e9} GHz")
    return code, vtune, OperatingPoint.from_parameters(parameters, code, vtune, gain_table.gm_code(table, code),
                                                       pulse_delay_s=pulse_delay_s)


def measure_noise_figures(setup, code, vtune):
    try:
        from benches.noise_bench import measure_noise
    except ImportError as error:
        raise BenchError(f"noise: benches/noise_bench.py has no measure_noise ({error})") from None
    figures_dict = measure_noise(setup.header, setup.netlist, setup.folder, band=code, vtune=vtune,
                                 vcc=setup.vcc, vdd=setup.vdd)
    try:
        return noise_from_dict(figures_dict)
    except ParameterError as error:
        raise BenchError(f"noise: {error}") from None


def logic_figures(params_path, folder):
    runner = ROOT / "tb" / "run_logic.py"
    if not runner.exists():
        raise BenchError("logic: tb/run_logic.py does not exist")
    done = subprocess.run([sys.executable, str(runner), "--measure", str(params_path)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder / "logic")})
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"logic: tb/run_logic.py --measure failed with {done.returncode}; see logic.log")
    return figures(done.stdout, ["coldstart_us", "gate_shut_ns", "relock_us"], "logic")


# RUN

def model_run(setup, started):
    folder = setup.folder
    temperature_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    failures = []

    # Block benches
    middles, ends = measure_ring(setup)
    bands = whole_bands(middles, ends)
    nominal = min(picks(middles, (NOMINAL_REF_HZ,)))
    blocks = measure_blocks(setup, nominal)
    on_ring = blocks["sampler_on_ring"]
    parameters = parameters_from(setup.corner, bands, blocks)
    params_path = folder / "loop_params.json"
    save(parameters, params_path)
    pulse_delay_s = blocks["pulse_delay_s"]
    print(f"ring: codes {sorted(middles)} measured at {VTUNES[1]} V and {sorted(ends)} also at {VTUNES[0]} and "
          f"{VTUNES[2]} V; every other code filled with 1/f straight in code", file=sys.stderr)
    print(f"sampler on the ring at band {nominal}: {on_ring['sampler_gain_v_per_rad']:.4f} V/rad, null "
          f"{on_ring['sampler_delay_s'] * 1e12:.1f} ps after the clock's 50% crossing, held "
          f"{', '.join(f'{x:+.3f}/{y * 1e3:+.0f}' for x, y in on_ring['sampler_curve'])} (rad/mV about the null)",
          file=sys.stderr)
    print(f"pulse delay from ref {pulse_delay_s * 1e12:.1f} ps; window_acq_t, window_lock_t and ssok_deg keep "
          "their design values, not measured here", file=sys.stderr)

    # Loop at every lock point
    rows = lock_point_figures(parameters, pulse_delay_s)
    for row in rows:
        print("lock point " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()), file=sys.stderr)
    results = {
        "bw_mhz": worst([row["bw_mhz"] for row in rows], BANDWIDTH_ROW),
        "pm_deg": worst([row["pm_deg"] for row in rows]),
        "bw_ti_mhz": worst([row["bw_ti_mhz"] for row in rows], BANDWIDTH_ROW),
        "pm_ti_deg": worst([row["pm_ti_deg"] for row in rows]),
        "loop_gain_spread": gain_table.spread([parameters], gain_table.GM_TABLE, REFERENCES_HZ),
    }
    proposal = gain_table.propose([parameters])
    print(f"proposed gm table at {setup.corner}: {list(proposal)}", file=sys.stderr)
    results |= {"sampler_ring_gain_v_per_rad": on_ring["sampler_gain_v_per_rad"],
                "sampler_ring_delay_ps": on_ring["sampler_delay_s"] * 1e12}
    summary = {"corner": setup.corner, "lock_points": rows, "pulse_delay_s": pulse_delay_s, "sampler_on_ring": on_ring,
               "gm_table_proposed": proposal, "figures": results}

    # Noise and jitter
    code, vtune, point = noise_point(parameters, pulse_delay_s)
    try:
        noise = measure_noise_figures(setup, code, vtune)
        each, frequency, spectra = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k)
        each_ti, _, spectra_ti = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k,
                                                          "time-invariant")
        results |= {
            "jitter_ps": each["total"] * 1e12,
            "plateau_dbc_hz": float(folding.dbc_hz(folding.plateau(noise, point.ref_hz, parameters.ratio))),
            "jitter_ti_ps": each_ti["total"] * 1e12,
        }
        results |= {f"jitter_{name}_ps": value * 1e12 for name, value in each.items() if name != "total"}
        summary["noise"] = {"band": code, "vtune_v": vtune, "figures": noise.__dict__,
                            "frequency_hz": frequency.tolist(),
                            "sampled": {name: values.tolist() for name, values in spectra.items()},
                            "time_invariant": {name: values.tolist() for name, values in spectra_ti.items()}}
    except (BenchError, ValueError, KeyError, IndexError) as error:
        failures.append(f"noise: {error!r}")

    # Logic on these parameters
    try:
        results |= logic_figures(params_path, folder)
    except BenchError as error:
        failures.append(str(error))

    summary["figures"] = results
    (folder / "model_results.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"model bench wall time: {time.time() - started:.0f} s, corner {setup.corner}; "
          "bw_mhz and pm_deg are the sampled form, bw_ti_mhz and pm_ti_deg the time-invariant one", file=sys.stderr)
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


def transistor_mode(setup, started):
    from benches import transistor_run

    figures_found = transistor_run.run(setup)
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time: {time.time() - started:.0f} s, corner {setup.corner}, mode transistor", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["model", "transistor"], default="model",
                        help="the model from the block measurements, or the ten-cycle run on transistors alone")
    args = parser.parse_args()
    started = time.time()
    setup = Setup("transistor")
    return (model_run if args.mode == "model" else transistor_mode)(setup, started)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError, KeyError, IndexError, OSError, ValueError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
