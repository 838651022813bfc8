import math

import numpy as np
import pytest

from blaze_rx import measure, quadrature
from blaze_rx.measure import MeasureError

F_IF = 140e6


def tones(lag_deg, ratio, points=20000, stop=200e-9, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])
    omega = 2 * np.pi * F_IF
    in_phase = 0.2 * np.cos(omega * time + 0.3) + 0.01 * np.cos(2 * np.pi * 1.3e9 * time)
    quadrature_signal = 0.2 * ratio * np.cos(omega * time + 0.3 - math.radians(lag_deg))
    return time, in_phase, quadrature_signal


def test_phasor_of_known_tone():
    time, in_phase, _ = tones(90, 1.0)
    phasor = measure.fourier_phasor(time, in_phase, F_IF, 100e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.3, abs=2e-3)


def test_errors_of_known_paths():
    time, in_phase, quadrature_signal = tones(88.0, 0.9)
    ratio, error = quadrature.iq_errors(time, in_phase, quadrature_signal, F_IF, 100e-9, 200e-9)
    assert ratio == pytest.approx(0.9, rel=2e-3)
    assert error == pytest.approx(-2.0, abs=0.02)


def test_q_leading_i_is_a_half_turn_off():
    time, in_phase, quadrature_signal = tones(-90.0, 1.0)
    _, error = quadrature.iq_errors(time, in_phase, quadrature_signal, F_IF, 100e-9, 200e-9)
    assert abs(error) == pytest.approx(180.0, abs=0.05)


def test_swapped_paths_invert_the_ratio():
    time, in_phase, quadrature_signal = tones(92.0, 0.5)
    ratio, error = quadrature.iq_errors(time, quadrature_signal, in_phase, F_IF, 100e-9, 200e-9)
    assert ratio == pytest.approx(2.0, rel=2e-3)
    assert error == pytest.approx(-182.0 + 360.0, abs=0.05)


def test_image_rejection_of_known_errors():
    # one degree alone: 20 log(cot(0.5 deg))
    assert quadrature.image_rejection_db(1.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)
    # gain alone: 20 log((1 + A) / (1 - A)), 0.25 dB is 36.8 dB
    ratio = 10 ** (0.25 / 20)
    assert quadrature.image_rejection_db(ratio, 0.0) == pytest.approx(20 * math.log10((1 + ratio) / (ratio - 1)), abs=1e-9)
    assert quadrature.image_rejection_db(ratio, 0.0) == pytest.approx(36.83, abs=0.01)


def test_image_rejection_is_symmetric_in_its_errors():
    assert quadrature.image_rejection_db(0.95, 2.0) == pytest.approx(quadrature.image_rejection_db(1 / 0.95, -2.0))


def test_inverted_quadrature_rejects_the_wanted_side():
    assert quadrature.image_rejection_db(1.0, 178.0) < -30


def test_undefined_inputs_fail():
    for ratio, error in ((0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)):
        with pytest.raises(MeasureError):
            quadrature.image_rejection_db(ratio, error)


def test_silent_path_fails():
    time, in_phase, _ = tones(90, 1.0)
    with pytest.raises(MeasureError):
        quadrature.iq_errors(time, in_phase, np.zeros_like(in_phase), F_IF, 100e-9, 200e-9)


def test_garbled_window_fails():
    time, in_phase, quadrature_signal = tones(90, 1.0)
    with pytest.raises(MeasureError):
        quadrature.iq_errors(time, in_phase, quadrature_signal, F_IF, 100e-9, 133e-9)
