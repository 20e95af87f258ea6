import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import common, transistor_run as run
from benches.common import BenchError, PERIOD, REF_HZ

VDD, VCC = 1.2, 2.5
STEP = 1e-12
EDGE = 20e-12
CLOCK_DELAY = 300e-12     # ref to the sampler clock's 50% crossing
REF_DELAY = 500e-12       # ref to the PFD's delayed reference
SAMPLER_DELAY = 11e-12
REF_LAG = 30e-12          # the reference source's delay to its mid-supply crossing


def setup(tmp_path=None):
    return SimpleNamespace(mode="transistor", vdd=VDD, vcc=VCC, folder=tmp_path)


def step_at(time_axis, moments, high, width=None):
    """Logic wave whose 50% crossings rise at each moment and fall width later (or never)."""
    wave = np.zeros_like(time_axis)
    for moment in moments:
        wave += np.clip((time_axis - moment) / EDGE + 0.5, 0, 1)
        if width is not None:
            wave -= np.clip((time_axis - moment - width) / EDGE + 0.5, 0, 1)
    return high * wave


def pre_run(ring_hz=3.2e9, window_period=None, probe=True, window=True, phase=0.3):
    """Pre-run waves: the ring from its kick, one probe edge, and acquisition windows every 32 ring periods."""
    time_axis = np.arange(0, run.PLACE, STEP)
    ring = np.sin(2 * math.pi * ring_hz * time_axis + phase)
    period = window_period or 32 / ring_hz
    opens = np.arange(5.1e-9, run.PLACE - 0.3e-9, period)
    edges = [run.PROBE_EDGE + REF_LAG] if probe else []
    data = {"time": time_axis, "v(ref)": step_at(time_axis, edges, VDD),
            "v(xdut.xcore.sclk)": step_at(time_axis, [edge + CLOCK_DELAY for edge in edges], VCC),
            "v(xdut.xcore.xpfd.refd)": step_at(time_axis, [edge + REF_DELAY for edge in edges], VDD),
            "v(xdut.xcore.a0p)": 0.5 * ring, "v(xdut.xcore.a0n)": -0.5 * ring,
            "v(xdut.xcore.xpfd.wind)": step_at(time_axis, opens if window else [], VDD, 0.25 / ring_hz),
            "v(xdut.xcore.win)": step_at(time_axis, opens if window else [], VDD, 0.25 / ring_hz)}
    return data, opens, 1 / ring_hz


# PLACEMENT

def test_first_edge_lies_start_error_after_the_null_nearest_the_carried_window():
    data, opens, period = pre_run()
    placed = run.place_reference(data, setup(), SAMPLER_DELAY)
    first = placed["first_edge"]
    assert run.PLACE + run.ENABLE_LEAD <= first < run.PLACE + run.ENABLE_LEAD + REF_DELAY + 34 * period
    # The sampling instant of the first edge sits START_ERROR periods after a falling crossing of phase 0.
    assert placed["ref_lag_ps"] == pytest.approx(REF_LAG * 1e12, abs=1.5)
    sample = first + REF_LAG + CLOCK_DELAY + SAMPLER_DELAY
    phase = (2 * math.pi * 3.2e9 * sample + 0.3) / (2 * math.pi)
    after_fall = (phase - 0.5) % 1.0
    assert after_fall == pytest.approx(run.START_ERROR, abs=2e-3)
    # Its null, seen at the PFD, lies within half a ring period of a window centre carried on whole windows.
    null_at_pfd = first + REF_LAG - run.START_ERROR * period + REF_DELAY
    centre = opens[-1] + 0.125 * period
    windows = (null_at_pfd - centre) / (32 * period)
    assert abs(windows - round(windows)) * 32 * period <= 0.5 * period + 1e-12
    assert placed["sample_path_ps"] == pytest.approx((CLOCK_DELAY + SAMPLER_DELAY) * 1e12, abs=1.5)
    assert placed["ref_path_ps"] == pytest.approx(REF_DELAY * 1e12, abs=1.5)


@pytest.mark.parametrize("ring_hz, percent", [(3.232e9, 1.0), (3.168e9, -1.0)])
def test_free_running_ring_against_the_fit_keeps_its_sign(ring_hz, percent):
    data, _, _ = pre_run(ring_hz)
    placed = run.place_reference(data, setup(), SAMPLER_DELAY)
    assert placed["free_vs_fit_pct"] == pytest.approx(percent, abs=0.01)
    assert placed["free_vs_fit_abs_pct"] == pytest.approx(abs(percent), abs=0.01)
    assert placed["free_ghz"] == pytest.approx(ring_hz / 1e9, rel=1e-5)


def test_placement_fails_without_a_probe_edge_or_a_window():
    with pytest.raises(BenchError):
        run.place_reference(pre_run(probe=False)[0], setup(), SAMPLER_DELAY)
    with pytest.raises(BenchError):
        run.place_reference(pre_run(window=False)[0], setup(), SAMPLER_DELAY)


def test_free_period_from_steady_crossings():
    crossings = 4e-9 + np.arange(40) * 312.5e-12
    assert run.free_period(crossings) == pytest.approx(312.5e-12, rel=1e-9)
    assert run.free_period(crossings + 1e-15 * np.sin(np.arange(40))) == pytest.approx(312.5e-12, rel=1e-4)


def test_free_period_refuses_a_drifting_ring_or_too_few_crossings():
    index = np.arange(40)
    with pytest.raises(BenchError):
        run.free_period(4e-9 + index * 312.5e-12 * (1 + 0.003 * index))
    with pytest.raises(BenchError):
        run.free_period(4e-9 + np.arange(10) * 312.5e-12)


# OPERATING POINT

USAGE = """Total iterations = 2630
Transient iterations = 30
Total analysis time (seconds) = 26.9
Transient analysis time = 3.4
"""


def test_operating_point_is_the_whole_analysis_less_the_transient():
    usage = run.operating_point_usage(USAGE)
    assert usage["op_iterations"] == 2600
    assert usage["op_s"] == pytest.approx(23.5)


def test_operating_point_usage_needs_every_line():
    with pytest.raises(BenchError):
        run.operating_point_usage(USAGE.replace("Transient iterations", "Transient steps"))
    with pytest.raises(BenchError):
        run.operating_point_usage("")


# TEN CYCLES

def ten_cycles(errors_s, pump_cycle=3, pump_charge=20e-15, supply_ma=(30.0, 5.0), tmp_path=None):
    """The run proper: reference edges at 100 MHz and a ring whose sampled error is errors_s at each edge."""
    first = run.PLACE + 3e-9
    ref = first + np.arange(run.TEN + 1) / REF_HZ
    instants = ref + CLOCK_DELAY + SAMPLER_DELAY
    stop = ref[-1] + 0.6 / REF_HZ
    time_axis = np.arange(0, stop, STEP)
    # The ring's phase, in cycles, has its falling crossing errors_s before each sampling instant.
    falls = instants - np.asarray(errors_s)
    nominal = np.round(falls / PERIOD)
    knots = np.concatenate([[0.0], falls, [stop]])
    cycles = np.concatenate([[0.0], nominal, [nominal[-1] + (stop - falls[-1]) / PERIOD]])
    phase = np.interp(time_axis, knots, cycles)
    ring = -np.sin(2 * math.pi * phase)
    opens = ref + REF_DELAY - 0.3 * PERIOD
    current = np.zeros_like(time_axis)
    pulse = (time_axis >= ref[pump_cycle] + 1e-9) & (time_axis < ref[pump_cycle] + 2e-9)
    current[pulse] = -pump_charge / 1e-9
    return {"time": time_axis, "v(ref)": step_at(time_axis, ref, VDD, 0.5 / REF_HZ),
            "v(xdut.xcore.sclk)": step_at(time_axis, ref + CLOCK_DELAY, VCC, 0.5 / REF_HZ),
            "v(xdut.xcore.xpfd.refd)": step_at(time_axis, ref + REF_DELAY, VDD, 0.5 / REF_HZ),
            "v(xdut.xcore.a0p)": 0.5 * ring, "v(xdut.xcore.a0n)": -0.5 * ring,
            "v(xdut.c0p)": 0.5 * np.sin(2 * math.pi * phase), "v(xdut.c0n)": -0.5 * np.sin(2 * math.pi * phase),
            "v(xdut.xcore.xpfd.wind)": step_at(time_axis, opens, VDD, 0.7 * PERIOD),
            "v(xdut.xcore.win)": step_at(time_axis, opens, VDD, 0.7 * PERIOD),
            "i(v.xdut.xcore.vfll)": current, "v(vtune)": np.full_like(time_axis, 1.2),
            "i(vcc)": np.full_like(time_axis, -supply_ma[0] * 1e-3), "i(vdd)": np.full_like(time_axis, -supply_ma[1] * 1e-3)}


def test_ten_cycle_figures_of_a_known_response(tmp_path):
    errors = 25e-12 * np.exp(-np.arange(run.TEN + 1) / 4)
    figures, measured = run.ten_cycle_figures(ten_cycles(errors), setup(tmp_path), SAMPLER_DELAY)
    assert measured == pytest.approx(errors, abs=0.2e-12)
    assert figures["start_err_ps"] == pytest.approx(25, abs=0.2)
    assert figures["correction"] == pytest.approx(1 - math.exp(-run.TEN / 4), abs=0.01)
    assert figures["cycles_per_ref"] == pytest.approx(32 + (errors[-1] - errors[0]) / PERIOD / run.TEN, abs=1.5e-3)
    assert figures["fll_charge_fc"] == pytest.approx(20, rel=0.01)
    assert figures["power_mw"] == pytest.approx(30 * VCC + 5 * VDD, rel=1e-3)
    assert figures["acq_edge_lo_t"] == pytest.approx(-0.3 + errors.max() / PERIOD, abs=0.01)
    assert figures["acq_edge_hi_t"] == pytest.approx(0.4 + errors.min() / PERIOD, abs=0.01)
    assert (tmp_path / "errors.csv").read_text().count("\n") == run.TEN + 2


def test_a_growing_error_gives_a_negative_correction(tmp_path):
    errors = -20e-12 * (1 + 0.05 * np.arange(run.TEN + 1))
    figures, _ = run.ten_cycle_figures(ten_cycles(errors), setup(tmp_path), SAMPLER_DELAY)
    assert figures["start_err_ps"] == pytest.approx(20, abs=0.2)
    assert figures["correction"] == pytest.approx(-0.5, abs=0.02)


def test_fll_charge_is_the_largest_of_either_sign(tmp_path):
    errors = np.full(run.TEN + 1, 25e-12)
    pumped_down, _ = run.ten_cycle_figures(ten_cycles(errors, pump_charge=-35e-15), setup(tmp_path), SAMPLER_DELAY)
    pumped_up, _ = run.ten_cycle_figures(ten_cycles(errors, pump_charge=12e-15), setup(tmp_path), SAMPLER_DELAY)
    assert pumped_down["fll_charge_fc"] == pytest.approx(35, rel=0.01)
    assert pumped_up["fll_charge_fc"] == pytest.approx(12, rel=0.01)


def test_a_short_run_fails(tmp_path):
    data = ten_cycles(np.full(run.TEN + 1, 25e-12))
    end = np.searchsorted(data["time"], run.PLACE + 3e-9 + (run.TEN - 1.5) / REF_HZ)
    short = {name: values[:end] for name, values in data.items()}
    with pytest.raises(BenchError):
        run.ten_cycle_figures(short, setup(tmp_path), SAMPLER_DELAY)


# BAND PICK AND FIT

def ring_curve(vtune):
    """A band whose frequency has a varactor step near 1.0 V that no quadratic over the whole range follows."""
    vtune = np.asarray(vtune, dtype=float)
    return 3.15e9 + 150e6 * (vtune - 1.25) + 60e6 * np.tanh((vtune - 1.0) / 0.08)


def fake_points(curve, calls):
    def points(setup, band, tunes):
        calls.append((band, list(tunes)))
        return curve(band, np.asarray(tunes, dtype=float)), np.full(len(tunes), 0.25)
    return points


def test_fit_hits_the_target_where_the_wide_quadratic_misses(monkeypatch):
    calls = []
    monkeypatch.setattr(common, "ring_points", fake_points(lambda band, tunes: ring_curve(tunes), calls))
    fit, vtune = common.fit_band(None, 33)
    assert ring_curve(vtune) == pytest.approx(common.TARGET_HZ, rel=3e-4)
    wide = np.polyfit(np.array(common.FIT_TUNES) - common.MID_TUNE, ring_curve(common.FIT_TUNES), 2)
    wide_root = min((root.real for root in np.roots([wide[0], wide[1], wide[2] - common.TARGET_HZ]) + common.MID_TUNE
                     if 0.6 <= root.real <= 1.9), key=lambda root: abs(root - 1.25))
    assert abs(ring_curve(wide_root) / common.TARGET_HZ - 1) > 3e-3
    assert len(calls) == 2 and calls[1][1][1] - calls[1][1][0] == pytest.approx(common.LOCAL_SPAN)
    local = fit["fcenter"] + fit["kvco"] * (vtune - common.MID_TUNE) + fit["kcurve"] * (vtune - common.MID_TUNE) ** 2
    assert local == pytest.approx(common.TARGET_HZ, rel=1e-6)
    aim, span = calls[1][1][1], common.LOCAL_SPAN
    chord = (ring_curve(aim + span) - ring_curve(aim - span)) / (2 * span)
    assert fit["kvco"] + 2 * fit["kcurve"] * (aim - common.MID_TUNE) == pytest.approx(chord, rel=1e-6)
    assert fit["swing"] == pytest.approx(0.25)


def test_fit_refuses_a_band_that_tunes_the_wrong_way_or_misses_the_target(monkeypatch):
    monkeypatch.setattr(common, "ring_points", fake_points(lambda band, tunes: 6.4e9 - ring_curve(tunes), []))
    with pytest.raises(BenchError):
        common.fit_band(None, 33)
    monkeypatch.setattr(common, "ring_points", fake_points(lambda band, tunes: ring_curve(tunes) + 0.5e9, []))
    with pytest.raises(BenchError):
        common.fit_band(None, 33)


def band_frequency(band, tunes):
    return 4.6e9 / np.sqrt(1 + band / 40) + 0 * tunes


@pytest.mark.parametrize("shift", [-0.004, 0.004])
def test_pick_takes_the_nearer_of_the_last_two_codes(monkeypatch, shift):
    curve = lambda band, tunes: band_frequency(band, tunes) * (1 + shift)
    calls = []
    monkeypatch.setattr(common, "ring_points", fake_points(curve, calls))
    band, tried = common.pick_band(None)
    codes = np.arange(1, 63)
    best = codes[np.argmin(np.abs(curve(codes, 1.25) - common.TARGET_HZ))]
    assert band == best
    assert len(calls) <= 8 and all(tunes == [common.MID_TUNE] for _, tunes in calls)
    assert tried[band] == pytest.approx(float(curve(band, 1.25)))


def test_ring_points_read_each_point_and_refuse_a_missing_one():
    assert common.parse_points("point 3.2e9 0.25\npoint 3.3e9 0.24\n", 33, [1.0, 1.5])[0] == pytest.approx([3.2e9, 3.3e9])
    with pytest.raises(BenchError):
        common.parse_points("point 3.2e9 0.25\n", 33, [1.0, 1.5])
    with pytest.raises(BenchError):
        common.parse_points("point 3.2e9 0.25\npoint failed 0.24\n", 33, [1.0, 1.5])
    with pytest.raises(BenchError):
        common.parse_points("point 3.2e9 0.25\npoint nan 0.24\n", 33, [1.0, 1.5])


def test_band_deck_feeds_and_loads_the_ring_as_the_whole_deck_does():
    setup = SimpleNamespace(vcc=VCC, head=lambda title: [f"* {title}", ".include h", ".include n"])
    deck = common.band_deck(setup, 0b100101, [1.0, 1.5])
    lines = deck.split("\n")
    assert any(line.startswith("xbias vcc 0 vcc vbg ib ib_buf0") and line.endswith(" bias") for line in lines)
    assert sum(line.startswith("xbuf") and " ib_buf" in line for line in lines) == 4
    assert sum(line.startswith("xfollow") for line in lines) == 4
    assert any(line.startswith("xgate vcc 0 gate_ref vcc o0p o0n") for line in lines)
    assert [line for line in lines if line.startswith("i") and " 50u" in line] == ["igate vcc gate_ref 50u"]
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vb")}
    assert levels == {"vb0": str(VCC), "vb1": "0", "vb2": str(VCC), "vb3": "0", "vb4": "0", "vb5": str(VCC)}
    assert f"tran {common.BAND_STEP} {common.BAND_STOP} 0 {common.BAND_STEP}" in deck
    assert "foreach tune 1.0 1.5" in deck


# MODEL COMPARISON

def test_drift_follows_the_ring_against_the_target():
    assert run.drift_per_cycle(3.2032e9) == pytest.approx(32 * (1 / 3.2e9 - 1 / 3.2032e9))
    assert run.drift_per_cycle(3.2032e9) == pytest.approx(9.99e-12, rel=1e-3)
    assert run.drift_per_cycle(3.1968e9) == pytest.approx(-10.01e-12, rel=1e-3)
    assert run.drift_per_cycle(3.2e9) == 0
    with pytest.raises(BenchError):
        run.drift_per_cycle(float("nan"))


def test_model_response_adds_the_drift_as_a_step_every_cycle(monkeypatch):
    def halving(point, step_s, cycles=40):
        return np.arange(cycles) * 1e-8, step_s * 0.5 ** np.arange(cycles)
    monkeypatch.setattr(run.step, "phase_step_response", halving)
    alone = run.model_response(None, 20e-12, 0.0, 4)
    assert alone == pytest.approx([20e-12, 10e-12, 5e-12, 2.5e-12])
    drifting = run.model_response(None, 20e-12, 4e-12, 4)
    assert drifting == pytest.approx([20e-12, 14e-12, 11e-12, 9.5e-12])
    against = run.model_response(None, 20e-12, -4e-12, 4)
    assert against == pytest.approx([20e-12, 6e-12, -1e-12, -4.5e-12])


def test_a_slow_code_runs_once_more_for_longer(tmp_path, monkeypatch):
    decks = []

    def ngspice(deck, folder, name):
        decks.append((name, deck))
        if common.BAND_LONG_STOP not in deck:
            (folder / f"{name}.log").write_text(" meas tran t2 when d=0 rise=18 failed!\n")
            raise BenchError("ngspice failed")
        return "point 2.1e9 0.26\n"

    monkeypatch.setattr(common, "run_ngspice", ngspice)
    setup = SimpleNamespace(vcc=VCC, folder=tmp_path, head=lambda title: [f"* {title}", ".include h", ".include n"])
    freqs, _ = common.ring_points(setup, 62, [1.25])
    assert freqs == pytest.approx([2.1e9])
    assert [name for name, _ in decks] == ["band_62", "band_62_long"]


def test_a_band_deck_that_fails_otherwise_is_not_rerun(tmp_path, monkeypatch):
    def ngspice(deck, folder, name):
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise BenchError("ngspice failed")

    monkeypatch.setattr(common, "run_ngspice", ngspice)
    setup = SimpleNamespace(vcc=VCC, folder=tmp_path, head=lambda title: [f"* {title}", ".include h", ".include n"])
    with pytest.raises(BenchError):
        common.ring_points(setup, 62, [1.25])
