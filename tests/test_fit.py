import math

import numpy as np
import pytest

from blaze_rx import fit
from blaze_rx.measure import MeasureError

OMEGA = 2 * math.pi * 1.3e9
BITS = np.array([[code >> shift & 1 for shift in (3, 2, 1, 0)] for code in range(16)], float)


def test_coil_pair_is_twice_one_side_with_q_of_7():
    inductance, resistance = fit.coil(4e-9)
    assert inductance == pytest.approx(8e-9)
    assert OMEGA * inductance / resistance == pytest.approx(7.0)


def test_drain_source_recovers_source_and_drain_admittance():
    rng = np.random.default_rng(3)
    voltages = 0.1 * np.exp(1j * rng.uniform(-1, 1, 16)) * rng.uniform(0.5, 1.5, 16)
    source, admittance = 1e-3 + 2e-4j, 2e-5 + 3e-4j
    found_source, found_admittance, residual = fit.drain_source(voltages, source - admittance * voltages)
    assert found_source == pytest.approx(source, rel=1e-9)
    assert found_admittance == pytest.approx(admittance, rel=1e-9)
    assert residual < 1e-9


def test_drain_source_refuses_a_zero_swing():
    with pytest.raises(MeasureError):
        fit.drain_source([0.1, 0.0, 0.2], [1e-3, 1e-3, 1e-3])


def test_tank_shunt_removes_the_coil():
    inductance, resistance = fit.coil(4e-9)
    conductance, capacitance = 1e-4, 1.9e-12
    admittance = conductance + 1j * OMEGA * capacitance + 1 / (resistance + 1j * OMEGA * inductance)
    voltage = 0.12 + 0.03j
    found = fit.tank_shunt(1.3e9, voltage, voltage * admittance, inductance, resistance)
    assert found == pytest.approx((conductance, capacitance), rel=1e-9)


def test_tank_shunt_refuses_a_current_of_the_wrong_sign():
    inductance, resistance = fit.coil(4e-9)
    admittance = 1e-4 + 1j * OMEGA * 1.9e-12 + 1 / (resistance + 1j * OMEGA * inductance)
    with pytest.raises(MeasureError):
        fit.tank_shunt(1.3e9, 0.1, -0.1 * admittance, inductance, resistance)


def test_bank_weights_are_msb_first():
    weights = [0.38e-12, 0.19e-12, 0.095e-12, 0.047e-12]
    values = 1.5e-12 + BITS @ weights
    fixed, found, residual = fit.bank_weights(values)
    assert fixed == pytest.approx(1.5e-12)
    assert found == pytest.approx(weights)
    assert residual < 1e-20


def test_bank_weights_need_sixteen_codes():
    with pytest.raises(MeasureError):
        fit.bank_weights(np.ones(15))


def test_varactor_through_three_points():
    tunes = [0.0, 0.6, 1.2]
    caps = [2e-12 - 0.3e-12 * (t - 0.6) + 0.4e-12 * (t - 0.6) ** 2 for t in tunes]
    assert fit.varactor(tunes, caps, 0.6) == pytest.approx((-0.3e-12, 0.4e-12))


def test_detector_law_keeps_rising_points():
    swings = np.geomspace(0.02, 0.32, 8)
    levels = 0.5 + 0.15 * np.log(swings / 0.1)
    found_swings, found_levels = fit.detector_law(swings, levels)
    assert found_swings == pytest.approx(list(swings)) and found_levels == pytest.approx(list(levels))


def test_detector_law_refuses_a_falling_step():
    swings = np.geomspace(0.02, 0.32, 8)
    levels = 0.5 + 0.15 * np.log(swings / 0.1)
    levels[3] = levels[2] - 1e-4
    with pytest.raises(MeasureError):
        fit.detector_law(swings, levels)
    with pytest.raises(MeasureError):
        fit.detector_law(swings[::-1], levels[::-1])


def test_detector_law_refuses_a_missing_level():
    with pytest.raises(MeasureError):
        fit.detector_law([0.02, 0.05, 0.1], [0.2, 0.3])


def test_cubic_term_from_a_two_tone_test():
    k3, amplitude = -2.0, 0.05
    fundamental = 3.0 * amplitude
    intermod = 0.8 * 0.75 * abs(k3) * amplitude**3
    assert fit.cubic_term(amplitude, fundamental, intermod, 3.0, 0.8) == pytest.approx(k3)


def test_intercept_amplitude_of_a_known_cubic():
    assert fit.intercept_amplitude(-4 / (3 * 0.2**2)) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        fit.intercept_amplitude(0.0)


def test_decision_offsets_split_offset_and_droop():
    offset, droop, period = 0.1e-3, 200.0, 150e-9
    first = -offset - droop * period
    second = offset - droop * period
    assert fit.decision_offsets(first, second, period) == pytest.approx((offset, droop))
    # the two decisions swapped give the opposite offset, the same droop
    assert fit.decision_offsets(second, first, period) == pytest.approx((-offset, droop))


def test_commutation_fundamental_limits():
    assert fit.commutation_fundamental(10.0, 0.01) == pytest.approx(4 / math.pi, rel=1e-3)
    assert fit.commutation_fundamental(1e-3, 1.0) == pytest.approx(1e-3, rel=1e-4)


def test_iip3_and_slope():
    assert fit.iip3_dbm(-40.0, 1e-2, 1e-5) == pytest.approx(-10.0)
    assert fit.slope(-40.0, 1e-6, -30.0, 10 ** (30 / 20) * 1e-6) == pytest.approx(3.0)
    assert fit.slope(-30.0, 10 ** (30 / 20) * 1e-6, -40.0, 1e-6) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        fit.iip3_dbm(-40.0, 1e-2, 0.0)


def test_detector_level_between_points_in_ln_swing():
    swings = [0.02, 0.04, 0.08]
    levels = [0.30, 0.40, 0.60]
    # halfway in ln(swing) between 0.04 and 0.08; halfway in swing would give 0.4667
    assert fit.detector_level(swings, levels, math.sqrt(0.04 * 0.08)) == pytest.approx(0.50)
    assert fit.detector_level(swings, levels, 0.02) == pytest.approx(0.30)
    assert fit.detector_level(swings, levels, 0.08) == pytest.approx(0.60)


def test_detector_level_refuses_a_swing_outside_the_law():
    with pytest.raises(MeasureError):
        fit.detector_level([0.02, 0.04, 0.08], [0.3, 0.4, 0.6], 0.09)
    with pytest.raises(MeasureError):
        fit.detector_level([0.02, 0.04, 0.08], [0.3, 0.4, 0.6], float("nan"))
    with pytest.raises(MeasureError):
        fit.detector_level([0.02, 0.04, 0.08], [0.3, 0.5, 0.4], 0.05)


def test_clipped_transfer_small_signal_terms():
    # a pure cubic with the limit far away, and the tanh limit alone, whose cubic term is -1 / (3 v_clip^2)
    assert fit.single_tone_gain(0.01, 100.0, -4.0) == pytest.approx(1 + 0.75 * -4.0 * 1e-4, rel=1e-7)
    assert fit.two_tone_ratio(0.01, 100.0, -4.0) == pytest.approx(0.75 * -4.0 * 1e-4 / (1 + 2.25 * -4.0 * 1e-4),
                                                                  rel=1e-4)
    assert fit.two_tone_ratio(0.004, 0.1, 0.0) == pytest.approx(0.75 * 0.004**2 * -1 / (3 * 0.1**2), rel=0.01)
    assert fit.two_tone_ratio(0.01, 100.0, 4.0) > 0


def test_clipped_transfer_saturates_at_the_clipping_level():
    # far past the limit a tanh is a square wave of height v_clip, whose fundamental is 4 v_clip / pi
    assert fit.single_tone_gain(10.0, 0.1, 0.0) * 10.0 == pytest.approx(4 * 0.1 / math.pi, rel=0.01)
    with pytest.raises(MeasureError):
        fit.single_tone_gain(0.1, 0.0, 0.0)


def test_clipped_cubic_without_clipping_is_the_cubic_term():
    amplitude, k3 = 0.06, -3.0
    ratio = -fit.two_tone_ratio(amplitude, 1e3, k3)
    assert fit.clipped_cubic(amplitude, ratio, 1e3) == pytest.approx(k3, rel=1e-6)
    # the limit carries part of the products, so less cubic is left to the polynomial
    assert fit.clipped_cubic(amplitude, ratio, 1.0) == pytest.approx(k3 + 1 / 3, rel=0.02)


def test_clipped_cubic_refuses_a_ratio_out_of_reach():
    with pytest.raises(MeasureError):
        fit.clipped_cubic(0.06, 0.5, 1.0)
    with pytest.raises(MeasureError):
        fit.clipped_cubic(0.06, 0.0, 1.0)
    with pytest.raises(MeasureError):
        fit.clipped_cubic(0.06, float("nan"), 1.0)


@pytest.mark.parametrize("v_clip, k3", [(0.15, -1.0), (0.08, 0.5), (0.3, -0.3)])
def test_mixer_clipping_recovers_known_terms(v_clip, k3):
    amplitudes = [0.02, 0.1, 0.2, 0.4]
    gains = [3.0 * fit.single_tone_gain(a, v_clip, k3) for a in amplitudes]
    ratio = -fit.two_tone_ratio(0.06, v_clip, k3)
    found, cubic, misfit = fit.mixer_clipping(amplitudes, gains, 0.06, ratio)
    assert found == pytest.approx(v_clip, rel=0.03) and cubic == pytest.approx(k3, rel=0.05, abs=0.05)
    assert misfit < 0.01


def test_mixer_clipping_tells_levels_twice_apart():
    amplitudes = [0.02, 0.1, 0.2, 0.4]
    gains = [fit.single_tone_gain(a, 0.2, -1.0) for a in amplitudes]
    found, _, _ = fit.mixer_clipping(amplitudes, gains, 0.06, -fit.two_tone_ratio(0.06, 0.2, -1.0))
    assert found == pytest.approx(0.2, rel=0.03)
    gains = [fit.single_tone_gain(a, 0.1, -1.0) for a in amplitudes]
    found, _, _ = fit.mixer_clipping(amplitudes, gains, 0.06, -fit.two_tone_ratio(0.06, 0.1, -1.0))
    assert found == pytest.approx(0.1, rel=0.03)


def test_mixer_clipping_refuses_runs_short_of_clipping_or_garbled():
    amplitudes = [0.02, 0.03, 0.04]
    gains = [fit.single_tone_gain(a, 0.5, -1.0) for a in amplitudes]
    with pytest.raises(MeasureError):
        fit.mixer_clipping(amplitudes, gains, 0.02, -fit.two_tone_ratio(0.02, 0.5, -1.0))
    with pytest.raises(MeasureError):
        fit.mixer_clipping([0.02, 0.4], [1.0, 0.5], 0.06, 0.01)
    with pytest.raises(MeasureError):
        fit.mixer_clipping([0.02, 0.4, 0.2], [1.0, 0.5, 0.8], 0.06, 0.01)
    with pytest.raises(MeasureError):
        fit.mixer_clipping([0.02, 0.2, 0.4], [1.0, float("nan"), 0.5], 0.06, 0.01)
    with pytest.raises(MeasureError):
        fit.mixer_clipping([0.02, 0.2, 0.4], [1.0, 1.3, 1.6], 0.06, 0.01)
