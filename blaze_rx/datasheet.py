"""The datasheet's electrical characteristics from the values.csv that a signoff run leaves.

python -m blaze_rx.datasheet MAIN_VALUES_CSV RC_VALUES_CSV prints the table in Markdown: typical (tt), least and
greatest over the four corners (or over the mismatch samples), and where each figure comes from. The first file is
the main configuration's run, the second the run of the configuration that simulates the core's RC extraction.
"""

import csv
import math
import re
import sys
from pathlib import Path

from .measure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRANSISTORS = "LNA core extracted (C only), other blocks schematic"
RC = "LNA core extracted (R and C), other blocks schematic"
QUADRATURE = "bias, mixers and lo_quad schematics"

# row, parameter, unit, source, limit
ROWS = (
    ("conversion_gain", "Conversion gain, 1.3 GHz to 140 MHz, after calibration, weaker path", "dB", TRANSISTORS,
     "≥ 18"),
    ("supply_current", "Supply current in operation", "mA", TRANSISTORS, "≤ 10"),
    ("cal_gap", "Calibrated gain below the best code, start codes 0 and 15", "dB", TRANSISTORS, "≤ 1"),
    ("model_cal_gap", "Calibrated gain below the best code, every start code, coils -5 to +5 %", "dB", "model", "≤ 1"),
    ("model_cal_gap_mismatch", "The same over 10 mismatch samples at tt", "dB", "model", "≤ 1"),
    ("tuning_low", "Lowest load peak, code 15, vtune 0", "GHz", TRANSISTORS, "≤ 1.196"),
    ("tuning_high", "Highest load peak, code 0, vtune at vdd", "GHz", TRANSISTORS, "≥ 1.404"),
    ("lna_nf", "LNA noise figure at 1.3 GHz", "dB", TRANSISTORS, "≤ 4.5"),
    ("frontend_nf_estimate", "Front-end noise figure, an estimate from .noise", "dB", TRANSISTORS, "≤ 6.5 (stretch)"),
    ("s11", "S11 at 1.3 GHz, 100 ohm differential", "dB", TRANSISTORS, "≤ −7 (≤ −10 stretch)"),
    ("lna_stability", "Least stability factor mu, 0.1 to 10 GHz", "", TRANSISTORS, "≥ 1"),
    ("iip3", "Input IP3, two tones 1 MHz apart at 1.3 GHz", "dBm", "model", "≥ −20"),
    ("model_agreement", "Conversion gain, model against transistors", "dB", "model against " + TRANSISTORS, "≤ 1"),
    ("iip3_transistors", "Input IP3, model against the transistors' two-tone", "dB", "model against " + TRANSISTORS,
     "≤ 1.5 (own row)"),
    ("det_step", "Detector change for a 5.5 % swing rise, 35 to 250 mV", "mV", "detector schematic", "≥ 2 (own row)"),
    ("cmp_offset", "Comparator offset after storage, sigma of 10 samples", "mV", "comparator schematic", "≤ 0.33 (own row)"),
    ("flow_setup", "Setup slack of cal_ctrl at 20 MHz, slow corner, 5 % derate", "ns", "routed logic, OpenROAD", "≥ 0"),
    ("flow_hold", "Hold slack of cal_ctrl, fast corner, 5 % derate", "ns", "routed logic, OpenROAD", "≥ 0"),
    ("supply_current_mismatch", "Supply current in operation, −30 dBm at the input, 20 mismatch samples at tt", "mA",
     TRANSISTORS, "≤ 10 (own row)"),
    ("supply_current_cal", "Supply current during calibration", "mA", TRANSISTORS, "≤ 10 (own row)"),
    ("image_rejection", "Image rejection with ideal I/Q combining, at 140 MHz", "dB", QUADRATURE, "≥ 30 (own row)"),
    ("image_rejection_mismatch", "The same over 10 mismatch samples at tt", "dB", QUADRATURE, "≥ 30 (own row)"),
    ("iq_gain_error", "I/Q gain error, Q over I at 140 MHz", "dB", QUADRATURE, "±0.25 (budget)"),
    ("iq_gain_error_mismatch", "The same over 10 mismatch samples at tt", "dB", QUADRATURE, "±0.25 (budget)"),
    ("iq_phase_error", "I/Q phase error, Q's lag behind I less 90°", "°", QUADRATURE, "±2 (budget)"),
    ("iq_phase_error_mismatch", "The same over 10 mismatch samples at tt", "°", QUADRATURE, "±2 (budget)"),
    ("quad_current_lo_on", "Mixer quad current a side, LO on, both paths", "mA", QUADRATURE, "≥ 0.5 (own row)"),
    ("cm_loop_phase_margin", "Phase margin of the mixer's IF common-mode loop", "°", "mixer and bias schematics",
     "≥ 45 (own row)"),
)
# The core's rows on its RC extraction, from the second file
RC_ROWS = (
    ("core_conversion_gain", "Conversion gain at the best code, no climb", "dB", RC, "≥ 18"),
    ("core_lna_gain", "LNA gain at 1.3 GHz, best code", "dB", RC, "≥ 16 (own row)"),
    ("core_nf", "LNA noise figure at 1.3 GHz", "dB", RC, "≤ 4.5 (3.5 design target)"),
    ("core_s11", "S11 at 1.3 GHz, 100 ohm differential", "dB", RC, "≤ −7"),
    ("core_stability", "Least stability factor mu, 0.1 to 10 GHz", "", RC, "≥ 1"),
)
# Rows whose run is not one of the four corners
WHERE = {"cmp_offset": "tt, 10 samples", "model_cal_gap_mismatch": "tt, 10 samples",
         "supply_current_mismatch": "tt, 20 samples",
         "image_rejection_mismatch": "tt, 10 samples", "iq_gain_error_mismatch": "tt, 10 samples",
         "iq_phase_error_mismatch": "tt, 10 samples",
         "flow_setup": "slow Liberty", "flow_hold": "fast Liberty"}


def read_values(path):
    """Every value of the file by row, as (where, value) pairs; a garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: value {line['value']!r} of row {line['row']} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: row {line['row']} holds a value that is not finite")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def corner_of(where):
    """The corner of a 'where' entry: 'ss_hot', 'tt sample 3', 'tt start_code=0' and 'tt, sigma of 10 samples'
    give ss_hot, tt, tt and tt."""
    return re.split(r"[\s,]", where.strip())[0] if where.strip() else ""


def summary(entries):
    """Least and greatest of the tt entries, least and greatest of every entry at the four corners, and those
    corners. A row with several tt entries (start codes, samples) gives its range at tt as the typical value."""
    kept = [(corner_of(where), value) for where, value in entries if corner_of(where) in CORNERS]
    if not kept:
        raise MeasureError("no value at the four corners")
    typical = [value for corner, value in kept if corner == "tt"]
    if not typical:
        raise MeasureError("no value at tt")
    values = [value for _, value in kept]
    return min(typical), max(typical), min(values), max(values), sorted({corner for corner, _ in kept})


def number(value):
    """Three significant figures, trailing zeros kept (22.0, 1.90); zero is printed as 0."""
    if value == 0:
        return "0"
    text = f"{value:#.3g}"
    if text.endswith("."):
        text = text[:-1]
    return text.replace("-", "−")


def table(values, rc_values):
    """The table of ROWS from the main run's values, then RC_ROWS from the RC configuration's."""
    lines = ["| Parameter | Minimum | Typical (tt) | Maximum | Unit | Specification | Corners | From |",
             "|---|---|---|---|---|---|---|---|"]
    for rows, run in ((ROWS, values), (RC_ROWS, rc_values)):
        for row, parameter, unit, source, limit in rows:
            if row not in run:
                raise MeasureError(f"row {row} has no value in the run")
            low_typical, high_typical, least, greatest, corners = summary(run[row])
            typical = number(low_typical) if low_typical == high_typical else f"{number(low_typical)} to {number(high_typical)}"
            where = WHERE.get(row, ", ".join(corner for corner in CORNERS if corner in corners))
            lines.append(f"| {parameter} | {number(least)} | {typical} | {number(greatest)} | {unit} | {limit} | {where} | "
                         f"{source} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m blaze_rx.datasheet MAIN_VALUES_CSV RC_VALUES_CSV", file=sys.stderr)
        return 2
    try:
        print(table(read_values(argv[0]), read_values(argv[1])))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
