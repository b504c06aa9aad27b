"""Held code centres at a crossing of the supply and temperature ranges.

A centre lies 50 mV from the thresholds on either side, so it takes the
wrong code exactly when one of them has moved out of the flash's redundancy.
The stage runs with the committed trim codes of its corner's process, so a
crossing at ss takes the slow corner's codes whatever its supply.
"""

import os
import sys

from . import conversion as judge
from .runner import run_batches
from .trimbench import committed_codes
from .waveform import BenchDataError

# in alternating sign, as the conversion bench
LEVELS = (0.1, -0.2, 0.3, -0.1, 0.2, -0.3, 0.0)
LEVEL_TOLERANCE = 2e-3

# trim/codes.csv names each process by its locked corner
PROCESS_CORNER = {"tt": "typ", "ss": "slow", "ff": "fast"}


def judged_levels(records, levels=LEVELS):
    """One judged centre level for each record, in the order they were converted."""
    if len(records) != len(levels):
        raise BenchDataError(f"{len(records)} conversions for {len(levels)} levels")
    judged = []
    for record, level in zip(records, levels):
        if abs(record["vin"] - level) > LEVEL_TOLERANCE:
            raise BenchDataError(f"input {record['vin'] * 1e3:.1f} mV where {level * 1e3:.0f} mV was applied")
        judged.append(judge.Level(record["vin"], "centre", record["code"], record["vout"]))
    return judged


def report(records, levels=LEVELS):
    judged = judged_levels(records, levels)
    for level in judged:
        faults = "; ".join(judge.level_faults(level)) or "ok"
        print(f"level {level.vin * 1e3:+7.1f} mV  D {level.code:+d}  residue {level.vout * 1e3:+7.1f} mV  {faults}")
    print(f"errors = {judge.count_errors(judged)}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in PROCESS_CORNER:
        raise BenchDataError(f"no committed trim codes for process {process!r}")
    vtc_code, dt_code = committed_codes(PROCESS_CORNER[process])
    print(f"vtc_trim = {vtc_code}")
    print(f"dt_trim = {dt_code}")
    records, = run_batches(folder, ["crossing"], [(LEVELS, vtc_code, dt_code, True)],
                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    report(records)


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, KeyError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        sys.exit(1)
