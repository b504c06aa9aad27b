"""Sub-ADC thresholds located from the edge times at each comparator."""

import numpy as np

from .waveform import BenchDataError

# stage-input thresholds and the (P tap, N tap) pair that decides each
THRESHOLDS = (-0.25, -0.15, -0.05, 0.05, 0.15, 0.25)
PAIRS = ((0, 2), (0, 1), (0, 0), (1, 0), (2, 0), (3, 0))
TIE = 0.5e-12


def locate(inputs, margins, decisions):
    """Input at which a comparator's P edge and N edge arrive together.

    margins are t(N tap) - t(P tap) at the comparator's inputs, positive when
    the P edge leads, and decisions are its outputs (1 when P led). A line
    through the margins gives the crossing. It counts only if the decisions
    are 0 at every input below it and 1 at every input above it, with at
    least one input on each side. An input whose edges arrive within
    TIE of each other is too close to call either way and is not checked.
    """
    inputs = np.asarray(inputs, dtype=float)
    margins = np.asarray(margins, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.size < 2 or inputs.shape != margins.shape or inputs.shape != decisions.shape:
        raise BenchDataError("a threshold needs two inputs or more, each with a margin and a decision")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(margins))):
        raise BenchDataError("non-finite input or margin")

    slope, intercept = np.polyfit(inputs, margins, 1)
    if slope <= 0:
        raise BenchDataError("the edge spacing does not grow with the input")
    crossing = -intercept / slope

    clear = np.abs(margins) > TIE
    below = clear & (inputs < crossing)
    above = clear & (inputs > crossing)
    if not below.any() or not above.any():
        raise BenchDataError(f"no input on each side of {crossing * 1e3:.1f} mV")
    if np.any(decisions[below] != 0) or np.any(decisions[above] != 1):
        raise BenchDataError(f"decisions disagree with the edge times about {crossing * 1e3:.1f} mV")
    return crossing


def worst_error(located, ideal=THRESHOLDS):
    """Largest distance of a located threshold from its ideal, in volts."""
    located = np.asarray(located, dtype=float)
    if located.shape != np.shape(ideal):
        raise BenchDataError("one located value is needed for each threshold")
    return float(np.max(np.abs(located - np.asarray(ideal))))
