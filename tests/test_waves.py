import math
import subprocess

import numpy as np
import pytest

from benches import waves

RING = 3.2e9
REF = 100e6


def ring_edges(frequency=RING, start=0.0, count=3300, modulation=None):
    index = np.arange(count)
    edges = start + index / frequency
    if modulation:
        beta, tone = modulation
        edges = edges + beta / (2 * math.pi * frequency) * np.sin(2 * math.pi * tone * edges)
    return edges


def write_raw(path, names, table, points=None):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


# CROSSINGS

def test_rising_and_falling_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * math.pi * 1e9 * time)
    rise = waves.crossings(time, value, edge="rise")
    fall = waves.crossings(time, value, edge="fall")
    assert np.allclose(rise, np.arange(1, 10) * 1e-9, atol=1e-14)
    assert np.allclose(fall, np.arange(10) * 1e-9 + 0.5e-9, atol=1e-14)
    assert len(waves.crossings(time, value, edge="both")) == len(rise) + len(fall)


def test_crossing_level_is_honoured():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time / 1e-9
    assert waves.crossings(time, ramp, level=0.25)[0] == pytest.approx(0.25e-9, abs=1e-15)


@pytest.mark.parametrize("time, value", [([0, 1], [0]), ([0], [0]), ([0, 1, 2], [0, float("nan"), 1])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(waves.MeasureError):
        waves.crossings(time, value)


def test_unknown_edge_fails():
    with pytest.raises(waves.MeasureError):
        waves.crossings([0, 1], [-1, 1], edge="up")


# CYCLE COUNT AND OFFSETS

def test_cycles_per_ref_counts_exact_ratio():
    ring = ring_edges()
    ref = np.arange(2, 101) / REF
    assert waves.cycles_per_ref(ring, ref, 20) == pytest.approx(32.0, abs=1e-9)


def test_cycles_per_ref_sees_small_frequency_error_and_factor_two():
    ref = np.arange(2, 101) / REF
    assert waves.cycles_per_ref(ring_edges(RING * 1.001, count=3400), ref, 20) == pytest.approx(32.032, abs=1e-6)
    assert waves.cycles_per_ref(ring_edges(RING / 2), ref[:40], 20) == pytest.approx(16.0, abs=1e-9)


def test_cycles_per_ref_needs_enough_edges():
    with pytest.raises(waves.MeasureError):
        waves.cycles_per_ref(ring_edges(), np.arange(2, 12) / REF, 20)


def test_offsets_keep_their_sign():
    ring = ring_edges()
    ref = np.arange(2, 30) / REF
    late, _ = waves.offsets(ring, ref + 20e-12)
    early, _ = waves.offsets(ring, ref - 20e-12)
    assert np.allclose(late, 20e-12, atol=1e-16)
    assert np.allclose(early, -20e-12, atol=1e-16)


def test_unwrap_turns_a_slip_into_a_step():
    period = 1 / RING
    values = np.array([0.4, 0.45, 0.5, -0.45, -0.4]) * period
    unwrapped = waves.unwrap_offsets(values, period)
    assert np.allclose(unwrapped / period, [0.4, 0.45, 0.5, 0.55, 0.6])


# WANDER AND SETTLING

def test_wander_is_peak_to_peak_in_either_order():
    rising = np.concatenate([np.full(10, 9e-12), np.linspace(0, 3e-12, 20)])
    assert waves.wander(rising, 20) == pytest.approx(3e-12)
    assert waves.wander(rising[-20:][::-1], 20) == pytest.approx(3e-12)
    assert waves.wander(np.array([5e-12, -1e-12] * 10), 20) == pytest.approx(6e-12)


def test_wander_needs_enough_values():
    with pytest.raises(waves.MeasureError):
        waves.wander(np.zeros(5), 20)


def test_settle_time_of_a_decay():
    times = np.arange(100) * 10e-9
    values = 30e-12 * np.exp(-times / 100e-9)
    settled = waves.settle_time(times, values, 0.0, 1e-12)
    assert settled == pytest.approx(math.ceil(100e-9 * math.log(30) / 10e-9) * 10e-9)


def test_settle_time_fails_when_still_moving():
    with pytest.raises(waves.MeasureError):
        waves.settle_time(np.arange(3), [0, 0, 5], 0, 1)


# SPUR

def test_spur_of_a_known_modulation():
    for beta, expected in ((0.02, -40.0), (0.04, 20 * math.log10(0.02))):
        edges = ring_edges(count=6401, modulation=(beta, REF))
        assert waves.spur_dbc(edges, REF) == pytest.approx(expected, abs=0.1)


def test_spur_picks_the_larger_harmonic_in_either_order():
    index = np.arange(6401)
    base = index / RING
    for first, second in ((0.01, 0.03), (0.03, 0.01)):
        edges = base + (first * np.sin(2 * math.pi * REF * base) + second * np.sin(4 * math.pi * REF * base)) / (2 * math.pi * RING)
        assert waves.spur_dbc(edges, REF, harmonics=2) == pytest.approx(20 * math.log10(0.015), abs=0.1)


def test_spur_needs_whole_periods():
    with pytest.raises(waves.MeasureError):
        waves.spur_dbc(ring_edges(count=500), REF)


# POWER

def test_power_from_a_supply_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -10e-3)
    assert waves.mean_power(time, 2.5, current, 0, 10e-9) == pytest.approx(25e-3)
    assert waves.mean_power(time, 2.5, -current, 0, 10e-9) == pytest.approx(-25e-3)


def test_power_window_must_lie_inside_the_run():
    with pytest.raises(waves.MeasureError):
        waves.mean_power(np.linspace(0, 1, 5), 1.0, np.zeros(5), 0.5, 2.0)


# RAW FILES

def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table)
    data = waves.read_raw(tmp_path / "a.raw")
    assert np.allclose(data["v(out)"], np.arange(5.0))


def test_cut_off_raw_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table, points=9)
    with pytest.raises(waves.MeasureError):
        waves.read_raw(tmp_path / "a.raw")


def test_text_file_is_not_raw(tmp_path):
    (tmp_path / "a.raw").write_text("Title: nothing\n")
    with pytest.raises(waves.MeasureError):
        waves.read_raw(tmp_path / "a.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_raw(tmp_path / "none.raw")


def test_raw_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc step\nv1 in 0 pulse(0 1 0 1p 1p 1 2)\nr1 in out 1k\nc1 out 0 1p\n"
                    ".control\nset filetype=binary\ntran 1p 5n\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    data = waves.read_raw(tmp_path / "rc.raw")
    half = waves.crossings(data["time"], data["v(out)"], level=0.5)[0]
    assert half == pytest.approx(1e-9 * math.log(2), rel=0.01)


def test_spur_with_a_settling_drift_removed():
    ring = 3.2e9
    index = np.arange(5 * 32 + 1)
    ideal = index / ring
    drift = 60e-12 * (index / index[-1]) ** 2
    tone = 0.1e-12 * np.sin(2 * math.pi * 100e6 * ideal)
    clean = waves.spur_dbc(ideal + tone, 100e6, trend=2)
    drifting = waves.spur_dbc(ideal + tone + drift, 100e6, trend=2)
    beta = 2 * math.pi * ring * 0.1e-12
    assert clean == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    assert drifting == pytest.approx(clean, abs=1.0)
    # a straight line leaves the drift in and reads it as a spur
    assert waves.spur_dbc(ideal + tone + drift, 100e6, trend=1) > clean + 6
