"""Figures of blaze-rx from ngspice vectors."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class MeasureError(ValueError):
    """An input that can't give a figure."""


# READING NGSPICE DATA

def read_wrdata(path, kinds):
    """Columns of a wrdata file: the scale, then each vector as real ('r') or complex ('c').

    wrdata repeats the scale before every vector, so the repeats are checked and dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric table ({error})") from None
    width = sum(1 + (2 if kind == "c" else 1) for kind in kinds)
    if table.shape[0] < 2 or table.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns and two rows or more, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale, vectors, column = table[:, 0], [], 0
    for kind in kinds:
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the scale column of vector {len(vectors) + 1} differs from the first")
        if kind == "c":
            vectors.append(table[:, column + 1] + 1j * table[:, column + 2])
            column += 3
        else:
            vectors.append(table[:, column + 1])
            column += 2
    return scale, vectors


# SIGNALS

def fourier_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone over [start, stop], which must hold whole periods of it."""
    return float(abs(fourier_phasor(time, signal, frequency, start, stop)))


def fourier_phasor(time, signal, frequency, start, stop):
    """Complex amplitude P of one tone over [start, stop], so that the tone is Re(P exp(j w t)).

    The window must hold whole periods. The signal is integrated piecewise-linearly on ngspice's own time points,
    so uneven steps need no resampling.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal must be equal vectors of three points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window of {periods:.6g} periods at {frequency:g} Hz is not a whole number of periods")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    omega = 2 * np.pi * frequency
    phase = np.exp(-1j * omega * grid)
    # exact integral of a piecewise-linear signal against exp(-j w t)
    step = np.diff(grid)
    a0, a1 = values[:-1], values[1:]
    e0, e1 = phase[:-1], phase[1:]
    slope = (a1 - a0) / step
    integral = np.sum((1j / omega) * (a1 * e1 - a0 * e0) + (slope / omega**2) * (e1 - e0))
    return complex(2 * integral / (stop - start))


def available_amplitude(power_dbm, resistance=100.0):
    """Peak voltage that a source of this available power gives across a matched load."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def gain_db(output_amplitude, input_amplitude):
    if not (output_amplitude > 0 and input_amplitude > 0):
        raise MeasureError(f"gain of {output_amplitude!r} over {input_amplitude!r} is undefined")
    return 20 * math.log10(output_amplitude / input_amplitude)


# RESONANCE

def resonance(frequency, magnitude):
    """Frequency of the highest point of |Z|, refined by a parabola through its neighbours in log magnitude.

    A peak on the first or last point is a resonance outside the sweep, which is an error, not a figure.
    """
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(magnitude))
    if frequency.shape != magnitude.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("resonance needs a rising frequency grid of three points or more, with one magnitude each")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive")
    top = int(np.argmax(magnitude))
    if top in (0, frequency.size - 1):
        raise MeasureError(f"the largest |Z| lies at the edge of the sweep ({frequency[top]:g} Hz)")
    left, middle, right = np.log(magnitude[top - 1:top + 2])
    curve = left - 2 * middle + right
    shift = 0.0 if curve == 0 else 0.5 * (left - right) / curve
    step = frequency[top + 1] - frequency[top] if shift > 0 else frequency[top] - frequency[top - 1]
    return float(frequency[top] + shift * step)


# TWO-PORTS

def s11_from_impedance(impedance, reference=100.0):
    impedance = np.asarray(impedance, complex)
    return (impedance - reference) / (impedance + reference)


def db20(value):
    value = np.abs(np.asarray(value))
    if np.any(value <= 0):
        raise MeasureError("the log of zero is undefined")
    return 20 * np.log10(value)


def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky stability factor from the load side; above 1 is unconditional stability."""
    s11, s21, s12, s22 = (np.asarray(value, complex) for value in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(values, where):
    """The least value and where it is."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the least of")
    index = int(np.argmin(values))
    return float(values[index]), where[index]


# NOISE

def noise_figure_db(input_noise, source_resistance):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a circuit whose source resistor is noiseless.

    The source's own noise is taken at 290 K, whatever the temperature of the run.
    """
    input_noise = float(input_noise)
    if not (source_resistance > 0) or not math.isfinite(input_noise) or input_noise < 0:
        raise MeasureError(f"noise figure of {input_noise!r} V/sqrt(Hz) on {source_resistance!r} ohm is undefined")
    source = 4 * BOLTZMANN * T0_KELVIN * source_resistance
    return 10 * math.log10(1 + input_noise**2 / source)


def at_frequency(frequency, values, target):
    """Linear interpolation of a real vector at one frequency inside the grid."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if not (frequency[0] <= target <= frequency[-1]):
        raise MeasureError(f"{target:g} Hz lies outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, values))


# CALIBRATION

def gap_db(gains_db, found_code):
    """How far the found code's gain lies below the best code's."""
    gains = np.asarray(gains_db, float)
    if gains.size != 16 or not np.all(np.isfinite(gains)):
        raise MeasureError(f"expected 16 finite gains, one a code, found {gains.size}")
    if int(found_code) != found_code or not 0 <= found_code <= 15:
        raise MeasureError(f"code {found_code!r} is not one of 0 to 15")
    return float(gains.max() - gains[int(found_code)])


def code_from_levels(levels, supply):
    """The bank code from the bit voltages, MSB first; a bit between a third and two thirds of the supply is unknown."""
    code = 0
    for level in levels:
        if supply / 3 < level < 2 * supply / 3:
            raise MeasureError(f"a bank bit at {level:.3f} V is neither low nor high at {supply:g} V")
        code = 2 * code + (level >= 2 * supply / 3)
    return code
