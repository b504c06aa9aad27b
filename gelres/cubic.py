"""Cubic fit of a transfer and the THD it predicts for a sine."""

import math

import numpy as np

from .waveform import BenchDataError


def fit(x, y):
    """Least-squares coefficients c0..c3 of y = c0 + c1 x + c2 x^2 + c3 x^3."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or np.unique(x).size < 4:
        raise BenchDataError("a cubic fit needs four distinct points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchDataError("non-finite point in the cubic fit")
    return np.polynomial.polynomial.polyfit(x, y, 3)


def thd_db(coefficients, amplitude):
    """THD in dB of c0 + c1 x + c2 x^2 + c3 x^3 for x = amplitude cos(wt)."""
    _, c1, c2, c3 = coefficients
    fundamental = c1 * amplitude + 0.75 * c3 * amplitude**3
    second = 0.5 * c2 * amplitude**2
    third = 0.25 * c3 * amplitude**3
    if fundamental == 0:
        raise BenchDataError("the fit has no gain")
    distortion = math.hypot(second, third)
    if distortion == 0:
        return -400.0
    return 20 * math.log10(distortion / abs(fundamental))
