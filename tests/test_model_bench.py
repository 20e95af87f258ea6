import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model_bench
from benches.common import BenchError


def test_worst_bandwidth_is_the_one_nearest_a_limit_in_either_order():
    assert model_bench.worst([4.4, 5.8, 3.5], (3, 6)) == 5.8
    assert model_bench.worst([3.5, 5.8, 4.4][::-1], (3, 6)) == 5.8
    assert model_bench.worst([3.1, 5.5], (3, 6)) == 3.1
    assert model_bench.worst([5.5, 3.1], (3, 6)) == 3.1
    assert model_bench.worst([6.4, 2.8], (3, 6)) == 6.4


def test_worst_margin_is_the_smallest_in_either_order():
    assert model_bench.worst([61.0, 57.5]) == 57.5
    assert model_bench.worst([57.5, 61.0]) == 57.5


def test_filter_values_from_an_impedance_sweep():
    f = np.geomspace(1e3, 1e10, 71)
    s = 2j * math.pi * f
    series = 3.7e3 + 1 / (s * 33e-12)
    impedance = series / (1 + s * 2.2e-12 * series)
    r1, c1, c2 = model_bench.fit_filter(f, impedance)
    assert r1 == pytest.approx(3.7e3, rel=1e-3)
    assert c1 == pytest.approx(33e-12, rel=1e-3)
    assert c2 == pytest.approx(2.2e-12, rel=1e-3)


def test_filter_that_is_not_the_network_fails():
    f = np.geomspace(1e3, 1e10, 71)
    with pytest.raises(BenchError):
        model_bench.fit_filter(f, 1e3 + 2j * math.pi * f * 1e-6)


def test_bands_between_measured_codes_follow_the_period():
    measured = {1: [4.0e9, 4.2e9, 4.4e9], 33: [3.0e9, 3.2e9, 3.3e9], 62: [2.2e9, 2.4e9, 2.5e9]}
    low, mid, high = model_bench.band_tables(measured)
    assert mid[33] == pytest.approx(3.2e9)
    assert 1 / mid[17] == pytest.approx(0.5 * (1 / 4.2e9 + 1 / 3.2e9))
    assert 1 / mid[63] == pytest.approx(1 / 2.4e9 + (1 / 2.4e9 - 1 / 3.2e9) / 29)
    assert all(a > b for a, b in zip(mid, mid[1:]))


def test_missing_or_garbled_bench_figure_fails():
    with pytest.raises(BenchError, match="held1"):
        model_bench.figures("held0 = 0.1\nheld2 = 0.2\n", ["held0", "held1", "held2"], "sampler")
    with pytest.raises(BenchError, match="gm3"):
        model_bench.figures("gm3 = nan\n", ["gm3"], "sstx")


THRESHOLD_LOG = "normal_a = 0.205\nnormal_b = 0.205\ncal_a = 0.248\ncal_b = 0.248\n"
SWEEP_LOG = "sweep_up = 8.5e-06\nsweep_dn = -8.4e-06\nsweep_off = 1e-12\n"


@pytest.mark.parametrize("log, names, missing", [
    (THRESHOLD_LOG.replace("cal_b = 0.248\n", ""), ["normal_a", "normal_b", "cal_a", "cal_b"], "cal_b"),
    (THRESHOLD_LOG.replace("cal_a = 0.248", "cal_a = nan"), ["normal_a", "normal_b", "cal_a", "cal_b"], "cal_a"),
    (SWEEP_LOG.replace("sweep_dn = -8.4e-06\n", ""), ["sweep_up", "sweep_dn", "sweep_off"], "sweep_dn"),
    (SWEEP_LOG.replace("8.5e-06", "failed"), ["sweep_up", "sweep_dn", "sweep_off"], "sweep_up"),
])
def test_missing_or_garbled_calibration_figure_fails(log, names, missing):
    with pytest.raises(BenchError, match=missing):
        model_bench.figures(log, names, "calibration")


def test_lock_points_take_the_code_that_the_count_picks():
    from model import LoopParameters, calibration

    parameters = LoopParameters(gm_a_per_v=[60e-6 * 1.08 ** code for code in range(16)], sampler_gain_v_per_rad=0.5,
                                cal_threshold_v=0.25)
    tables = {"CAL_COUNT_MIN": 20, "CAL_COUNT_MAX": 230, "CAL_MIN_CHANGES": 30,
              "CAL_EDGES": [10 * (k + 1) for k in range(15)], "GM_BASE": list(range(-32, 32))}
    rows = model_bench.lock_point_figures(parameters, tables)
    assert len(rows) == 4 and all(row["count"] == 85 for row in rows)
    for row in rows:
        assert row["gm_code"] == min(max(row["band"] - 32 + 8, 0), 15)
    # a count from a gain 2% high or low moves no edge here, so the spread stays
    assert model_bench.calibrated_spread(parameters, tables, 0.98) == pytest.approx(
        model_bench.calibrated_spread(parameters, tables, 1.0))
    assert calibration.count_for(0.5 * 0.9, 0.25) == 96
    assert model_bench.lock_point_figures(parameters, tables, 0.9)[0]["count"] == 96


def test_mid_only_codes_take_the_span_of_the_nearest_full_band():
    middles = {1: 4.4e9, 30: 3.33e9, 37: 3.07e9, 62: 2.4e9}
    ends = {30: (3.20e9, 3.43e9), 37: (2.95e9, 3.17e9)}
    bands = model_bench.whole_bands(middles, ends)
    assert bands[30] == pytest.approx([3.20e9, 3.33e9, 3.43e9])
    assert bands[62] == pytest.approx([2.95e9 * 2.4 / 3.07, 2.4e9, 3.17e9 * 2.4 / 3.07])
    assert bands[1][0] == pytest.approx(3.20e9 * 4.4 / 3.33)


def test_picks_are_the_codes_nearest_each_reference_target():
    # Period straight in code, 3.2 GHz at code 33 and 1% of period a code: 3.072 GHz lands at 37.2, 3.328 GHz at 29.2.
    period = {code: (1 + 0.01 * (code - 33)) / 3.2e9 for code in (1, 62)}
    assert model_bench.picks({code: 1 / value for code, value in period.items()}, (96e6, 104e6)) == {37, 29}


def test_noise_is_measured_again_lower_only_after_a_step_failure(monkeypatch, tmp_path):
    from benches import noise_bench
    from model.parameters import NOISE_KEYS

    calls = []

    def fake(header, netlist, folder, band, vtune, vcc, vdd):
        calls.append(vtune)
        if len(calls) == 1:
            raise BenchError("ngspice failed in ring_free: ['Timestep too small; time = 3e-14']")
        return {key: 1e-3 for key in NOISE_KEYS}

    setup = SimpleNamespace(header="h", netlist="n", folder=tmp_path, vcc=2.5, vdd=1.2)
    monkeypatch.setattr(noise_bench, "measure_noise", fake)
    model_bench.measure_noise_figures(setup, 33, 1.28)
    assert calls == [1.28, pytest.approx(1.27)]

    def broken(*arguments, **keywords):
        raise BenchError("the kicked copy lost track of the reference copy")

    monkeypatch.setattr(noise_bench, "measure_noise", broken)
    with pytest.raises(BenchError, match="lost track"):
        model_bench.measure_noise_figures(setup, 33, 1.28)

    def always(*arguments, **keywords):
        raise BenchError("Timestep too small")

    monkeypatch.setattr(noise_bench, "measure_noise", always)
    with pytest.raises(BenchError, match="too small"):
        model_bench.measure_noise_figures(setup, 33, 1.28)
