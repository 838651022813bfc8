"""Datasheet plots from the run folders that signoff leaves.

python -m blaze_rx.plots TUNE_FOLDER CAL_FOLDER OUT_FOLDER writes tank_impedance.png from the tune bench's
two sweeps and code_gain.png from the cal bench's sweep of all 16 codes.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import cal, measure
from .measure import MeasureError


def tank_impedance(tune_folder, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, label in (("tune_low.txt", "code 15, vtune 0 V"), ("tune_high.txt", "code 0, vtune at vdd")):
        frequency, (magnitude,) = measure.read_wrdata(Path(tune_folder, name), "r")
        axes.plot(frequency / 1e9, magnitude, label=label)
    axes.axvspan(1.196, 1.404, color="0.9", label="range to cover")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("tank |v / i| (ohm)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def code_gain(cal_folder, out):
    gains = cal.gains_from_log(Path(cal_folder, "sweep.log").read_text())
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(np.arange(16), gains, "o-")
    axes.set_xlabel("bank code")
    axes.set_ylabel("tank gain at 1.3 GHz (dB)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m blaze_rx.plots TUNE_FOLDER CAL_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    tune_folder, cal_folder, out = map(Path, argv)
    try:
        tank_impedance(tune_folder, out / "tank_impedance.png")
        code_gain(cal_folder, out / "code_gain.png")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
