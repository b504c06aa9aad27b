"""Sub-ADC thresholds located from the edge times at each comparator."""

import numpy as np

from .waveform import BenchDataError

# stage-input thresholds and the (P tap, N tap) pair that decides each
THRESHOLDS = (-0.25, -0.15, -0.05, 0.05, 0.15, 0.25)
PAIRS = ((0, 2), (0, 1), (0, 0), (1, 0), (2, 0), (3, 0))
TIE = 0.5e-12
NEIGHBOURS = 2


def locate(inputs, margins, decisions):
    """Input at which a comparator's P edge and N edge arrive together.

    margins are t(N tap) - t(P tap) at the comparator's inputs, positive when
    the P edge leads, and decisions are its outputs (1 when P led). The
    margins must grow with the input across the whole range, so that they
    change sign once. A cubic through the two levels on each side of that
    sign change gives the crossing, so a threshold is found wherever it
    lies between the lowest and the highest level. Every decision must
    agree with the sign of its margin, except where the edges arrive within
    TIE of each other.
    """
    inputs = np.asarray(inputs, dtype=float)
    margins = np.asarray(margins, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.size < 2 or inputs.shape != margins.shape or inputs.shape != decisions.shape:
        raise BenchDataError("a threshold needs two inputs or more, each with a margin and a decision")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(margins))):
        raise BenchDataError("non-finite input or margin")
    if not np.all(np.isin(decisions, (0, 1))):
        raise BenchDataError("a decision is neither 0 nor 1")

    order = np.argsort(inputs)
    inputs, margins, decisions = inputs[order], margins[order], decisions[order]
    if np.any(np.diff(inputs) <= 0):
        raise BenchDataError("two levels share one input")
    if np.any(np.diff(margins) <= 0):
        raise BenchDataError("the edge spacing does not grow with the input")

    clear = np.abs(margins) > TIE
    wrong = clear & (decisions != (margins > 0))
    if wrong.any():
        at = ", ".join(f"{v * 1e3:.1f}" for v in inputs[wrong])
        raise BenchDataError(f"decisions disagree with the edge times at {at} mV")

    above = np.flatnonzero(margins > 0)
    if above.size == 0 or above[0] == 0:
        raise BenchDataError(f"the margins do not change sign between {inputs[0] * 1e3:.1f} "
                             f"and {inputs[-1] * 1e3:.1f} mV")
    upper = above[0]
    lower = upper - 1
    first = max(0, lower - NEIGHBOURS + 1)
    last = min(inputs.size, upper + NEIGHBOURS)
    degree = min(3, last - first - 1)
    centre = 0.5 * (inputs[lower] + inputs[upper])
    coefficients = np.polyfit(inputs[first:last] - centre, margins[first:last], degree)
    roots = np.roots(coefficients) + centre
    inside = [r.real for r in roots
              if abs(r.imag) < 1e-9 and inputs[lower] - 1e-12 <= r.real <= inputs[upper] + 1e-12]
    if len(inside) != 1:
        raise BenchDataError(f"no single crossing between {inputs[lower] * 1e3:.1f} and {inputs[upper] * 1e3:.1f} mV")
    return inside[0]


def worst_error(located, ideal=THRESHOLDS):
    """Largest distance of a located threshold from its ideal, in volts."""
    located = np.asarray(located, dtype=float)
    if located.shape != np.shape(ideal):
        raise BenchDataError("one located value is needed for each threshold")
    if not np.all(np.isfinite(located)):
        raise BenchDataError("a threshold was not located")
    return float(np.max(np.abs(located - np.asarray(ideal))))
