"""Model parameters from block simulations."""

import math

import numpy as np

from .measure import MeasureError

F_TONE = 1.3e9
COIL_Q = 7.0


def coil(inductance_per_side):
    """Differential series inductance and resistance of a coil pair with Q = 7 at 1.3 GHz."""
    inductance = 2 * inductance_per_side
    return inductance, 2 * math.pi * F_TONE * inductance / COIL_Q


def drain_source(voltages, currents):
    """Split the drain currents of every code into one source current and the drain's own admittance.

    The current through the drain port is i = i0 - y v, since the cascode's drain capacitance and conductance
    sit ahead of the port and carry a current that follows the tank's swing. Returns i0, y and the largest
    residual relative to |i0|.
    """
    voltages, currents = np.asarray(voltages, complex), np.asarray(currents, complex)
    if voltages.shape != currents.shape or voltages.size < 3 or np.any(voltages == 0):
        raise MeasureError("the drain split needs three non-zero swings or more, each with its current")
    design = np.column_stack([np.ones_like(voltages), -voltages])
    (source, admittance), *_ = np.linalg.lstsq(design, currents, rcond=None)
    if source == 0:
        raise MeasureError("the drain split found no source current")
    residual = float(np.max(np.abs(design @ np.array([source, admittance]) - currents)) / abs(source))
    return complex(source), complex(admittance), residual


def tank_shunt(frequency, voltage, current, inductance, resistance):
    """Conductance and capacitance of the tank without its coils, from v / i at one frequency.

    The current is the source current into the tank, the voltage the tank's differential swing.
    """
    if not (current != 0 and voltage != 0 and frequency > 0):
        raise MeasureError("the tank's voltage, current and frequency must be non-zero")
    omega = 2 * math.pi * frequency
    admittance = current / voltage - 1 / (resistance + 1j * omega * inductance)
    conductance, capacitance = admittance.real, admittance.imag / omega
    if conductance <= 0 or capacitance <= 0:
        raise MeasureError(f"tank shunt of {conductance:.3g} S and {capacitance:.3g} F is not a lossy capacitor")
    return float(conductance), float(capacitance)


def bank_weights(values):
    """Fixed part and the weights of bits 3 to 0 that fit the 16 codes' values by least squares.

    Returns the fixed part, the four weights (MSB first) and the largest residual.
    """
    values = np.asarray(values, float)
    if values.shape != (16,) or not np.all(np.isfinite(values)):
        raise MeasureError("bank fit needs 16 finite values, one a code")
    bits = np.array([[code >> shift & 1 for shift in (3, 2, 1, 0)] for code in range(16)], float)
    design = np.hstack([np.ones((16, 1)), bits])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = float(np.max(np.abs(design @ solution - values)))
    return float(solution[0]), [float(weight) for weight in solution[1:]], residual


def varactor(tunes, capacitances, middle):
    """Slope and curvature of the tank capacitance against vtune about its middle, through three points."""
    tunes, capacitances = np.asarray(tunes, float), np.asarray(capacitances, float)
    if tunes.shape != (3,) or capacitances.shape != (3,) or len(set(tunes)) != 3:
        raise MeasureError("the varactor fit needs three distinct vtune points")
    curvature, slope, _ = np.polyfit(tunes - middle, capacitances, 2)
    return float(slope), float(curvature)


def detector_law(swings, levels):
    """The detector's transfer as its measured points, which the model joins by straight lines in ln(swing).

    A polynomial in ln(swing) overshot at the ends: a quartic fell between the two lowest points of one mismatch
    sample although every measured step rose. The levels must rise from each swing to the next, or the climb would
    read a better code as worse. Returns the swings and the levels.
    """
    swings, levels = np.asarray(swings, float), np.asarray(levels, float)
    if swings.shape != levels.shape or swings.size < 2:
        raise MeasureError("the detector law needs two swings or more, each with a level")
    if np.any(swings <= 0) or not np.all(np.isfinite(levels)) or not np.all(np.isfinite(swings)):
        raise MeasureError("swings must be positive and levels finite")
    if np.any(np.diff(swings) <= 0):
        raise MeasureError("the swings must rise")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"the detector's level does not rise over {swings.min():.3g} to {swings.max():.3g} V")
    return [float(value) for value in swings], [float(value) for value in levels]


def detector_level(swings, levels, swing):
    """The detector's level at one swing, by the law's straight lines in ln(swing); outside its points is an error."""
    swings, levels = detector_law(swings, levels)
    if not (math.isfinite(swing) and swings[0] <= swing <= swings[-1]):
        raise MeasureError(f"a swing of {swing:.4g} V lies outside the law's {swings[0]:.4g} to {swings[-1]:.4g} V")
    return float(np.interp(math.log(swing), np.log(swings), levels))


def cubic_term(amplitude, fundamental, intermod, gain_fundamental=1.0, gain_intermod=1.0):
    """Input-referred cubic term k3 (1/V^2) of y = x + k3 x^3 from a two-tone test of equal tones.

    amplitude is each input tone's amplitude; fundamental and intermod are output amplitudes, and the two gains
    are the linear filter's magnitudes at their frequencies, which are divided out. The term is taken as
    compressive, so it is negative.
    """
    if not (amplitude > 0 and fundamental > 0 and intermod > 0 and gain_fundamental > 0 and gain_intermod > 0):
        raise MeasureError("a two-tone fit needs positive amplitudes and gains")
    ratio = (intermod / gain_intermod) / (fundamental / gain_fundamental)
    return -4 * ratio / (3 * amplitude**2)


def intercept_amplitude(k3):
    """Input amplitude at which the extrapolated third-order product equals the fundamental."""
    if k3 == 0 or not math.isfinite(k3):
        raise MeasureError("a zero cubic term has no intercept")
    return math.sqrt(4 / (3 * abs(k3)))


def decision_offsets(first, second, period):
    """Comparator offset and hold droop from the climb's first and second decision offsets.

    The first decision's trial is on hold B and the second's on hold A, and each offset is the rise of the trial
    at which the decision turns. A fixed comparator offset (hold A less hold B) moves the two in opposite
    directions, and the droop of the older hold over one code period moves both alike. Returns the offset in V
    and the droop in V/s.
    """
    if not period > 0:
        raise MeasureError("the code period must be positive")
    return (second - first) / 2, -(first + second) / 2 / period


def commutation_fundamental(lo_amplitude, switch_voltage, points=4096):
    """Fundamental amplitude of tanh(a sin(t) / v), the quad's smooth commutation, for a sine LO."""
    if not (lo_amplitude > 0 and switch_voltage > 0):
        raise MeasureError("the LO amplitude and switch voltage must be positive")
    angle = 2 * np.pi * np.arange(points) / points
    return float(2 * np.mean(np.tanh(lo_amplitude * np.sin(angle) / switch_voltage) * np.sin(angle)))


def rc_gain(resistance, capacitance, frequency):
    return resistance / abs(1 + 2j * math.pi * frequency * resistance * capacitance)


def iip3_dbm(tone_dbm, fundamental, intermod):
    """Input IP3 from each tone's available power and the output amplitudes of a fundamental and its product."""
    if not (fundamental > 0 and intermod > 0):
        raise MeasureError("IIP3 needs positive output amplitudes")
    return tone_dbm + 10 * math.log10(fundamental / intermod)


def slope(low_dbm, low_amplitude, high_dbm, high_amplitude):
    """dB of output per dB of input between two levels."""
    if not (low_amplitude > 0 and high_amplitude > 0) or high_dbm == low_dbm:
        raise MeasureError("a slope needs two levels and positive amplitudes")
    return 20 * math.log10(high_amplitude / low_amplitude) / (high_dbm - low_dbm)


# MIXER CLIPPING
# The mixer's transfer, referred to its input: a cubic ahead of a tanh limit at v_clip, the input at which the
# transconductor's current reaches the quad's clipping current (mixer_core's i_clip over gm).

def clipped(x, v_clip, k3):
    return v_clip * np.tanh((x + k3 * x**3) / v_clip)


def single_tone_gain(amplitude, v_clip, k3, points=512):
    """Fundamental over input amplitude of clipped() for one tone."""
    if not (amplitude > 0 and v_clip > 0):
        raise MeasureError("a single-tone gain needs a positive amplitude and clipping level")
    angle = 2 * np.pi * np.arange(points) / points
    return float(2 * np.mean(clipped(amplitude * np.sin(angle), v_clip, k3) * np.sin(angle)) / amplitude)


def two_tone_ratio(amplitude, v_clip, k3, points=64):
    """Product at 2 f1 - f2 over the fundamental at f1, signed, for two equal tones through clipped().

    A compressive transfer gives a negative ratio.
    """
    if not (amplitude > 0 and v_clip > 0):
        raise MeasureError("a two-tone ratio needs a positive amplitude and clipping level")
    first, second = np.meshgrid(2 * np.pi * np.arange(points) / points, 2 * np.pi * np.arange(points) / points)
    output = clipped(amplitude * (np.cos(first) + np.cos(second)), v_clip, k3)
    return float(np.mean(output * np.cos(2 * first - second)) / np.mean(output * np.cos(first)))


def clipped_cubic(amplitude, ratio, v_clip, steps=60):
    """The cubic term that, with the tanh limit at v_clip, gives a measured compressive two-tone ratio.

    ratio is the product's amplitude over the fundamental's at each tone's input amplitude. The search stays where
    the cubic alone keeps a rising transfer over the two tones' peak, so a ratio beyond that range is an error.
    """
    if not (ratio > 0 and math.isfinite(ratio)):
        raise MeasureError("the two-tone ratio must be a positive number")
    bound = 1 / (12 * amplitude**2)
    low, high = -bound, bound
    if not two_tone_ratio(amplitude, v_clip, low) < -ratio < two_tone_ratio(amplitude, v_clip, high):
        raise MeasureError(f"no cubic term gives a two-tone ratio of {ratio:.3g} with clipping at {v_clip:.3g} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if two_tone_ratio(amplitude, v_clip, middle) < -ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mixer_clipping(amplitudes, gains, two_tone_amplitude, ratio):
    """Clipping level and cubic term of the mixer from single-tone gains and one two-tone ratio.

    amplitudes rise from a small-signal level, and gains are the measured output over input at each of them. For
    every clipping level the cubic term is set by the two-tone ratio, and the level is the one whose compression
    best fits the measured one, in dB relative to the first amplitude. Returns v_clip, k3 and the largest
    misfit in dB.
    """
    amplitudes, gains = np.asarray(amplitudes, float), np.asarray(gains, float)
    if amplitudes.shape != gains.shape or amplitudes.size < 3:
        raise MeasureError("the clipping fit needs three single-tone levels or more, each with a gain")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0) and np.all(np.diff(amplitudes) > 0)
            and amplitudes[0] > 0):
        raise MeasureError("the clipping fit needs rising positive amplitudes and positive gains")
    measured = 20 * np.log10(gains / gains[0])
    if measured[-1] > -1.0:
        raise MeasureError(f"the largest tone ({amplitudes[-1]:.3g} V) compresses the mixer by only "
                           f"{-measured[-1]:.2f} dB, short of the quad's clipping")

    def misfit(v_clip):
        try:
            k3 = clipped_cubic(two_tone_amplitude, ratio, v_clip)
        except MeasureError:
            return math.inf, None, None
        model = np.array([single_tone_gain(a, v_clip, k3) for a in amplitudes])
        if np.any(model <= 0):
            return math.inf, None, None
        error = 20 * np.log10(model / model[0]) - measured
        return float(np.sum(error**2)), k3, float(np.max(np.abs(error)))

    levels = np.geomspace(amplitudes[-1] / 50, amplitudes[-1] * 5, 81)
    costs = [misfit(level)[0] for level in levels]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]) or best in (0, len(levels) - 1):
        raise MeasureError("no clipping level within a factor of 50 of the largest tone fits the compression")

    # golden section between the neighbours, in the log of the level
    low, high = math.log(levels[best - 1]), math.log(levels[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(math.exp(left))[0] < misfit(math.exp(right))[0]:
            high = right
        else:
            low = left
    v_clip = math.exp((low + high) / 2)
    _, k3, worst = misfit(v_clip)
    return v_clip, k3, worst
