"""Datasheet plots from the run folders that signoff leaves (python -m blaze_rx.plots SPEC_FOLDER OUT_FOLDER)."""

import argparse
import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from . import measure, post
from .quadrature import iq_errors as quadrature_errors
from .measure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = 16
BAND_GHZ = (1.196, 1.404)
F_IF = post.F_IF
SPECTRUM_STEP, SPECTRUM_TOP = 10e6, 3e9
TWO_TONE_FILE = "two_tone_40dbm.txt"
TWO_TONE_WINDOW = (0.2e-6, 1.2e-6)
TWO_TONE_BINS = np.arange(130, 151) * 1e6
TONES, PRODUCTS = (140e6, 141e6), (139e6, 142e6)
FLOOR_V = 1e-9                              # -180 dBV, drawn for an exactly empty bin
OUTPUTS_SHOWN = 25e-9
SIZE, DPI = (5, 3.2), 100


# SIGNALS

def spectrum(time, signal, start, stop, frequencies):
    """Amplitude of every frequency over [start, stop], which must hold whole periods of each."""
    return np.array([measure.fourier_amplitude(time, signal, frequency, start, stop) for frequency in frequencies])


def code_at_edges(time, bits, clock, supply):
    """The bank code at every rising clock edge, from the four bits (MSB first).

    The logic moves the bits just after an edge, so each sample is the code that the bank held through the cycle
    before it. Bits that change one after another between edges pass through other codes, and those are not
    samples. A bit that is neither low nor high at an edge is an error.
    """
    time = np.asarray(time, float)
    levels = np.asarray(bits, float)
    if levels.shape != (4, time.size) or np.shape(clock) != time.shape:
        raise MeasureError(f"expected four bit vectors and a clock of {time.size} points, found shapes "
                           f"{levels.shape} and {np.shape(clock)}")
    edges = post.rising_edges(time, clock, supply / 2)
    codes = []
    for edge in edges:
        try:
            codes.append(measure.code_from_levels([np.interp(edge, time, bit) for bit in levels], supply))
        except MeasureError as error:
            raise MeasureError(f"at the clock edge at {edge * 1e6:.4g} us: {error}") from None
    return edges, np.array(codes)


def dbv(amplitude):
    return 20 * np.log10(np.maximum(amplitude, FLOOR_V))


# READING RUNS

def named(path, error):
    message = str(error)
    return MeasureError(message if str(path) in message else f"{path}: {message}")


def run_supply(folder):
    path = folder / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", path.read_text(), re.M)
    if not found:
        raise MeasureError(f"{path}: no .param vdd line")
    return float(found[1])


def read_gains(path, key):
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    values = record.get(key) if isinstance(record, dict) else None
    if values is None:
        raise MeasureError(f"{path}: no {key}")
    try:
        gains = np.array(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: {key} is not a list of numbers") from None
    if gains.shape != (CODES,) or not np.all(np.isfinite(gains)):
        raise MeasureError(f"{path}: {key} must hold {CODES} finite values, one a code")
    return gains


def read_model(spec, corners):
    gains = {}
    for corner in corners:
        path = spec / "model" / corner / "model.json"
        gains[corner] = read_gains(path, "model_cg_by_code_db"), read_gains(path, "transistor_tank_gain_db")
    return gains


def read_tune(spec, corners):
    sweeps = {}
    for corner in corners:
        ends = []
        for name in ("tune_low.txt", "tune_high.txt"):
            path = spec / "tune" / corner / name
            frequency, impedance = post.tank_impedance(path)
            magnitude = np.abs(impedance)
            if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
                raise MeasureError(f"{path}: frequency must rise and |z| must be positive")
            ends.append((frequency, magnitude))
        sweeps[corner] = ends
    return sweeps


def read_top(folder):
    path = folder / "top.txt"
    time, (intermediate, quadrature, done, *bits, _, clock, _) = measure.read_wrdata(path, "rrrrrrrrrr")
    supply = run_supply(folder)
    try:
        t_done = post.first_rise(time, done, supply / 2)
    except MeasureError as error:
        raise named(path, f"done: {error}") from None
    return {"path": path, "supply": supply, "time": time, "if": intermediate, "if_q": quadrature, "bits": bits,
            "clock": clock, "t_done": t_done}


def if_spectrum(run):
    """The IF spectrum in the gain figure's window, 150 to 250 ns after done, from 10 MHz to 3 GHz."""
    start = run["t_done"] + post.SETTLE
    stop = start + post.WINDOW
    frequencies = SPECTRUM_STEP * np.arange(1, round(SPECTRUM_TOP / SPECTRUM_STEP) + 1)
    try:
        return frequencies, spectrum(run["time"], run["if"], start, stop, frequencies)
    except MeasureError as error:
        raise named(run["path"], error) from None


def if_outputs(run):
    """Both IF paths over the gain figure's window, 150 to 250 ns after done, with Q's lag behind I in degrees."""
    start = run["t_done"] + post.SETTLE
    stop = start + post.WINDOW
    try:
        ratio, error = quadrature_errors(run["time"], run["if"], run["if_q"], F_IF, start, stop)
    except MeasureError as error:
        raise named(run["path"], error) from None
    inside = (run["time"] >= start) & (run["time"] <= stop)
    return run["time"][inside] - start, run["if"][inside], run["if_q"][inside], ratio, error


def climb(run):
    try:
        time, codes = code_at_edges(run["time"], run["bits"], run["clock"], run["supply"])
    except MeasureError as error:
        raise named(run["path"], error) from None
    # The found code is the one at the last edge of the run, as in the gain figure. The bits take it on the
    # clock edge that raises done, so the code just before done can still be the last one tried.
    return time, codes, run["t_done"], int(codes[-1])


def two_tone(spec):
    path = spec / "model" / "tt" / TWO_TONE_FILE
    time, (intermediate, _, _) = measure.read_wrdata(path, "rrr")
    try:
        return TWO_TONE_BINS, spectrum(time, intermediate, *TWO_TONE_WINDOW, TWO_TONE_BINS)
    except MeasureError as error:
        raise named(path, error) from None


# Every input is read before anything is drawn, so that a bad file leaves no plot behind.
def read_all(spec, climb_corners):
    tops = {corner: read_top(spec / "top" / corner) for corner in dict.fromkeys(("tt", *climb_corners))}
    return {
        "model": read_model(spec, CORNERS),
        "tune": read_tune(spec, CORNERS),
        "spectrum": if_spectrum(tops["tt"]),
        "outputs": if_outputs(tops["tt"]),
        "two_tone": two_tone(spec),
        "climbs": {corner: climb(tops[corner]) for corner in climb_corners},
    }


# DRAWING

def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(figure, axes, title, caption, out):
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    lines = textwrap.wrap(caption, 100)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * len(lines), 1, 1))
    figure.savefig(out)
    plt.close(figure)


def corner_colours(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def draw_cg_by_code(gains, out):
    figure, axes = new_figure()
    colours = corner_colours(gains)
    codes = np.arange(CODES)
    for corner, (model, transistors) in gains.items():
        axes.plot(codes, model, "o-", ms=3, lw=1.2, color=colours[corner])
        axes.plot(codes, transistors, "--", lw=1.0, color=colours[corner])
    handles = [Line2D([], [], color=colour, lw=1.2, label=corner) for corner, colour in colours.items()]
    handles += [Line2D([], [], color="0.2", marker="o", ms=3, lw=1.2, label="model, conversion gain"),
                Line2D([], [], color="0.2", ls="--", lw=1.0, label="transistors, tank gain")]
    axes.legend(handles=handles, fontsize=6.5, ncol=2, loc="lower center")
    axes.set_xticks(codes[::3])
    axes.set_xlabel("bank code", fontsize=8)
    axes.set_ylabel("gain (dB)", fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, axes, "Conversion gain to 140 MHz and tank gain by bank code",
           "Solid: Verilog-A model, parameters from block runs at the corner. Dashed: AC tank gain at vtune "
           "vdd/2, LNA core extracted (C only), other blocks schematics.", out)


def draw_tuning(sweeps, out):
    figure, axes = new_figure()
    colours = corner_colours(sweeps)
    axes.axvspan(*BAND_GHZ, color="0.88", lw=0)
    for corner, ((f_low, z_low), (f_high, z_high)) in sweeps.items():
        axes.plot(f_low / 1e9, z_low, "-", lw=1.1, color=colours[corner])
        axes.plot(f_high / 1e9, z_high, "--", lw=1.1, color=colours[corner])
    handles = [Line2D([], [], color=colour, lw=1.1, label=corner) for corner, colour in colours.items()]
    handles += [Line2D([], [], color="0.2", lw=1.1, label="code 15, vtune 0"),
                Line2D([], [], color="0.2", ls="--", lw=1.1, label="code 0, vtune at vdd"),
                plt.Rectangle((0, 0), 1, 1, color="0.88", label="1.196 to 1.404 GHz")]
    axes.legend(handles=handles, fontsize=6.5, ncol=2, loc="upper left")
    axes.set_ylim(0, 1.45 * max(max(z_low.max(), z_high.max()) for (_, z_low), (_, z_high) in sweeps.values()))
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("tank |z| (ohm)", fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, axes, "Tank impedance at both ends of the tuning range",
           "Bench tune: extracted LNA core, bias, mixer and detector schematics.", out)


def draw_if_spectrum(frequencies, amplitudes, out):
    figure, axes = new_figure()
    level = dbv(amplitudes)
    bottom = level.max() - 110
    axes.vlines(frequencies / 1e9, bottom, level, lw=0.9, color="C0")
    axes.plot(frequencies / 1e9, level, ".", ms=2.5, color="C0")
    at_if = level[np.argmin(np.abs(frequencies - F_IF))]
    axes.annotate(f"140 MHz, {at_if:.1f} dBV", (F_IF / 1e9, at_if), xytext=(0.45, at_if - 8), fontsize=7,
                  arrowprops={"arrowstyle": "->", "lw": 0.8})
    axes.set_xlim(0, SPECTRUM_TOP / 1e9)
    axes.set_ylim(bottom, level.max() + 10)
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("IF amplitude (dBV, peak)", fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, axes, "IF spectrum in operation, tt, -50 dBm at 1.3 GHz",
           "Bench top: LNA core extracted (C only), other blocks schematics. Differential IF, 150 to 250 ns after done "
           "(the gain figure's window), 10 MHz bins.", out)


def draw_if_outputs(time, in_phase, quadrature_path, ratio, error, out):
    figure, axes = new_figure()
    axes.plot(time * 1e9, in_phase * 1e3, lw=1.0, color="C0", label="if_i_p - if_i_n")
    axes.plot(time * 1e9, quadrature_path * 1e3, lw=1.0, color="C1", label="if_q_p - if_q_n")
    axes.set_xlim(0, OUTPUTS_SHOWN * 1e9)
    axes.set_xlabel("time after the window's start (ns)", fontsize=8)
    axes.set_ylabel("IF voltage (mV)", fontsize=8)
    axes.legend(fontsize=6.5, loc="upper right")
    axes.grid(alpha=0.3)
    finish(figure, axes, "Both IF outputs in operation, tt, -50 dBm at 1.3 GHz",
           f"Bench top: LNA core extracted (C only), other blocks schematics. The first 25 ns of the gain figure's "
           f"window, which starts 150 ns after done. Over the whole window Q over I is {20 * np.log10(ratio):+.3f} dB "
           f"and Q lags I by 90 {error:+.2f} degrees at 140 MHz.", out)


def draw_two_tone(frequencies, amplitudes, out):
    figure, axes = new_figure()
    level = dbv(amplitudes)
    bottom = level.max() - 120
    groups = (("tones, 140 and 141 MHz", TONES, "C0"), ("third order, 139 and 142 MHz", PRODUCTS, "C3"))
    marked = np.zeros(frequencies.size, bool)
    for label, where, colour in groups:
        chosen = np.isin(frequencies, where)
        marked |= chosen
        axes.vlines(frequencies[chosen] / 1e6, bottom, level[chosen], lw=1.6, color=colour, label=label)
        axes.plot(frequencies[chosen] / 1e6, level[chosen], "o", ms=3, color=colour)
    axes.vlines(frequencies[~marked] / 1e6, bottom, level[~marked], lw=0.8, color="0.6", label="other bins")
    axes.set_ylim(bottom, level.max() + 10)
    axes.set_xticks(np.arange(130, 151, 2))
    axes.set_xlabel("frequency (MHz)", fontsize=8)
    axes.set_ylabel("IF amplitude (dBV, peak)", fontsize=8)
    axes.legend(fontsize=6.5, loc="upper left")
    axes.grid(alpha=0.3)
    finish(figure, axes, "Two-tone IF output of the model, tt, -40 dBm each",
           "Verilog-A model, parameters from block runs at tt. Tones at 1.300 and 1.301 GHz, 0.2 to 1.2 us, "
           "1 MHz bins.", out)


def draw_calibration(climbs, out):
    figure, axes = new_figure()
    colours = corner_colours(climbs)
    for corner, (time, codes, t_done, done_code) in climbs.items():
        axes.step(time * 1e6, codes, where="pre", lw=1.1, color=colours[corner], label=f"{corner}, code {done_code}")
        axes.plot(t_done * 1e6, done_code, "v", ms=6, color=colours[corner], mec="k", mew=0.6)
    axes.plot([], [], "v", ms=6, color="w", mec="k", mew=0.6, label="done")
    axes.set_yticks(np.arange(0, CODES, 2))
    axes.set_ylim(-0.5, CODES - 0.5)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("bank code", fontsize=8)
    axes.legend(fontsize=6.5, ncol=2, loc="upper right")
    axes.grid(alpha=0.3)
    finish(figure, axes, "Bank code during calibration, -30 dBm at 1.3 GHz, LO off",
           "Bench top from code 8: LNA core extracted (C only), other blocks schematics, cal_ctrl in d_cosim. The code is "
           "sampled at the rising clock edges. After done the tone drops to -50 dBm and the LO starts.", out)


def draw_all(data, out):
    out.mkdir(parents=True, exist_ok=True)
    draw_cg_by_code(data["model"], out / "cg_by_code.png")
    draw_tuning(data["tune"], out / "tuning.png")
    draw_if_spectrum(*data["spectrum"], out / "if_spectrum.png")
    draw_if_outputs(*data["outputs"], out / "if_outputs.png")
    draw_two_tone(*data["two_tone"], out / "two_tone.png")
    draw_calibration(data["climbs"], out / "calibration.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff's run folders.")
    parser.add_argument("spec", type=Path, help="signoff's spec folder, holding <bench>/<corner>")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--climb-corners", default=",".join(CORNERS),
                        help="corners of bench top for calibration.png, comma-separated (default: %(default)s)")
    args = parser.parse_args(argv)
    climb_corners = [corner for corner in args.climb_corners.split(",") if corner]
    if not climb_corners:
        parser.error("--climb-corners names no corner")
    try:
        data = read_all(args.spec, climb_corners)
        draw_all(data, args.out)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
