import csv
import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring_bench.py")
ring_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_bench)


def read_case(name):
    with open(CASES / name, newline="") as handle:
        return [(int(row["code"]), float(row["vtune_v"]), float(row["frequency_ghz"]) * 1e9)
                for row in csv.DictReader(handle)]


def figures_of(name):
    figures, _ = ring_bench.band_figures(ring_bench.band_table(read_case(name)))
    return figures


# KNOWN ANSWER

def test_three_band_table():
    figures = figures_of("ring_three_bands.csv")

    assert figures["fmin_ghz"] == pytest.approx(2.90)
    assert figures["fmax_ghz"] == pytest.approx(3.50)

    # Bottom of code 0 is 3.20 against 3.26 at the top of code 1, bottom of code 1 is 3.05 against 3.10.
    assert figures["overlap_pct"] == pytest.approx(200 * 0.05 / 6.15)

    # Kvco from 1.15 to 1.35 V: 40, 20 and 30 MHz over 0.2 V.
    assert figures["kvco_mhz_per_v_min"] == pytest.approx(100.0)
    assert figures["kvco_mhz_per_v_max"] == pytest.approx(200.0)

    # Middles 3.34, 3.15 and 2.985 GHz. Code 2 has the least reach below, code 1 the least above.
    assert figures["reach_low_pct_min"] == pytest.approx(100 * 0.085 / 2.985)
    assert figures["reach_high_pct_min"] == pytest.approx(100 * 0.11 / 3.15)


def test_measured_middle_is_used_when_present():
    rows = read_case("ring_three_bands.csv") + [(1, 1.25, 3.16e9)]
    _, per_band = ring_bench.band_figures(ring_bench.band_table(rows))
    assert per_band[1]["middle"] == pytest.approx(3.16e9)
    assert per_band[0]["middle"] == pytest.approx(3.34e9)


def test_gap_between_bands_gives_negative_overlap():
    rows = [(code, vtune, f * 1e9) for code, vtune, f in [
        (0, 0.6, 3.30), (0, 1.15, 3.38), (0, 1.35, 3.42), (0, 1.9, 3.50),
        (1, 0.6, 3.00), (1, 1.15, 3.08), (1, 1.35, 3.12), (1, 1.9, 3.20),
    ]]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["overlap_pct"] == pytest.approx(-200 * 0.10 / 6.50)


# WORST CASE IN BOTH ORDERS

@pytest.mark.parametrize("swap", [False, True])
def test_least_overlap_either_order(swap):
    # Overlaps of 0.06 and 0.02 GHz between three bands, the smaller one first or last.
    edges = [(3.40, 3.60), (3.20, 3.46), (3.00, 3.22)]
    expected = 200 * 0.02 / (3.22 + 3.20)
    if swap:
        edges = [(3.40, 3.60), (3.20, 3.42), (3.00, 3.26)]
        expected = 200 * 0.02 / (3.42 + 3.40)
    rows = []
    for code, (low, high) in enumerate(edges):
        middle = 0.5 * (low + high)
        rows += [(code, 0.6, low * 1e9), (code, 1.15, (middle - 0.01) * 1e9),
                 (code, 1.35, (middle + 0.01) * 1e9), (code, 1.9, high * 1e9)]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["overlap_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kvco_and_reach_extremes_either_order(order):
    bands = [
        {0.6: 3.20, 1.15: 3.30, 1.35: 3.34, 1.9: 3.45},
        {0.6: 3.00, 1.15: 3.12, 1.35: 3.14, 1.9: 3.20},
    ]
    rows = []
    for code, index in enumerate(order):
        rows += [(code, vtune, f * 1e9) for vtune, f in bands[index].items()]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["kvco_mhz_per_v_min"] == pytest.approx(100.0)
    assert figures["kvco_mhz_per_v_max"] == pytest.approx(200.0)
    assert figures["reach_low_pct_min"] == pytest.approx(100 * 0.12 / 3.32)
    assert figures["reach_high_pct_min"] == pytest.approx(100 * 0.07 / 3.13)


# BAD INPUT

def test_missing_vtune_point_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if not (row[0] == 1 and row[1] == 1.9)]
    with pytest.raises(ValueError, match="lacks"):
        ring_bench.band_table(rows)


def test_missing_code_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if row[0] != 1]
    with pytest.raises(ValueError, match="contiguous"):
        ring_bench.band_table(rows)


def test_zero_frequency_raises():
    rows = read_case("ring_three_bands.csv")
    rows[0] = (rows[0][0], rows[0][1], 0.0)
    with pytest.raises(ValueError, match="no frequency"):
        ring_bench.band_table(rows)


def test_empty_table_raises():
    with pytest.raises(ValueError):
        ring_bench.band_table([])


def test_single_band_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if row[0] == 0]
    with pytest.raises(ValueError, match="two bands"):
        ring_bench.band_figures(ring_bench.band_table(rows))


def test_parse_measures_reads_values():
    text = "period0              =  3.125000e-10\n tb0 = 4.1e-09\nperiod1 = 3.2e-10 targ= 1e-9\n"
    values = ring_bench.parse_measures(text, ["period0", "period1", "tb0"])
    assert values == {"period0": pytest.approx(3.125e-10), "period1": pytest.approx(3.2e-10),
                      "tb0": pytest.approx(4.1e-9)}


def test_parse_measures_missing_raises():
    with pytest.raises(ValueError, match="found nothing"):
        ring_bench.parse_measures("period0 = 3.1e-10\n", ["period0", "period1"])


def test_parse_measures_failed_raises():
    text = "period0 = 3.1e-10\nperiod1 = failed\n"
    with pytest.raises(ValueError, match="not a number"):
        ring_bench.parse_measures(text, ["period0", "period1"])


def test_parse_measures_nan_raises():
    with pytest.raises(ValueError, match="not finite"):
        ring_bench.parse_measures("period0 = nan\n", ["period0"])


# WINDOWS FROM THE PROBE

def test_probed_windows_follow_the_line_between_the_ends():
    windows = ring_bench.probed_windows(0.2e-9, 0.5e-9)
    margin = ring_bench.WINDOW_MARGIN
    assert windows[0] == pytest.approx(margin * 0.2e-9)
    assert windows[63] == pytest.approx(margin * 0.5e-9)
    assert windows[21] == pytest.approx(margin * 0.3e-9)
    assert len(windows) == 64


@pytest.mark.parametrize("first, last", [(0.5e-9, 0.2e-9), (0.0, 0.4e-9), (0.2e-9, float("nan"))])
def test_probed_windows_reject_bad_periods(first, last):
    with pytest.raises(ValueError):
        ring_bench.probed_windows(first, last)


def test_schedule_takes_each_code_its_own_window():
    windows = [1e-9 + code * 1e-11 for code in range(64)]
    points, stop = ring_bench.schedule(windows)
    assert len(points) == 256
    for index, point in enumerate(points[:-1]):
        following = points[index + 1]
        if following["vtune"] == point["vtune"]:
            assert following["switch"] - point["start"] == pytest.approx(windows[point["code"]])
    assert stop - points[-1]["start"] == pytest.approx(windows[63])
    settle = points[9]["start"] - points[9]["switch"]
    wide = points[8]["start"] - points[8]["switch"]
    assert settle == pytest.approx(ring_bench.CODE_SETTLE)
    assert wide == pytest.approx(ring_bench.WIDE_CODE_SETTLE)

    # The first level waits for the ring to start, the others for vtune.
    first_wait = points[0]["switch"] - points[0]["vtune_start"]
    second_wait = points[64]["switch"] - points[64]["vtune_start"]
    assert first_wait == pytest.approx(ring_bench.START_SETTLE)
    assert second_wait == pytest.approx(ring_bench.VTUNE_SETTLE)
    assert points[64]["vtune_start"] == pytest.approx(points[63]["start"] + windows[63])


def test_schedule_without_windows_is_nominal():
    assert ring_bench.schedule()[1] == pytest.approx(ring_bench.schedule(ring_bench.nominal_windows())[1])
    assert ring_bench.schedule(ring_bench.probed_windows(0.18e-9, 0.36e-9))[1] < ring_bench.schedule()[1]


def test_probe_runs_code_zero_then_sixty_three_at_the_lowest_vtune():
    points, stop = ring_bench.probe_schedule()
    assert [point["code"] for point in points] == [0, 63]
    assert all(point["vtune"] == ring_bench.VTUNE_LOW for point in points)
    assert points[1]["switch"] - points[0]["start"] == pytest.approx(ring_bench.PROBE_WINDOW)
    assert stop - points[1]["start"] == pytest.approx(ring_bench.PROBE_WINDOW)


def probe_log(first_last, second_last, first_period=0.2e-9, second_period=0.4e-9):
    return (f"period0 = {first_period:.6e}\nlast0 = {first_last:.6e}\n"
            f"period1 = {second_period:.6e}\nlast1 = {second_last:.6e}\n")


def test_window_periods_reads_each_window():
    points, stop = ring_bench.probe_schedule()
    log = probe_log(points[0]["start"] + 0.2e-9, points[1]["start"] + 0.4e-9)
    periods, _ = ring_bench.window_periods(log, points, stop)
    assert periods == [pytest.approx(0.2e-9), pytest.approx(0.4e-9)]


@pytest.mark.parametrize("late", [0, 1])
def test_window_periods_catches_an_overrun_in_either_window(late):
    points, stop = ring_bench.probe_schedule()
    ends = [points[1]["switch"] - 1e-12, stop - 1e-12]
    ends[late] += 2e-12
    with pytest.raises(ring_bench.WindowOverrun):
        ring_bench.window_periods(probe_log(*ends), points, stop)


def test_window_periods_missing_or_empty_raises():
    points, stop = ring_bench.probe_schedule()
    log = probe_log(points[0]["start"], points[1]["start"])
    with pytest.raises(ValueError, match="found nothing"):
        ring_bench.window_periods(log.replace("period1", "periodx"), points, stop)
    with pytest.raises(ValueError, match="no period"):
        ring_bench.window_periods(probe_log(points[0]["start"], points[1]["start"], second_period=0.0),
                                  points, stop)
    with pytest.raises(ValueError):
        ring_bench.window_periods("", points, stop)


# DECKS

def tran_stop(path):
    for line in path.read_text().splitlines():
        if line.startswith(".tran"):
            return float(line.split()[2])
    raise AssertionError("no .tran line")


def test_drift_deck_stops_after_the_estimated_crossings(tmp_path):
    deck = tmp_path / "drift.sp"
    periods = 2 * ring_bench.DRIFT_PERIODS + 2
    ring_bench.write_drift_deck(deck, "h.spice", "n.spice", 2.5, 51, True, period=0.3e-9)
    assert tran_stop(deck) == pytest.approx(ring_bench.DRIFT_SETTLE + periods * ring_bench.DRIFT_STOP_MARGIN * 0.3e-9)
    ring_bench.write_drift_deck(deck, "h.spice", "n.spice", 2.5, 51, True)
    full = ring_bench.DRIFT_SETTLE + periods * ring_bench.DRIFT_LONGEST_PERIOD
    assert tran_stop(deck) == pytest.approx(full)
    ring_bench.write_drift_deck(deck, "h.spice", "n.spice", 2.5, 51, True, period=1e-9)
    assert tran_stop(deck) == pytest.approx(full)


def test_probe_deck_has_no_sweep_averages(tmp_path):
    deck = tmp_path / "probe.sp"
    points, stop = ring_bench.probe_schedule()
    ring_bench.write_deck(deck, "h.spice", "n.spice", 2.5, points, stop, title="ring period probe")
    text = deck.read_text()
    assert text.startswith("ring period probe\n")
    assert "period1 " in text and "period2 " not in text
    assert ".meas tran iring" not in text
    assert tran_stop(deck) == pytest.approx(stop)


# FALLBACK TO THE NOMINAL WINDOWS

def fake_periods(points):
    return [1.0 / (5e9 - 3e7 * point["code"] + 2e8 * (point["vtune"] - 1.25)) for point in points]


def fake_kvco(setup, points, stop):
    return [1.0 / period for period in fake_periods(points)]


def run_sweep(monkeypatch, tmp_path, outcomes, kvco=fake_kvco):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vcc vss\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VCC", "2.5")):
        monkeypatch.setenv(name, value)
    decks = []

    def run_windows(name, title, setup, points, stop, extra=()):
        decks.append((name, stop))
        outcome = outcomes[name]
        if isinstance(outcome, Exception):
            raise outcome
        return fake_periods(points), {"iring": -4e-3, "amp": 2.4, "low": 2.1}

    monkeypatch.setattr(ring_bench, "run_windows", run_windows)
    monkeypatch.setattr(ring_bench, "run_kvco", kvco)
    monkeypatch.setattr(ring_bench, "drift", lambda *arguments: ({"drift_code": 0, "drift_f27_ghz": 3.2,
                                                                  "drift_pct": 0.1, "reach_left_pct": 1.0,
                                                                  "drift_margin_pct": 0.9}, {27: (3.2e9, 4e-3)}))
    return ring_bench.sweep(), decks, (tmp_path / "ring_bench.log")


def test_overrun_sweeps_again_with_nominal_windows(monkeypatch, tmp_path):
    outcomes = {"ring_probe": None, "ring_sweep": ring_bench.WindowOverrun("code 5 at 0.6 V ran past its window"),
                "ring_sweep_nominal": None}
    code, decks, log = run_sweep(monkeypatch, tmp_path, outcomes)
    assert code == 0
    assert [name for name, _ in decks] == ["ring_probe", "ring_sweep", "ring_sweep_nominal"]
    assert decks[2][1] == pytest.approx(ring_bench.schedule()[1])
    assert "swept again with the nominal windows" in log.read_text()


def test_failed_probe_takes_nominal_windows(monkeypatch, tmp_path):
    outcomes = {"ring_probe": ValueError("ngspice failed"), "ring_sweep": None}
    code, decks, log = run_sweep(monkeypatch, tmp_path, outcomes)
    assert code == 0
    assert decks[1] == ("ring_sweep", pytest.approx(ring_bench.schedule()[1]))
    assert "probe failed" in log.read_text()


def test_overrun_with_nominal_windows_fails(monkeypatch, tmp_path):
    overrun = ring_bench.WindowOverrun("code 63 at 0.6 V ran past its window")
    outcomes = {"ring_probe": ValueError("ngspice failed"), "ring_sweep": overrun}
    code, decks, _ = run_sweep(monkeypatch, tmp_path, outcomes)
    assert code == 1
    assert len(decks) == 2


def test_probed_sweep_is_shorter(monkeypatch, tmp_path):
    outcomes = {"ring_probe": None, "ring_sweep": None}
    code, decks, _ = run_sweep(monkeypatch, tmp_path, outcomes)
    assert code == 0
    assert decks[1][1] < ring_bench.schedule()[1]


# KVCO ACROSS THE LOCK WINDOWS

def linear_table(middles, kvco=2e8):
    """Bands that tune in a straight line, at the sweep's vtunes."""
    return {code: {round(vtune, 3): middle + kvco * (vtune - 1.25) for vtune in (0.6, 1.15, 1.35, 1.9)}
            for code, middle in enumerate(middles)}


def per_band_of(table):
    return ring_bench.band_figures(table)[1]


def test_kvco_bands_takes_the_bands_near_the_lock_range():
    # Windows are +-1.8% of the middle, so a middle from 3.018 to 3.389 GHz reaches into 3.072 to 3.328 GHz,
    # and the selection takes 0.3% more either side.
    middles = [3.50e9, 3.40e9, 3.39e9, 3.20e9, 3.01e9, 3.00e9, 2.90e9]
    table = linear_table(middles)
    grids = ring_bench.kvco_bands(table, per_band_of(table))
    assert sorted(grids) == [2, 3, 4]


def test_kvco_grid_is_aligned_on_the_middle_and_covers_the_window():
    table = linear_table([3.2e9, 3.1e9])
    grids = ring_bench.kvco_bands(table, per_band_of(table))
    # 3.2 GHz at 200 MHz/V: the window is 1.25 +-0.288 V, and the grid runs 0.1 V past it.
    assert grids[0] == pytest.approx([0.85, 0.95, 1.05, 1.15, 1.25, 1.35, 1.45, 1.55, 1.65])


def test_kvco_grid_is_finer_for_a_narrow_window():
    table = linear_table([3.2e9, 3.1e9], kvco=4e8)
    grids = ring_bench.kvco_bands(table, per_band_of(table))
    steps = {round(b - a, 3) for a, b in zip(grids[0], grids[0][1:])}
    assert steps == {ring_bench.KVCO_FINE_GRID}
    assert 1.25 in grids[0]


def test_kvco_schedule_runs_up_one_band_and_down_the_next():
    grids = {4: [1.0, 1.1, 1.2], 5: [1.0, 1.1, 1.2]}
    points, stop = ring_bench.kvco_schedule(grids, {4: 0.3e-9, 5: 0.31e-9})
    assert [(point["code"], point["vtune"]) for point in points] == [
        (4, 1.0), (4, 1.1), (4, 1.2), (5, 1.2), (5, 1.1), (5, 1.0)]
    assert points[0]["start"] - points[0]["switch"] == pytest.approx(ring_bench.KVCO_BAND_SETTLE)
    assert points[1]["start"] - points[1]["switch"] == pytest.approx(ring_bench.KVCO_SETTLE)
    assert points[3]["start"] - points[3]["switch"] == pytest.approx(ring_bench.KVCO_BAND_SETTLE)
    dwell = ring_bench.KVCO_WINDOW_MARGIN * (ring_bench.KVCO_PERIODS + 1) * 0.31e-9
    assert stop - points[-1]["start"] == pytest.approx(dwell)


def curve_of(slopes, middle=3.2e9):
    """A band on a 0.1 V grid from 0.75 to 1.75 V whose Kvco is slopes[v] between v - 0.05 and v + 0.05."""
    curve = {1.25: middle}
    for direction in (1, -1):
        vtune = 1.25
        while 0.7 < vtune + direction * 0.1 < 1.8:
            centre = round(vtune + direction * 0.05, 3)
            following = round(vtune + direction * 0.1, 3)
            curve[following] = curve[round(vtune, 3)] + direction * 0.1 * slopes(centre)
            vtune = following
    return curve


def test_window_kvco_of_a_straight_band():
    band = ring_bench.window_kvco(curve_of(lambda vtune: 2e8))
    assert band["low"] == pytest.approx(1.25 - 0.018 * 3.2e9 / 2e8)
    assert band["high"] == pytest.approx(1.25 + 0.018 * 3.2e9 / 2e8)
    assert [centre for centre, _ in band["points"]] == pytest.approx([1.0, 1.1, 1.2, 1.3, 1.4, 1.5])
    assert all(kvco == pytest.approx(2e8) for _, kvco in band["points"])


def test_kvco_figures_take_the_worst_judged_band():
    rising = curve_of(lambda vtune: 1.5e8 + 1e8 * (vtune - 1.0))
    flat = curve_of(lambda vtune: 2e8, middle=3.1e9)
    far = curve_of(lambda vtune: 2e8, middle=3.6e9)
    figures, bands = ring_bench.kvco_figures({0: far, 1: rising, 2: flat})
    assert not bands[0]["judged"] and bands[1]["judged"] and bands[2]["judged"]
    assert bands[2]["spread"] == pytest.approx(1.0)
    low = bands[1]["points"][0][1]
    high = bands[1]["points"][-1][1]
    assert figures["kvco_window_spread"] == pytest.approx(high / low)
    assert figures["kvco_window_bands"] == 2
    assert figures["kvco_window_max_mhz_per_v"] == pytest.approx(high / 1e6)


def test_window_past_the_grid_raises():
    curve = {vtune: frequency for vtune, frequency in curve_of(lambda vtune: 2e8).items() if vtune >= 1.05}
    with pytest.raises(ValueError, match="runs past"):
        ring_bench.window_kvco(curve)


def test_narrow_window_with_few_points_raises():
    with pytest.raises(ValueError, match="Kvco points"):
        ring_bench.window_kvco(curve_of(lambda vtune: 5e8))


def test_no_judged_band_raises():
    with pytest.raises(ValueError, match="overlaps"):
        ring_bench.kvco_figures({0: curve_of(lambda vtune: 2e8, middle=3.6e9)})


def test_kvco_deck_measures_every_point(tmp_path):
    deck = tmp_path / "kvco.sp"
    points, stop = ring_bench.kvco_schedule({3: [1.15, 1.25, 1.35]}, {3: 0.31e-9})
    ring_bench.write_kvco_deck(deck, "h.spice", "n.spice", 2.5, points, stop)
    text = deck.read_text()
    assert "period2 " in text and "period3 " not in text
    assert f"rise={ring_bench.KVCO_PERIODS + 1} " in text
    assert tran_stop(deck) == pytest.approx(stop)


def test_sweep_prints_the_kvco_spread(monkeypatch, tmp_path, capsys):
    outcomes = {"ring_probe": None, "ring_sweep": None}
    code, _, log = run_sweep(monkeypatch, tmp_path, outcomes)
    assert code == 0
    printed = capsys.readouterr().out
    assert "kvco_window_spread = 1.0000" in printed
    assert "kvco_window_min_mhz_per_v = 200.0000" in printed
    rows = list(csv.DictReader(open(tmp_path / "ring_kvco.csv")))
    assert rows and all(row["spread"] == "1.000" for row in rows)
    assert "kvco across the lock windows" in log.read_text()


def test_failed_kvco_fails_the_bench_after_the_drift(monkeypatch, tmp_path, capsys):
    def broken(setup, points, stop):
        raise ValueError("ngspice failed, see ring_kvco.log")

    code, _, _ = run_sweep(monkeypatch, tmp_path, {"ring_probe": None, "ring_sweep": None}, kvco=broken)
    printed = capsys.readouterr().out
    assert code == 1
    assert "kvco_window_spread" not in printed
    assert "drift_margin_pct = " in printed


def test_smooth_steps_reach_each_level():
    lines = ring_bench.smooth_steps(1.15, [(3e-9, 0.1), (6e-9, -0.2), (9e-9, 0.05)])
    expression = " ".join(line.lstrip("+").strip() for line in lines)[len("v = "):]
    for moment, level in ((1e-9, 1.15), (4e-9, 1.25), (7e-9, 1.05), (10e-9, 1.10)):
        value = eval(expression.replace("tanh", "math.tanh"), {"math": math, "time": moment})
        assert value == pytest.approx(level, abs=1e-6)


def test_kvco_decks_split_between_bands_and_start_each_from_zero():
    grids = {code: [1.05, 1.15, 1.25, 1.35, 1.45] for code in range(20, 32)}
    points, stop = ring_bench.kvco_schedule(grids, {code: 0.31e-9 for code in grids})
    decks = ring_bench.kvco_decks(points, stop)
    assert [len(group) for group, _ in decks] == [45, 15]
    for group, end in decks:
        assert group[0]["switch"] == pytest.approx(points[0]["switch"])
        assert len({point["code"] for point in group}) * 5 == len(group)
        assert end > group[-1]["start"]
    first, second = decks
    assert [point["code"] for point in first[0] + second[0]] == [point["code"] for point in points]
    assert second[1] - second[0][-1]["start"] == pytest.approx(stop - points[-1]["start"])


def stuck_then_running(tmp_path, runs, stuck_names):
    def run_deck(deck, folder, log_name, temperature=None):
        runs.append((log_name, "pulse(0 0.3m 1.3700e-10" in pathlib.Path(deck).read_text()))
        if log_name in stuck_names and len([run for run in runs if run[0] == log_name]) == 1:
            (tmp_path / log_name).write_text("doAnalyses: TRAN:  Timestep too small; time = 2.4e-07\n")
            raise ValueError(f"ngspice failed, see {log_name}")
        text = pathlib.Path(deck).read_text()
        starts = [float(value) for value in dict.fromkeys(re.findall(r"rise=1 td=(\S+)", text))]
        return "".join(f"period{index} = 3.1e-10\nlast{index} = {start + 0.3e-9:.9e}\n"
                       for index, start in enumerate(starts))
    return run_deck


def test_kvco_deck_stuck_on_a_time_step_runs_again_with_the_kick_moved(monkeypatch, tmp_path):
    grids = {code: [1.05, 1.15, 1.25, 1.35, 1.45] for code in range(20, 32)}
    points, stop = ring_bench.kvco_schedule(grids, {code: 0.31e-9 for code in grids})
    runs = []
    monkeypatch.setattr(ring_bench, "run_deck", stuck_then_running(tmp_path, runs, {"ring_kvco_2.log"}))
    frequencies = ring_bench.run_kvco(("h.spice", "n.spice", str(tmp_path), 2.5, True), points, stop)
    assert runs == [("ring_kvco_1.log", False), ("ring_kvco_2.log", False), ("ring_kvco_2.log", True)]
    assert len(frequencies) == len(points)


def test_kvco_deck_failing_otherwise_is_not_run_again(monkeypatch, tmp_path):
    points, stop = ring_bench.kvco_schedule({3: [1.15, 1.25]}, {3: 0.31e-9})
    runs = []

    def run_deck(deck, folder, log_name, temperature=None):
        runs.append(log_name)
        (tmp_path / log_name).write_text("Error: no such vector\n")
        raise ValueError(f"ngspice failed, see {log_name}")

    monkeypatch.setattr(ring_bench, "run_deck", run_deck)
    with pytest.raises(ValueError):
        ring_bench.run_kvco(("h.spice", "n.spice", str(tmp_path), 2.5, True), points, stop)
    assert runs == ["ring_kvco_1.log"]
