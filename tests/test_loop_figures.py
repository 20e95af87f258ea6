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


def test_stand_in_offsets_are_fit_edges_in_ring_cycles():
    offsets = loop_bench.divider_stand_in(FIT)
    period = loop_bench.PERIOD
    assert offsets["d32"] == pytest.approx(40e-12 / period)
    assert offsets["acq_open"] == pytest.approx(-55e-12 / period)
    assert offsets["acq_close"] == pytest.approx(130e-12 / period)
    assert offsets["lock_open"] == pytest.approx(-190e-12 / period)
    assert offsets["lock_close"] == pytest.approx(280e-12 / period)
    assert offsets["d4"] == pytest.approx(190e-12 / period)
    assert offsets["d16"] == pytest.approx(540e-12 / period)


def test_stand_in_needs_every_figure():
    figures = dict(FIT)
    del figures["fit_wclose_lock_ps"]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(figures)


def test_stand_in_refuses_a_window_beside_d32():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_wopen_acq_ps": 10.0})
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_wclose_lock_ps": -10.0})


def test_stand_in_refuses_a_d32_edge_outside_one_period_or_not_a_number():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_d32_ps": 400.0})
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_d32_ps": -5.0})
    with pytest.raises(loop_bench.BenchError):
        loop_bench.divider_stand_in(FIT | {"fit_wopen_lock_ps": float("nan")})


# STAND-IN CHECK

def pre_run_edges(d32_late=0.0, open_late=0.0, close_late=0.0):
    """Phase-0 crossings, d32 edges and windows of a stand-in that sits exactly on FIT, with shifts."""
    period = loop_bench.PERIOD
    phase0 = np.arange(0, 70) * period
    d32 = np.array([32, 64]) * period + 40e-12 + d32_late
    opens = d32 + np.array([-95e-12 + open_late, -230e-12])
    closes = d32 + np.array([90e-12 + close_late, 240e-12])
    return phase0, d32, opens, closes


def test_stand_in_edges_match_the_fit():
    errors = loop_bench.stand_in_edges(*pre_run_edges(), FIT, 15e-9)
    assert set(errors) == {"stand_in_d32_ps", "stand_in_acq_open_ps", "stand_in_acq_close_ps",
                           "stand_in_lock_open_ps", "stand_in_lock_close_ps"}
    assert all(abs(value) < 1e-6 for value in errors.values())


def test_stand_in_edges_show_each_shift_with_its_sign():
    errors = loop_bench.stand_in_edges(*pre_run_edges(d32_late=3e-12), FIT, 15e-9)
    assert errors["stand_in_d32_ps"] == pytest.approx(3.0)
    # the acquisition window moves with its d32 edge, the lock window is one more d32 edge on
    errors = loop_bench.stand_in_edges(*pre_run_edges(open_late=2e-12, close_late=-4e-12), FIT, 15e-9)
    assert errors["stand_in_acq_open_ps"] == pytest.approx(2.0)
    assert errors["stand_in_acq_close_ps"] == pytest.approx(-4.0)
    assert errors["stand_in_lock_open_ps"] == pytest.approx(0.0, abs=1e-6)


def test_stand_in_edges_fail_without_a_lock_window():
    phase0, d32, opens, closes = pre_run_edges()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.stand_in_edges(phase0, d32[:1], opens[:1], closes[:1], FIT, 15e-9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.stand_in_edges(phase0, d32, opens, closes[:1], FIT, 15e-9)


def test_fitted_frequency_takes_slope_and_curve():
    fit = {"fcenter": 3.2e9, "kvco": 200e6, "kcurve": -40e6}
    assert loop_bench.fitted_hz(fit, 1.25) == pytest.approx(3.2e9)
    assert loop_bench.fitted_hz(fit, 1.75) == pytest.approx(3.2e9 + 100e6 - 10e6)
    assert loop_bench.fitted_hz(fit, 0.75) == pytest.approx(3.2e9 - 100e6 - 10e6)


def test_start_lies_toward_the_farther_edge():
    period = loop_bench.PERIOD
    low, high = -0.3 * period, 0.42 * period
    null = loop_bench.SAMPLER_NULL
    inside = (0.42 - loop_bench.START_MARGIN) * period
    assert loop_bench.start_offset(low, high, "farther") == pytest.approx(inside)
    assert loop_bench.start_offset(low, high, "null") == pytest.approx(null + loop_bench.START_ERROR)
    assert loop_bench.start_offset(-high, -low, "farther") == pytest.approx(-inside)
    assert loop_bench.start_offset(-high, -low, "null") == pytest.approx(null - loop_bench.START_ERROR)


# CAPTURE

def capture_offsets(start, tail=0.2):
    """Offsets of ref against the ring for a capture whose error falls from start to tail of it over 15 cycles."""
    errors = start * tail ** (np.arange(16) / 15)
    return errors + 7e-12, errors


def test_capture_figures_of_a_good_capture():
    offset, errors = capture_offsets(120e-12)
    figures, found = loop_bench.capture_figures(offset, 120e-12, [0.1e-15, -0.3e-15, 0.2e-15, 0.0, 0.1e-15], 0)
    assert found == pytest.approx(errors)
    assert figures["start_err_ps"] == pytest.approx(120.0)
    assert figures["correction"] == pytest.approx(0.8)
    assert figures["tail_err_ps"] == pytest.approx(errors[-5] * 1e12)
    assert figures["fll_charge_fc"] == pytest.approx(0.3)
    assert figures["far_edges"] == 0


def test_capture_figures_keep_the_sign_of_the_start():
    offset, errors = capture_offsets(-120e-12)
    figures, _ = loop_bench.capture_figures(offset, -120e-12, np.zeros(5), 2)
    assert figures["start_err_ps"] == pytest.approx(120.0)
    assert figures["correction"] == pytest.approx(0.8)
    assert figures["far_edges"] == 2
    # an error that grows gives a negative correction
    figures, _ = loop_bench.capture_figures(offset[::-1], -24e-12, np.zeros(5), 0)
    assert figures["correction"] < 0


def test_capture_figures_unwrap_a_start_near_half_a_period():
    period = loop_bench.PERIOD
    offset, _ = capture_offsets(0.48 * period, tail=0.9)
    wrapped = np.where(offset > period / 2, offset - period, offset)
    figures, _ = loop_bench.capture_figures(wrapped, 0.48 * period, np.zeros(5), 0)
    assert figures["correction"] == pytest.approx(0.1)


def test_capture_figures_fail_on_a_short_run_or_missing_charges():
    offset, _ = capture_offsets(120e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.capture_figures(offset[:10], 120e-12, np.zeros(5), 0)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.capture_figures(offset, 120e-12, np.zeros(3), 0)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.capture_figures(offset, 120e-12, [0.0, 0.0, float("nan"), 0.0, 0.0], 0)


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
