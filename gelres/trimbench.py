"""The trim bench: the production procedure on the transistors of one corner.

Picks VTC_TRIM and DT_TRIM, checks them against trim/codes.csv, and measures
dt at full residue against the dt that nulls the third harmonic. With
TRIM_WRITE set it writes the corner's codes to that folder instead of
checking them.
"""

import csv
import os
import sys

import numpy as np

from . import trim
from .runner import run_batches
from .stage import windows
from .waveform import BenchDataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "trim", "codes.csv")
FULL_RESIDUE = 0.05


def committed_codes(corner, path=TABLE):
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["corner"] == corner:
                return int(row["vtc_trim"]), int(row["dt_trim"])
    raise BenchDataError(f"{path} has no row for corner {corner}")


def dt_at_full_residue(records, levels, reference):
    """dt at abs(Vres) = 50 mV from the windows at the outermost levels, against
    the window with RITC off (reference), which no level changes."""
    width = {round(level, 4): value for level, value in zip(levels, windows(records))}
    edge = max(levels)
    if round(-edge, 4) not in width or edge <= 0:
        raise BenchDataError("dt needs the levels -x and +x")
    added = 0.5 * (width[round(edge, 4)] + width[round(-edge, 4)]) - reference
    return added * FULL_RESIDUE / edge


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    measured = {}

    def measure(batches):
        names = [f"batch{index}" for index in range(len(batches))]
        runs = run_batches(folder, names, batches, header, netlist)
        for batch, records in zip(batches, runs):
            measured[batch[1:]] = (batch[0], records)
        return [[(r["code"], trim.residue_code(r["vout"])) for r in records] for records in runs]

    result = trim.procedure(measure, float(os.environ["SIGNOFF_VDDD"]))
    _, records_off = measured[(trim.MID_CODE, trim.MID_CODE, False)]
    reference = float(np.mean(windows(records_off)))
    levels, records = measured[(trim.MID_CODE, trim.MID_CODE, True)]
    dt_mid = dt_at_full_residue(records, levels, reference)
    target = dt_mid * result["dt_target_ratio"]

    chosen_levels = [-0.04, 0.04]
    chosen, = run_batches(folder, ["chosen"], [(chosen_levels, result["vtc_code"], result["dt_code"], True)],
                          header, netlist)
    dt_chosen = dt_at_full_residue(chosen, chosen_levels, reference)
    print(f"window_off_ns = {reference * 1e9:.4f}")

    for key in ("span_mid", "span_probe", "span_target", "gain", "a3", "b_mid", "b_chosen", "dt_target_ratio"):
        print(f"procedure {key}: {result[key]:.5g}")
    print(f"vtc_trim = {result['vtc_code']}")
    print(f"dt_trim = {result['dt_code']}")
    print(f"levels = {result['levels']}")
    print(f"dt_mid_ps = {dt_mid * 1e12:.2f}")
    print(f"dt_target_ps = {target * 1e12:.2f}")
    print(f"dt_full_ps = {dt_chosen * 1e12:.2f}")
    if target <= 0:
        raise BenchDataError("the compression asks for a negative dt")
    print(f"dt_error_pct = {100 * abs(dt_chosen - target) / target:.2f}")

    codes = (result["vtc_code"], result["dt_code"])
    written = os.environ.get("TRIM_WRITE")
    if written:
        with open(os.path.join(written, f"{corner}.csv"), "w") as handle:
            handle.write(f"{corner},{codes[0]},{codes[1]}\n")
    else:
        print(f"codes_changed = {int(codes != committed_codes(corner))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
