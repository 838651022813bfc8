import numpy as np
import pytest

from blaze_rx import rtl_model
from blaze_rx.measure import MeasureError
from blaze_rx.rtl_model import CLOCK, VDD, Case

STEP = 0.5e-9
ACCEPTED = 325e-9


def climb_signals(codes, accepted=ACCEPTED, done_clocks=30, cal_en_falls=True, stop=3.2e-6):
    """Ideal climb: the clock of the climb deck, cal_start at 210 ns, one code a code period from the start."""
    time = np.arange(0, stop, STEP)
    clk = np.where((time - 25e-9) % CLOCK < CLOCK / 2, VDD, 0.0)
    clk[time < 25e-9] = 0.0
    finished = accepted + done_clocks * CLOCK if done_clocks is not None else np.inf
    period = np.clip(((time - accepted) // (3 * CLOCK)).astype(int), 0, len(codes) - 1)
    code = np.where(time < accepted, codes[0], np.asarray(codes)[period])
    code = np.where(time >= finished, codes[-1], code)
    signals = {"clk": clk, "cal_start": np.where(time > 210e-9, VDD, 0.0),
               "cal_en": np.where((time > accepted) & ((time < finished) | (not cal_en_falls)), VDD, 0.0),
               "done": np.where(time > finished, VDD, 0.0)}
    for shift, bit in zip((3, 2, 1, 0), ("b3", "b2", "b1", "b0")):
        signals[bit] = np.where(code >> shift & 1, VDD, 0.0)
    return time, signals


def write_climb(path, time, signals):
    columns = []
    for name in rtl_model.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


# EDGES AND CODES

def test_edges_rising_and_falling_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, VDD, VDD, 0.0, 0.0])
    assert rtl_model.edges(time, signal, True) == pytest.approx([0.5])
    assert rtl_model.edges(time, signal, False) == pytest.approx([2.5])


def test_edge_is_interpolated_at_the_threshold():
    assert rtl_model.edges([0.0, 4.0], [0.0, 0.8], True, threshold=0.6) == pytest.approx([3.0])


def test_codes_read_msb_first():
    time = np.array([0.0, 1.0])
    signals = {bit: np.full(2, VDD * level) for bit, level in zip(("b3", "b2", "b1", "b0"), (1, 0, 1, 1))}
    assert rtl_model.codes_at(time, signals, [0.5]) == [11]
    signals["b3"] = np.full(2, VDD / 2)
    assert rtl_model.codes_at(time, signals, [0.5]) == [None]


def test_climb_length_in_clocks():
    assert rtl_model.climb_clocks(275e-9, 275e-9 + 39 * CLOCK) == pytest.approx(39)


def test_largest_step_in_both_orders():
    assert rtl_model.largest_step([0, 1, 2, 15]) == (13, 3)
    assert rtl_model.largest_step([15, 14, 13, 0]) == (13, 3)
    assert rtl_model.largest_step([8, 9, 7, 6, 7]) == (2, 2)
    assert rtl_model.largest_step([3, None, 4]) == (1, 2)


# JUDGING A CLIMB

def test_good_climb_passes_and_gives_its_length(tmp_path):
    write_climb(tmp_path / "climb.txt", *climb_signals([0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 7], done_clocks=30))
    time, signals = rtl_model.read_climb(tmp_path / "climb.txt")
    failures, seen = rtl_model.judge(time, signals, 0, 7)
    assert failures == []
    assert seen["final"] == 7
    assert seen["clocks"] == pytest.approx(30, abs=0.05)


def test_wrap_at_the_end_fails_even_with_the_right_final_code():
    failures, seen = rtl_model.judge(*climb_signals([0, 0, 1, 0, 15, 0], done_clocks=18), 0, 0)
    assert seen["final"] == 0
    assert len(failures) == 1 and "from 0 to 15" in failures[0]


def test_wrong_final_code_fails():
    failures, _ = rtl_model.judge(*climb_signals([0, 0, 1, 2, 3, 2], done_clocks=18), 0, 4)
    assert len(failures) == 1 and "final code 2" in failures[0]


def test_climb_beyond_the_bound_fails():
    codes = [15, 15] + list(range(14, -1, -1)) + [0]
    assert rtl_model.judge(*climb_signals(codes, done_clocks=54), 15, 0)[0] == []
    failures, seen = rtl_model.judge(*climb_signals(codes, done_clocks=57), 15, 0)
    assert seen["clocks"] == pytest.approx(57, abs=0.05)
    assert len(failures) == 1 and "beyond 54" in failures[0]


def test_cal_en_left_high_after_done_fails():
    failures, _ = rtl_model.judge(*climb_signals([8, 8, 9, 7, 6, 7], done_clocks=15, cal_en_falls=False), 8, 7)
    assert len(failures) == 1 and "cal_en" in failures[0]


def test_no_done_fails_twice():
    failures, seen = rtl_model.judge(*climb_signals([8, 8, 9, 8], done_clocks=None), 8, 8)
    assert seen["clocks"] is None
    assert len(failures) == 2


def test_weak_tone_allows_one_step_only():
    assert rtl_model.judge(*climb_signals([8, 8, 9, 9], done_clocks=12), 8, None)[0] == []
    assert rtl_model.judge(*climb_signals([8, 8, 7, 7], done_clocks=12), 8, None)[0] == []
    failures, _ = rtl_model.judge(*climb_signals([8, 8, 9, 10, 10], done_clocks=15), 8, None)
    assert len(failures) == 1 and "more than one step" in failures[0]


def test_start_never_accepted_fails():
    time, signals = climb_signals([8, 8])
    signals["cal_en"] = np.zeros_like(time)
    failures, _ = rtl_model.judge(time, signals, 8, 8)
    assert len(failures) == 1 and "cal_en rose 0 times" in failures[0]


def test_missing_or_garbled_climb_fails(tmp_path):
    with pytest.raises(MeasureError):
        rtl_model.read_climb(tmp_path / "climb.txt")
    time, signals = climb_signals([0, 0, 1])
    write_climb(tmp_path / "climb.txt", time, signals)
    text = (tmp_path / "climb.txt").read_text().splitlines()
    (tmp_path / "climb.txt").write_text("\n".join(text[:100] + [text[100].replace(" ", " x", 1)] + text[101:]))
    with pytest.raises(MeasureError):
        rtl_model.read_climb(tmp_path / "climb.txt")
    np.savetxt(tmp_path / "short.txt", np.loadtxt(tmp_path / "climb.txt", max_rows=50)[:, :-2])
    with pytest.raises(MeasureError):
        rtl_model.read_climb(tmp_path / "short.txt")


# SWEEP AND EXPECTATION

def sweep_log(swings, levels):
    return "\n".join(f"level {code} {swing:.6g} {level:.6g}" for code, (swing, level) in
                     enumerate(zip(swings, levels))) + "\n"


def peaked(peak):
    swings = 0.15 * np.exp(-0.01 * (np.arange(16) - peak) ** 2)
    return swings, 0.5 + 0.16 * np.log(swings / 0.1)


def test_sweep_log_reads_every_code():
    swings, levels = rtl_model.sweep_levels("noise\n" + sweep_log(*peaked(6)))
    assert int(np.argmax(swings)) == 6
    assert levels[6] == pytest.approx(0.5 + 0.16 * np.log(1.5), abs=1e-5)
    assert levels[9] == pytest.approx(0.5 + 0.16 * np.log(1.5) - 0.16 * 0.09, abs=1e-5)


def test_sweep_log_missing_or_garbled_fails():
    log = sweep_log(*peaked(6))
    with pytest.raises(MeasureError):
        rtl_model.sweep_levels(log.replace("level 9 ", "level_x 9 "))
    with pytest.raises(MeasureError):
        rtl_model.sweep_levels(log + "level 3 0.1 0.5\n")
    with pytest.raises(MeasureError):
        rtl_model.sweep_levels(log.replace("level 4 ", "level 4 nan? "))
    with pytest.raises(MeasureError):
        rtl_model.sweep_levels(log.replace("level 4 ", "level 4 -"))


def test_expectation_is_the_peak_in_either_direction():
    typical = rtl_model.TYPICAL
    assert rtl_model.expectation(Case("inner", 0), *peaked(6), typical) == 6
    falling = Case("to_0", 15, end=0)
    rising = Case("to_15", 0, end=15)
    assert rtl_model.expectation(falling, *peaked(-3), typical) == 0
    assert rtl_model.expectation(rising, *peaked(18), typical) == 15
    with pytest.raises(MeasureError):
        rtl_model.expectation(falling, *peaked(18), typical)
    with pytest.raises(MeasureError):
        rtl_model.expectation(rising, *peaked(-3), typical)


def test_expectation_needs_clear_steps():
    swings, levels = peaked(6)
    levels[7] = levels[6] - 0.1e-3
    with pytest.raises(MeasureError):
        rtl_model.expectation(Case("flat", 0), swings, levels, rtl_model.TYPICAL)


def test_weak_tone_needs_steps_well_below_vos():
    weak = Case("weak", 8, weak=True)
    parameters = {**rtl_model.TYPICAL, "vos": 0.3e-3}
    flat = np.full(16, 0.4)
    assert rtl_model.expectation(weak, np.full(16, 0.01), flat, parameters) is None
    with pytest.raises(MeasureError):
        rtl_model.expectation(weak, np.full(16, 0.01), flat + 0.05e-3 * np.arange(16), parameters)
    with pytest.raises(MeasureError):
        rtl_model.expectation(weak, np.full(16, 0.01), flat, {**parameters, "droop": -2000.0})


def test_sweep_deck_drives_each_code_once():
    deck = rtl_model.sweep_deck(rtl_model.TYPICAL)
    assert deck.count("cal_envelope") == 1
    assert "Vc11b3 c11b3 0 1.2\nVc11b2 c11b2 0 0\nVc11b1 c11b1 0 1.2\nVc11b0 c11b0 0 1.2" in deck
    assert sum(line.startswith("Nenv") for line in deck.splitlines()) == 16
