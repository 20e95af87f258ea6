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
