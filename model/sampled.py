import math

import numpy as np

from .continuous import crossover, open_loop


# DISCRETE-TIME OPEN LOOP

def impulse_coefficients(point):
    """h[n] = alpha n + beta + gamma r^(n-1) for n >= 1: ring phase at the n-th later sampling instant per radian of
    error taken now.

    The error sets a rectangular current gm Ks over the pulse, which the filter (an integrator on C1 + C2 plus a
    relaxation with tau2) turns into vtune and the ring integrates into phase. The pulse must end inside the
    cycle in which it starts.
    """
    period = point.period_s
    start = point.pulse_delay_s
    width = point.pulse_s
    if start + width >= period:
        raise ValueError("the charge pulse runs into the next reference cycle")
    tau2 = point.tau2_s
    scale = point.kv_rad_per_s_v * point.gm_a_per_v * point.sampler_gain_v_per_rad / (point.c1_f + point.c2_f)
    relax = point.r1_ohm * point.c1_f ** 2 / (point.c1_f + point.c2_f)     # C1 tau2 / C2
    alpha = scale * width * period
    beta = scale * width * (relax - start - width / 2)
    gamma = -scale * relax * tau2 * (1 - math.exp(-width / tau2)) * math.exp(-(period - start - width) / tau2)
    return alpha, beta, gamma, math.exp(-period / tau2)


def impulse_response(point, count):
    alpha, beta, gamma, ratio = impulse_coefficients(point)
    n = np.arange(count, dtype=float)
    response = alpha * n + beta + gamma * ratio ** (n - 1)
    response[0] = 0.0
    return response


def open_loop_z(point, f):
    """L(z) on the unit circle, z = exp(j 2 pi f T), from the closed sums of h[n]."""
    alpha, beta, gamma, ratio = impulse_coefficients(point)
    inverse = np.exp(-2j * math.pi * np.asarray(f, dtype=float) * point.period_s)
    return (alpha * inverse / (1 - inverse) ** 2 + beta * inverse / (1 - inverse)
            + gamma * inverse / (1 - ratio * inverse))


def open_loop_aliased(point, f, images=4000):
    """The same L as the sum of the time-invariant open loop over every image of the reference (a check)."""
    f = np.asarray(f, dtype=float)
    total = np.zeros(f.shape, dtype=complex)
    for k in range(-images, images + 1):
        total += open_loop(point, f - k * point.ref_hz)
    return total


# CLOSED LOOP AND MARGINS

def transfer(point, f):
    """H(f): output phase per radian at the sampler's input, the time-invariant forward path over 1 + L(z).

    A noise at the sampler's input reaches the output through H alone. The ring's own phase noise reaches it
    through 1 - H at its own frequency and through H from every image k fref away, which is the folding.
    """
    return open_loop(point, f) / (1 + open_loop_z(point, f))


def bandwidth_and_margin(point):
    return crossover(lambda f: open_loop_z(point, f), 1e3, 0.499 * point.ref_hz)


def closed_loop_poles(point):
    """Poles of L/(1 + L) in z. Every one must lie inside the unit circle."""
    alpha, beta, gamma, ratio = impulse_coefficients(point)
    # L(z) over a common denominator (z - 1)^2 (z - r)
    one = np.poly1d([1.0, -1.0])
    decay = np.poly1d([1.0, -ratio])
    numerator = alpha * np.poly1d([1.0, 0.0]) * decay + beta * one * decay + gamma * one ** 2
    denominator = one ** 2 * decay
    return (denominator + numerator).roots
