import pytest

from blaze_rx import spice
from blaze_rx.measure import MeasureError

DECK = """bench title
.include ../ip/comparator.spice
.param level=0.35 rise1=0 rise2=0
Vlevel src 0 pwl(0 0 20n {level})
"""


def test_with_param_sets_one_value_and_keeps_the_others():
    deck = spice.with_param(DECK, "level", 0.5461)
    assert ".param level=0.5461 rise1=0 rise2=0\n" in deck and "{level}" in deck
    assert spice.with_param(DECK, "rise2", 1e-3).count(".param level=0.35 rise1=0 rise2=0.001\n") == 1


def test_with_param_refuses_a_missing_or_repeated_name():
    with pytest.raises(MeasureError):
        spice.with_param(DECK, "diff", 0.1)
    with pytest.raises(MeasureError):
        spice.with_param(DECK + ".param level=0.4\n", "level", 0.5)
    with pytest.raises(MeasureError):
        spice.with_param(DECK.replace(".param", "*.param"), "level", 0.5)


def test_on_cells_takes_the_run_header_and_cells():
    deck = spice.on_cells(DECK, "/run/header.spice", "/run/cells.spice", "comparator")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck and "../ip/" not in deck
    with pytest.raises(MeasureError):
        spice.on_cells(DECK, "h", "c", "detector")


QUADRATURE = """quadrature title
.include ../ip/bias.spice
.include ../ip/mixer.spice
.include ../ip/lo_quad.spice
.param arf=0.02
"""


def test_on_cells_replaces_three_includes_by_one_header_and_cells():
    deck = spice.on_cells(QUADRATURE, "/run/header.spice", "/run/cells.spice", ["bias", "mixer", "lo_quad"])
    assert deck.count(".include /run/header.spice\n.include /run/cells.spice\n") == 1
    assert deck.count(".include") == 2 and "../ip/" not in deck and ".param arf=0.02" in deck


def test_on_cells_refuses_a_missing_or_repeated_include():
    with pytest.raises(MeasureError):
        spice.on_cells(QUADRATURE, "h", "c", ["bias", "mixer", "lo_quad", "detector"])
    with pytest.raises(MeasureError):
        spice.on_cells(QUADRATURE + ".include ../ip/mixer.spice\n", "h", "c", ["bias", "mixer", "lo_quad"])
    with pytest.raises(MeasureError):
        spice.on_cells(QUADRATURE.replace(".include ../ip/lo", "*.include ../ip/lo"), "h", "c", ["lo_quad"])
    with pytest.raises(MeasureError):
        spice.on_cells(QUADRATURE, "h", "c", [])


def test_started_run_gives_its_log_and_a_failed_one_fails(tmp_path):
    good = spice.start("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n",
                       tmp_path, "good")
    bad = spice.start("broken\n.include /nowhere/cells.spice\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                      tmp_path, "bad")
    assert "vb = 0.75" in spice.finish(good)
    with pytest.raises(MeasureError):
        spice.finish(bad)
    assert (tmp_path / "bad.log").is_file()
