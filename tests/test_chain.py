import numpy as np
import pytest

from blaze_rx import chain, measure
from blaze_rx.measure import MeasureError


def sweep_log(gains):
    return "\n".join(f"code_gain {code} {gain:.6g}" for code, gain in enumerate(gains)) + "\n"


def write_chain(path, if_amplitude, stop=250e-9):
    time = np.arange(0, stop + 1e-15, 20e-12)
    intermediate = if_amplitude * np.sin(2 * np.pi * 140e6 * time) + 0.05 * np.sin(2 * np.pi * 2.46e9 * time)
    np.savetxt(path, np.column_stack([time, intermediate]))


def test_best_code_in_either_order():
    gains = np.linspace(1.0, 2.0, 16)
    assert chain.best_code(sweep_log(gains)) == 15
    assert chain.best_code(sweep_log(gains[::-1])) == 0


def test_best_code_picks_an_inner_peak():
    gains = 10 - (np.arange(16) - 6) ** 2 * 0.1
    assert chain.best_code(sweep_log(gains)) == 6


def test_sweep_missing_a_code_fails():
    log = sweep_log(np.ones(16)).replace("code_gain 9 ", "code_gain_x 9 ")
    with pytest.raises(MeasureError):
        chain.best_code(log)


def test_sweep_with_a_nan_gain_fails():
    log = sweep_log(np.ones(16)).replace("code_gain 3 1", "code_gain 3 nan")
    with pytest.raises(MeasureError):
        chain.best_code(log)


def test_conversion_gain_refers_to_the_available_amplitude(tmp_path):
    # 20 dB above the -50 dBm available amplitude; a factor of 2 would read 26 dB
    write_chain(tmp_path / "chain.txt", measure.available_amplitude(-50) * 10)
    assert chain.conversion_gain(tmp_path) == pytest.approx(20, abs=0.02)


def test_conversion_run_cut_short_fails(tmp_path):
    write_chain(tmp_path / "chain.txt", 0.01, stop=200e-9)
    with pytest.raises(MeasureError):
        chain.conversion_gain(tmp_path)


def test_conversion_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain.conversion_gain(tmp_path)


def test_sweep_gains_keep_the_code_order():
    gains = np.linspace(1.0, 2.5, 16)
    shuffled = "".join(sorted(sweep_log(gains).splitlines(keepends=True), key=lambda line: -float(line.split()[2])))
    assert chain.sweep_gains(shuffled) == pytest.approx(gains)
