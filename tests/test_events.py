import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.events import Loop, LoopParameters, ParameterError, pulse_width_s
from tb import loop_params


def parameters(**changes):
    source = loop_params.defaults("tt")
    source.update(changes)
    return source


def open_loop(source, vtune=1.25, phase=0.0):
    loop = Loop(LoopParameters.from_dict(source), vtune=vtune, phase=phase)
    loop.set_controls(33, 3, vt_pre=False, fcp_en=False, pfd_en=False, ss_en=False, wide=False, pfd_clr=False)
    return loop


def total_charge(loop):
    return loop.p.c1_f * loop.vc1 + loop.p.c2_f * loop.vtune


# FILTER AND TRANSCONDUCTOR

@pytest.mark.parametrize("error", [0.02, -0.02, 0.2, -0.2])
def test_sampler_pulse_against_closed_form(error):
    # 0.02 periods stays linear, 0.2 periods hits the clamp
    source = parameters()
    loop = open_loop(source, phase=1000 + error)
    loop.ss_en = True
    loop.reference_edge()
    p = loop.p
    drive = p.gm_a_per_v[3] * p.sampler_gain_v_per_rad * math.sin(2 * math.pi * error)
    current = -max(-p.clamp_a, min(p.clamp_a, drive))
    assert math.copysign(1, current) == -math.copysign(1, error)

    # nothing flows before the pulse delay, then one d4 period of the ring as it runs
    width = pulse_width_s(p, loop.frequency())
    loop.advance(p.pulse_delay_s)
    assert loop.vtune == 1.25
    loop.advance(p.pulse_delay_s + width)
    c_total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / c_total
    jump = current * width / c_total + current * p.r1_ohm * (p.c1_f / c_total) ** 2 * (
        1 - math.exp(-width / tau))
    assert loop.vtune - 1.25 == pytest.approx(jump, rel=1e-6)

    # the charge ends up shared over C1 and C2
    loop.advance(p.pulse_delay_s + width + 40 * tau)
    assert loop.vtune - 1.25 == pytest.approx(current * width / c_total, rel=1e-4)
    assert loop.vc1 == pytest.approx(loop.vtune, abs=1e-9)


def test_filter_against_numerical_solution():
    source = parameters()
    loop = open_loop(source, vtune=1.0)
    loop.vc1 = 1.3
    p = loop.p
    current = 20e-6
    dt = 15e-9
    vtune, vc1, _ = loop._filter(current, dt)

    def derivative(_, state):
        v, u = state
        through_r1 = (v - u) / p.r1_ohm
        return [(current - through_r1) / p.c2_f, through_r1 / p.c1_f]

    solution = solve_ivp(derivative, (0, dt), [1.0, 1.3], rtol=1e-10, atol=1e-13)
    assert vtune == pytest.approx(solution.y[0, -1], abs=1e-7)
    assert vc1 == pytest.approx(solution.y[1, -1], abs=1e-7)


# FLL PUMP

def run_to_phase(loop, target):
    while loop.phase < target - 1e-9:
        loop.advance(loop.t + loop.time_to_phase(target))


def test_fll_alone_slews_at_pump_current():
    # R1 is cut so that the proportional step stays off the rail. No reference edge comes,
    # so the PFD holds down from the first divider edge and pumps outside every window.
    source = parameters(r1_ohm=400.0)
    loop = open_loop(source, phase=0.5)
    loop.set_controls(10, 3, vt_pre=False, fcp_en=True, pfd_en=True, ss_en=False, wide=False, pfd_clr=False)
    p = loop.p
    high = p.window_acq_t[1]
    run_to_phase(loop, p.ratio + high)
    t0, phase0, charge0, pumped0 = loop.t, loop.phase, total_charge(loop), loop.pumped

    windows = 4
    run_to_phase(loop, (windows + 2) * p.ratio + high)
    duration = loop.t - t0
    removed = charge0 - total_charge(loop)
    assert loop.far
    assert loop.vtune < 1.25
    assert removed == pytest.approx(loop.pumped - pumped0, rel=1e-9)

    # Ring periods spent in the windows, converted at the mean frequency of the run.
    inside = (windows + 1) * (high - p.window_acq_t[0]) * duration / (loop.phase - phase0)
    assert removed == pytest.approx(p.fcp_a * (duration - inside), rel=1e-3)


def test_pump_silent_inside_window():
    source = parameters()
    loop = open_loop(source, phase=-0.2)
    loop.set_controls(33, 3, vt_pre=False, fcp_en=True, pfd_en=True, ss_en=False, wide=False, pfd_clr=False)
    loop.reference_edge()
    loop.advance(0.5 / loop.frequency())
    assert loop.pumped == 0.0
    assert not loop.far


def test_lock_window_hides_what_acquisition_pumps():
    source = parameters()
    for wide, expected in ((False, True), (True, False)):
        loop = open_loop(source, phase=-0.5)
        loop.set_controls(33, 3, vt_pre=False, fcp_en=True, pfd_en=True, ss_en=False, wide=wide, pfd_clr=False)
        loop.reference_edge()
        loop.advance(1.0 / loop.frequency())
        assert (loop.pumped > 0) == expected
        assert loop.far == expected


# SWEEP SOURCES

@pytest.mark.parametrize("up", [True, False])
def test_sweep_slope_from_current_and_capacitance(up):
    source = parameters()
    loop = open_loop(source)
    p = loop.p
    loop.set_controls(33, 3, vt_pre=False, fcp_en=False, pfd_en=False, ss_en=False, wide=False, pfd_clr=False,
                      sweep_up=up, sweep_dn=not up)
    current = p.sweep_current_a if up else -p.sweep_current_a
    charge0 = total_charge(loop)

    # After the step across R1 has settled, both nodes slew at I / (C1 + C2).
    settled = 20 * loop.tau
    loop.advance(settled)
    v0, u0 = loop.vtune, loop.vc1
    span = 300e-9
    loop.advance(settled + span)
    slope = current / (p.c1_f + p.c2_f)
    assert (loop.vtune - v0) / span == pytest.approx(slope, rel=1e-6)
    assert (loop.vc1 - u0) / span == pytest.approx(slope, rel=1e-6)
    assert loop.vtune - loop.vc1 == pytest.approx(current * loop.tau / p.c2_f, rel=1e-6)
    assert total_charge(loop) - charge0 == pytest.approx(current * (settled + span), rel=1e-9)
    assert loop.swept == pytest.approx(current * (settled + span), rel=1e-9)
    assert loop.pumped == 0.0


def test_sweep_sources_both_on_are_flagged_and_cancel():
    loop = open_loop(parameters())
    loop.set_controls(33, 3, vt_pre=False, fcp_en=False, pfd_en=False, ss_en=False, wide=False, pfd_clr=False,
                      sweep_up=True, sweep_dn=True)
    loop.advance(100e-9)
    assert loop.sweep_clashes == 1
    assert loop.vtune == 1.25


def test_sweep_held_by_the_preset():
    loop = open_loop(parameters())
    loop.set_controls(33, 3, vt_pre=True, fcp_en=False, pfd_en=False, ss_en=False, wide=False, pfd_clr=False,
                      sweep_dn=True)
    loop.advance(100e-9)
    assert loop.vtune == loop.p.vtune_mid
    assert loop.swept == 0.0


# SAMPLER CHARACTERISTIC

@pytest.mark.parametrize("gain", [0.329, 0.515, 0.569, 0.2])
def test_calibration_duty_over_a_swept_phase(gain):
    from model.calibration import expected_duty

    # The ring runs off the ratio by an irrational fraction of a period per sample, so the sampled
    # phase covers the period evenly.
    # the comparator reads the hold's own gain when the parameters give one, so it is set to this one
    source = parameters(sampler_gain_v_per_rad=gain, count_gain_v_per_rad=gain)
    loop = open_loop(source, phase=0.1)
    loop.cal = True
    p = loop.p
    period = 1.0 / p.ref_hz
    advance = p.ratio + (math.sqrt(5) - 1) / 2
    target = advance * p.ref_hz
    grid = np.linspace(p.vtune_low, p.vtune_high, 4001)
    loop.vtune = loop.vc1 = float(np.interp(target, [loop.frequency(v) for v in grid], grid))
    samples = 4096
    high = 0
    for n in range(1, samples + 1):
        loop.advance(n * period)
        loop.reference_edge()
        high += loop.ssok
    assert high / samples == pytest.approx(expected_duty(gain, p.cal_threshold_v), abs=2e-3)


def test_window_comparator_without_cal():
    loop = open_loop(parameters(sampler_gain_v_per_rad=0.2, count_gain_v_per_rad=0.2), phase=1000.2)
    loop.reference_edge()
    assert not loop.ssok
    loop.cal = True
    loop.reference_edge()
    assert loop.ssok



@pytest.mark.parametrize("start, null", [(0.12, 0.0), (-0.3, 0.0), (0.45, 0.0), (0.55, 1.0)])
def test_sampler_settles_on_nearest_falling_crossing(start, null):
    source = parameters()
    loop = open_loop(source, phase=start)
    p = loop.p

    # start at the vtune that gives exactly the ratio
    target = p.ratio * p.ref_hz
    grid = np.linspace(p.vtune_low, p.vtune_high, 4001)
    frequencies = [loop.frequency(v) for v in grid]
    loop.vtune = loop.vc1 = float(np.interp(target, frequencies, grid))
    loop.ss_en = True
    period = 1.0 / p.ref_hz
    for n in range(1, 400):
        loop.advance(n * period)
        loop.reference_edge()
    error = loop.phase - round(loop.phase)
    assert round(loop.phase - error) % p.ratio == round(null) % p.ratio
    assert abs(error) < 1e-3
    assert loop.ssok


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(parameters()))
    loaded = LoopParameters.from_json(path)
    assert loaded.fcp_a == parameters()["fcp_a"]
    assert loaded.band_mid_hz.shape == (64,)


@pytest.mark.parametrize("key", ["fcp_a", "band_mid_hz", "window_lock_t", "corner", "gm_a_per_v", "cal_threshold_v",
                                 "sweep_current_a"])
def test_missing_parameter_fails(key):
    source = parameters()
    del source[key]
    with pytest.raises(ParameterError, match=key):
        LoopParameters.from_dict(source)


@pytest.mark.parametrize("key, value", [
    ("c1_f", "36p"),
    ("r1_ohm", float("nan")),
    ("clamp_a", -30e-6),
    ("band_low_hz", [3e9] * 63),
    ("window_acq_t", [0.3, -0.3]),
    ("ratio", 32.5),
    ("ssok_deg", True),
    ("gm_a_per_v", [100e-6] * 8),
    ("sweep_current_a", 0.0),
])
def test_garbled_parameter_fails(key, value):
    source = parameters()
    source[key] = value
    with pytest.raises(ParameterError, match=key):
        LoopParameters.from_dict(source)


def test_band_tuning_the_wrong_way_fails():
    source = parameters()
    source["band_high_hz"], source["band_low_hz"] = source["band_low_hz"], source["band_high_hz"]
    with pytest.raises(ParameterError, match="tune upward"):
        LoopParameters.from_dict(source)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(parameters())[:-20])
    with pytest.raises(ParameterError, match="not JSON"):
        LoopParameters.from_json(path)


# BENCH FIGURES

def test_bench_keeps_the_worst_in_either_order():
    import logging
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    from logic_bench import Record

    for values in ((23.4, 41.0, 30.2), (41.0, 30.2, 23.4)):
        record = Record(logging.getLogger("test"))
        for value in values:
            record.figure("gate_shut_ns", value)
        assert record.figures["gate_shut_ns"] == 41.0


# BAND TABLES

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_tables_reach_the_reference_range(corner):
    source = loop_params.defaults(corner)
    loaded = LoopParameters.from_dict(source)
    for ref_hz in (96e6, 104e6):
        target = loaded.ratio * ref_hz
        nearest = min(range(1, 63), key=lambda code: abs(loaded.band_mid_hz[code] - target))
        assert abs(loaded.band_mid_hz[nearest] / target - 1) < 0.01
    assert (loop_params.CASES / f"bands_{corner}.csv").read_text().startswith("# Generated by tb/band_tables.py")


def test_band_table_with_a_missing_code_fails(tmp_path):
    from tb.band_tables import TableError, read_ring_bands

    lines = (loop_params.CASES / "bands_tt.csv").read_text().splitlines()
    path = tmp_path / "ring_bands.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("17,")) + "\n")
    with pytest.raises(TableError, match="codes"):
        read_ring_bands(path)
