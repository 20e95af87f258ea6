import math

import pytest

from model import LoopParameters, gain_table

GM = [60e-6 * 1.08 ** code for code in range(16)]


def corner(scale, kvco_scale):
    """Band tables scaled in frequency (the corner) and in tuning slope about each band's middle."""
    base = LoopParameters(gm_a_per_v=GM)
    mid = [f * scale for f in base.band_mid_hz]
    low = [m - (b - a) * scale * kvco_scale for m, a, b in zip(mid, base.band_low_hz, base.band_mid_hz)]
    high = [m + (c - b) * scale * kvco_scale for m, b, c in zip(mid, base.band_mid_hz, base.band_high_hz)]
    return LoopParameters(gm_a_per_v=GM, band_low_hz=low, band_mid_hz=mid, band_high_hz=high)


def test_loop_gain_product_follows_kvco():
    steep = corner(1.0, 2.0)
    flat = corner(1.0, 1.0)
    assert gain_table.loop_gain_product_hz(steep, 33, 1.25, 3, 100e6) == pytest.approx(
        2 * gain_table.loop_gain_product_hz(flat, 33, 1.25, 3, 100e6), rel=0.02)


def test_product_is_gm_times_the_unit_product():
    parameters = corner(1.0, 1.0)
    kvco = gain_table.kvco_hz_per_v(parameters, 33, 1.25)
    assert gain_table.loop_gain_product_hz(parameters, 33, 1.25, 7, 100e6) == pytest.approx(
        GM[7] * gain_table.unit_product_hz(parameters, kvco, 100e6), rel=1e-12)


def test_lock_points_are_both_ends_of_each_picked_band():
    points = gain_table.lock_points(corner(1.0, 1.0))
    assert [ref for ref, _, _ in points] == [96e6, 96e6, 104e6, 104e6]
    assert points[0][1] == points[1][1] > points[2][1] == points[3][1]
    assert points[0][2] < points[1][2]


def test_spread_of_products_and_a_bad_product_fails():
    assert gain_table.spread([3.0, 4.5, 3.6]) == pytest.approx(1.5)
    for bad in ([], [3.0, 0.0], [3.0, math.nan]):
        with pytest.raises(ValueError):
            gain_table.spread(bad)
