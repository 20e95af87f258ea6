import math

import numpy as np
import pytest

from model import LoopParameters, NoiseFigures, folding
from model.continuous import OperatingPoint

REF = 100e6
A2 = 5e2                                    # white FM, rad^2 Hz: about -86 dBc/Hz at 1 MHz


def white_fm_only(a2=A2):
    return NoiseFigures(ring_s2_rad2hz=a2, ring_s3_rad2hz2=1e-300, ring_floor_rad2hz=1e-300,
                        buffer_floor_rad2hz=1e-300, sampler_vn2_v2=1e-300, sstx_in2_a2hz=1e-300,
                        bias_in2_a2hz=1e-300, r1_ohm=4e3, isf_rms=0.4, qmax_c=1e-13)


def random_walk_alias(a2, ref_hz, f):
    """Sampled white FM is a random walk with c T per step (S = a2/f^2 one-sided means c = 2 pi^2 a2).

    Its one-sided spectrum at the reference rate is 2 c T^2 / (4 sin^2(pi f T)); what is left after the
    unfolded a2/f^2 is taken away is the image power.
    """
    period = 1 / ref_hz
    diffusion = 2 * math.pi ** 2 * a2
    return 2 * diffusion * period ** 2 / (4 * np.sin(math.pi * f * period) ** 2) - a2 / f ** 2


def test_plateau_of_white_fm_against_the_random_walk():
    expected = random_walk_alias(A2, REF, np.array([1e3]))[0]
    assert folding.plateau(white_fm_only(), REF, 32) == pytest.approx(expected, rel=1e-4)


def test_numerical_fold_of_white_fm_at_several_offsets():
    f = np.array([1e4, 1e6, 1e7, 4e7])
    folded = folding.fold(lambda x: A2 / x ** 2, f, REF)
    assert np.allclose(folded, random_walk_alias(A2, REF, f), rtol=1e-4)


def test_fold_of_flicker_fm_uses_zeta_three():
    a3 = 1e8
    folded = folding.fold(lambda x: a3 / x ** 3, np.array([1.0]), REF)[0]
    assert folded == pytest.approx(2 * 1.2020569 * a3 / REF ** 3, rel=1e-4)


def test_plateau_sits_under_the_ring_inside_the_loop_and_folding_adds_noise():
    point = OperatingPoint.from_parameters(LoopParameters(), 33, 1.21, 14, pulse_delay_s=1.5e-9)
    noise = white_fm_only()
    f = np.array([2e4, 5e4])
    ring = folding.output_spectra(point, noise, f, 32)["ring"]
    assert ring == pytest.approx(np.full(2, folding.plateau(noise, REF, 32)), rel=0.05)
    sampled_jitter, _, _ = folding.jitter_by_source(point, noise, 32)
    continuous_jitter, _, _ = folding.jitter_by_source(point, noise, 32, form="time-invariant")
    assert sampled_jitter["ring"] > continuous_jitter["ring"]


def test_jitter_of_a_flat_spectrum():
    f = np.geomspace(1e4, 5e7, 3000)
    spectrum = np.full(f.shape, 1e-14)
    expected = math.sqrt(1e-14 * (5e7 - 1e4)) / (2 * math.pi * 3.2e9)
    assert folding.jitter_s(spectrum, f, 3.2e9) == pytest.approx(expected, rel=1e-4)
