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
