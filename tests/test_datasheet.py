import pytest

from blaze_rx import datasheet
from blaze_rx.measure import MeasureError


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_summary_of_corners_and_typical():
    entries = [("ss_hot", 23.0), ("tt", 24.7), ("ff_cold", 25.7), ("ss_cold", 25.3)]
    assert datasheet.summary(entries)[:4] == (24.7, 24.7, 23.0, 25.7)
    assert datasheet.summary(list(reversed(entries)))[:4] == (24.7, 24.7, 23.0, 25.7)


def test_summary_of_start_codes_and_samples_at_tt():
    entries = [("tt start_code=0", 0.2), ("tt start_code=15", 0.0), ("ss_hot start_code=0", 0.5), ("crossing", 9.0)]
    low, high, least, greatest, corners = datasheet.summary(entries)
    assert (low, high, least, greatest) == (0.0, 0.2, 0.0, 0.5)
    assert corners == ["ss_hot", "tt"]
    assert datasheet.summary([("tt sample 2", 0.3), ("tt sample 1", 0.1)])[:4] == (0.1, 0.3, 0.1, 0.3)
    assert datasheet.summary([("tt, sigma of 10 samples", 0.28)])[:4] == (0.28, 0.28, 0.28, 0.28)


def test_summary_needs_tt():
    with pytest.raises(MeasureError):
        datasheet.summary([("ss_hot", 1.0)])


def test_read_values_refuses_a_garbled_value(tmp_path):
    path = write(tmp_path / "values.csv", ["iip3,tt,-12.2,dBm,schematic", "iip3,ss_hot,n/a,dBm,schematic"])
    with pytest.raises(MeasureError):
        datasheet.read_values(path)
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "missing.csv")


def rc_file(tmp_path):
    lines = [f"{row},{corner},{index + 1},x,schematic" for index, (row, *_) in enumerate(datasheet.RC_ROWS)
             for corner in datasheet.CORNERS]
    return datasheet.read_values(write(tmp_path / "rc.csv", lines))


def test_table_refuses_a_missing_row(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", ["iip3,tt,-12.2,dBm,schematic"]))
    assert values == {"iip3": [("tt", -12.2)]}
    with pytest.raises(MeasureError):
        datasheet.table(values, rc_file(tmp_path))


def test_table_prints_every_row_from_its_own_run(tmp_path):
    lines = [f"{row},{corner},{index + 1},x,schematic" for index, (row, *_) in enumerate(datasheet.ROWS)
             for corner in datasheet.CORNERS]
    main = datasheet.read_values(write(tmp_path / "values.csv", lines))
    rc = rc_file(tmp_path)
    text = datasheet.table(main, rc)
    assert len(text.splitlines()) == 2 + len(datasheet.ROWS) + len(datasheet.RC_ROWS)
    assert "| Input IP3, two tones 1 MHz apart at 1.3 GHz | 12.0 | 12.0 | 12.0 | dBm | ≥ −20 | tt, ss_cold, ss_hot, ff_cold | model |" \
        in text
    # core_nf is the third RC row: its value comes from the RC run, not the main one, which lacks the row.
    assert f"| LNA noise figure at 1.3 GHz | 3.00 | 3.00 | 3.00 | dB | ≤ 4.5 (3.5 design target) | tt, ss_cold, ss_hot, ff_cold | {datasheet.RC} |" \
        in text
    # The two runs swapped: the main rows are not in the RC run.
    with pytest.raises(MeasureError):
        datasheet.table(rc, main)


def test_numbers_carry_three_significant_figures():
    assert [datasheet.number(value) for value in (24.659, 1.0947, -36.701, 0.0044382, 6.5355, 0)] == \
        ["24.7", "1.09", "−36.7", "0.00444", "6.54", "0"]
    # Trailing zeros are significant figures too, and a value of three integer digits keeps no point.
    assert [datasheet.number(value) for value in (22.0, 1.9, -18.0, 123.4, 0.07)] == \
        ["22.0", "1.90", "−18.0", "123", "0.0700"]
