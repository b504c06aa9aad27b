"""Figures of the cut-off clock's block bench, from the charge table its deck prints.

Run as `python3 -m gelres.cutoff` after benches/blocks/cutoff_clock.sp; the run
folder is taken from SIGNOFF_DIR (or the current folder).
"""

import math
import os
import sys

import numpy as np

from .waveform import BenchDataError

MID = 8
CODES = range(16)
SWEEP = (-100, -80, -60, -40, -30, -20, -15, -10, -5, -2, 0, 2, 5, 10, 15, 20, 30, 40, 60, 80, 100)
TRIM_POINTS = (40, 80)
LINEAR_FROM = 5
I_REPLICA = 40e-6
PRINTED = (10, 20, 40, 80, 100)


def read_table(lines):
    """Charge in fC keyed by (Tres in ps, DT_TRIM code, RITC_EN)."""
    table = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "qtab":
            continue
        if len(words) != 5:
            raise BenchDataError(f"garbled table line: {line.strip()}")
        try:
            key = (int(words[1]), int(words[2]), int(words[3]))
            charge = float(words[4]) * 1e15
        except ValueError as error:
            raise BenchDataError(f"garbled table line: {line.strip()}") from error
        if not math.isfinite(charge):
            raise BenchDataError(f"charge is not a number: {line.strip()}")
        table[key] = charge
    expected = [(t, MID, 1) for t in SWEEP]
    expected += [(t, code, 1) for code in CODES for t in TRIM_POINTS]
    expected.append((TRIM_POINTS[0], MID, 0))
    missing = [key for key in expected if key not in table]
    if missing:
        raise BenchDataError(f"{len(missing)} runs missing from the table, first {missing[0]}")
    return table


def sweep_figures(table):
    """Slope, linearity, symmetry and offset of Q against Tres at mid code."""
    tres = np.array(SWEEP, dtype=float)
    charge = np.array([table[(t, MID, 1)] for t in SWEEP])
    used = np.abs(tres) >= LINEAR_FROM
    slope, intercept = np.polyfit(np.abs(tres[used]), charge[used], 1)
    if not slope > 0:
        raise BenchDataError(f"charge does not grow with abs(Tres) (slope {slope:.4g} fC/ps)")
    residual = charge[used] - (slope * np.abs(tres[used]) + intercept)
    asymmetry = max(abs(table[(t, MID, 1)] - table[(-t, MID, 1)]) for t in SWEEP if t > 0)
    fixed = table[(TRIM_POINTS[0], MID, 0)]
    figures = {
        "q_per_ps_ac": slope * 1e3,
        "dt_lin_err_ps": float(np.max(np.abs(residual))) / slope,
        "dt_sym_ps": asymmetry / slope,
        "dt_offset_ps": abs(table[(0, MID, 1)] - fixed) / slope,
        "dt_fixed_ps": fixed / slope,
        "q_fixed_fc": fixed,
    }
    for t in PRINTED:
        figures[f"q_{t}_fc"] = table[(t, MID, 1)]
        figures[f"dt_{t}_ps"] = (table[(t, MID, 1)] - fixed) * 1e-15 / I_REPLICA * 1e12
    return figures


def trim_figures(table):
    """DT_TRIM law from the slope between the two trim points at each code."""
    low, high = TRIM_POINTS
    gain = np.array([(table[(high, code, 1)] - table[(low, code, 1)]) / (high - low) for code in CODES])
    if not np.all(gain > 0):
        raise BenchDataError("a DT_TRIM code gives no charge growth with Tres")
    steps = (gain[1:] / gain[:-1] - 1) * 100
    return {
        "dt_step_max_pct": float(np.max(steps)),
        "dt_step_min_pct": float(np.min(steps)),
        "dt_span_low": gain[0] / gain[MID],
        "dt_span_high": gain[-1] / gain[MID],
    }


def report(lines):
    table = read_table(lines)
    figures = sweep_figures(table)
    figures.update(trim_figures(table))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = report(handle)
    except (OSError, BenchDataError) as error:
        print(f"cutoff_clock: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
