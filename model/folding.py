import math

import numpy as np
from scipy.special import zeta

from . import continuous, sampled

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)              # integration band of the jitter row
GRID_POINTS = 1200


# FREE-RUNNING RING

def ring_spectrum(noise, f):
    """One-sided phase noise of the free-running ring, rad^2/Hz: white FM, flicker FM and the white floor."""
    f = np.abs(np.asarray(f, dtype=float))
    return noise.ring_s2_rad2hz / f ** 2 + noise.ring_s3_rad2hz2 / f ** 3 + noise.ring_floor_rad2hz


def fold(spectrum, f, ref_hz, images=2000):
    """Sum of a spectrum over every image k fref away from f, k not zero.

    The terms beyond the last image are added as a power-law tail fitted to the last two, which is exact for
    the 1/f^2 and 1/f^3 regions.
    """
    f = np.asarray(f, dtype=float)
    k = np.arange(1, images + 1, dtype=float)[:, None]
    upper = spectrum(f[None, :] + k * ref_hz)
    lower = spectrum(k * ref_hz - f[None, :])
    total = upper.sum(axis=0) + lower.sum(axis=0)
    last = spectrum(np.array([images * ref_hz]))[0]
    before = spectrum(np.array([(images - 1) * ref_hz]))[0]
    if last > 0 and before > last:
        power = math.log(before / last) / math.log(images / (images - 1))
        if power > 1.0:
            total = total + 2 * last * images / (power - 1) - last
    return total


def plateau(noise, ref_hz, ratio):
    """Close-in plateau of the folded ring noise, rad^2/Hz, as f goes to zero inside the loop bandwidth.

    White FM a2/f^2 folds to a2 pi^2 / (3 fref^2) and flicker FM a3/f^3 to 2 zeta(3) a3 / fref^3 (Syllaios and
    Balsara, Linear Time-Variant Modeling and Analysis of All-Digital Phase-Locked Loops, section V.A). The white
    floor is taken as band-limited to half the ring frequency, so ratio - 1 images of it land on every offset.
    """
    return (noise.ring_s2_rad2hz * math.pi ** 2 / (3 * ref_hz ** 2)
            + noise.ring_s3_rad2hz2 * 2 * zeta(3) / ref_hz ** 3
            + noise.ring_floor_rad2hz * (ratio - 1))


def ring_fold(noise, f, ref_hz, ratio):
    """Folded ring noise at each offset: the power laws over every image, the floor over ratio - 1 of them."""
    laws = fold(lambda x: noise.ring_s2_rad2hz / x ** 2 + noise.ring_s3_rad2hz2 / x ** 3, f, ref_hz)
    return laws + noise.ring_floor_rad2hz * (ratio - 1)


# SOURCES

def sampler_input(point, noise):
    """Held-sample noise referred to ring phase, as a white one-sided density over the reference band."""
    return 2 * noise.sampler_vn2_v2 * point.period_s / point.sampler_gain_v_per_rad ** 2


def transconductor_input(point, noise):
    """Output current noise while the pulse is on, as charge per cycle, referred to ring phase."""
    gain = point.gm_a_per_v * point.sampler_gain_v_per_rad
    return noise.sstx_in2_a2hz / (point.ref_hz * point.pulse_s * gain ** 2)


def vtune_current_phase(point, f, density):
    """Free-running ring phase from a current noise density on vtune."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return np.abs(continuous.filter_impedance(point, f) * point.kv_rad_per_s_v / s) ** 2 * density


def resistor_phase(point, f, temperature_k):
    """Free-running ring phase from R1's 4kTR in series with C1, divided onto C2."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    divider = point.c1_f / (point.c1_f + point.c2_f + s * point.r1_ohm * point.c1_f * point.c2_f)
    return np.abs(divider * point.kv_rad_per_s_v / s) ** 2 * 4 * BOLTZMANN * temperature_k * point.r1_ohm


# OUTPUT SPECTRA AND JITTER

def output_spectra(point, noise, f, ratio, temperature_k=300.0, form="sampled"):
    """One-sided output phase noise of every source, rad^2/Hz, in the sampled or the time-invariant form."""
    f = np.asarray(f, dtype=float)
    if form == "sampled":
        through = sampled.transfer(point, f)
    elif form == "time-invariant":
        through = continuous.closed_loop(point, f)
    else:
        raise ValueError(f"unknown form {form!r}")
    low = np.abs(through) ** 2
    high = np.abs(1 - through) ** 2

    def inside(spectrum):
        folded = fold(spectrum, f, point.ref_hz, images=40) if form == "sampled" else 0.0
        return high * spectrum(f) + low * folded

    ring = high * ring_spectrum(noise, f)
    if form == "sampled":
        ring = ring + low * ring_fold(noise, f, point.ref_hz, ratio)
    return {
        "ring": ring,
        "sampler": low * sampler_input(point, noise),
        "transconductor": low * transconductor_input(point, noise),
        "bias": inside(lambda x: vtune_current_phase(point, x, noise.bias_in2_a2hz)),
        "filter_resistor": inside(lambda x: resistor_phase(point, x, temperature_k)),
        "buffers": np.full(f.shape, noise.buffer_floor_rad2hz),
    }


def frequency_grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def jitter_s(spectrum, f, ring_hz):
    """rms jitter of a one-sided phase spectrum of the ring, integrated over f."""
    return math.sqrt(float(np.trapezoid(spectrum, f))) / (2 * math.pi * ring_hz)


def jitter_by_source(point, noise, ratio, temperature_k=300.0, form="sampled"):
    f = frequency_grid()
    spectra = output_spectra(point, noise, f, ratio, temperature_k, form)
    each = {name: jitter_s(spectrum, f, point.ring_hz) for name, spectrum in spectra.items()}
    each["total"] = math.sqrt(sum(value ** 2 for value in each.values()))
    return each, f, spectra


def dbc_hz(spectrum):
    """Single-sideband L(f) from a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(spectrum) / 2)
