"""Figures that the benches' data files give, printed as 'name = value' for signoff.

Each subcommand reads the files that its deck wrote into the run folder ($SIGNOFF_DIR) and fails on anything missing.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, quadrature
from .measure import MeasureError

F_RF, F_LO, F_IF = 1.3e9, 1.16e9, 140e6
SETTLE = 150e-9
WINDOW = 100e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def first_rise(time, signal, threshold):
    above = np.nonzero(signal > threshold)[0]
    if above.size == 0:
        raise MeasureError("the signal never crosses its threshold")
    return float(time[above[0]])


def mean_over(time, signal, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


# TOP

CLOCK_PERIOD = 50e-9
SETTLE_CLOCKS = 3                           # cal_ctrl's settle period, before its first reference


def rising_edges(time, signal, threshold):
    """Times at which a signal rises through a threshold, interpolated between time points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasureError("the signal never rises through its threshold")
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def calibration_window(time, clock, cal_en, vdd):
    """Whole clock periods while cal_en is high, from the end of the settle period to the edge that ends it.

    cal_en rises and falls on rising clock edges. The first three periods, in which the detector and comparator
    start and both holds track, are left out. The window then holds whole code periods of the climb, so the
    comparator's offset storage, tracking and strobe are each counted once a code.
    """
    edges = rising_edges(time, clock, vdd / 2)
    rise = first_rise(time, cal_en, vdd / 2)
    low = np.nonzero((time > rise) & (cal_en < vdd / 2))[0]
    if low.size == 0:
        raise MeasureError("cal_en does not fall")
    fall = float(time[low[0]])
    raised = edges[edges <= rise]
    ended = edges[edges <= fall]
    if raised.size == 0 or rise - raised[-1] > CLOCK_PERIOD / 2:
        raise MeasureError("cal_en does not rise just after a rising clock edge")
    if fall - ended[-1] > CLOCK_PERIOD / 2:
        raise MeasureError("cal_en does not fall just after a rising clock edge")
    start_index = np.nonzero(edges == raised[-1])[0][0] + SETTLE_CLOCKS
    stop_index = np.nonzero(edges == ended[-1])[0][0]
    if stop_index - start_index < SETTLE_CLOCKS:
        raise MeasureError("cal_en is high for less than one code period after the settle period")
    start, stop = float(edges[start_index]), float(edges[stop_index])
    if abs((stop - start) / CLOCK_PERIOD - (stop_index - start_index)) > 0.01:
        raise MeasureError(f"the clock period is not {CLOCK_PERIOD * 1e9:g} ns")
    return start, stop


def top(folder, vdd):
    # The supply source's branch current flows into its positive node, so the chip draws its negative.
    time, (in_phase, quadrature_path, done, *bits, branch, clock, cal_en) = measure.read_wrdata(
        folder / "top.txt", "rrrrrrrrrr")
    t_done = first_rise(time, done, vdd / 2)
    start, stop = t_done + SETTLE, t_done + SETTLE + WINDOW
    available = measure.available_amplitude(-50)
    cg_i = measure.gain_db(measure.fourier_amplitude(time, in_phase, F_IF, start, stop), available)
    cg_q = measure.gain_db(measure.fourier_amplitude(time, quadrature_path, F_IF, start, stop), available)
    ratio, phase_error = quadrature.iq_errors(time, in_phase, quadrature_path, F_IF, start, stop)
    cal_start, cal_stop = calibration_window(time, clock, cal_en, vdd)
    levels = [float(np.interp(stop, time, bit)) for bit in bits]
    return {
        "cg_db": min(cg_i, cg_q),
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "gain_error_db": quadrature.gain_error_db(ratio),
        "phase_error_deg": phase_error,
        "image_rejection_db": quadrature.image_rejection_db(ratio, phase_error),
        "idd_ma": -mean_over(time, branch, start, stop) * 1e3,
        "idd_cal_ma": -mean_over(time, branch, cal_start, cal_stop) * 1e3,
        "cal_window_us": (cal_stop - cal_start) * 1e6,
        "code": measure.code_from_levels(levels, vdd),
        "t_done_us": t_done * 1e6,
    }


# TUNE

def tank_impedance(path):
    """The tank's differential voltage over the current driven into it, by frequency."""
    frequency, (voltage, current) = measure.read_wrdata(path, "cc")
    if np.any(np.abs(current) == 0):
        raise MeasureError(f"{path}: no current driven into the tank")
    return frequency, voltage / current


def tank_peak(path):
    """Peak of the tank's impedance. A passive tank is resistive there, so a negative real part is a reversed drive."""
    frequency, impedance = tank_impedance(path)
    peak = measure.resonance(frequency, np.abs(impedance))
    if np.interp(peak, frequency, impedance.real) <= 0:
        raise MeasureError(f"{path}: the tank's impedance at its peak is not a positive resistance")
    return peak


def tune(folder, vdd):
    return {"f_min_ghz": tank_peak(folder / "tune_low.txt") / 1e9,
            "f_max_ghz": tank_peak(folder / "tune_high.txt") / 1e9}


# NOISE

def noise(folder, vdd):
    figures = {}
    for name, file in (("nf_db", "noise_lna.txt"), ("fe_nf_db", "noise_fe.txt")):
        frequency, (density,) = measure.read_wrdata(folder / file, "r")
        figures[name] = measure.noise_figure_db(measure.at_frequency(frequency, density, F_RF), 100.0)
    return figures


# S-PARAMETERS

def sparam(folder, vdd):
    frequency, (impedance,) = measure.read_wrdata(folder / "zin.txt", "c")
    s11 = measure.s11_from_impedance(impedance)
    s11_rf = np.interp(F_RF, frequency, s11.real) + 1j * np.interp(F_RF, frequency, s11.imag)
    frequency, (s11_sp, s21, s12, s22) = measure.read_wrdata(folder / "sparam.txt", "cccc")
    inside = (frequency >= 0.1e9 * (1 - 1e-9)) & (frequency <= 10e9 * (1 + 1e-9))
    if frequency[0] > 0.1e9 * (1 + 1e-9) or frequency[-1] < 10e9 * (1 - 1e-9):
        raise MeasureError("the S-parameter sweep does not span 0.1 to 10 GHz")
    mu_min, at = measure.least(measure.mu_factor(s11_sp, s21, s12, s22)[inside], frequency[inside])
    return {"s11_db": float(measure.db20(s11_rf)), "mu_min": mu_min, "mu_min_ghz": at / 1e9}


# MIXER

def mixer(folder, vdd):
    time, (intermediate,) = measure.read_wrdata(folder / "mixer_if.txt", "r")
    stop = time[-1]
    amplitude = measure.fourier_amplitude(time, intermediate, F_IF, stop - WINDOW, stop)
    return {"if_amplitude_mv": amplitude * 1e3}


# QUADRATURE

def quadrature_figures(path):
    """Each path's gain from the tank to the IF, and the gain ratio and phase error of Q against I, over the
    window 150 to 250 ns of a quadrature run."""
    time, (tank, in_phase, quadrature_path) = measure.read_wrdata(path, "rrr")
    start, stop = SETTLE, SETTLE + WINDOW
    level = measure.fourier_amplitude(time, tank, F_RF, start, stop)
    if level == 0:
        raise MeasureError(f"{path}: no tone at the tank")
    gain_i, gain_q = (measure.fourier_amplitude(time, path_signal, F_IF, start, stop) / level
                      for path_signal in (in_phase, quadrature_path))
    ratio, phase_error = quadrature.iq_errors(time, in_phase, quadrature_path, F_IF, start, stop)
    return {"tank": level, "gain_i": gain_i, "gain_q": gain_q, "ratio": ratio, "phase_error_deg": phase_error}


def quadrature_bench(folder, vdd):
    figures = quadrature_figures(folder / "quadrature.txt")
    ratio, error = figures["ratio"], figures["phase_error_deg"]
    return {"gain_i_db": measure.gain_db(figures["gain_i"], 1.0), "gain_q_db": measure.gain_db(figures["gain_q"], 1.0),
            "gain_error_db": quadrature.gain_error_db(ratio), "phase_error_deg": error,
            "image_rejection_db": quadrature.image_rejection_db(ratio, error)}


BENCHES = {"top": top, "tune": tune, "noise": noise, "sparam": sparam, "mixer": mixer, "quadrature": quadrature_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](run_folder(), supply())
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
