"""I/Q balance of the two IF paths and the image rejection that it allows."""

import math

import numpy as np

from . import measure
from .measure import MeasureError


def iq_errors(time, in_phase, quadrature, frequency, start, stop):
    """Gain ratio of Q over I, and Q's phase lag behind I less 90 degrees, at one IF tone over a window.

    Q lags I by 90 degrees in a correct receiver, so a phase error of 0 is a perfect quadrature.
    """
    first = measure.fourier_phasor(time, in_phase, frequency, start, stop)
    second = measure.fourier_phasor(time, quadrature, frequency, start, stop)
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("an IF path carries no tone")
    lag = math.degrees(np.angle(first / second))
    error = (lag - 90 + 180) % 360 - 180
    return abs(second) / abs(first), error


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of an ideal complex combiner after paths of gain ratio A and phase error phi:
    10 log((1 + 2 A cos phi + A^2) / (1 - 2 A cos phi + A^2)).

    A ratio of exactly 1 with no phase error rejects the image entirely, which no simulation gives, so it fails.
    """
    if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(phase_error_deg)):
        raise MeasureError(f"gain ratio {ratio!r} and phase error {phase_error_deg!r} give no image rejection")
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio**2
    image = 1 - 2 * ratio * cosine + ratio**2
    if image <= 0:
        raise MeasureError("the paths match exactly, so the image rejection is unbounded")
    return 10 * math.log10(wanted / image)


def gain_error_db(ratio):
    return 20 * math.log10(ratio)
