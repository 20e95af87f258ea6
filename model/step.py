import math

import numpy as np
from scipy.linalg import expm


def _state_matrices(point):
    """x = [v(C1), vtune, ring phase]; the pulse current enters at vtune."""
    rc1 = point.r1_ohm * point.c1_f
    rc2 = point.r1_ohm * point.c2_f
    a = np.array([[-1 / rc1, 1 / rc1, 0.0],
                  [1 / rc2, -1 / rc2, 0.0],
                  [0.0, point.kv_rad_per_s_v, 0.0]])
    b = np.array([0.0, 1 / point.c2_f, 0.0])
    return a, b


def _stepper(a, b, duration):
    """Exact state update over a stretch of constant current: x -> F x + g i."""
    block = np.zeros((4, 4))
    block[:3, :3] = a
    block[:3, 3] = b
    solved = expm(block * duration)
    return solved[:3, :3], solved[:3, 3]


def held_sample(curve, error):
    """The sampler's measured characteristic about its null, straight between samples.

    A curve that spans the whole ring period is periodic in 2 pi. A shorter one holds its end values beyond
    its ends, so that no line is drawn across the part that was not measured.
    """
    phases, volts = zip(*sorted(curve))
    if phases[-1] - phases[0] >= 1.8 * math.pi:
        return float(np.interp(error, phases, volts, period=2 * math.pi))
    return float(np.interp(error, phases, volts))


def phase_step_response(point, step_s, cycles=40, linear=False):
    """Ring phase against the reference at each reference edge after the reference steps by step_s.

    Returns the edge times from the step and the error (reference minus ring) in seconds of ring time, taken at
    each sampling instant before that cycle's pulse. The sampler's characteristic is the point's measured
    shape, or else the sine of the ring phase, and the transconductor clamps, unless linear is set.
    """
    if point.pulse_delay_s + point.pulse_s >= point.period_s:
        raise ValueError("the charge pulse runs into the next reference cycle")
    a, b = _state_matrices(point)
    before = _stepper(a, b, point.pulse_delay_s)
    during = _stepper(a, b, point.pulse_s)
    after = _stepper(a, b, point.period_s - point.pulse_delay_s - point.pulse_s)
    gain = point.gm_a_per_v * point.sampler_gain_v_per_rad
    radians_per_second = 2 * math.pi * point.ring_hz

    state = np.zeros(3)
    reference = step_s * radians_per_second
    errors = np.empty(cycles)
    for cycle in range(cycles):
        error = reference - state[2]
        errors[cycle] = error / radians_per_second
        if linear:
            current = gain * error
        elif point.sampler_curve:
            current = point.gm_a_per_v * held_sample(point.sampler_curve, error)
        else:
            current = gain * math.sin(error)
        if not linear:
            current = min(max(current, -point.clamp_a), point.clamp_a)
        state = before[0] @ state
        state = during[0] @ state + during[1] * current
        state = after[0] @ state
    return np.arange(cycles) * point.period_s, errors


def largest_difference_pct(model_errors, measured_errors, step_s):
    """Largest difference between two phase-step responses, cycle by cycle, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.shape != measured_errors.shape or model_errors.size == 0:
        raise ValueError("the two responses must cover the same reference cycles")
    if step_s == 0 or not np.all(np.isfinite(measured_errors)):
        raise ValueError("the step must be nonzero and the measured response finite")
    return float(100 * np.max(np.abs(model_errors - measured_errors)) / abs(step_s))
