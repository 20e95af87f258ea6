import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .bands import kvco_hz_per_v
from .events import pulse_width_s


@dataclass
class OperatingPoint:
    """One lock point: the gains and filter values that the loop sees there."""
    ref_hz: float
    ring_hz: float
    kvco_hz_per_v: float
    gm_a_per_v: float
    sampler_gain_v_per_rad: float
    pulse_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    clamp_a: float = math.inf
    pulse_delay_s: float = 0.0          # reference edge to the start of the pulse
    sampler_curve: tuple = ()           # (phase error in radians, held volts) about the null, one ring period

    @classmethod
    def from_parameters(cls, parameters, code, vtune, gm_code, ref_hz=None, pulse_delay_s=None):
        """The lock point at one band and vtune. The pulse is one d4 period at the reference in use."""
        ref_hz = parameters.ref_hz if ref_hz is None else ref_hz
        delay = parameters.pulse_delay_s if pulse_delay_s is None else pulse_delay_s
        return cls(ref_hz=ref_hz, ring_hz=ref_hz * parameters.ratio,
                   kvco_hz_per_v=kvco_hz_per_v(parameters, code, vtune),
                   gm_a_per_v=parameters.gm_a_per_v[gm_code],
                   sampler_gain_v_per_rad=parameters.sampler_gain_v_per_rad,
                   pulse_s=pulse_width_s(parameters, ref_hz * parameters.ratio),
                   r1_ohm=parameters.r1_ohm, c1_f=parameters.c1_f, c2_f=parameters.c2_f,
                   clamp_a=parameters.clamp_a, pulse_delay_s=delay)

    @property
    def period_s(self):
        return 1.0 / self.ref_hz

    @property
    def kpd_a_per_rad(self):
        """Average transconductor current per radian of ring phase: gm Ks phase times the pulse, once a cycle."""
        return self.gm_a_per_v * self.sampler_gain_v_per_rad * self.pulse_s * self.ref_hz

    @property
    def kv_rad_per_s_v(self):
        return 2 * math.pi * self.kvco_hz_per_v

    @property
    def hold_delay_s(self):
        """Sampling instant to the centre of the charge pulse."""
        return self.pulse_delay_s + self.pulse_s / 2

    @property
    def tau2_s(self):
        return self.r1_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)


# LOOP FILTER

def filter_impedance(point, f):
    """R1 in series with C1, C2 across: vtune per ampere."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = point.r1_ohm + 1 / (s * point.c1_f)
    return series / (1 + s * point.c2_f * series)


# TIME-INVARIANT LOOP

def pulse_shape(point, f):
    """Delay and averaging of the charge pulse, unity at DC."""
    f = np.asarray(f, dtype=float)
    return np.exp(-2j * math.pi * f * point.hold_delay_s) * np.sinc(f * point.pulse_s)


def open_loop(point, f):
    """Ring phase per radian of phase error, averaged over the reference cycle."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return point.kpd_a_per_rad * filter_impedance(point, f) * point.kv_rad_per_s_v / s * pulse_shape(point, f)


def closed_loop(point, f):
    gain = open_loop(point, f)
    return gain / (1 + gain)


# CROSSOVER AND MARGIN

def crossover(gain, f_low, f_high, points=400):
    """First unity crossing of |gain(f)| going up in frequency, with the phase margin there, in Hz and degrees."""
    grid = np.geomspace(f_low, f_high, points)
    magnitude = np.log(np.abs(gain(grid)))
    above = magnitude > 0
    if not above[0] or above[-1]:
        raise ValueError(f"loop gain does not cross unity between {f_low:.3g} and {f_high:.3g} Hz")
    index = int(np.argmin(above))
    frequency = brentq(lambda x: math.log(abs(gain(np.array([x]))[0])), grid[index - 1], grid[index], xtol=1e-3)

    # Unwrap from the lowest frequency, where a type-II loop sits near -180 degrees, so that a margin below
    # zero reads as negative rather than wrapping round.
    path = np.append(grid[:index], frequency)
    phase = np.degrees(np.unwrap(np.angle(gain(path))))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    return frequency, 180.0 + float(phase[-1])


def bandwidth_and_margin(point):
    return crossover(lambda f: open_loop(point, f), 1e3, point.ref_hz / 2)
