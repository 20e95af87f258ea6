import json
import math

import pytest

from model import LoopParameters, ParameterError, from_dict, load, noise_from_dict, save

NOISE = {"ring_s2_rad2hz": 500.0, "ring_s3_rad2hz2": 1e8, "ring_floor_rad2hz": 1e-16, "buffer_floor_rad2hz": 1e-16,
         "sampler_vn2_v2": 1e-7, "sstx_in2_a2hz": 1e-23, "bias_in2_a2hz": 1e-25, "r1_ohm": 4e3, "isf_rms": 0.4,
         "qmax_c": 1e-13}


def good():
    return LoopParameters().to_dict()


def test_defaults_round_trip_through_the_file(tmp_path):
    path = tmp_path / "loop_params.json"
    save(LoopParameters(), path)
    assert load(path).to_dict() == good()


@pytest.mark.parametrize("key", ["ref_hz", "band_mid_hz", "gm_a_per_v", "c2_f", "window_lock_t", "corner",
                                 "cal_threshold_v", "sweep_current_a"])
def test_a_missing_parameter_fails(key):
    source = good()
    del source[key]
    with pytest.raises(ParameterError, match=key):
        from_dict(source)


@pytest.mark.parametrize("key, value", [
    ("r1_ohm", "4k"), ("c1_f", math.nan), ("pulse_s", -1.25e-9), ("gm_a_per_v", [1e-4] * 8),
    ("cal_threshold_v", 0.0), ("sweep_current_a", "8.5u"),
    ("band_low_hz", [1e9] * 63 + ["x"]), ("window_acq_t", [0.3, 0.6]), ("ratio", 32.5), ("sampler_gain_v_per_rad", True),
])
def test_a_garbled_parameter_fails(key, value):
    source = good()
    source[key] = value
    with pytest.raises(ParameterError, match=key):
        from_dict(source)


def test_bands_that_tune_the_wrong_way_fail():
    source = good()
    source["band_low_hz"], source["band_high_hz"] = source["band_high_hz"], source["band_low_hz"]
    with pytest.raises(ParameterError, match="band 0"):
        from_dict(source)


def test_a_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "loop_params.json"
    path.write_text(json.dumps(good())[:-20])
    with pytest.raises(ParameterError):
        load(path)


def test_noise_figures_missing_or_garbled_fail():
    assert noise_from_dict(NOISE).isf_rms == 0.4
    for key, value in (("sampler_vn2_v2", None), ("ring_s2_rad2hz", "high"), ("bias_in2_a2hz", math.inf)):
        broken = dict(NOISE)
        if value is None:
            del broken[key]
        else:
            broken[key] = value
        with pytest.raises(ParameterError, match=key):
            noise_from_dict(broken)


def test_the_count_reads_its_own_gain_when_one_is_given():
    source = LoopParameters().to_dict()
    assert from_dict(source).counted_gain_v_per_rad == source["sampler_gain_v_per_rad"]
    source["count_gain_v_per_rad"] = 0.42
    assert from_dict(source).counted_gain_v_per_rad == 0.42
    source["count_gain_v_per_rad"] = -0.1
    with pytest.raises(ParameterError, match="count_gain"):
        from_dict(source)
