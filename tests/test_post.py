import subprocess

import numpy as np
import pytest

from blaze_rx import cal, measure, post
from blaze_rx.measure import MeasureError

VDD = 1.2


def write_top(path, if_amplitude, done_at, code, current=6e-3, q_gain=0.99, q_lag_deg=91.0, cal_current=None,
              cal_rise=None):
    """A whole-chain run: calibration from the clock edge at cal_rise to the edge at done_at, then conversion.

    The supply draws cal_current while cal_en is high, plus 2 mA in the settle period, and current after it.
    """
    time = np.arange(0, done_at + 300e-9, 20e-12)
    cal_rise = 225e-9 if cal_rise is None else cal_rise
    cal_current = current if cal_current is None else cal_current
    phase = 2 * np.pi * 140e6 * time
    in_phase = if_amplitude * np.sin(phase) + 0.02 * np.sin(2 * np.pi * 1.3e9 * time)
    quadrature_path = q_gain * if_amplitude * np.sin(phase - np.radians(q_lag_deg))
    done = np.where(time > done_at + 0.2e-9, VDD, 0.0)
    cal_en = np.where((time > cal_rise + 0.2e-9) & (time <= done_at + 0.2e-9), VDD, 0.0)
    supply = np.where(cal_en > 0, cal_current, current)
    supply = supply + np.where((time > cal_rise) & (time < cal_rise + 150e-9), 2e-3, 0.0)
    bits = [np.full_like(time, VDD * (code >> shift & 1)) for shift in (3, 2, 1, 0)]
    clock = np.where(np.mod(time - 25e-9, 50e-9) < 25e-9, VDD, 0.0)
    columns = [time, in_phase, time, quadrature_path, time, done]
    for bit in bits:
        columns += [time, bit]
    columns += [time, -supply, time, clock, time, cal_en]
    np.savetxt(path, np.column_stack(columns))


AVAILABLE = measure.available_amplitude(-50)


def test_top_refers_gain_to_the_available_amplitude(tmp_path):
    # 18 dB above the -50 dBm available amplitude (1.414 mV); clock edges at 25 ns and every 50 ns after
    write_top(tmp_path / "top.txt", AVAILABLE * 10 ** (18 / 20), 1.025e-6, 9)
    figures = post.top(tmp_path, VDD)
    assert figures["cg_db"] == pytest.approx(17.91, abs=0.02)
    assert figures["cg_i_db"] == pytest.approx(18, abs=0.02) and figures["cg_q_db"] == pytest.approx(17.91, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(6.0, rel=1e-6)
    assert figures["code"] == 9
    assert figures["t_done_us"] == pytest.approx(1.0252, abs=1e-4)


def test_top_takes_the_weaker_path_in_both_orders(tmp_path):
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, q_gain=0.5)
    figures = post.top(tmp_path, VDD)
    assert figures["cg_i_db"] == pytest.approx(20, abs=0.02) and figures["cg_q_db"] == pytest.approx(14, abs=0.03)
    assert figures["cg_db"] == figures["cg_q_db"]
    assert figures["gain_error_db"] == pytest.approx(-6.02, abs=0.02)
    write_top(tmp_path / "top.txt", AVAILABLE * 5, 1.025e-6, 9, q_gain=2.0)
    figures = post.top(tmp_path, VDD)
    assert figures["cg_i_db"] == pytest.approx(14, abs=0.03) and figures["cg_q_db"] == pytest.approx(20, abs=0.02)
    assert figures["cg_db"] == figures["cg_i_db"]
    assert figures["gain_error_db"] == pytest.approx(6.02, abs=0.02)


def test_top_quadrature_errors_of_known_paths(tmp_path):
    # Q 0.25 dB low and lagging by 92 degrees: 2 degrees of phase error, an image rejection of 32.9 dB
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, q_gain=10 ** (-0.25 / 20), q_lag_deg=92)
    figures = post.top(tmp_path, VDD)
    assert figures["gain_error_db"] == pytest.approx(-0.25, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(32.91, abs=0.05)


def test_top_swapped_or_inverted_quadrature_shows(tmp_path):
    # Q leading I (swapped paths or an inverted LO) is a half turn off, and rejects the wanted side instead
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, q_lag_deg=-88)
    figures = post.top(tmp_path, VDD)
    assert figures["phase_error_deg"] == pytest.approx(-178, abs=0.01)
    assert figures["image_rejection_db"] < -30


def test_top_calibration_current_over_whole_clock_periods(tmp_path):
    # cal_en from the edge at 225 ns to the edge at 1025 ns: the settle period to 375 ns is left out, with its
    # extra 2 mA, so 13 whole periods of 7.5 mA remain
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, current=9e-3, cal_current=7.5e-3)
    figures = post.top(tmp_path, VDD)
    assert figures["idd_cal_ma"] == pytest.approx(7.5, rel=1e-4)
    assert figures["idd_ma"] == pytest.approx(9.0, rel=1e-6)
    assert figures["cal_window_us"] == pytest.approx(0.65, abs=1e-4)
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, current=7.5e-3, cal_current=9e-3)
    figures = post.top(tmp_path, VDD)
    assert figures["idd_cal_ma"] == pytest.approx(9.0, rel=1e-4) and figures["idd_ma"] == pytest.approx(7.5, rel=1e-6)


def test_top_calibration_window_off_the_clock_fails(tmp_path):
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 1.025e-6, 9, cal_rise=250e-9)
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def test_top_too_short_a_calibration_fails(tmp_path):
    write_top(tmp_path / "top.txt", AVAILABLE * 10, 0.425e-6, 9, cal_rise=325e-9)
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def test_top_without_done_fails(tmp_path):
    write_top(tmp_path / "top.txt", 0.01, 1.025e-6, 3)
    table = np.loadtxt(tmp_path / "top.txt")
    table[:, 5] = 0.0
    np.savetxt(tmp_path / "top.txt", table)
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def test_top_silent_q_path_fails(tmp_path):
    write_top(tmp_path / "top.txt", 0.01, 1.025e-6, 3, q_gain=0.0)
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def test_top_cut_short_fails(tmp_path):
    write_top(tmp_path / "top.txt", 0.01, 1.025e-6, 3)
    table = np.loadtxt(tmp_path / "top.txt")
    np.savetxt(tmp_path / "top.txt", table[table[:, 0] < 1.2e-6])
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def test_top_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)
    write_top(tmp_path / "top.txt", 0.01, 1.025e-6, 3)
    table = np.loadtxt(tmp_path / "top.txt")
    np.savetxt(tmp_path / "top.txt", table[:, :-2])
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)
    (tmp_path / "top.txt").write_text("0 1 0 1\nngspice: no such vector\n")
    with pytest.raises(MeasureError):
        post.top(tmp_path, VDD)


def write_tank(path, frequency, capacitance, current=1e-5, reversed_drive=False):
    omega = 2j * np.pi * frequency
    impedance = 1 / (1 / 230 + 1 / (omega * 4e-9) + omega * capacitance)
    current = np.full_like(omega, current)
    voltage = impedance * current
    written = -current if reversed_drive else current
    np.savetxt(path, np.column_stack([frequency, voltage.real, voltage.imag,
                                      frequency, written.real, written.imag]))


def test_tune_finds_both_peaks(tmp_path):
    frequency = np.linspace(0.9e9, 1.8e9, 2001)
    write_tank(tmp_path / "tune_low.txt", frequency, 4.9e-12)
    write_tank(tmp_path / "tune_high.txt", frequency, 2.8e-12, current=2e-5)
    figures = post.tune(tmp_path, VDD)
    assert figures["f_min_ghz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(4e-9 * 4.9e-12)) / 1e9, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(4e-9 * 2.8e-12)) / 1e9, rel=1e-4)


def test_tune_counts_the_drain_capacitance(tmp_path):
    """A coil with Q = 7 and a tank capacitor, and a drain capacitor behind a 0 V sense, driven at the drain.

    The tank voltage over the drain current gives the peak with the drain capacitor. The old sensing, tank
    voltage over the sense current, gives the peak without it.
    """
    inductance, resistance, drain = 4e-9, 2 * np.pi * 1.3e9 * 4e-9 / 7, 0.3e-12
    tanks = {"low": 4.9e-12, "high": 2.8e-12}
    lines = ["tank with drain capacitance"]
    for name, capacitance in tanks.items():
        lines += [f"L{name} 0 mid_{name} {inductance}", f"R{name} mid_{name} tank_{name} {resistance:.9g}",
                  f"C{name} tank_{name} 0 {capacitance}", f"Vsense_{name} drain_{name} tank_{name} 0",
                  f"Cd{name} drain_{name} 0 {drain}", f"Vinj_{name} inj_{name} 0 dc 0 ac 1",
                  f"Rinj_{name} inj_{name} drain_{name} 50k"]
    lines += [".control", "set num_threads=1", "ac lin 2001 0.9e9 1.8e9"]
    for name in tanks:
        lines += [f"let injected = -i(vinj_{name})", f"let sensed = i(vsense_{name})",
                  f"wrdata tune_{name}.txt v(tank_{name}) injected", f"wrdata sensed_{name}.txt v(tank_{name}) sensed"]
    lines += [".endc", ".end", ""]
    (tmp_path / "drain.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "drain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    def peak(capacitance):
        frequency = np.linspace(0.9e9, 1.8e9, 900001)
        omega = 2j * np.pi * frequency
        impedance = 1 / (1 / (resistance + omega * inductance) + omega * capacitance + 1 / 50e3)
        return frequency[np.argmax(np.abs(impedance))] / 1e9

    figures = post.tune(tmp_path, VDD)
    assert figures["f_min_ghz"] == pytest.approx(peak(tanks["low"] + drain), rel=2e-4)
    assert figures["f_max_ghz"] == pytest.approx(peak(tanks["high"] + drain), rel=2e-4)
    assert post.tank_peak(tmp_path / "sensed_high.txt") / 1e9 == pytest.approx(peak(tanks["high"]), rel=2e-3)
    assert figures["f_max_ghz"] < 0.96 * peak(tanks["high"])


def test_tune_with_a_reversed_drive_fails(tmp_path):
    frequency = np.linspace(0.9e9, 1.8e9, 2001)
    write_tank(tmp_path / "tune_low.txt", frequency, 4.9e-12)
    write_tank(tmp_path / "tune_high.txt", frequency, 2.8e-12, reversed_drive=True)
    with pytest.raises(MeasureError):
        post.tune(tmp_path, VDD)


def test_tune_with_no_drive_fails(tmp_path):
    frequency = np.linspace(0.9e9, 1.8e9, 2001)
    write_tank(tmp_path / "tune_low.txt", frequency, 4.9e-12)
    write_tank(tmp_path / "tune_high.txt", frequency, 2.8e-12, current=0.0)
    with pytest.raises(MeasureError):
        post.tune(tmp_path, VDD)


def test_tune_with_a_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.tune(tmp_path, VDD)


def test_tune_with_a_garbled_file_fails(tmp_path):
    frequency = np.linspace(0.9e9, 1.8e9, 2001)
    write_tank(tmp_path / "tune_low.txt", frequency, 4.9e-12)
    (tmp_path / "tune_high.txt").write_text("9e8 1e-3 2e-4 9e8 1e-5 0\nngspice: no such vector\n")
    with pytest.raises(MeasureError):
        post.tune(tmp_path, VDD)
    np.savetxt(tmp_path / "tune_high.txt", np.column_stack([frequency, np.ones_like(frequency)]))
    with pytest.raises(MeasureError):
        post.tune(tmp_path, VDD)


def test_sweep_log_gives_every_code_and_the_gap():
    log = "\n".join(f"code_gain {code} {10 ** ((20 - abs(code - 6)) / 20):.6e}" for code in range(16))
    gains = cal.gains_from_log("noise\n" + log + "\n")
    assert int(np.argmax(gains)) == 6
    assert measure.gap_db(gains, 8) == pytest.approx(2, abs=1e-4)


def test_sweep_log_missing_a_code_fails():
    log = "\n".join(f"code_gain {code} 1.0" for code in range(15))
    with pytest.raises(MeasureError):
        cal.gains_from_log(log)
    with pytest.raises(MeasureError):
        cal.gains_from_log(log + "\ncode_gain 15 nan?")


def test_start_code_parse():
    assert cal.parse_start_code("0.0") == 0
    assert cal.parse_start_code("15") == 15
    with pytest.raises(MeasureError):
        cal.parse_start_code("7.5")
    with pytest.raises(ValueError):
        cal.parse_start_code("seven")


def test_sweep_deck_holds_the_track_switches_on():
    sources = {line.split()[0]: line.split()[1:] for line in cal.sweep_deck("header", "cells").splitlines()
               if line.startswith("V")}
    assert sources["Vtrk_a"] == ["trk_a", "0", "{vdd}"]
    assert sources["Vtrk_b"] == ["trk_b", "0", "{vdd}"]
    for pin in ("cal_en", "az", "latch"):
        assert sources[f"V{pin}"] == [pin, "0", "0"]


def write_quadrature(path, gain_i_db, gain_q_db, lag_deg, tank=0.02, points=30000, stop=250e-9):
    steps = np.random.default_rng(3).uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])
    omega_rf, omega_if = 2 * np.pi * 1.3e9, 2 * np.pi * 140e6
    tank_signal = tank * np.cos(omega_rf * time + 0.4)
    leak = 0.003 * np.cos(2 * np.pi * 2.46e9 * time) + 0.002 * np.cos(omega_rf * time)
    in_phase = tank * 10 ** (gain_i_db / 20) * np.cos(omega_if * time + 0.7) + leak
    quadrature = tank * 10 ** (gain_q_db / 20) * np.cos(omega_if * time + 0.7 - np.radians(lag_deg)) + leak
    np.savetxt(path, np.column_stack([time, tank_signal, time, in_phase, time, quadrature]))


def test_quadrature_of_known_paths(tmp_path):
    write_quadrature(tmp_path / "quadrature.txt", 4.0, 3.8, 91.5)
    figures = post.quadrature_bench(tmp_path, VDD)
    assert figures["gain_i_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(3.8, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(-0.2, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.02)
    # 10 log((1 + 2 A cos phi + A^2) / (1 - 2 A cos phi + A^2)) by hand for A = -0.2 dB, phi = 1.5 degrees
    ratio, cosine = 10 ** (-0.2 / 20), np.cos(np.radians(1.5))
    expected = 10 * np.log10((1 + 2 * ratio * cosine + ratio**2) / (1 - 2 * ratio * cosine + ratio**2))
    assert expected == pytest.approx(35.17, abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(expected, abs=0.05)


def test_quadrature_with_the_paths_swapped(tmp_path):
    write_quadrature(tmp_path / "quadrature.txt", 3.8, 4.0, -91.5)
    figures = post.quadrature_bench(tmp_path, VDD)
    assert figures["gain_i_db"] == pytest.approx(3.8, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=0.005)
    assert abs(figures["phase_error_deg"]) == pytest.approx(178.5, abs=0.02)
    assert figures["image_rejection_db"] < -30


def test_quadrature_gain_of_twice_the_tank(tmp_path):
    write_quadrature(tmp_path / "quadrature.txt", 20 * np.log10(2), 20 * np.log10(2), 90.0 + 0.3)
    figures = post.quadrature_bench(tmp_path, VDD)
    assert figures["gain_i_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.3, abs=0.02)


def test_quadrature_with_a_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        post.quadrature_bench(tmp_path, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["quadrature"]) == 1


def test_quadrature_with_a_garbled_file_fails(tmp_path):
    path = tmp_path / "quadrature.txt"
    write_quadrature(path, 4.0, 4.0, 90.5)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :4])
    with pytest.raises(MeasureError):
        post.quadrature_bench(tmp_path, VDD)
    path.write_text("0 0.01 0 0.1 0 0.1\nError: no such vector if_q_p\n")
    with pytest.raises(MeasureError):
        post.quadrature_bench(tmp_path, VDD)
    np.savetxt(path, table[table[:, 0] < 200e-9])
    with pytest.raises(MeasureError):
        post.quadrature_bench(tmp_path, VDD)


def test_quadrature_with_a_dead_path_fails(tmp_path):
    path = tmp_path / "quadrature.txt"
    write_quadrature(path, 4.0, 4.0, 90.5)
    table = np.loadtxt(path)
    table[:, 5] = 0.0
    np.savetxt(path, table)
    with pytest.raises(MeasureError):
        post.quadrature_bench(tmp_path, VDD)
