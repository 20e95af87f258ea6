import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop_measures
from benches.common import BenchError
from benches.model_bench import figures
from model import gain_table
from model.bands import kvco_hz_per_v, tuning_curve
from model.continuous import OperatingPoint
from model.events import Loop
from model.step import held_sample
from model.events import LoopParameters as EventParameters
from model.events import ParameterError as EventParameterError
from model.parameters import LoopParameters, ParameterError, from_dict
from tb import loop_params

VDD, VCC = 1.2, 2.5
RING = 3.2e9


# CYCLE FIGURES

def ramp(time_axis, edges, low, high, width=20e-12):
    """Rising at each (start, stop) pair's start and falling at its stop, centred on the given instants."""
    value = np.full(time_axis.shape, float(low))
    for start, stop in edges:
        rise = np.clip((time_axis - start) / width + 0.5, 0, 1)
        fall = np.clip((time_axis - stop) / width + 0.5, 0, 1)
        value += (high - low) * (rise - fall)
    return value


def synthetic_loop(lag_s=20e-12, clock_s=150e-12, delay_s=1.0e-9, width_s=1.25e-9, held_v=0.1):
    time_axis = np.arange(0, 36e-9, 1e-12)
    refs = [5e-9, 15e-9, 25e-9]
    period = 1 / RING
    crossing = refs[0] + clock_s + lag_s
    ring = -0.4 * np.sin(2 * math.pi * (time_axis - crossing) / period)
    held = np.full(time_axis.shape, 0.3)
    for edge in refs:
        held[(time_axis > edge + 0.5e-9) & (time_axis < edge + 3e-9)] = held_v
    return {
        "time": time_axis,
        "v(ref)": ramp(time_axis, [(edge, edge + 5e-9) for edge in refs], 0, VDD, 50e-12),
        "v(sclk)": ramp(time_axis, [(edge + clock_s, edge + clock_s + 5e-9) for edge in refs], 0, VCC),
        "v(a0p)": 2.0 + ring / 2, "v(a0n)": 2.0 - ring / 2,
        "v(held_p)": 1.5 + held / 2, "v(held_n)": 1.5 - held / 2,
        "v(pulse)": ramp(time_axis, [(edge + delay_s, edge + delay_s + width_s) for edge in refs], 0, VCC),
    }


@pytest.mark.parametrize("lag_s", [20e-12, -60e-12])
def test_cycle_figures_of_a_known_loop(lag_s):
    rows = loop_measures.cycle_figures(synthetic_loop(lag_s=lag_s), VDD, VCC, 1 / RING)
    assert len(rows) == 3
    for row in rows:
        assert row["clock_delay_s"] == pytest.approx(150e-12, abs=0.5e-12)
        assert row["lag_rad"] == pytest.approx(2 * math.pi * lag_s * RING, abs=0.01)
        assert row["pulse_s"] == pytest.approx(1.25e-9, abs=1e-12)
        assert row["pulse_delay_s"] == pytest.approx(1.0e-9, abs=1e-12)
        assert row["held_v"] == pytest.approx(0.1, abs=1e-3)
        # the comparator's flop latches the hold as the clock falls, after the synthetic hold's step
        assert row["held_late_v"] == pytest.approx(0.3, abs=1e-3)


def test_cycle_without_a_clock_or_a_pulse_fails():
    data = synthetic_loop()
    data["v(sclk)"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError, match="no sampler clock"):
        loop_measures.cycle_figures(data, VDD, VCC, 1 / RING)
    data = synthetic_loop()
    data["v(pulse)"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError, match="pulse"):
        loop_measures.cycle_figures(data, VDD, VCC, 1 / RING)


# NULL, GAIN AND CHARGE PER CYCLE

def held_line(lags, null, gain):
    return gain * np.sin(np.asarray(lags) - null)


@pytest.mark.parametrize("order", [1, -1])
def test_null_and_gain_in_either_order_of_lags(order):
    null, gain = -0.31, 0.42
    lags = np.array([-1.2, -0.6, -0.45, -0.1, 0.3])[::order]
    found, slope = loop_measures.sampler_fit(lags, held_line(lags, null, gain))
    assert found == pytest.approx(null, abs=0.002)
    # the chord of the two samples either side of the null, on a sine
    assert slope == pytest.approx(gain * (math.sin(0.21) + math.sin(0.14)) / 0.35, rel=1e-9)
    assert slope == pytest.approx(gain, rel=0.01)


def test_held_sample_that_never_rises_through_zero_fails():
    lags = np.array([-0.8, -0.25, 0.25, 0.8])
    with pytest.raises(BenchError, match="0 times"):
        loop_measures.sampler_fit(lags, -held_line(lags, 0.0, 0.4))
    with pytest.raises(BenchError, match="0 times"):
        loop_measures.sampler_fit(lags, np.full(4, 0.05))
    with pytest.raises(BenchError, match="not finite"):
        loop_measures.sampler_fit(lags, [0.1, math.nan, 0.1, 0.2])
    with pytest.raises(BenchError, match="too few"):
        loop_measures.sampler_fit(lags[:2], [-0.1, 0.1])
    with pytest.raises(BenchError, match="apart"):
        loop_measures.sampler_fit([-2.0, -0.7, 0.7], [-0.3, -0.2, 0.2])


@pytest.mark.parametrize("order", [1, -1])
def test_charge_curve_is_the_clamped_current_over_the_pulse(order):
    lags = [0.6, -0.6, 0.1, -2.0][::order]
    held = [0.2, -0.2, 0.03, -0.9][::order]
    curve = loop_measures.charge_curve(lags, held, 0.1, 150e-6, 30e-6, 1.25e-9)
    assert [lag for lag, _ in curve] == pytest.approx([-2.1, -0.7, 0.0, 0.5])
    assert curve[3][1] == pytest.approx(150e-6 * 0.2 * 1.25e-9)
    assert curve[0][1] == pytest.approx(-30e-6 * 1.25e-9)
    assert curve[1][1] == pytest.approx(-150e-6 * 0.2 * 1.25e-9)


def charge_log(gm, clamps, width=1.25e-9, offset=0.4e-15):
    levels = loop_measures.charge_levels()
    lines = []
    for index in range(2, len(levels)):
        level = levels[index]
        if abs(level) < 0.1:
            charge = gm * level * width + offset
        else:
            charge = math.copysign(clamps[level > 0], level) * width + offset
        lines.append(f"charge{index} = {charge:.6e}")
    lines.append(f"width = {width:.6e}")
    return "\n".join(lines) + "\n", levels


def parse(text, names):
    return figures(text, names, "transconductor charge")


@pytest.mark.parametrize("clamps", [(28e-6, 33e-6), (33e-6, 28e-6)])
def test_gm_and_clamp_from_the_charge_per_cycle(clamps):
    log, levels = charge_log(180e-6, clamps)
    found = loop_measures.transconductor(log, levels, parse)
    # the offset cancels in gm, and the clamp is the smaller side
    assert found["gm_a_per_v"] == pytest.approx(180e-6, rel=1e-4)
    negative, positive = clamps
    assert found["clamp_a"] == pytest.approx(min(positive * 1.25e-9 + 0.4e-15, negative * 1.25e-9 - 0.4e-15) / 1.25e-9)
    assert found["charge_width_s"] == pytest.approx(1.25e-9)


def test_missing_garbled_or_unsteady_charge_fails():
    log, levels = charge_log(180e-6, (30e-6, 30e-6))
    with pytest.raises(BenchError, match="charge5"):
        loop_measures.transconductor(log.replace("charge5 =", "charge_five ="), levels, parse)
    with pytest.raises(BenchError, match="width"):
        loop_measures.transconductor(log.replace("width = 1.250000e-09", "width = nan"), levels, parse)
    lines = log.splitlines()
    lines[0] = "charge2 = 9.0e-15"            # the first of the two +20 mV cycles far from the second
    with pytest.raises(BenchError, match="differ"):
        loop_measures.transconductor("\n".join(lines), levels, parse)
    flipped, levels = charge_log(-180e-6, (30e-6, 30e-6))
    with pytest.raises(BenchError, match="positive"):
        loop_measures.transconductor(flipped, levels, parse)


# KVCO

def test_kvco_from_frequencies_either_side(monkeypatch):
    frequencies = {1.1 - 0.05: 3.10e9, 1.1 + 0.05: 3.12e9, 1.4 - 0.05: 3.16e9, 1.4 + 0.05: 3.175e9}

    def fake(setup, points, name):
        assert [band for band, _ in points] == [30, 30, 31, 31]
        return [frequencies[min(frequencies, key=lambda tune: abs(tune - value))] for _, value in points]

    monkeypatch.setattr(loop_measures, "ring_frequencies", fake)
    rows = loop_measures.kvco_at(None, [(30, 1.4), (31, 1.1)])
    assert [(row["band"], row["vtune_v"]) for row in rows] == [(30, 1.4), (31, 1.1)]
    assert rows[0]["kvco_hz_per_v"] == pytest.approx(150e6)
    assert rows[1]["kvco_hz_per_v"] == pytest.approx(200e6)


def test_kvco_deck_that_found_nothing_fails(monkeypatch, tmp_path):
    class Setup:
        folder = tmp_path
        corner, vcc, header, netlist = "tt", 2.5, "h.spice", "n.spice"

        def head(self, title):
            return [f"* {title}", ".include h", ".include n"]

    points = [(30, 1.0), (30, 1.1)]
    monkeypatch.setattr(loop_measures, "run_ngspice", lambda *arguments: "ring_point 3.1e9\nring_point failed\n")
    with pytest.raises(BenchError, match="found nothing"):
        loop_measures.ring_frequencies(Setup(), points, "kvco")
    monkeypatch.setattr(loop_measures, "run_ngspice", lambda *arguments: "ring_point 3.1e9\n")
    with pytest.raises(BenchError, match="1 frequencies for 2"):
        loop_measures.ring_frequencies(Setup(), points, "kvco")
    monkeypatch.setattr(loop_measures, "run_ngspice", lambda *arguments: "ring_point 3.1e9\nring_point -3.1e9\n")
    with pytest.raises(BenchError, match="2 frequencies for 2"):
        loop_measures.ring_frequencies(Setup(), points, "kvco")


# PULSE AND TUNING CURVE IN THE MODEL

@pytest.mark.parametrize("ref_hz", [96e6, 104e6])
def test_pulse_is_one_d4_period_at_the_reference_in_use(ref_hz):
    parameters = LoopParameters(pulse_s=1.25e-9)
    point = OperatingPoint.from_parameters(parameters, 33, 1.21, 3, ref_hz=ref_hz)
    assert point.pulse_s == pytest.approx(1 / (8 * ref_hz), rel=1e-12)
    assert point.pulse_s * ref_hz == pytest.approx(0.125)
    # the charge per radian shrinks with the pulse, so the average current per radian does not move
    nominal = OperatingPoint.from_parameters(parameters, 33, 1.21, 3)
    assert point.kpd_a_per_rad == pytest.approx(nominal.kpd_a_per_rad, rel=1e-12)
    product = gain_table.loop_gain_product_hz(parameters, 33, 1.21, 3, ref_hz)
    assert product == pytest.approx(nominal.kpd_a_per_rad * parameters.r1_ohm * point.kvco_hz_per_v, rel=1e-12)


def test_both_forms_take_the_same_measured_tuning_curve():
    table = LoopParameters()
    curvature = 35e6
    points = [[30, tune, (curvature * tune + 300e6) * tune + 2.9e9] for tune in (0.9, 1.0, 1.3, 1.4)]
    parameters = LoopParameters(tuning_points=points)
    source = loop_params.defaults("tt") | {"tuning_points": points}
    loop = Loop(EventParameters.from_dict(source))
    loop.band = 30
    for vtune in (0.8, 1.15, 1.6):
        assert loop.frequency(vtune) == pytest.approx(tuning_curve(parameters, 30)(vtune), rel=1e-12)
        assert loop.frequency(vtune) == pytest.approx((curvature * vtune + 300e6) * vtune + 2.9e9, rel=1e-9)
    # beyond the usable range the event loop holds the end value
    assert loop.frequency(2.3) == pytest.approx(loop.frequency(table.vtune_high), rel=1e-12)
    # a single pair keeps the table's curvature and gives its chord as the slope at its middle
    pair = [[31, 1.05, 3.20e9], [31, 1.15, 3.22e9]]
    assert kvco_hz_per_v(LoopParameters(tuning_points=pair), 31, 1.1) == pytest.approx(200e6, rel=1e-9)
    tunes = [table.vtune_low, table.vtune_mid, table.vtune_high]
    curvature = np.polyfit(tunes, [table.band_low_hz[31], table.band_mid_hz[31], table.band_high_hz[31]], 2)[0]
    assert tuning_curve(LoopParameters(tuning_points=pair), 31).coeffs[0] == pytest.approx(curvature, rel=1e-9)
    # a band that was not measured keeps its three table points
    source = loop_params.defaults("tt")
    plain = Loop(EventParameters.from_dict(source))
    plain.band = 20
    assert plain.frequency(1.25) == pytest.approx(source["band_mid_hz"][20], rel=1e-9)


@pytest.mark.parametrize("points", [[[30, 1.0]], [[64, 1.0, 3e9]], [[30, 1.0, "3e9"]], "30 1.0 3e9", [[30.5, 1.0, 3e9]]])
def test_garbled_tuning_points_fail(points):
    source = loop_params.defaults("tt") | {"tuning_points": points}
    with pytest.raises(EventParameterError, match="tuning_points"):
        EventParameters.from_dict(source)
    with pytest.raises(ParameterError, match="tuning_points"):
        from_dict(LoopParameters().to_dict() | {"tuning_points": points})


def test_pulse_delay_is_required_and_must_end_the_pulse_in_the_cycle():
    source = loop_params.defaults("tt")
    del source["pulse_delay_s"]
    with pytest.raises(EventParameterError, match="pulse_delay_s"):
        EventParameters.from_dict(source)
    with pytest.raises(EventParameterError, match="inside the reference period"):
        EventParameters.from_dict(loop_params.defaults("tt") | {"pulse_delay_s": 9.0e-9})
    with pytest.raises(ParameterError, match="inside the reference period"):
        from_dict(LoopParameters().to_dict() | {"pulse_delay_s": -1e-10})


def test_short_characteristic_holds_its_ends_and_a_whole_one_wraps():
    short = [(-0.8, -0.3), (-0.25, -0.1), (0.25, 0.1), (0.8, 0.3)]
    assert held_sample(short[::-1], 0.0) == pytest.approx(0.0)
    assert held_sample(short, 2.0) == pytest.approx(0.3)
    assert held_sample(short, -2.0) == pytest.approx(-0.3)
    whole = [(-3.0, 0.1), (-1.0, -0.4), (1.0, 0.4), (3.0, -0.1)]
    assert held_sample(whole, 3.1) == pytest.approx(-0.1 + 0.2 * (0.1 / (2 * math.pi - 6.0)))


def test_gm_per_code_from_the_currents_either_side():
    found = {}
    for code in range(16):
        gm = 60e-6 * 1.08 ** code
        found |= {f"up{code}": 1e-7 + gm * 0.02, f"down{code}": 1e-7 - gm * 0.02}
    assert loop_measures.small_signal_gm(found) == pytest.approx([60e-6 * 1.08 ** code for code in range(16)])
    found["up5"], found["down5"] = found["down5"], found["up5"]
    with pytest.raises(BenchError, match="positive"):
        loop_measures.small_signal_gm(found)
    del found["up13"]
    with pytest.raises(KeyError):
        loop_measures.small_signal_gm(found)


def test_gm_deck_sets_four_bits_for_sixteen_codes():
    setup = SimpleNamespace(vcc=2.5, head=lambda title: [f"* {title}", ".include h", ".include n"])
    deck = loop_measures.sstx_gm_deck(setup)
    assert "xtx vcc 0 ib g0 g1 g2 g3 inp inn hi hi vt sstx" in deck
    assert deck.count("echo \"up") == 16 and 'echo "down15 = $&current"' in deck
    code_eight = deck.split('echo "down7 = $&current"')[1].split('echo "up8')[0]
    assert all(f"alter vg{bit} dc=0\n" in code_eight for bit in range(3)) and "alter vg3 dc=2.5\n" in code_eight


def test_threshold_is_the_mean_of_the_two_sides_and_a_lopsided_window_fails():
    found = {"normal_a": 0.205, "normal_b": 0.207, "cal_a": 0.248, "cal_b": 0.250}
    assert loop_measures.thresholds(found) == pytest.approx({"threshold_v": 0.206, "cal_threshold_v": 0.249})
    with pytest.raises(BenchError, match="cal"):
        loop_measures.thresholds(found | {"cal_b": 0.30})
    with pytest.raises(BenchError, match="normal"):
        loop_measures.thresholds(found | {"normal_a": -0.205})
    with pytest.raises(KeyError):
        loop_measures.thresholds({key: value for key, value in found.items() if key != "cal_a"})


def test_sweep_currents_net_of_the_leak_and_a_dead_source_fails():
    found = {"sweep_up": 8.6e-6 + 1e-10, "sweep_dn": -8.4e-6 + 1e-10, "sweep_off": 1e-10}
    currents = loop_measures.sweep_currents(found)
    assert currents["sweep_up_a"] == pytest.approx(8.6e-6) and currents["sweep_dn_a"] == pytest.approx(8.4e-6)
    assert currents["sweep_current_a"] == pytest.approx(8.5e-6)
    with pytest.raises(BenchError, match="sweep_up"):
        loop_measures.sweep_currents(found | {"sweep_up": 1e-10})
    with pytest.raises(BenchError, match="sweep_dn"):
        loop_measures.sweep_currents(found | {"sweep_dn": 8.4e-6})


def test_loop_deck_holds_the_sampler_out_of_calibration():
    setup = SimpleNamespace(vcc=2.5, vdd=1.2, head=lambda title: [f"* {title}", ".include h", ".include n"])
    deck = loop_measures.loop_deck(setup, 33, 1.25, 0)
    assert "vcal cal 0 0" in deck and "held_p held_n cal ssok sampler" in deck


def test_ring_deck_measures_each_point_in_its_own_segment(tmp_path):
    class Setup:
        folder, corner, vcc = tmp_path, "tt", 2.5

        def head(self, title):
            return [f"* {title}", ".include h", ".include n"]

    deck = loop_measures.segments_deck(Setup(), [(30, 0.95), (30, 1.05), (33, 1.45)])
    assert deck.count("echo ring_point") == 3
    second = loop_measures.KVCO_FIRST + loop_measures.KVCO_SEGMENT
    third = second + loop_measures.KVCO_SEGMENT
    assert f"{second:.4e} 0.95000 {second + 0.1e-9:.4e} 1.05000" in deck
    assert f"td={second + loop_measures.KVCO_SETTLE:.4e}" in deck
    # code 30 to 33 sets bit 0 and clears bits 2 and 3 (30 is 011110, 33 is 100001) at the third segment
    assert f"vb0 band0 0 pwl(0 0.00000 {second:.4e} 0.00000 {second + 0.1e-9:.4e} 0.00000 {third:.4e} 0.00000 " \
           f"{third + 0.1e-9:.4e} 2.50000)" in deck
    assert "xbias" in deck and "ibias" not in deck


def test_ring_run_that_fails_its_first_step_is_run_again_with_the_next(monkeypatch, tmp_path):
    class Setup:
        folder, corner, vcc = tmp_path, "slow", 2.375

        def head(self, title):
            return [f"* {title}", ".include h", ".include n"]

    decks = []

    def flaky(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise BenchError("ngspice failed in kvco: ['Timestep too small; time = 4e-14']")
        return "ring_point 3.1e9\nring_point 3.2e9\n"

    monkeypatch.setattr(loop_measures, "run_ngspice", flaky)
    assert loop_measures.ring_frequencies(Setup(), [(30, 1.0), (30, 1.1)], "kvco") == [3.1e9, 3.2e9]
    assert "tran 1.0e-12 " in decks[0] and "tran 1.0e-11 " in decks[1]

    def failing(deck, folder, name):
        raise BenchError("ngspice failed in kvco: ['Timestep too small']")

    monkeypatch.setattr(loop_measures, "run_ngspice", failing)
    with pytest.raises(BenchError, match="too small"):
        loop_measures.ring_frequencies(Setup(), [(30, 1.0)], "kvco")


def test_ramp_start_ramps_every_source_at_a_supply_level():
    setup = SimpleNamespace(vcc=2.375, vdd=1.14, head=lambda title: [f"* {title}", ".include h", ".include n"])
    deck = loop_measures.loop_deck(setup, 5, 1.14001, loop_measures.RAMP_START)
    assert "vcc vcc 0 pwl(0 0 1n 2.375)" in deck and "vdd vdd 0 pwl(0 0 1n 1.14)" in deck
    assert "vb0 band0 0 pwl(0 0 1n 2.375)" in deck and "vb1 band1 0 0\n" in deck
    assert "vss_en ss_en 0 pwl(0 0 1n 1.14)" in deck and "vtune vtune 0 1.14001" in deck
    assert "pwl" not in loop_measures.loop_deck(setup, 5, 1.14001, 0)


def test_calibrated_code_maps_the_count_of_the_measured_threshold(monkeypatch, tmp_path):
    from model import calibration

    tables = {"CAL_COUNT_MIN": 20, "CAL_COUNT_MAX": 230, "CAL_MIN_CHANGES": 30,
              "CAL_EDGES": [10 * (k + 1) for k in range(15)], "GM_BASE": [-3] * 64}
    setup = SimpleNamespace(folder=tmp_path, vcc=2.5, vdd=1.2,
                            head=lambda title: [f"* {title}", ".include h", ".include n"])
    log = "normal_a = 0.205\nnormal_b = 0.205\ncal_a = 0.25\ncal_b = 0.25\n"
    monkeypatch.setattr(loop_measures, "run_ngspice", lambda *arguments: log)
    # the count reads the gain as the comparator latches it, not the pulse's
    sampler = {"sampler_gain_v_per_rad": 0.45, "count_gain_v_per_rad": 0.5}
    code, count, threshold = loop_measures.calibrated_code(setup, 33, sampler, tables)
    assert count == calibration.count_for(0.5, 0.25) == 85 and code == 8 - 3
    assert threshold["cal_threshold_v"] == pytest.approx(0.25)
    monkeypatch.setattr(loop_measures, "run_ngspice", lambda *arguments: log.replace("cal_b = 0.25\n", ""))
    with pytest.raises(BenchError, match="cal_b"):
        loop_measures.calibrated_code(setup, 33, sampler, tables)


def test_the_first_cycles_of_a_clamp_level_only_settle():
    log, levels = charge_log(180e-6, (30e-6, 30e-6))
    first = levels.index(-loop_measures.CHARGE_CLAMP)
    judged = loop_measures.judged_cycles(levels)
    assert first not in judged and first + 1 not in judged and first + 2 in judged
    spoilt = log.replace(f"charge{first} =", f"charge{first} = -1.0e-15\nunused{first} =")
    found = loop_measures.transconductor(spoilt, levels, parse)
    assert found["clamp_a"] == pytest.approx((30e-6 * 1.25e-9 - 0.4e-15) / 1.25e-9)
