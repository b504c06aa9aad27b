"""Judging held-input conversions of the whole stage."""

from dataclasses import dataclass

import numpy as np

from .thresholds import THRESHOLDS
from .waveform import BenchDataError

CODE_STEP = 0.1
RESIDUE_LIMIT = 0.4
RECONSTRUCTION_LIMIT = 0.015
STAGE_GAIN = 4.0


@dataclass
class Level:
    vin: float
    kind: str      # centre, fullscale, threshold or overrange
    code: int
    vout: float


def ideal_code(vin):
    return sum(vin > threshold for threshold in THRESHOLDS) - 3


def level_faults(level):
    """Reasons why one conversion is wrong, empty when it is right."""
    faults = []
    ideal = ideal_code(level.vin)
    if level.kind == "overrange":
        if level.code != ideal:
            faults.append(f"code {level.code}, not {ideal}")
        return faults
    if level.kind in ("centre", "fullscale") and level.code != ideal:
        faults.append(f"code {level.code}, not {ideal}")
    elif level.kind == "threshold" and abs(level.code - ideal) > 1:
        faults.append(f"code {level.code}, more than one from {ideal}")
    elif level.kind not in ("centre", "fullscale", "threshold"):
        raise BenchDataError(f"unknown level kind {level.kind!r}")
    if abs(level.vout) > RESIDUE_LIMIT:
        faults.append(f"residue {level.vout * 1e3:.0f} mV out of range")
    rebuilt = level.code * CODE_STEP + level.vout / STAGE_GAIN
    if abs(rebuilt - level.vin) > RECONSTRUCTION_LIMIT:
        faults.append(f"rebuilt {rebuilt * 1e3:.1f} mV")
    return faults


def count_errors(levels):
    return sum(1 for level in levels if level_faults(level))


def stage_gain(levels):
    """Slope of the residue against Vin - D x 100 mV, over-range levels left out."""
    used = [level for level in levels if level.kind != "overrange"]
    residue = np.array([level.vin - level.code * CODE_STEP for level in used])
    vout = np.array([level.vout for level in used])
    if np.unique(residue).size < 2:
        raise BenchDataError("the gain needs two distinct residues")
    return float(np.polyfit(residue, vout, 1)[0])


def dt_spread(levels, widths):
    """Worst relative difference of a code's dt from code 0's dt.

    widths are the integration windows of the levels. dt of a threshold
    level is its window less the window at the centre of its own code, where
    the residue and so dt are zero.
    """
    if len(widths) != len(levels):
        raise BenchDataError("one integration window is needed for each level")
    centre = {}
    for level, width in zip(levels, widths):
        if level.kind == "centre":
            centre.setdefault(level.code, []).append(width)
    per_code = {}
    for level, width in zip(levels, widths):
        if level.kind != "threshold":
            continue
        if level.code not in centre:
            raise BenchDataError(f"no centre level for code {level.code}")
        per_code.setdefault(level.code, []).append(width - np.mean(centre[level.code]))
    if 0 not in per_code or len(per_code) < 2:
        raise BenchDataError("dt needs code 0 and one other code")
    reference = float(np.mean(per_code[0]))
    if reference <= 0:
        raise BenchDataError("code 0 shows no dt")
    return max(abs(np.mean(values) - reference) / reference for code, values in per_code.items() if code != 0)
