"""Tables that ngspice writes with wrdata, and edges found in them."""

import numpy as np


class BenchDataError(RuntimeError):
    """A simulation result that is missing, cut short or garbled."""


def load_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the named columns. The header must
    name exactly the vectors asked for, in that order.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise BenchDataError(f"{path}: cannot read the table ({error})") from error

    wanted = ["time"] + [name.lower() for name in names]
    if [column.lower() for column in header] != wanted:
        raise BenchDataError(f"{path}: header {header} is not {wanted}")

    try:
        data = np.array([[float(x) for x in line.split()] for line in rows.splitlines() if line.strip()])
    except ValueError as error:
        raise BenchDataError(f"{path}: garbled row ({error})") from error

    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(wanted):
        raise BenchDataError(f"{path}: expected {len(wanted)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchDataError(f"{path}: time runs backwards")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Values at the given instants, which must lie inside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise BenchDataError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)
