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


def _power(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    thd_db(samples, cycles)
    return np.abs(np.fft.rfft(samples - samples.mean())) ** 2


def harmonic_db(samples, cycles, order):
    """One harmonic against the fundamental, in dB."""
    power = _power(samples, cycles)
    index = harmonic_bins(len(samples), cycles, [order])[0]
    if index in (0, cycles):
        raise BenchDataError(f"harmonic {order} folds onto DC or the fundamental")
    return 10 * math.log10(max(power[index], 1e-40) / power[cycles])


def largest_spur(samples, cycles, highest=7):
    """Bin and level in dB of the largest bin that is neither DC, the fundamental nor a harmonic."""
    power = _power(samples, cycles)
    taken = {0, cycles, *harmonic_bins(len(samples), cycles, range(2, highest + 1))}
    others = [index for index in range(power.size) if index not in taken]
    worst = max(others, key=lambda index: power[index])
    return worst, 10 * math.log10(max(power[worst], 1e-40) / power[cycles])
