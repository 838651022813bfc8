import numpy as np
import pytest

from blaze_rx import chain, measure
from blaze_rx.measure import MeasureError


def sweep_log(gains):
    return "\n".join(f"code_gain {code} {gain:.6g}" for code, gain in enumerate(gains)) + "\n"


def write_chain(path, if_amplitude, stop=250e-9, q_amplitude=None):
    time = np.arange(0, stop + 1e-15, 20e-12)
    q_amplitude = if_amplitude if q_amplitude is None else q_amplitude
    in_phase = if_amplitude * np.sin(2 * np.pi * 140e6 * time) + 0.05 * np.sin(2 * np.pi * 2.46e9 * time)
    quadrature = q_amplitude * np.cos(2 * np.pi * 140e6 * time) + 0.05 * np.sin(2 * np.pi * 2.46e9 * time)
    np.savetxt(path, np.column_stack([time, in_phase, time, quadrature]))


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
    write_chain(tmp_path / "chain.txt", measure.available_amplitude(-50) * 10, q_amplitude=measure.available_amplitude(-50) * 5)
    assert chain.conversion_gains(tmp_path) == pytest.approx((20, 13.98), abs=0.02)


def test_conversion_gains_keep_the_path_order(tmp_path):
    write_chain(tmp_path / "chain.txt", measure.available_amplitude(-50) * 5, q_amplitude=measure.available_amplitude(-50) * 10)
    assert chain.conversion_gains(tmp_path) == pytest.approx((13.98, 20), abs=0.02)


def test_conversion_run_cut_short_fails(tmp_path):
    write_chain(tmp_path / "chain.txt", 0.01, stop=200e-9)
    with pytest.raises(MeasureError):
        chain.conversion_gains(tmp_path)


def test_conversion_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain.conversion_gains(tmp_path)
    write_chain(tmp_path / "chain.txt", 0.01)
    np.savetxt(tmp_path / "chain.txt", np.loadtxt(tmp_path / "chain.txt")[:, :2])
    with pytest.raises(MeasureError):
        chain.conversion_gains(tmp_path)


def test_chip_loads_every_if_pin_and_uses_the_quadrature_ports():
    lines = chain.chip("/run/header.spice", "/run/cells.spice", 1.2, 6, True)
    for pin in ("if_i_p", "if_i_n", "if_q_p", "if_q_n"):
        assert f"Cif_{pin[3:]} {pin} 0 0.5p" in lines
    assert lines[-1].split()[:12] == ["xdut", "vdd", "0", "rf_p", "rf_n", "lo_p", "lo_n", "if_i_p", "if_i_n",
                                      "if_q_p", "if_q_n", "iref"]
    assert lines[-1].split()[-1] == "blaze_rx" and len(lines[-1].split()) == 24


def test_sweep_gains_keep_the_code_order():
    gains = np.linspace(1.0, 2.5, 16)
    shuffled = "".join(sorted(sweep_log(gains).splitlines(keepends=True), key=lambda line: -float(line.split()[2])))
    assert chain.sweep_gains(shuffled) == pytest.approx(gains)
