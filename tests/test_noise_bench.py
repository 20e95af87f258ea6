import math

import numpy as np
import pytest

from benches import noise_bench
from benches.common import BenchError
from benches.ring_bench import parse_measures
from benches.waves import MeasureError

PERIOD = 312.5e-12
CHARGE = 1e-15
QMAX = 40e-15


def kick_train(gamma, kicks=20, spacing=3, wobble=0.0):
    """Edge times of a reference ring and of a kicked copy, eight edges a period, with kick j at phase
    2 pi (j + 0.5)/kicks. Each kick moves the kicked edges by the step that gamma gives, after a decaying
    wobble of the given size."""
    edges_per_period = 8
    count = (kicks * spacing + spacing + 2) * edges_per_period
    reference = np.arange(count) * PERIOD / edges_per_period + 1e-9
    kicked = reference.copy()
    kick_times, phases = [], []
    for index in range(kicks):
        phase = 2 * math.pi * (index + 0.5) / kicks
        moment = reference[0] + (index * spacing + 1) * PERIOD + phase / (2 * math.pi) * PERIOD
        step = -gamma(phase) * CHARGE / QMAX * PERIOD / (2 * math.pi)
        after = reference > moment
        elapsed = (reference[after] - moment) / PERIOD
        kicked[after] += step * (1 + wobble * np.exp(-3 * elapsed) * np.cos(2 * math.pi * 8 * elapsed))
        kick_times.append(moment)
        phases.append(phase)
    return reference, kicked, np.array(kick_times), np.array(phases)


def recovered_gamma(gamma, **options):
    reference, kicked, kick_times, phases = kick_train(gamma, **options)
    shifts, baseline = noise_bench.settled_shifts(reference, kicked, kick_times, PERIOD)
    assert baseline == pytest.approx(0, abs=1e-20)
    return phases, noise_bench.phase_sensitivity(shifts, PERIOD, CHARGE) * QMAX


# IMPULSE SENSITIVITY

def test_sinusoidal_isf_gives_its_rms():
    phases, gamma = recovered_gamma(lambda phase: 0.8 * math.sin(phase) + 0.1)
    assert gamma == pytest.approx(0.8 * np.sin(phases) + 0.1, abs=1e-9)
    rms, mean = noise_bench.isf_statistics(phases, gamma)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=1e-6)
    assert mean == pytest.approx(0.1, abs=1e-9)


def test_wobble_after_each_kick_is_waited_out():
    phases, gamma = recovered_gamma(lambda phase: 0.5 * math.cos(phase), wobble=0.5)
    rms, _ = noise_bench.isf_statistics(phases, gamma)
    assert rms == pytest.approx(0.5 / math.sqrt(2), rel=0.01)


def test_uneven_phases_still_average_over_the_cycle():
    phases = np.sort(np.random.default_rng(7).uniform(0, 2 * math.pi, 40))
    rms, mean = noise_bench.isf_statistics(phases, np.cos(phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert mean == pytest.approx(0, abs=0.03)


def test_edge_count_mismatch_fails():
    reference, kicked, kick_times, _ = kick_train(math.sin)
    with pytest.raises(BenchError):
        noise_bench.settled_shifts(reference, kicked[:-1], kick_times, PERIOD)


def test_lost_edge_fails():
    reference, kicked, kick_times, _ = kick_train(math.sin)
    kicked[100:] += PERIOD / 8
    with pytest.raises(BenchError):
        noise_bench.settled_shifts(reference, kicked, kick_times, PERIOD)


# PHASE NOISE COEFFICIENTS

def test_constant_sensitivity_is_a_random_walk():
    # A white current in2 into a node of constant sensitivity h walks the phase at h^2 in2 / 2 rad^2/s,
    # whose one-sided spectrum is h^2 in2 / (2 pi f)^2.
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    h = np.full(16, 2e13)
    white = np.full(16, 1e-22)
    a2, a3 = noise_bench.ring_coefficients(phases, h, phases, white, white, np.zeros(16), nodes=1)
    assert a2 == pytest.approx(4e26 * 1e-22 / (2 * math.pi) ** 2)
    assert a3 == 0


def test_antisymmetric_sensitivity_rejects_flicker():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    h = 1e13 * np.sin(phases)
    white = np.full(32, 2e-22)
    a2, a3 = noise_bench.ring_coefficients(phases, h, phases, white, white, np.full(32, 1e-17), nodes=8)
    assert a2 == pytest.approx(8 * 1e26 / 2 * 2e-22 / (2 * math.pi) ** 2, rel=1e-6)
    assert a3 == pytest.approx(0, abs=1e-9 * a2)


def test_flicker_on_one_half_cycle_is_upconverted():
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    h = 1e13 * np.sin(phases)
    flicker = np.where(np.sin(phases) > 0, 1e-16, 0.0)
    _, a3 = noise_bench.ring_coefficients(phases, h, phases, np.zeros(64), np.zeros(64), flicker, nodes=1)
    # mean of 1e13 sin * 1e-8 over the positive half cycle is 1e5 / pi
    assert a3 == pytest.approx((1e5 / math.pi) ** 2 / (2 * math.pi) ** 2, rel=0.01)


def test_edge_floor():
    # 1 mV on a 10 mV/ps crossing is 0.1 ps a edge, spread over half the edge rate
    floor = noise_bench.edge_floor(1e-6, 1e10, 3.2e9)
    assert floor == pytest.approx(2 * (2 * math.pi * 3.2e9 * 0.1e-12) ** 2 / 3.2e9)


# SPECTRA

def test_flat_spectrum_integrates_to_its_band():
    frequency = np.logspace(2, 10, 49)
    power = np.full(49, 3e-18)
    assert noise_bench.integrate_spectrum(frequency, power) == pytest.approx(3e-18 * (1e10 - 1e2))
    assert noise_bench.integrate_spectrum(frequency, power, upper=4e8) == pytest.approx(3e-18 * (4e8 - 1e2))


def test_white_and_flicker_are_separated():
    frequency = np.logspace(2, 10.5, 52)
    power = 5e-23 + 2e-18 / frequency
    low, carrier, flicker = noise_bench.white_and_flicker(frequency, power, 3.2e9)
    assert low == pytest.approx(5e-23, rel=1e-3)
    assert carrier == pytest.approx(5e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-3)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_nan_or_negative_noise_fails(bad):
    frequency = np.logspace(2, 10, 20)
    density = np.full(20, 1e-11)
    density[5] = bad
    with pytest.raises(BenchError):
        noise_bench.check_spectrum(frequency, density, "node")


def test_zero_noise_fails():
    with pytest.raises(BenchError):
        noise_bench.check_spectrum(np.logspace(2, 10, 20), np.zeros(20), "node")


# NGSPICE OUTPUT

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(BenchError):
        noise_bench.read_spectrum(tmp_path, "node_0")


def test_cut_off_spectrum_fails(tmp_path):
    header = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 20\n"
              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nBinary:\n")
    (tmp_path / "node_0.raw").write_bytes(header.encode() + np.ones(15).astype("<f8").tobytes())
    with pytest.raises(MeasureError):
        noise_bench.read_spectrum(tmp_path, "node_0")


def test_spectrum_without_noise_vector_fails(tmp_path):
    header = ("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:\n")
    (tmp_path / "node_0.raw").write_bytes(header.encode() + np.ones(2).astype("<f8").tobytes())
    with pytest.raises(BenchError):
        noise_bench.read_spectrum(tmp_path, "node_0")


@pytest.mark.parametrize("log", ["", "follower_gain = nan\n", "follower_gain = garbled\n"])
def test_missing_or_garbled_measure_fails(log):
    with pytest.raises(ValueError):
        parse_measures(log, ["follower_gain"])


# DECKS

SETUP = {"files": ("header.spice", "cells.spice", 2.5, 1.2), "band": 33, "vtune": 1.21, "vcc": 2.5, "vdd": 1.2}
SNAPSHOT = {node: 2.3 for node in noise_bench.RING_NODES} | {"time": 0.0}


def noise_decks():
    levels = {node: 2.3 for node in noise_bench.RING_NODES} | {"common": 2.3}
    ring_floor, buffer_floor = noise_bench.floor_decks(SETUP, levels)
    frozen, _ = noise_bench.frozen_ring_deck(SETUP, [SNAPSHOT] * noise_bench.INSTANTS)
    return [frozen, ring_floor, buffer_floor, noise_bench.sampler_deck(SETUP), noise_bench.sstx_deck(SETUP),
            noise_bench.bias_deck(SETUP)]


def test_noise_decks_never_use_klu():
    for deck in noise_decks():
        assert "klu" not in deck.lower()
        assert ".options sparse" in deck
        assert "set num_threads=1" in deck


def test_frozen_deck_reads_every_node_at_every_instant():
    deck, count = noise_bench.frozen_ring_deck(SETUP, [SNAPSHOT] * noise_bench.INSTANTS)
    assert count == 8 * noise_bench.INSTANTS
    assert deck.count("\nnoise v(sense_") == count
    assert deck.count("onoise_spectrum") == count


def test_kicked_deck_has_the_kicks():
    kicks = [1e-9 + index * 1e-9 for index in range(noise_bench.KICKS)]
    deck = noise_bench.ring_deck(SETUP, kicks, 25e-9, "ring.raw")
    assert "set num_threads=1" in deck and "method=trap" in deck
    pwl = next(line for line in deck.split("\n") if line.startswith("ikick"))
    assert pwl.count(f"{noise_bench.KICK_CURRENT:.4e}") == 2 * noise_bench.KICKS


def test_coherent_bound_counts_slow_noise_in_amplitude():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    h = np.full(32, 1e13)
    low = np.full(32, 1e-22)
    flicker = np.full(32, 1e-17)
    independent = noise_bench.ring_coefficients(phases, h, phases, low, np.zeros(32), flicker, nodes=8)
    coherent = noise_bench.ring_coefficients(phases, h, phases, low, np.zeros(32), flicker, nodes=8, coherent=True)
    assert coherent[0] == pytest.approx(8 * independent[0])
    assert coherent[1] == pytest.approx(8 * independent[1])
    sine = 1e13 * np.sin(phases)
    carrier = np.full(32, 1e-22)
    assert noise_bench.ring_coefficients(phases, sine, phases, low, carrier, flicker, 8, coherent=True)[0] == \
        pytest.approx(noise_bench.ring_coefficients(phases, sine, phases, low, carrier, flicker, 8)[0])
