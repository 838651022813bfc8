import numpy as np
import pytest

from blaze_rx import comparator, measure
from blaze_rx.measure import MeasureError


def test_tuned_swing_is_the_calibration_tone_at_the_best_code():
    gains = 20 - 0.05 * (np.arange(16) - 6.0) ** 2
    code, swing = comparator.tuned_swing(gains)
    # 20 V/V at code 6 on the -30 dBm tone's available 14.14 mV
    assert code == 6 and swing == pytest.approx(20 * measure.available_amplitude(-30)) and swing == pytest.approx(0.2828, rel=1e-3)


def test_tuned_swing_in_both_orders():
    gains = np.linspace(10.0, 25.0, 16)
    assert comparator.tuned_swing(gains) == (15, pytest.approx(25 * measure.available_amplitude(-30)))
    assert comparator.tuned_swing(gains[::-1]) == (0, pytest.approx(25 * measure.available_amplitude(-30)))


def test_tuned_swing_refuses_a_garbled_sweep():
    with pytest.raises(MeasureError):
        comparator.tuned_swing(np.ones(15))
    with pytest.raises(MeasureError):
        comparator.tuned_swing(np.r_[np.ones(15), np.nan])
    with pytest.raises(MeasureError):
        comparator.tuned_swing(np.r_[np.ones(15), 0.0])


@pytest.mark.parametrize("bench", sorted(comparator.BENCHES))
def test_bench_deck_runs_at_the_level_on_the_run_cells(bench):
    deck = comparator.bench_deck(bench, "/run/header.spice", "/run/cells.spice", 0.61234)
    assert "level=0.61234 " in deck and "level=0.35" not in deck
    assert ".include /run/header.spice" in deck and "../ip/comparator.spice" not in deck
    for name in comparator.BENCHES[bench]:
        assert f"echo {name} = " in deck


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert comparator.main(["comparator", "comparator_climb"]) == 1
    assert comparator.main(["comparator", "comparator_nothing"]) == 2
