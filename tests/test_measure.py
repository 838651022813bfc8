import math

import numpy as np
import pytest

from blaze_rx import measure
from blaze_rx.measure import MeasureError


# FOURIER AMPLITUDE

def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_fourier_amplitude_of_known_tone_on_uneven_steps():
    time = uneven_time(200e-9, 20000)
    signal = 0.3 * np.sin(2 * np.pi * 140e6 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 1.3e9 * time) + 0.2
    amplitude = measure.fourier_amplitude(time, signal, 140e6, 100e-9, 200e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_fourier_amplitude_rejects_the_other_tone():
    time = uneven_time(100e-9, 20000)
    signal = 0.05 * np.cos(2 * np.pi * 1.3e9 * time)
    assert measure.fourier_amplitude(time, signal, 140e6, 50e-9, 100e-9) < 1e-4


def test_fourier_window_must_hold_whole_periods():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, np.sin(2 * np.pi * 140e6 * time), 140e6, 0, 33e-9)


def test_fourier_window_outside_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, np.sin(2 * np.pi * 140e6 * time), 140e6, 50e-9, 150e-9)


def test_available_amplitude_at_minus_30_dbm():
    assert measure.available_amplitude(-30) == pytest.approx(14.142e-3, rel=1e-4)
    assert measure.gain_db(0.1, 0.01) == pytest.approx(20)
    assert measure.gain_db(0.01, 0.1) == pytest.approx(-20)


# RESONANCE

def parallel_tank(frequency, inductance, capacitance, resistance):
    omega = 2j * np.pi * frequency
    return 1 / (1 / resistance + 1 / (omega * inductance) + omega * capacitance)


def test_resonance_of_known_tank():
    frequency = np.linspace(0.9e9, 1.8e9, 2001)
    inductance, capacitance = 4e-9, 3.75e-12
    expected = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    found = measure.resonance(frequency, np.abs(parallel_tank(frequency, inductance, capacitance, 230)))
    assert found == pytest.approx(expected, rel=2e-5)


def test_resonance_is_the_load_not_the_gain_peak():
    # The input loop's own resonance tilts the gain, so the gain peaks below the load's resonance.
    frequency = np.linspace(0.9e9, 1.8e9, 4001)
    omega = 2j * np.pi * frequency
    load = parallel_tank(frequency, 4e-9, 3.75e-12, 230)
    input_loop = 1 / (1 + omega * 100 * 1.0e-12 + (omega**2) * 16e-9 * 1.0e-12)
    gain = np.abs(load * input_loop)
    load_peak = measure.resonance(frequency, np.abs(load))
    gain_peak = measure.resonance(frequency, gain)
    assert gain_peak < load_peak - 3e6
    assert load_peak == pytest.approx(1 / (2 * np.pi * math.sqrt(4e-9 * 3.75e-12)), rel=2e-5)


def test_resonance_on_the_sweep_edge_fails():
    frequency = np.linspace(0.9e9, 1.2e9, 301)
    with pytest.raises(MeasureError):
        measure.resonance(frequency, np.abs(parallel_tank(frequency, 4e-9, 3.75e-12, 230)))


def test_resonance_rejects_garbled_grid():
    with pytest.raises(MeasureError):
        measure.resonance([1e9, 0.9e9, 1.1e9], [1, 2, 1])


# TWO-PORTS

def test_s11_of_known_impedances():
    assert abs(measure.s11_from_impedance(100.0)) < 1e-12
    assert measure.db20(measure.s11_from_impedance(39.0)) == pytest.approx(20 * math.log10(61 / 139), abs=1e-9)
    # a reactance mirrored in sign gives the same magnitude and a conjugate phase
    assert measure.s11_from_impedance(100 + 50j) == pytest.approx(np.conj(measure.s11_from_impedance(100 - 50j)))


def test_mu_of_unilateral_and_of_unstable_two_ports():
    assert measure.mu_factor(0, 2, 0, 0.5) == pytest.approx(2.0)
    assert measure.mu_factor(0.5, 3, 0.0, 0.2) == pytest.approx(0.75 / 0.15)
    assert measure.mu_factor(0.5, 3, 0.2, -1.2) < 1


def test_least_picks_the_smallest_in_either_order():
    assert measure.least([1.5, 0.8, 2.0], ["a", "b", "c"]) == (0.8, "b")
    assert measure.least([2.0, 0.8, 1.5], ["c", "b", "a"]) == (0.8, "b")
    with pytest.raises(MeasureError):
        measure.least([1.0, float("nan")], ["a", "b"])


# NOISE

def test_noise_figure_of_matched_resistor_is_3_db():
    # A noiseless 50 ohm source into a noisy 50 ohm load at 290 K: the load adds as much noise as the source has.
    resistance, k_t = 50.0, measure.BOLTZMANN * measure.T0_KELVIN
    # The load's noise current 4kT/R meets R/2 at the input node; referred to the source voltage (gain 1/2) it is 4kTR.
    input_noise = math.sqrt(4 * k_t * resistance)
    assert measure.noise_figure_db(input_noise, resistance) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_of_noiseless_circuit_is_zero_and_twice_the_noise_differs():
    assert measure.noise_figure_db(0.0, 100.0) == 0
    one = measure.noise_figure_db(1e-9, 100.0)
    two = measure.noise_figure_db(2e-9, 100.0)
    assert two - one > 2


def test_noise_figure_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.noise_figure_db(float("nan"), 100.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(1e-9, 0.0)


# CALIBRATION

def test_gap_in_both_orders():
    gains = np.arange(16, dtype=float)
    assert measure.gap_db(gains, 15) == 0
    assert measure.gap_db(gains, 13) == pytest.approx(2)
    assert measure.gap_db(gains[::-1], 2) == pytest.approx(2)
    assert measure.gap_db(gains[::-1], 0) == 0


def test_gap_rejects_missing_codes_and_bad_code():
    with pytest.raises(MeasureError):
        measure.gap_db(np.zeros(15), 3)
    with pytest.raises(MeasureError):
        measure.gap_db(np.zeros(16), 16)


def test_code_from_levels_msb_first():
    assert measure.code_from_levels([1.2, 0, 0, 0.01], 1.2) == 8
    assert measure.code_from_levels([0.0, 0, 0.02, 1.19], 1.2) == 1
    with pytest.raises(MeasureError):
        measure.code_from_levels([0.6, 0, 0, 0], 1.2)


# WRDATA FILES

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 1e6 0.5 -0.25 1e6 2\n 2e6 0.4 -0.3 2e6 3\n")
    scale, (first, second) = measure.read_wrdata(path, "cr")
    assert list(scale) == [1e6, 2e6]
    assert first[1] == 0.4 - 0.3j
    assert second[0] == 2


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", "r")
    path = tmp_path / "g.txt"
    path.write_text("1 2\n3 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, "r")
    path.write_text("1 2 1 3\n2 2 2.5 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, "rr")
