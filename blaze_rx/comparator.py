"""Command benches comparator_offset and comparator_climb, each at the corner's tuned detector level.

The tuned level is found at the run's own corner and sample: the chain's AC sweep gives the best code and its
tank swing under the -30 dBm calibration tone, and the detector alone, fed that swing, gives its output level.
The bench's deck then runs on this run's cells with that level as its .param level.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain, measure, model, spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "comparator_offset": ("offset_mv", "resolves_1mv", "decision_ns"),
    "comparator_climb": ("first_offset_mv", "first_offset_abs_mv", "second_offset_mv", "second_offset_abs_mv",
                         "first_trial_improved"),
}


def tuned_swing(gains):
    """The best code and the tank swing that the calibration tone gives there, from the gain of every code."""
    gains = np.asarray(gains, float)
    if gains.shape != (16,) or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasureError("the tuned swing needs 16 positive gains, one a code")
    code = int(np.argmax(gains))
    return code, float(gains[code]) * measure.available_amplitude(model.CAL_TONE_DBM)


def tuned_level(folder, header, netlist, vdd):
    """Best code, its swing and the detector's level there, each from a run at this corner and sample."""
    sweep = chain.sweep_deck(header, netlist, vdd).replace("{vdd}", f"{vdd:g}")
    code, swing = tuned_swing(chain.sweep_gains(spice.run(sweep, folder, "sweep")))
    # The hold's last millivolts settle with a 15 ns tail, so the level is read at the end of a second step.
    spice.run(model.detector_deck(header, netlist, vdd, (swing, swing)), folder, "detector")
    swings, levels = model.detector_levels(folder, 2)
    if abs(swings[1] / swing - 1) > 0.05:
        raise MeasureError(f"the detector saw {swings[1]:.4g} V of swing, not {swing:.4g} V")
    return code, swing, float(levels[1])


def bench_deck(bench, header, netlist, level):
    text = (ROOT / f"bench/{bench}.spice").read_text()
    return spice.with_param(spice.on_cells(text, header, netlist, "comparator"), "level", level)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m blaze_rx.comparator {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        header, netlist, folder = spice.environment_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code, swing, level = tuned_level(folder, header, netlist, vdd)
        log = spice.run(bench_deck(bench, header, netlist, level), folder, bench)
        figures = {name: model.figure(log, name) for name in BENCHES[bench]}
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    figures.update({"tuned_code": code, "tuned_swing_mv": 1e3 * swing, "level_v": level})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
