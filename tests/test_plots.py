import json
import shutil

import numpy as np
import pytest

from blaze_rx import plots, post
from blaze_rx.measure import MeasureError

VDD = 1.2
DONE_AT = 400e-9


def uneven_time(stop):
    steps = np.resize([13e-12, 20e-12, 7e-12], int(stop / 13e-12) + 3)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def clock_waveform(time, period=50e-9, first=25e-9, edge=1e-9):
    """A clock that rises through half the supply at first + k * period, with linear edges."""
    phase = np.mod(time - first + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(time < first - edge / 2, 0.0, rising - falling)


def bit_waveforms(time, changes, edge=1e-9):
    """Four bit waveforms (MSB first) that ramp linearly over edge to each (time, code) of changes."""
    bits = np.zeros((4, time.size))
    for at, code in changes:
        ramp = np.clip((time - at) / edge, 0, 1)
        for index, shift in enumerate((3, 2, 1, 0)):
            bits[index] += (VDD * (code >> shift & 1) - bits[index]) * ramp
    return bits


# SYNTHETIC RUN FOLDERS

def write_top(folder, if_amplitude=0.02):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd={VDD:g}\n.end\n")
    time = np.arange(0, DONE_AT + 262e-9, 20e-12)
    intermediate = if_amplitude * np.sin(2 * np.pi * 140e6 * time) + 0.002 * np.sin(2 * np.pi * 1.16e9 * time)
    quadrature_path = 0.9 * if_amplitude * np.sin(2 * np.pi * 140e6 * time - np.radians(92))
    done = np.where(time > DONE_AT, VDD, 0.0)
    bits = bit_waveforms(time, [(-10e-9, 8), (177e-9, 12), (327e-9, 10)])
    columns = [time, intermediate, time, quadrature_path, time, done]
    for bit in bits:
        columns += [time, bit]
    columns += [time, np.full_like(time, -6e-3), time, clock_waveform(time), time, np.where(time < DONE_AT, VDD, 0.0)]
    np.savetxt(folder / "top.txt", np.column_stack(columns))


def write_model(folder, two_tone=False):
    folder.mkdir(parents=True)
    codes = np.arange(16)
    record = {"transistor_tank_gain_db": (14 - 0.1 * (codes - 7) ** 2).tolist(),
              "model_cg_by_code_db": (25 - 0.1 * (codes - 7) ** 2).tolist()}
    (folder / "model.json").write_text(json.dumps(record))
    if two_tone:
        time = np.arange(0, 1.2e-6 + 1e-12, 0.2e-9)
        signal = sum(amplitude * np.sin(2 * np.pi * frequency * time)
                     for amplitude, frequency in ((0.03, 140e6), (0.03, 141e6), (1e-4, 139e6), (1e-4, 142e6)))
        np.savetxt(folder / "two_tone_40dbm.txt",
                   np.column_stack([time, signal, time, np.zeros_like(time), time, np.zeros_like(time)]))


def write_tune(folder):
    folder.mkdir(parents=True)
    frequency = np.linspace(0.9e9, 1.8e9, 401)
    omega = 2j * np.pi * frequency
    for name, capacitance in (("tune_low.txt", 4.9e-12), ("tune_high.txt", 2.8e-12)):
        voltage = 1e-5 / (1 / 230 + 1 / (omega * 4e-9) + omega * capacitance)
        np.savetxt(folder / name, np.column_stack([frequency, voltage.real, voltage.imag,
                                                   frequency, np.full_like(frequency, 1e-5), np.zeros_like(frequency)]))


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    root = tmp_path_factory.mktemp("spec")
    for corner in plots.CORNERS:
        write_model(root / "model" / corner, two_tone=corner == "tt")
        write_tune(root / "tune" / corner)
    write_top(root / "top" / "tt")
    return root


def copy_of(spec, tmp_path):
    return shutil.copytree(spec, tmp_path / "spec")


# SPECTRUM

def test_if_outputs_give_q_against_i_in_the_window(spec):
    run = plots.read_top(spec / "top" / "tt")
    time, in_phase, quadrature_path, ratio, error = plots.if_outputs(run)
    assert time[0] >= 0 and time[-1] <= 100e-9 + 1e-15
    assert ratio == pytest.approx(0.9, rel=2e-3)
    assert error == pytest.approx(2.0, abs=0.05)
    assert np.max(np.abs(quadrature_path)) == pytest.approx(0.018, rel=0.02)


def test_spectrum_puts_a_sine_in_its_bin_at_its_amplitude():
    time = uneven_time(300e-9)
    signal = 0.05 * np.sin(2 * np.pi * 140e6 * time + 0.4) + 0.01
    frequencies = 10e6 * np.arange(1, 301)
    amplitudes = plots.spectrum(time, signal, 150e-9, 250e-9, frequencies)
    assert frequencies[np.argmax(amplitudes)] == 140e6
    assert amplitudes.max() == pytest.approx(0.05, rel=0.01)
    assert np.delete(amplitudes, 13).max() < 1e-3 * 0.05


def test_spectrum_rejects_a_window_of_broken_periods():
    time = uneven_time(300e-9)
    with pytest.raises(MeasureError):
        plots.spectrum(time, np.sin(2 * np.pi * 140e6 * time), 150e-9, 245e-9, [10e6, 140e6])


def test_if_spectrum_uses_the_window_after_done(spec):
    run = plots.read_top(spec / "top" / "tt")
    frequencies, amplitudes = plots.if_spectrum(run)
    assert frequencies[0] == 10e6 and frequencies[-1] == pytest.approx(3e9)
    assert amplitudes[frequencies == 140e6][0] == pytest.approx(0.02, rel=0.01)
    assert amplitudes[frequencies == 1160e6][0] == pytest.approx(0.002, rel=0.01)


# CODE SAMPLING

def test_rising_edges_are_interpolated_at_half_the_supply():
    time = uneven_time(300e-9)
    edges = post.rising_edges(time, clock_waveform(time), VDD / 2)
    assert edges == pytest.approx([25e-9, 75e-9, 125e-9, 175e-9, 225e-9, 275e-9], abs=5e-12)


def test_code_at_edges_takes_the_code_held_through_each_cycle():
    time = uneven_time(400e-9)
    # The bits move 2 ns after the edges at 125 and 275 ns.
    bits = bit_waveforms(time, [(-10e-9, 8), (127e-9, 9), (277e-9, 7)], edge=0.5e-9)
    edges, codes = plots.code_at_edges(time, bits, clock_waveform(time), VDD)
    assert edges == pytest.approx([25e-9, 75e-9, 125e-9, 175e-9, 225e-9, 275e-9, 325e-9, 375e-9], abs=5e-12)
    assert codes.tolist() == [8, 8, 8, 9, 9, 9, 7, 7]


def test_code_at_edges_skips_a_passage_through_code_15_between_edges():
    time = uneven_time(300e-9)
    # From 9 to 7 the bits 2 and 1 rise 3 ns before bit 3 falls, so the bus reads 15 between the edges.
    bits = bit_waveforms(time, [(-10e-9, 9), (130e-9, 15), (133e-9, 7)], edge=0.5e-9)
    edges, codes = plots.code_at_edges(time, bits, clock_waveform(time), VDD)
    assert codes.tolist() == [9, 9, 9, 7, 7, 7]


def test_code_at_edges_rejects_a_bit_between_the_thresholds_at_an_edge():
    time = uneven_time(300e-9)
    bits = bit_waveforms(time, [(-10e-9, 8)])
    bits[2, (time > 170e-9) & (time < 180e-9)] = VDD / 2
    with pytest.raises(MeasureError, match="clock edge at 0.175 us"):
        plots.code_at_edges(time, bits, clock_waveform(time), VDD)


def test_code_at_edges_without_a_clock_edge_fails():
    time = uneven_time(300e-9)
    bits = bit_waveforms(time, [(-10e-9, 8)])
    with pytest.raises(MeasureError, match="never rises"):
        plots.code_at_edges(time, bits, np.zeros_like(time), VDD)


def test_climb_reads_the_code_at_done(spec):
    time, codes, t_done, done_code = plots.climb(plots.read_top(spec / "top" / "tt"))
    assert t_done == pytest.approx(DONE_AT, abs=1e-10)
    assert done_code == 10
    assert codes[0] == 8


# MISSING AND GARBLED INPUTS

def test_plots_are_drawn_from_synthetic_runs(spec, tmp_path):
    out = tmp_path / "out"
    assert plots.main([str(spec), str(out), "--climb-corners", "tt"]) == 0
    for name in ("cg_by_code", "tuning", "if_spectrum", "two_tone", "calibration"):
        assert (out / f"{name}.png").stat().st_size > 1000


def test_a_missing_climb_corner_fails_by_default(spec, tmp_path, capsys):
    assert plots.main([str(spec), str(tmp_path / "out")]) == 1
    assert "top/ss_cold/top.txt" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("path", ["model/ss_hot/model.json", "tune/ff_cold/tune_high.txt", "top/tt/top.txt",
                                  "model/tt/two_tone_40dbm.txt", "top/tt/run.sp"])
def test_a_missing_input_fails_and_names_it(spec, tmp_path, capsys, path):
    root = copy_of(spec, tmp_path)
    (root / path).unlink()
    assert plots.main([str(root), str(tmp_path / "out"), "--climb-corners", "tt"]) == 1
    assert path in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("path, text", [
    ("model/ss_cold/model.json", '{"model_cg_by_code_db": [1, 2, 3], "transistor_tank_gain_db": [1, 2, 3]}'),
    ("model/tt/model.json", "{not json"),
    ("tune/tt/tune_low.txt", "1e9 10 0 1e9 1 0\n1.1e9 nan 0 1.1e9 1 0\n"),
    ("model/tt/two_tone_40dbm.txt", "0 0 0 0 0 0\n1e-7 1 1e-7 0 1e-7\n"),
])
def test_a_garbled_input_fails_and_names_it(spec, tmp_path, capsys, path, text):
    root = copy_of(spec, tmp_path)
    (root / path).write_text(text)
    assert plots.main([str(root), str(tmp_path / "out"), "--climb-corners", "tt"]) == 1
    assert path in capsys.readouterr().err


def test_a_climb_cut_before_its_window_fails(spec, tmp_path, capsys):
    root = copy_of(spec, tmp_path)
    table = np.loadtxt(root / "top/tt/top.txt")
    np.savetxt(root / "top/tt/top.txt", table[table[:, 0] < DONE_AT + 200e-9])
    assert plots.main([str(root), str(tmp_path / "out"), "--climb-corners", "tt"]) == 1
    assert "top/tt/top.txt" in capsys.readouterr().err
