"""THD of coherently sampled residues."""

import math

import numpy as np

from .waveform import BenchDataError


def harmonic_bins(count, cycles, harmonics):
    """Bins of the harmonics after folding about DC and Nyquist."""
    bins = []
    for order in harmonics:
        folded = (order * cycles) % count
        bins.append(min(folded, count - folded))
    return bins


def thd_db(samples, cycles, highest=7):
    """THD in dB of a record holding a whole number of input cycles.

    The record must be coherent (cycles and the sample count coprime), so
    no window is used. Harmonics 2 to highest are summed, except any that
    fold onto DC or onto the fundamental.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise BenchDataError("THD needs eight finite samples or more")
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count / 2:
        raise BenchDataError(f"{cycles} cycles in {count} samples is not coherent")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = power[cycles]
    if fundamental <= 0:
        raise BenchDataError("no fundamental in the record")

    distortion = 0.0
    for index in harmonic_bins(count, cycles, range(2, highest + 1)):
        if index not in (0, cycles):
            distortion += power[index]
    if distortion <= 0:
        return -400.0
    return 10 * math.log10(distortion / fundamental)
