import math

import pytest

from benches import crossings
from benches.crossings import Key

LOG = """\
Circuit: lvlup bench
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
delay_rise_ps = 2.548000e+02
delay_fall_ps = 2.413300e+02
Index   time            v(out)
0       0.000000e+00    2.500000e+00
gain_v_per_rad = 0.3127
t_in_rise            =  2.202700e-08
pw = 1.2e-09 targ= 3.4e-09 trig= 2.2e-09
offset_mv = failed
broken = 1.2.3
Gain_V_Per_Rad = 0.29
"""

CORNERS = ["tt", "slow_cold"]


def run(rc=0, **figures):
    return {"rc": rc, "summary": "ngspice: timestep too small" if rc else "", "seconds": 1.0, "finished": "14:00",
            "log": None, "figures": {name: list(values) for name, values in figures.items()}}


# FIGURES FROM A LOG

def test_every_name_number_line_is_read_and_nothing_else():
    found = crossings.read_figures(LOG)
    assert found["delay_rise_ps"] == [254.8]
    assert found["delay_fall_ps"] == [241.33]
    assert found["t_in_rise"] == [2.2027e-08]
    assert found["gain_v_per_rad"] == [0.3127, 0.29]
    assert math.isnan(found["offset_mv"][0])
    assert "broken" not in found
    assert "pw" not in found
    assert "index" not in found and "0" not in found


def test_an_empty_or_garbled_log_gives_no_figures():
    assert crossings.read_figures("") == {}
    assert crossings.read_figures("delay_ps = \nvalue 12\n= 4\n") == {}


def test_a_missing_log_is_none(tmp_path):
    assert crossings.bench_log(tmp_path, "lvlup", "tt") is None
    place = tmp_path / "spec" / "ring" / "slow_cold"
    place.mkdir(parents=True)
    (place / "command.log").write_text("fmin_ghz = 2.9\n")
    assert crossings.bench_log(tmp_path, "ring", "slow_cold") == place / "command.log"


# RANGES

def test_outside_catches_either_end_in_either_order():
    assert crossings.outside([1.0, 5.0], 2.0, 4.0) == [1.0, 5.0]
    assert crossings.outside([5.0, 1.0], 2.0, 4.0) == [5.0, 1.0]
    assert crossings.outside([2.0, 4.0, 3.0], 2.0, 4.0) == []
    assert crossings.outside([-1.0], None, 0.5) == []
    assert crossings.outside([0.6], None, 0.5) == [0.6]
    assert crossings.outside([399.0], 400.0, None) == [399.0]


def test_nan_is_always_outside():
    assert len(crossings.outside([math.nan], None, None)) == 1
    assert len(crossings.outside([3.0, math.nan], 2.0, 4.0)) == 1


def test_relative_bounds_follow_the_tt_figure_and_its_sign():
    key = Key("sampler", "gain_v_per_rad", low=-5, high=5, relative=True)
    assert crossings.bounds(key, 0.3) == pytest.approx((0.285, 0.315))
    assert crossings.bounds(key, -0.3) == pytest.approx((-0.315, -0.285))
    assert crossings.bounds(Key("a", "b", low=-10, relative=True), 2.0) == pytest.approx((1.8, None))
    assert crossings.bounds(Key("a", "b", low=0.65, high=0.85), None) == (0.65, 0.85)


def test_a_relative_range_without_tt_cannot_be_judged():
    key = Key("sampler", "gain_v_per_rad", low=-5, high=5, relative=True)
    with pytest.raises(ValueError):
        crossings.bounds(key, None)
    with pytest.raises(ValueError):
        crossings.bounds(key, math.nan)


def test_range_words():
    assert crossings.range_text(Key("a", "b", low=0.65, high=0.85)) == "0.65 to 0.85"
    assert crossings.range_text(Key("a", "b", high=300)) == "at most 300"
    assert crossings.range_text(Key("a", "b", low=400)) == "at least 400"
    assert crossings.range_text(Key("a", "b", low=-5, high=5, relative=True)) == "tt ± 5%"
    assert crossings.range_text(Key("a", "b")) == "not judged"


# JUDGING

def test_a_figure_out_of_range_is_a_miss_and_an_unjudged_one_never_is():
    keys = [Key("lvlup", "delay_rise_ps", high=300, basis="note"), Key("lvlup", "duty_err_pct")]
    runs = {("lvlup", "tt"): run(delay_rise_ps=[254.8], duty_err_pct=[0.1]),
            ("lvlup", "slow_cold"): run(delay_rise_ps=[327.4], duty_err_pct=[90.0])}
    misses, cells = crossings.judge(runs, CORNERS, keys)
    assert misses == [("lvlup", "slow_cold", "delay_rise_ps = 327.4, range at most 300")]
    assert cells["lvlup", "delay_rise_ps", "slow_cold"] == "327.4 (miss)"
    assert cells["lvlup", "delay_rise_ps", "tt"] == "254.8"
    assert cells["lvlup", "duty_err_pct", "slow_cold"] == "90"


def test_a_failed_run_and_a_missing_figure_are_misses():
    keys = [Key("pfd", "deadzone_lock_hi_t", low=0.65, high=0.85)]
    runs = {("pfd", "tt"): run(other=[1.0]), ("pfd", "slow_cold"): run(rc=1, deadzone_lock_hi_t=[0.7])}
    misses, cells = crossings.judge(runs, CORNERS, keys)
    assert ("pfd", "slow_cold", "the run failed (ngspice: timestep too small)") in misses
    assert ("pfd", "tt", "deadzone_lock_hi_t was not printed") in misses
    assert len(misses) == 2
    assert cells["pfd", "deadzone_lock_hi_t", "slow_cold"] == "0.7 (void)"
    runs["pfd", "slow_cold"] = run(rc=1)
    assert crossings.judge(runs, CORNERS, keys)[1]["pfd", "deadzone_lock_hi_t", "slow_cold"] == "run failed"


def test_a_relative_key_catches_a_factor_of_two_against_tt():
    keys = [Key("sstx", "gm_r1_code3", low=-5, high=5, relative=True)]
    runs = {("sstx", "tt"): run(gm_r1_code3=[0.834]), ("sstx", "slow_cold"): run(gm_r1_code3=[0.417])}
    misses, _ = crossings.judge(runs, CORNERS, keys)
    assert len(misses) == 1 and misses[0][1] == "slow_cold" and "0.7923 to 0.8757" in misses[0][2]
    runs["sstx", "slow_cold"] = run(gm_r1_code3=[0.80])
    assert crossings.judge(runs, CORNERS, keys)[0] == []


def test_a_relative_key_with_tt_failed_is_a_miss_at_every_crossing():
    keys = [Key("sstx", "gm_r1_code3", low=-5, high=5, relative=True)]
    runs = {("sstx", "tt"): run(rc=1, gm_r1_code3=[0.8]), ("sstx", "slow_cold"): run(gm_r1_code3=[0.8])}
    misses, _ = crossings.judge(runs, CORNERS, keys)
    assert [corner for _, corner, _ in misses] == ["tt", "slow_cold"]


def test_every_value_of_a_repeated_figure_is_judged():
    keys = [Key("div32", "fmax_ghz", low=3.4)]
    runs = {("div32", "tt"): run(fmax_ghz=[5.0, 3.0]), ("div32", "slow_cold"): run(fmax_ghz=[3.0, 5.0])}
    misses, cells = crossings.judge(runs, CORNERS, keys)
    assert len(misses) == 2
    assert cells["div32", "fmax_ghz", "tt"] == "3 to 5 (miss)"


# RECORD

def test_the_record_says_it_is_generated_and_lists_the_misses():
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vcc": 2.5}},
               {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                "params": {"vcc": 2.375}}]
    keys = [Key("lvlup", "delay_rise_ps", high=300, basis="note")]
    runs = {("lvlup", "tt"): run(delay_rise_ps=[254.8]), ("lvlup", "slow_cold"): run(delay_rise_ps=[327.4])}
    text = crossings.record(runs, corners, "2026-01-01 00:00", 90.0, keys)
    assert text.splitlines()[0].startswith("This file is generated by benches/crossings.py")
    assert "- lvlup at slow_cold: delay_rise_ps = 327.4, range at most 300" in text
    assert "| slow_cold | ss | 1.14 | 2.375 | -40 | wcs, wcs, wcs |" in text
    assert "1.5 minutes" in text
    runs["lvlup", "slow_cold"] = run(delay_rise_ps=[280.0])
    assert "No bench failed to run" in crossings.record(runs, corners, "2026-01-01 00:00", 90.0, keys)


def test_the_record_names_the_runs_that_a_stopped_set_never_made():
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vcc": 2.5}},
               {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "params": {"vcc": 2.375}}]
    keys = [Key("lvlup", "delay_rise_ps", high=300)]
    runs = {("lvlup", "tt"): run(delay_rise_ps=[254.8])}
    planned = [("lvlup", "tt"), ("lvlup", "slow_cold")]
    text = crossings.record(runs, corners, "2026-01-01 00:00", 10.0, keys, planned=planned)
    assert "which are not in it: lvlup at slow_cold." in text
    assert "| delay_rise_ps | at most 300 |   | 254.8 | not run |" in text


# ORDER

def test_tt_runs_first_then_the_shortest_bench_across_every_crossing():
    todo = [(bench, corner) for corner in ("tt", "slow_cold", "ff_wcs") for bench in ("div32", "lvlup", "fcp")]
    runs = {}
    order = []
    seconds = {"div32": 457.0, "lvlup": 7.0, "fcp": 43.0}
    while todo:
        pair = crossings.next_run(todo, runs)
        order.append(pair)
        todo.remove(pair)
        runs[pair] = {"seconds": seconds[pair[0]]}
    assert order == [("div32", "tt"), ("lvlup", "tt"), ("fcp", "tt"),
                     ("lvlup", "slow_cold"), ("lvlup", "ff_wcs"), ("fcp", "slow_cold"), ("fcp", "ff_wcs"),
                     ("div32", "slow_cold"), ("div32", "ff_wcs")]


# VERSIONS

def test_the_version_ignores_the_corner_and_follows_the_deck(tmp_path):
    def write(name, corner_lines, body):
        place = tmp_path / name
        place.mkdir()
        (place / "run.sp").write_text("\n".join([*corner_lines, ".include cells.spice", *body, ".end"]))
        (place / "cells.spice").write_text(".subckt lvlup a b\n.ends\n")
        (place / "run.log").write_text("")
        return place / "run.log"

    deck = ["vdd vdd 0 {vdd}", "xdut in out lvlup"]
    tt = write("tt", ["* run at tt", ".lib x mos_tt", ".temp 27", ".param vdd=1.2", ".param vcc=2.5"], deck)
    cold = write("cold", ["* run at ss", ".lib x mos_ss", ".temp -40", ".param vdd=1.14", ".param vcc=2.375"], deck)
    other = write("other", ["* run at tt", ".temp 27"], [*deck, "cout out 0 30f"])
    assert crossings.version(tt) == crossings.version(cold)
    assert crossings.version(tt) != crossings.version(other)
    (tmp_path / "tt" / "cells.spice").write_text(".subckt lvlup a b c\n.ends\n")
    assert crossings.version(tt) != crossings.version(cold)
    assert crossings.version(tmp_path / "missing" / "run.log") is None


# SETS

CORNER_ROWS = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vcc": 2.5}},
               {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "params": {"vcc": 2.375}},
               {"name": "fast_hot_low", "process": "ff", "vdd": 1.14, "temp": 125, "params": {"vcc": 2.375}}]
NAMES = [corner["name"] for corner in CORNER_ROWS]
MODEL_KEYS = [Key("model", "bw_mhz", low=3, high=6), Key("model", "bw_min_mhz", low=3, high=6),
              Key("model", "pm_deg", low=55)]


def test_the_model_bench_is_planned_at_its_two_crossings_only():
    pairs = crossings.plan(["pulser", "model"], NAMES)
    assert [pair for pair in pairs if pair[0] == "model"] == [("model", "slow_cold"), ("model", "fast_hot_low")]
    assert [pair for pair in pairs if pair[0] == "pulser"] == [("pulser", name) for name in NAMES]
    assert crossings.plan(["model"], ["tt"]) == []


def test_the_calibrated_loop_is_judged_against_its_rows():
    keys = [key for key in crossings.KEYS if key.bench == "model" and (key.low is not None or key.high is not None)]
    assert {key.name: (key.low, key.high) for key in keys} == {
        "bw_mhz": (3, 6), "bw_min_mhz": (3, 6), "bw_max_mhz": (3, 6), "pm_deg": (55, None)}
    runs = {("model", "slow_cold"): run(bw_mhz=[2.9], bw_min_mhz=[2.9], pm_deg=[61.0]),
            ("model", "fast_hot_low"): run(bw_mhz=[5.5], bw_min_mhz=[4.1], pm_deg=[54.0])}
    misses, cells = crossings.judge(runs, NAMES, MODEL_KEYS)
    assert misses == [("model", "slow_cold", "bw_mhz = 2.9, range 3 to 6"),
                      ("model", "slow_cold", "bw_min_mhz = 2.9, range 3 to 6"),
                      ("model", "fast_hot_low", "pm_deg = 54, range at least 55")]
    assert ("model", "bw_mhz", "tt") not in cells


def test_a_partial_set_keeps_the_earlier_set_and_its_misses():
    keys = [Key("lvlup", "delay_rise_ps", high=300), *MODEL_KEYS]
    earlier = crossings.set_entry({("lvlup", "tt"): run(delay_rise_ps=[254.8]),
                                   ("lvlup", "slow_cold"): run(delay_rise_ps=[327.4])},
                                  "2026-01-01 00:00", 60.0, 1, [("lvlup", "tt"), ("lvlup", "slow_cold")], keys=keys)
    partial = {("model", "slow_cold"): run(bw_mhz=[4.0], bw_min_mhz=[3.5], pm_deg=[60.0]) | {"lock_points": [
        {"ref_mhz": 100.0, "band": 12, "vtune_v": 1.25, "count": 37, "gm_code": 5, "target_code": 5, "bw_mhz": 4.0,
         "pm_deg": 60.0}]}}
    text = crossings.record(partial, CORNER_ROWS, "2026-01-02 00:00", 600.0, keys,
                            planned=[("model", "slow_cold"), ("model", "fast_hot_low")], earlier=[earlier])
    assert text.index("### Set of 2026-01-02 00:00") < text.index("### Set of 2026-01-01 00:00")
    assert "- lvlup at slow_cold: delay_rise_ps = 327.4, range at most 300" in text
    assert "which are not in it: model at fast_hot_low." in text
    assert "| delay_rise_ps | at most 300 |   | 254.8 | 327.4 (miss) | not run | 2026-01-01 00:00 |" in text
    assert "| bw_min_mhz | 3 to 6 |   | not run | 3.5 | not run | 2026-01-02 00:00 |" in text
    assert "| slow_cold | 100 | 12 | 1.25 | 37 | 5 | 5 | 4 | 60 | 2026-01-02 00:00 |" in text
    assert "ran model at slow_cold (1 run) in 10.0 minutes" in text and "ran lvlup at tt and slow_cold (2 runs)" in text


def test_the_history_keeps_failed_figures_and_replaces_a_set_of_the_same_start(tmp_path):
    first = crossings.set_entry({("pfd", "tt"): run(deadzone_lock_hi_t=[math.nan, 0.7])}, "2026-01-01 00:00", 5.0, 1,
                                [("pfd", "tt")])
    second = crossings.set_entry({("pfd", "tt"): run(rc=1)}, "2026-01-02 00:00", 5.0, 1, [("pfd", "tt")])
    sets = crossings.merge(crossings.merge([], second), first)
    assert [entry["started"] for entry in sets] == ["2026-01-01 00:00", "2026-01-02 00:00"]
    place = tmp_path / "history.json"
    crossings.save_history(place, sets)
    assert "NaN" not in place.read_text()
    back = crossings.load_history(place)
    values = back[0]["runs"][0]["figures"]["deadzone_lock_hi_t"]
    assert math.isnan(values[0]) and values[1] == 0.7
    assert back[1]["runs"][0]["summary"] == "ngspice: timestep too small"
    assert "summary" not in back[0]["runs"][0]
    again = crossings.merge(back, crossings.set_entry({}, "2026-01-02 00:00", 9.0, 2, []))
    assert len(again) == 2 and again[1]["sessions"] == 2
    assert crossings.load_history(tmp_path / "missing.json") == []


def test_a_single_set_record_is_read_back_with_its_misses():
    keys = [Key("sampler", "gain_v_per_rad", low=-5, high=5, relative=True), Key("sampler", "droop_mv"),
            Key("pulser", "pulse_t", low=3.8, high=4.2)]
    runs = {("sampler", "tt"): run(gain_v_per_rad=[0.26144], droop_mv=[18.0]),
            ("sampler", "slow_cold"): run(gain_v_per_rad=[0.22251], droop_mv=[19.0, 21.0]),
            ("pulser", "tt"): run(pulse_t=[4.127]),
            ("pulser", "slow_cold"): run(rc=1, pulse_t=[1.6e9]) | {"summary": "ngspice: stop; see build/crossings/x/run.log"}}
    for (bench, corner), each in runs.items():
        each |= {"bench": bench, "corner": corner, "version": "abcd1234", "log": f"build/crossings/{bench}/{corner}/run.log"}
    old = crossings.set_entry(runs, "2026-01-01 00:00", 90.0, 1, list(runs), keys=keys)
    text = crossings.render([old], CORNER_ROWS[:2], keys)
    # The record of an earlier form said this, and adopt looks for it.
    text = text.replace("## Sets", "This set started at 2026-01-01 00:00 UTC and took 1.5 minutes of wall time for 4 runs.\n\n## Sets")
    text = text.replace("Set of 2026-01-01 00:00: ", "Bench `x`, ")
    entry = crossings.adopt(text, keys)
    assert entry["started"] == "2026-01-01 00:00" and entry["wall_seconds"] == 90.0 and entry["source"] == "record"
    back = crossings.runs_of(entry)
    assert back["sampler", "slow_cold"]["figures"] == {"gain_v_per_rad": [0.2225], "droop_mv": [19.0, 21.0]}
    assert back["pulser", "slow_cold"]["rc"] == 1 and back["pulser", "slow_cold"]["figures"] == {"pulse_t": [1.6e9]}
    assert back["pulser", "tt"]["version"] == "abcd1234" and back["pulser", "tt"]["log"] == "pulser/tt/run.log"
    assert ["sampler", "slow_cold", "gain_v_per_rad = 0.2225, range tt ± 5% (0.2484 to 0.2745)"] in entry["misses"]
    assert any(miss[0] == "pulser" and miss[2].startswith("the run failed (ngspice: stop") for miss in entry["misses"])
    again = crossings.render([entry], CORNER_ROWS[:2], keys)
    assert "(0.2484 to 0.2745)" in again and "see build" not in again
    with pytest.raises(ValueError):
        crossings.adopt("# Crossings\n", keys)


def test_a_set_runs_every_planned_pair_once_with_two_at_a_time(tmp_path, monkeypatch):
    made = []

    def fake_run(bench, corner, folder, command_bench=False):
        made.append((bench, corner))
        return {"bench": bench, "corner": corner, "rc": 0, "seconds": 1.0, "finished": "00:00", "summary": ""}

    monkeypatch.setattr(crossings, "run_one", fake_run)
    planned = crossings.plan(["pulser", "model"], NAMES)
    saved = {"started": "2026-01-01 00:00", "runs": [], "wall_seconds": 0}
    runs = {("pulser", "tt"): run()}
    crossings.run_set(planned, runs, tmp_path, tmp_path / "runs.json", saved, {"model"}, 2)
    assert sorted(made) == sorted(pair for pair in planned if pair != ("pulser", "tt"))
    assert set(runs) == set(planned)
    assert len(crossings.json.loads((tmp_path / "runs.json").read_text())["runs"]) == len(made)


def test_a_failed_runs_folder_is_left_out_of_its_words():
    assert crossings.plain_summary("ngspice: stop and 1 more; see /work/x/run.log") == "ngspice: stop and 1 more"
    assert crossings.plain_summary("the run failed (stop; see build/crossings/run.log)") == "the run failed (stop)"
    assert crossings.plain_summary("gm_r1_code3 = 0.5, range 1 to 2") == "gm_r1_code3 = 0.5, range 1 to 2"


def test_lock_points_come_from_the_model_results_beside_the_log(tmp_path):
    place = tmp_path / "model" / "slow_cold" / "spec" / "model" / "slow_cold"
    place.mkdir(parents=True)
    (place / "command.log").write_text("bw_mhz = 3.6\npm_deg = 61.5\n")
    log = crossings.bench_log(tmp_path / "model" / "slow_cold", "model", "slow_cold")
    assert crossings.lock_points(log) is None
    (place / "model_results.json").write_text(crossings.json.dumps({"lock_points": [
        {"ref_mhz": 96.0, "band": 21, "vtune_v": 0.972, "count": 77, "gm_code": 5, "target_code": 5, "bw_mhz": 4.17,
         "pm_deg": 61.8, "product_mhz": 4.4}]}))
    found = crossings.collect({"bench": "model", "corner": "slow_cold", "rc": 0, "version": "bf5a61d1"},
                              tmp_path / "model" / "slow_cold")
    assert found["lock_points"] == [{"ref_mhz": 96.0, "band": 21, "vtune_v": 0.972, "count": 77, "gm_code": 5,
                                     "target_code": 5, "bw_mhz": 4.17, "pm_deg": 61.8}]
    assert found["figures"] == {"bw_mhz": [3.6], "pm_deg": [61.5]}
    assert found["version"] == "bf5a61d1" and found["log"] == "model/slow_cold/spec/model/slow_cold/command.log"
