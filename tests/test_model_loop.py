import dataclasses
import math

import numpy as np
import pytest

from model import LoopParameters
from model import continuous, sampled, step
from model.continuous import OperatingPoint

KV_HZ = 190e6
R1 = 4e3
C1 = 36e-12


def second_order(ref_hz=100e6, gm=150e-6):
    """C2 and the pulse made negligible, so the loop is Kpd Kv (1 + s R1 C1) / (s^2 C1)."""
    return OperatingPoint(ref_hz=ref_hz, ring_hz=3.2e9, kvco_hz_per_v=KV_HZ, gm_a_per_v=gm, sampler_gain_v_per_rad=0.31,
                          pulse_s=1e-13, r1_ohm=R1, c1_f=C1, c2_f=1e-20)


def closed_form(point):
    a = point.kpd_a_per_rad * 2 * math.pi * KV_HZ / C1
    tau = R1 * C1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau)), a, tau


def test_time_invariant_second_order_against_closed_form():
    point = second_order()
    bandwidth, margin = continuous.bandwidth_and_margin(point)
    expected_bandwidth, expected_margin, _, _ = closed_form(point)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_sampled_loop_tends_to_the_time_invariant_one_at_a_fast_reference():
    point = second_order(ref_hz=20e9, gm=150e-6 * 100e6 / 20e9)
    bandwidth, margin = sampled.bandwidth_and_margin(point)
    expected_bandwidth, expected_margin, _, _ = closed_form(point)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_sampled_open_loop_is_the_aliased_time_invariant_one():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 14, pulse_delay_s=0.4e-9)
    f = np.array([2e5, 3e6, 2.2e7, 4.8e7])
    assert np.allclose(sampled.open_loop_z(point, f), sampled.open_loop_aliased(point, f), rtol=2e-4)


def test_sampling_costs_margin_at_100_mhz():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 15, pulse_delay_s=0.4e-9)
    _, continuous_margin = continuous.bandwidth_and_margin(point)
    _, sampled_margin = sampled.bandwidth_and_margin(point)
    assert sampled_margin < continuous_margin
    assert np.all(np.abs(sampled.closed_loop_poles(point)) < 1)


def test_phase_step_follows_the_second_order_closed_form():
    point = second_order(ref_hz=2e9, gm=150e-6 * 100e6 / 2e9)
    _, _, a, tau = closed_form(point)
    natural = math.sqrt(a)
    damping = a * tau / (2 * natural)
    damped = natural * math.sqrt(1 - damping ** 2)
    times, errors = step.phase_step_response(point, 30e-12, cycles=800, linear=True)
    expected = 30e-12 * np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping * natural / damped * np.sin(damped * times))
    assert errors[0] == pytest.approx(30e-12)
    assert np.max(np.abs(errors - expected)) < 0.02 * 30e-12


def test_a_late_reference_pulls_the_ring_forward():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 10)
    _, errors = step.phase_step_response(point, 25e-12, cycles=60)
    assert errors[1] < errors[0] and abs(errors[-1]) < 0.05 * 25e-12
    _, negative = step.phase_step_response(point, -25e-12, cycles=60)
    assert np.allclose(negative, -errors, rtol=1e-6, atol=1e-18)


def test_clamp_slows_a_large_step():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 15)
    _, linear = step.phase_step_response(point, 100e-12, cycles=5, linear=True)
    _, clamped = step.phase_step_response(point, 100e-12, cycles=5)
    assert clamped[1] > linear[1]


def test_a_measured_sine_curve_steps_as_the_sine_and_a_clipped_one_more_slowly():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 10)
    phases = np.linspace(-math.pi, math.pi, 721)[:-1]
    sine = dataclasses.replace(point, sampler_curve=tuple(zip(phases, point.sampler_gain_v_per_rad * np.sin(phases))))
    _, expected = step.phase_step_response(point, 60e-12, cycles=20)
    _, measured = step.phase_step_response(sine, 60e-12, cycles=20)
    assert np.allclose(measured, expected, rtol=0, atol=0.01 * 60e-12)
    clipped = dataclasses.replace(sine, sampler_curve=tuple((x, np.clip(v, -0.05, 0.05)) for x, v in sine.sampler_curve))
    _, slower = step.phase_step_response(clipped, 60e-12, cycles=20)
    assert slower[1] > expected[1]


def test_difference_between_responses_as_a_share_of_the_step():
    assert step.largest_difference_pct([20e-12, 10e-12, 4e-12], [20e-12, 12e-12, 3e-12], -20e-12) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        step.largest_difference_pct([20e-12, 10e-12], [20e-12], 20e-12)
    with pytest.raises(ValueError):
        step.largest_difference_pct([20e-12], [math.nan], 20e-12)


def test_time_domain_step_agrees_with_the_z_domain_loop():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 8, pulse_delay_s=1.6e-9)
    _, errors = step.phase_step_response(point, 20e-12, cycles=50, linear=True)
    response = sampled.impulse_response(point, 50)
    expected = np.empty(50)
    for n in range(50):
        expected[n] = 20e-12 - sum(response[n - k] * expected[k] for k in range(n))
    assert np.allclose(errors, expected, rtol=1e-6, atol=1e-18)
