import math

import numpy as np
import pytest

from benches import loop_bench

RING = 3.2e9
REF = 100e6


def locking_edges(start_error, tau=100e-9, slip_at=None):
    """Ring edges whose timing error against an ideal ref decays from start_error with time constant tau."""
    ideal = np.arange(0, 0.8e-6 * RING) / RING
    error = start_error * np.exp(-ideal / tau)
    if slip_at is not None:
        error = error + np.where(ideal > slip_at, 1 / RING, 0.0)
    ring = ideal - error
    ref = np.arange(1, 80) / REF
    return ring, ref


def test_figures_of_a_clean_lock():
    ring, ref = locking_edges(30e-12)
    lock, _, _ = loop_bench.lock_figures(ring, ref)
    errors = 30 * np.exp(-ref / 100e-9)
    final = errors[-20:].mean()
    assert lock["start_err_ps"] == pytest.approx(errors[0] - final, rel=1e-4)
    assert lock["lock_offset_ps"] == pytest.approx(final, abs=1e-3)
    assert lock["cycles_per_ref"] == pytest.approx(32.0, abs=1e-4)
    assert lock["wander_ps"] == pytest.approx(errors[-20] - errors[-1], rel=1e-3)
    first_inside = np.nonzero(np.abs(errors - final) <= 1)[0][0]
    assert lock["settle_ns"] == pytest.approx((ref[first_inside] - ref[0]) * 1e9)


def test_sign_of_the_start_does_not_change_its_size():
    early, _, _ = loop_bench.lock_figures(*locking_edges(30e-12))
    late, _, _ = loop_bench.lock_figures(*locking_edges(-30e-12))
    assert early["start_err_ps"] == pytest.approx(late["start_err_ps"])


def test_a_late_slip_shows_in_the_ratio():
    ring, ref = locking_edges(30e-12, slip_at=0.7e-6)
    lock, _, _ = loop_bench.lock_figures(ring, ref)
    assert lock["cycles_per_ref"] == pytest.approx(32 + 1 / 20, abs=1e-3)


def test_too_short_a_run_fails():
    ring, ref = locking_edges(30e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_figures(ring[:600], ref)


# DIVIDER STAND-IN

FIT = {"fit_d32_ps": 40.0, "fit_wopen_acq_ps": -95.0, "fit_wclose_acq_ps": 90.0, "fit_wopen_lock_ps": -230.0,
       "fit_wclose_lock_ps": 240.0, "fit_d4_after_d32_ps": 150.0, "fit_d16_after_d32_ps": 500.0}


def test_stand_in_edges_land_where_the_bench_saw_them():
    params = loop_bench.divider_stand_in(FIT, lag=0.0)
    period = loop_bench.PERIOD
    first = loop_bench.FIRST_COUNT
    # an edge k periods after the counted one has an initial count k lower, and keeps the remainder as delay
    assert params["d32_count"] == first
    assert params["d32_delay"] == pytest.approx(40e-12)
    assert params["acq_open_count"] == first + 1
    assert params["acq_open_delay"] == pytest.approx(period - 55e-12 - loop_bench.WINDOW_GATES["open"])
    assert params["lock_close_count"] == first
    assert params["lock_close_delay"] == pytest.approx(280e-12 - loop_bench.WINDOW_GATES["close"])
    assert params["d16_count"] == (first - 1) % 16
    assert params["d16_delay"] == pytest.approx(540e-12 - period)


def test_stand_in_needs_every_figure():
    figures = dict(FIT)
    del figures["fit_wclose_lock_ps"]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(figures)


def test_stand_in_refuses_a_window_beside_d32():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_wopen_acq_ps": 10.0})


# WINDOWS, CHARGE AND SAMPLING ERRORS

def test_window_edges_against_each_reference_edge():
    period = loop_bench.PERIOD
    refd = np.array([10e-9, 20e-9])
    opens = refd - 0.3 * period
    closes = refd + 0.4 * period
    low, high = loop_bench.window_edges(refd, opens, closes)
    assert low == pytest.approx([-0.3, -0.3])
    assert high == pytest.approx([0.4, 0.4])
    # a closer low edge in the second cycle is the one reported as the worst of the lows
    low, high = loop_bench.window_edges(refd, opens + np.array([0, 0.1 * period]), closes)
    assert low.max() == pytest.approx(-0.2)


def test_a_reference_edge_outside_the_window_fails():
    period = loop_bench.PERIOD
    refd = np.array([10e-9])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.window_edges(refd, refd + 0.1 * period, refd + 0.5 * period)


def test_cycle_charges_of_a_pulse_train():
    time_axis = np.linspace(0, 30e-9, 30001)
    # ngspice gives a source's current into its positive node, so charge delivered to the circuit is negative there
    current = np.where((time_axis % 10e-9) < 1e-9, -0.4e-3, 0.0)
    charges = loop_bench.cycle_charges(time_axis, current, np.array([0.5e-9, 10.5e-9, 20.5e-9]))
    assert charges == pytest.approx([0.2e-12, 0.2e-12], rel=1e-3)


def test_sampling_errors_take_the_nearest_crossing_with_its_sign():
    falling = np.arange(0, 100) * loop_bench.PERIOD
    instants = falling[[10, 20, 30]] + np.array([30e-12, -25e-12, 5e-12])
    errors = loop_bench.sampling_errors(instants, falling)
    assert errors == pytest.approx([30e-12, -25e-12, 5e-12])


def test_correction_sign_and_size():
    assert loop_bench.correction([30e-12, 20e-12, 12e-12]) == pytest.approx(0.6)
    assert loop_bench.correction([-30e-12, -45e-12]) == pytest.approx(-0.5)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.correction([0.0, 1e-12])
