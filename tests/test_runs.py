import pytest

from blaze_rx import runs
from blaze_rx.measure import MeasureError

PRINTOUT = """chain_gain ff_wcs_lv_hot: cg_db=13.6, code=9
chain_gain ss_bcs_hv_cold: cg_db=21.25, code=7
row crossing_gain, unmet on the schematic: 13.6 dB (at least 18) at ff_wcs_lv_hot
Not a sign-off.
"""


def test_figures_by_bench_and_corner():
    found, rows, errors = runs.parse_printout(PRINTOUT)
    assert found[("chain_gain", "ff_wcs_lv_hot")] == {"cg_db": 13.6, "code": 9.0}
    assert found[("chain_gain", "ss_bcs_hv_cold")]["cg_db"] == 21.25
    assert rows == ["row crossing_gain, unmet on the schematic: 13.6 dB (at least 18) at ff_wcs_lv_hot"]
    assert errors == []


def test_report_lists_every_corner_in_its_order():
    text, failed = runs.report("Crossings", ["signoff", "sim"], PRINTOUT, ["chain_gain"],
                               ["ss_bcs_hv_cold", "ff_wcs_lv_hot"], 0)
    body = text.splitlines()
    first = body.index("| ss_bcs_hv_cold | 21.25 | 7 |")
    assert body[first + 1] == "| ff_wcs_lv_hot | 13.6 | 9 |"
    assert not failed


def test_a_run_with_no_figures_is_a_failure():
    text, failed = runs.report("Crossings", ["signoff", "sim"], PRINTOUT, ["chain_gain"],
                               ["ff_wcs_lv_hot", "ss_bcs_lv_cold"], 0)
    assert failed
    assert "| ss_bcs_lv_cold | no figures (failed) | no figures (failed) |" in text
    assert "- chain_gain ss_bcs_lv_cold: no figures printed" in text


def test_a_nonzero_exit_is_a_failure():
    _, failed = runs.report("Crossings", ["signoff", "sim"], PRINTOUT, ["chain_gain"],
                            ["ss_bcs_hv_cold", "ff_wcs_lv_hot"], 1)
    assert failed


def test_a_garbled_figure_fails():
    with pytest.raises(MeasureError):
        runs.parse_figures("cg_db=nan-ish")
    with pytest.raises(MeasureError):
        runs.parse_figures("cg_db=nan")
    _, _, errors = runs.parse_printout("chain_gain tt: cg_db=abc\n")
    assert errors and "cg_db" in errors[0]
    _, failed = runs.report("Crossings", ["signoff", "sim"], "chain_gain tt: cg_db=abc\n", ["chain_gain"], ["tt"], 0)
    assert failed


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_per_run_reads_every_sample_folder(tmp_path):
    write_run(tmp_path / "spec/cal/tt_sample_1", "ngspice noise\ngap_db = 0.31\nfound_code = 8\n")
    write_run(tmp_path / "spec/cal/tt_sample_2", "gap_db = 1.4\nfound_code = 11\n")
    found, errors = runs.per_run(tmp_path, "cal")
    assert errors == []
    assert found[("cal", "tt_sample_1")] == {"gap_db": 0.31, "found_code": 8.0}
    assert found[("cal", "tt_sample_2")]["gap_db"] == 1.4


def test_per_run_fails_on_a_folder_without_a_log_or_with_a_garbled_figure(tmp_path):
    (tmp_path / "spec/cal/tt_sample_1").mkdir(parents=True)
    write_run(tmp_path / "spec/cal/tt_sample_2", "gap_db = one\n")
    found, errors = runs.per_run(tmp_path, "cal")
    assert found == {}
    assert len(errors) == 2
    text, failed = runs.report("Mismatch", ["signoff"], "", ["cal"], ["tt_sample_1", "tt_sample_2"], 0, found, errors)
    assert failed and "no run.log" in text and "gap_db" in text


def test_a_summarised_figure_keeps_its_range_and_a_broken_range_fails():
    figures = runs.parse_figures("decision=3.1326e-09..1.08, offset_mv=-0.21484..-0.18359(sigma 0.0221), step_mv=5.944")
    assert figures == {"decision": "3.1326e-09..1.08", "offset_mv": "-0.21484..-0.18359(sigma 0.0221)", "step_mv": 5.944}
    for garbled in ("decision=1..", "decision=1..2..3", "offset_mv=1..2(sigma x)", "decision=nan..1"):
        with pytest.raises(MeasureError):
            runs.parse_figures(garbled)


def test_swept_runs_are_listed_under_their_corner():
    printout = ("detector_step tt arf=0.035: step_mv=9.87\n"
                "detector_step tt arf=0.25: step_mv=6.31\n"
                "detector_step ss_hot arf=0.035: step_mv=5.35\n")
    text, failed = runs.report("Crossings", ["signoff"], printout, ["detector_step"], ["tt", "ss_hot", "ss_cold"], 0)
    assert "| tt arf=0.035 | 9.87 |" in text and "| tt arf=0.25 | 6.31 |" in text
    assert "| ss_hot arf=0.035 | 5.35 |" in text
    assert "| ss_cold | no figures (failed) |" in text
    assert failed and "- detector_step ss_cold: no figures printed" in text
    # a corner whose name begins another corner's does not take its runs
    _, failed = runs.report("Crossings", ["signoff"], "tune ss_bcs_lv_cold: f_min_ghz=1.18\n", ["tune"], ["ss"], 0)
    assert failed


def test_per_run_reads_a_command_bench_log(tmp_path):
    folder = tmp_path / "spec/cal/tt_start_code_10_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gap_db = 0\nfound_code = 7\nbest_code = 7\n")
    found, errors = runs.per_run(tmp_path, "cal")
    assert errors == [] and found[("cal", "tt_start_code_10_sample_1")] == {"gap_db": 0.0, "found_code": 7.0,
                                                                             "best_code": 7.0}
    text, failed = runs.report("Mismatch", ["signoff"], "", ["cal"], ["tt_start_code_10_sample_1"], 0, found, errors)
    assert not failed and "read from each run's logs" in text
