import pytest

from model import LoopParameters, gain_table

GM = [100e-6 * 1.25 ** code for code in range(8)]


def corner(scale, kvco_scale):
    """Band tables scaled in frequency (the corner) and in tuning slope about each band's middle."""
    base = LoopParameters(gm_a_per_v=GM)
    mid = [f * scale for f in base.band_mid_hz]
    low = [m - (b - a) * scale * kvco_scale for m, a, b in zip(mid, base.band_low_hz, base.band_mid_hz)]
    high = [m + (c - b) * scale * kvco_scale for m, b, c in zip(mid, base.band_mid_hz, base.band_high_hz)]
    return LoopParameters(gm_a_per_v=GM, band_low_hz=low, band_mid_hz=mid, band_high_hz=high)


def test_a_corner_with_a_steeper_kvco_gets_less_gm_in_proportion():
    typical = corner(1.0, 1.0)
    steep = corner(1.27, 2.0)
    table = gain_table.propose([typical, steep])
    typical_code = gain_table.picked_band(typical, 3.2e9)
    steep_code = gain_table.picked_band(steep, 3.2e9)
    assert steep_code > typical_code
    steeper = (gain_table.kvco_hz_per_v(steep, steep_code, 1.25) / gain_table.kvco_hz_per_v(typical, typical_code, 1.25))
    assert steeper > 1.4
    typical_gm = GM[gain_table.gm_code(table, typical_code)]
    steep_gm = GM[gain_table.gm_code(table, steep_code)]
    assert typical_gm / steep_gm == pytest.approx(steeper, rel=0.2)
    assert gain_table.spread([typical, steep], table) < gain_table.spread([typical, steep], (3,) * 8)


def test_the_same_corners_in_either_order_give_the_same_table():
    typical, steep = corner(1.0, 1.0), corner(1.27, 2.0)
    assert gain_table.propose([typical, steep]) == gain_table.propose([steep, typical])


def test_loop_gain_product_follows_kvco():
    steep = corner(1.0, 2.0)
    flat = corner(1.0, 1.0)
    assert gain_table.loop_gain_product_hz(steep, 33, 1.25, 3, 100e6) == pytest.approx(
        2 * gain_table.loop_gain_product_hz(flat, 33, 1.25, 3, 100e6), rel=0.02)


def test_register_defaults_and_the_logic_bench_use_the_model_table():
    import re
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    rtl = (root / "rtl" / "addax_regs.sv").read_text()
    fields = re.search(r"GM_DEFAULT\s*=\s*\{([^}]*)\}", rtl).group(1)
    entries = [int(value) for value in re.findall(r"3'd(\d)", fields)]
    assert tuple(reversed(entries)) == gain_table.GM_TABLE      # written entry 7 down to 0
    bench = (root / "tb" / "logic_bench.py").read_text()
    assert f"GM_TABLE = {gain_table.GM_TABLE}" in bench
