import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from blaze_rx import fit, measure, model, quadrature
from blaze_rx.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def test_sensed_top_joins_the_drains_through_sources():
    sensed = model.sensed_top((ROOT / "ip/blaze_rx.spice").read_text())
    assert ".subckt blaze_rx_sensed " in sensed and sensed.rstrip().endswith(".ends blaze_rx_sensed")
    assert "Vsense_p d_p tank_p 0" in sensed and "Vsense_n d_n tank_n 0" in sensed
    assert "s_p s_n d_p d_n tank_p tank_n vg_lna" in sensed


def test_sensed_top_refuses_an_unknown_lna_line():
    text = (ROOT / "ip/blaze_rx.spice").read_text().replace("xlna vdd vss", "xlna vss vdd")
    with pytest.raises(MeasureError):
        model.sensed_top(text)


def test_figure_reads_one_value():
    assert model.figure("a = 1\nfirst_offset_mv = -0.25\n", "first_offset_mv") == -0.25
    with pytest.raises(MeasureError):
        model.figure("first_offset_mv = 1\nfirst_offset_mv = 2\n", "first_offset_mv")
    with pytest.raises(MeasureError):
        model.figure("first_offset_mv = nan\n", "first_offset_mv")


def sweep_log(table):
    return "".join(f"swing {s} {c} {table[s][c]:g}\n" for s in range(3) for c in range(16))


def test_sweep_swings_reads_every_code_and_coil():
    table = np.arange(1, 49, dtype=float).reshape(3, 16) * 1e-3
    assert np.allclose(model.sweep_swings(sweep_log(table)), table)


def test_sweep_swings_refuses_a_missing_code():
    log = sweep_log(np.ones((3, 16))).replace("swing 2 15 1\n", "")
    with pytest.raises(MeasureError):
        model.sweep_swings(log)


def test_worst_gap_in_both_orders():
    swings = np.ones((3, 16))
    swings[:, 7] = 2.0                          # best code 7, 6 dB above the rest
    swings[:, 6] = 10 ** (-0.5 / 20) * 2.0      # code 6 half a dB below it
    found = {(0, 0): 7, (1, 3): 6, (2, 15): 5}
    gap, where = model.worst_gap(swings, found)
    assert gap == pytest.approx(20 * math.log10(2.0)) and where == (2, 15, 5)
    gap, where = model.worst_gap(swings, dict(reversed(list(found.items()))))
    assert where == (2, 15, 5)
    found = {(0, 0): 6, (1, 3): 7}
    assert model.worst_gap(swings, found) == (pytest.approx(0.5), (0, 0, 6))
    assert model.worst_gap(swings, dict(reversed(list(found.items())))) == (pytest.approx(0.5), (0, 0, 6))


def write_climb(path, done, bits):
    time = np.linspace(0, 3e-6, 4)
    columns = [time]
    for vector in (done, *bits, [0.1] * 4):
        columns += [time, np.asarray(vector, float)]
    np.savetxt(path, np.column_stack(columns[1:]))


def test_climb_code_reads_the_bits_after_done(tmp_path):
    write_climb(tmp_path / "climb.txt", [0, 0, 1.2, 1.2], [[0] * 4, [0, 0, 1.2, 1.2], [1.2] * 4, [0, 1.2, 1.2, 0]])
    assert model.climb_code(tmp_path / "climb.txt", 1.2) == 6


def test_climb_code_fails_without_done(tmp_path):
    write_climb(tmp_path / "climb.txt", [0] * 4, [[0] * 4] * 4)
    with pytest.raises(MeasureError):
        model.climb_code(tmp_path / "climb.txt", 1.2)
    with pytest.raises(MeasureError):
        model.climb_code(tmp_path / "missing.txt", 1.2)


def test_tone_pair_of_known_tones():
    time = np.linspace(0, 1e-6, 20001)
    signal = 0.3 * np.sin(2 * np.pi * 10e6 * time) + 0.1 * np.cos(2 * np.pi * 11e6 * time) \
        + 2e-3 * np.sin(2 * np.pi * 9e6 * time)
    assert model.tone_pair(time, signal, (10e6, 11e6), (9e6, 12e6), 0, 1e-6) == pytest.approx((0.2, 1e-3), rel=1e-4)


def test_model_cubic_intercept(tmp_path):
    """The mixer's transconductor alone (LO held high) with a pure cubic of known intercept, two tones."""
    intercept = 0.2
    k3 = -4 / (3 * intercept**2)
    osdi = tmp_path / "blaze_rx.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/blaze_rx.va"), "-o", str(osdi)], check=True, capture_output=True)
    amplitude = intercept / 10
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "cubic.sp").write_text(f"""cubic intercept
.model mix mixer_core gm=1m k3={k3:.9g} v_switch=0.1 r_load=1k c_load=1f
Vin in 0 dc 0 sin(0 {amplitude:g} 10meg) 
Vin2 in2 in dc 0 sin(0 {amplitude:g} 11meg)
Vlo lo 0 1
Nmix in2 lo out mix
.control
tran 1n 1u 0 1n
wrdata cubic.txt v(out) v(in2)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    time, (output, _) = measure.read_wrdata(tmp_path / "cubic.txt", "rr")
    fundamental, product = model.tone_pair(time, output, (10e6, 11e6), (9e6, 12e6), 0, 1e-6)
    tone_dbm = 10 * math.log10(amplitude**2 / (2 * 100 * 1e-3))
    # y = x + k3 x^3 with two tones of amplitude a: each fundamental is a (1 + 9/4 k3 a^2), each product 3/4 |k3| a^3,
    # so the extrapolation from this level lies 0.13 dB below the 0.2 V intercept.
    expected_dbm = tone_dbm + 10 * math.log10((1 + 2.25 * k3 * amplitude**2) / (0.75 * abs(k3) * amplitude**2))
    assert expected_dbm == pytest.approx(10 * math.log10(intercept**2 / (2 * 100 * 1e-3)) - 0.13, abs=0.01)
    assert fit.iip3_dbm(tone_dbm, fundamental, product) == pytest.approx(expected_dbm, abs=0.02)


def write_two_tone(path, fundamental, products, stop=1.2e-6):
    time = np.arange(0, stop + 1e-15, 50e-12)
    signal = fundamental * (np.sin(2 * np.pi * 140e6 * time) + np.sin(2 * np.pi * 141e6 * time + 1.0))
    signal += products[0] * np.sin(2 * np.pi * 139e6 * time) + products[1] * np.cos(2 * np.pi * 142e6 * time)
    signal += 0.02 * np.sin(2 * np.pi * 1.16e9 * time)             # LO feedthrough, off the grid of the IF tones
    signal += 0.05 * np.exp(-time / 10e-9)                          # start-up, gone by the window
    np.savetxt(path, np.column_stack([time, signal]))


def test_transistor_iip3_of_known_tones(tmp_path):
    # products 60 dB under the tones at -41 dBm put the intercept 30 dB above them; unequal products average
    write_two_tone(tmp_path / "transistor_two_tone.txt", 0.07, (0.07e-3 * 0.8, 0.07e-3 * 1.2))
    assert model.transistor_iip3(tmp_path) == pytest.approx(-11.0, abs=0.01)
    write_two_tone(tmp_path / "transistor_two_tone.txt", 0.07, (0.07e-3 * 1.2, 0.07e-3 * 0.8))
    assert model.transistor_iip3(tmp_path) == pytest.approx(-11.0, abs=0.01)


def test_transistor_iip3_refuses_a_short_or_missing_run(tmp_path):
    write_two_tone(tmp_path / "transistor_two_tone.txt", 0.07, (1e-4, 1e-4), stop=1.0e-6)
    with pytest.raises(MeasureError):
        model.transistor_iip3(tmp_path)
    (tmp_path / "transistor_two_tone.txt").unlink()
    with pytest.raises(MeasureError):
        model.transistor_iip3(tmp_path)


def test_transistor_two_tone_deck_runs_the_chain_with_the_lo_on():
    deck = model.transistor_two_tone_deck("/run/header.spice", "/run/cells.spice", 1.2, 6)
    tone = measure.available_amplitude(-41)
    assert f"sin(0 {tone:.6g} 1.3e+09 0 0 0)" in deck and f"sin(0 {tone:.6g} 1.301e+09 0 0 180)" in deck
    assert f"sin(0 {measure.available_amplitude(0):.6g} 1.16e+09" in deck
    assert "tran 10p 1.2e-06 0 10p" in deck and "Vb1 b1_s 0 1.2" in deck and "Vb3 b3_s 0 0" in deck


def test_best_code_in_both_orders():
    gains = np.ones((18, len(model.TANK_FREQUENCIES)))
    gains[:16, model.TANK_FREQUENCIES.index(1.3e9)] = np.linspace(1, 2, 16)
    assert model.best_code(gains) == 15
    gains[:16] = gains[:16][::-1]
    assert model.best_code(gains) == 0


def test_comparator_deck_at_the_tuned_level():
    deck = model.comparator_deck("/run/header.spice", "/run/cells.spice", 0.5461)
    assert ".param level=0.5461 rise1=0 rise2=0" in deck and "echo cmp_gain = $&cmp_gain" in deck


QUADRATURE_DECK = """quadrature bench
.include ../ip/bias.spice
.include ../ip/mixer.spice
.include ../ip/lo_quad.spice
.param arf=0.02
.param atwo=0
Vrfp rfp 0 dc 0 sin(0 {arf/2} 1.3g 0 0 0)
Vr2p r2p 0 dc 0 sin(0 {atwo/2} 1.32g 0 0 0)
.control
tran 10p 250n 0 10p
wrdata quadrature.txt v(in_p)-v(in_n) v(if_i_p)-v(if_i_n) v(if_q_p)-v(if_q_n)
.endc
.end
"""


def test_quadrature_deck_on_the_run_cells_at_both_levels():
    deck = model.quadrature_deck("/run/header.spice", "/run/cells.spice", 0.3, 0.06, "quadrature_clip1",
                                 QUADRATURE_DECK)
    assert deck.count(".include /run/header.spice\n.include /run/cells.spice\n") == 1 and "../ip/" not in deck
    assert ".param arf=0.3\n" in deck and ".param atwo=0.06\n" in deck
    assert "wrdata quadrature_clip1.txt v(in_p)-v(in_n)" in deck and "quadrature.txt" not in deck


def test_quadrature_deck_refuses_an_unknown_layout():
    with pytest.raises(MeasureError):
        model.quadrature_deck("h", "c", 0.3, 0, "q", QUADRATURE_DECK.replace("wrdata quadrature.txt", "wrdata q.txt"))
    with pytest.raises(MeasureError):
        model.quadrature_deck("h", "c", 0.3, 0, "q", QUADRATURE_DECK.replace(".param atwo=0\n", ""))
    with pytest.raises(MeasureError):
        model.quadrature_deck("h", "c", 0.3, 0, "q", QUADRATURE_DECK.replace(".include ../ip/lo_quad.spice\n", ""))


def write_quadrature(path, tank, gain_i, gain_q, q_lag_deg, stop=250e-9):
    time = np.arange(0, stop + 1e-15, 10e-12)
    phase = 2 * np.pi * 140e6 * time + 0.3
    columns = [tank * np.sin(2 * np.pi * 1.3e9 * time), tank * gain_i * np.sin(phase),
               tank * gain_q * np.sin(phase - np.radians(q_lag_deg))]
    columns[1] += 0.01 * np.sin(2 * np.pi * 1.16e9 * time)         # LO feedthrough
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_quadrature_figures_of_known_paths(tmp_path):
    # I at 3, Q at 2.9 lagging by 91.5 degrees
    write_quadrature(tmp_path / "q.txt", 0.02, 3.0, 2.9, 91.5)
    figures = model.quadrature_figures(tmp_path / "q.txt")
    assert figures["tank"] == pytest.approx(0.02, rel=1e-3)
    assert figures["gain_i"] == pytest.approx(3.0, rel=1e-3) and figures["gain_q"] == pytest.approx(2.9, rel=1e-3)
    assert figures["ratio"] == pytest.approx(2.9 / 3.0, rel=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=1e-3)


def test_quadrature_figures_show_swapped_paths(tmp_path):
    write_quadrature(tmp_path / "q.txt", 0.02, 2.9, 3.0, -88.5)
    figures = model.quadrature_figures(tmp_path / "q.txt")
    assert figures["ratio"] == pytest.approx(3.0 / 2.9, rel=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(-178.5, abs=1e-3)


def test_quadrature_figures_refuse_missing_short_or_garbled_runs(tmp_path):
    with pytest.raises(MeasureError):
        model.quadrature_figures(tmp_path / "q.txt")
    write_quadrature(tmp_path / "q.txt", 0.02, 3.0, 2.9, 91.5, stop=200e-9)
    with pytest.raises(MeasureError):
        model.quadrature_figures(tmp_path / "q.txt")
    write_quadrature(tmp_path / "q.txt", 0.02, 3.0, 2.9, 91.5)
    np.savetxt(tmp_path / "q.txt", np.loadtxt(tmp_path / "q.txt")[:, :4])
    with pytest.raises(MeasureError):
        model.quadrature_figures(tmp_path / "q.txt")
    write_quadrature(tmp_path / "q.txt", 0.0, 3.0, 2.9, 91.5)
    with pytest.raises(MeasureError):
        model.quadrature_figures(tmp_path / "q.txt")


def test_quadrature_tones_read_the_i_path(tmp_path):
    write_quadrature(tmp_path / "q.txt", 0.05, 2.0, 1.0, 90.0)
    tanks, ifs = model.quadrature_tones(tmp_path / "q.txt", [1.3e9], [140e6])
    assert tanks == [pytest.approx(0.05, rel=1e-3)] and ifs == [pytest.approx(0.1, rel=1e-4)]


def test_model_errors_take_the_worse_path_in_both_orders():
    assert model.model_errors((24.0, 23.5), (24.2, 24.3)) == pytest.approx(0.8)
    assert model.model_errors((23.5, 24.0), (24.3, 24.2)) == pytest.approx(0.8)
    assert model.model_errors((25.0, 24.0), (24.0, 24.0)) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        model.model_errors((24.0,), (24.0,))
    with pytest.raises(MeasureError):
        model.model_errors((24.0, float("nan")), (24.0, 24.0))


def test_run_all_keeps_every_log_and_fails_on_a_failed_run(tmp_path):
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n"
    logs = model.run_all({"one": good, "two": good.replace("R2 b 0 1k", "R2 b 0 3k"), "three": good}, tmp_path, 2)
    assert "vb = 0.5" in logs["one"] and "vb = 0.75" in logs["two"] and set(logs) == {"one", "two", "three"}
    bad = "broken\n.include /nowhere/cells.spice\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model.run_all({"bad": bad, "good": good}, tmp_path, 2)


CARRIER_PARAMETERS = {
    "vdd": 1.2, "gm": 10e-3, "l_coil": 8e-9, "r_coil": 9.34, "c_fixed": 1.8e-12, "c_b3": 0.0, "c_b2": 0.0,
    "c_b1": 0.0, "c_b0": 0.0, "g_fixed": 1e-3, "g_b3": 0.0, "g_b2": 0.0, "g_b1": 0.0, "g_b0": 0.0,
    "vtune_mid": 0.6, "c_var1": 0.0, "c_var2": 0.0, "a_tone": 0.01, "droop": 0.0, "vos": 0.0, "cmp_gain": 40.0,
    **{f"det_s{index}": swing for index, swing in enumerate(model.DETECTOR_SWINGS)},
    **{f"det_l{index}": 0.2 + 0.05 * index for index in range(len(model.DETECTOR_SWINGS))},
    "mix_gm": 5e-3, "mix_k3": -1.0, "mix_clip": 1e-3, "lo_switch": 0.1, "r_if": 1240.0, "c_if": 0.28e-12,
    "iq_ratio": 0.97, "iq_phase_deg": 2.0}


def test_model_cards_carry_the_q_path_errors():
    cards = model.model_cards(CARRIER_PARAMETERS).splitlines()
    mixer = dict(item.split("=") for item in cards[2].split()[3:])
    mixer_q = dict(item.split("=") for item in cards[3].split()[3:])
    assert cards[2].startswith(".model mix mixer_core") and cards[3].startswith(".model mixq mixer_core")
    assert float(mixer["gm"]) == 5e-3 and float(mixer_q["gm"]) == pytest.approx(0.97 * 5e-3)
    assert float(mixer["i_clip"]) == 1e-3 and float(mixer_q["i_clip"]) == pytest.approx(0.97e-3)
    assert mixer["k3"] == mixer_q["k3"] and cards[1].startswith(".model env cal_envelope")


def test_carrier_deck_puts_the_q_lo_ahead_by_90_degrees_and_the_error():
    deck = model.carrier_deck(CARRIER_PARAMETERS, 6, 1.2, [(0.01, 1.3e9)], 250e-9, "carrier")
    a_lo = measure.available_amplitude(0)
    assert f"Vlo_i lo_i 0 dc 0 sin(0 {a_lo:.6g} 1.16e+09 0 0 0)" in deck
    assert f"Vlo_q lo_q 0 dc 0 sin(0 {a_lo:.6g} 1.16e+09 0 0 92)" in deck
    assert "Nmix_i tank lo_i if_i mix" in deck and "Nmix_q tank lo_q if_q mixq" in deck


def test_carrier_view_gives_back_the_q_path_errors(tmp_path):
    """The model's own I/Q errors, measured as the chain's are, equal the errors it was given."""
    osdi = tmp_path / "blaze_rx.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/blaze_rx.va"), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    amplitude = measure.available_amplitude(-50)
    for ratio, error in ((0.97, 2.0), (1.03, -1.5)):
        parameters = dict(CARRIER_PARAMETERS, iq_ratio=ratio, iq_phase_deg=error)
        (tmp_path / "carrier.sp").write_text(
            model.carrier_deck(parameters, 6, 1.2, [(amplitude, 1.3e9)], 250e-9, "carrier"))
        done = subprocess.run(["ngspice", "-b", "carrier.sp"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        time, (in_phase, quadrature_path, _) = measure.read_wrdata(tmp_path / "carrier.txt", "rrr")
        found_ratio, found_error = quadrature.iq_errors(time, in_phase, quadrature_path, 140e6, 150e-9, 250e-9)
        assert found_ratio == pytest.approx(ratio, rel=2e-3) and found_error == pytest.approx(error, abs=0.05)


def test_mixer_core_clips_as_the_fit_assumes(tmp_path):
    """mixer_core with its LO held high, one tone far into clipping: the fit's single-tone gain predicts it."""
    osdi = tmp_path / "blaze_rx.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/blaze_rx.va"), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    gm, k3, v_clip = 5e-3, -1.0, 0.15
    (tmp_path / "clip.sp").write_text(f"""clipping
.model mix mixer_core gm={gm} k3={k3} i_clip={gm * v_clip:.9g} v_switch=0.1 r_load=1k c_load=1f
Vin in 0 dc 0 sin(0 0.4 10meg)
Vlo lo 0 1
Nmix in lo out mix
.control
tran 1n 1u 0 1n
wrdata clip.txt v(out)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "clip.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    time, (output,) = measure.read_wrdata(tmp_path / "clip.txt", "r")
    found = measure.fourier_amplitude(time, output, 10e6, 0, 1e-6)
    expected = gm * 1e3 * math.tanh(1 / 0.1) * 0.4 * fit.single_tone_gain(0.4, v_clip, k3)
    assert found == pytest.approx(expected, rel=2e-3)
    assert found < 0.75 * gm * 1e3 * 0.4
