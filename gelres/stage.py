"""Per-conversion values read from a whole-stage transient."""

import numpy as np

from .waveform import BenchDataError, crossings, sample

HOLD_DELAY = 2e-9   # read the next stage's capacitors and D this long after CLK fall
WARM_UP = 2         # the stage's bias settles over its first conversions


def decode(bits):
    """Two's complement value of D[2:0] given as 0/1 (D0 first)."""
    value = bits[0] + 2 * bits[1] + 4 * bits[2]
    return value - 8 if bits[2] else value


def conversions(time, columns, vdd=None):
    """One record per CLK period: input at the rising edge, code and residue
    after the falling edge, and the integration window inside the period
    where the table has INTEG and the period holds exactly one window."""
    clock = columns["clk"]
    high = vdd if vdd is not None else float(np.max(clock))
    if high < 0.5:
        raise BenchDataError("CLK never rises")
    rises = crossings(time, clock, high / 2, rising=True)
    falls = crossings(time, clock, high / 2, rising=False)

    records = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size == 0 or later[0] + HOLD_DELAY > time[-1]:
            break
        fall = later[0]
        hold = fall + HOLD_DELAY
        vin = float(sample(time, columns["srcp"] - columns["srcn"], rise - 0.1e-9)[0])
        vout = float(sample(time, columns["nextp"] - columns["nextn"], hold)[0])
        bits = [int(sample(time, columns[f"d{bit}"], hold)[0] > high / 2) for bit in range(3)]
        record = {"rise": rise, "fall": fall, "vin": vin, "vout": vout, "code": decode(bits)}
        if "xdut.integ" in columns:
            # the window may run past CLK fall, so look up to the next CLK rise
            end = rises[index + 1] if index + 1 < rises.size else time[-1]
            window = (time > rise) & (time < end)
            start = crossings(time[window], columns["xdut.integ"][window], high / 2, rising=True)
            stop = crossings(time[window], columns["xdut.integ"][window], high / 2, rising=False)
            if start.size == 1 and stop.size == 1 and stop[0] > start[0]:
                record["start"] = start[0]
                record["width"] = stop[0] - start[0]
                record["cutoff_margin"] = fall - stop[0]
        records.append(record)
    if not records:
        raise BenchDataError("no whole conversion in the record")
    return records


def windows(records, key="width"):
    """The integration windows of records that must each have one."""
    missing = [record["rise"] for record in records if key not in record]
    if missing:
        raise BenchDataError(f"no single integration window after CLK rise at {missing[0] * 1e9:.2f} ns")
    return [record[key] for record in records]


def window_drift(records, tolerance=1e-4):
    """Largest relative change of the integration window between the first and
    the last record at one input, over every input that the record repeats. It
    shows whether the stage started settled. Inputs count as the same within
    tolerance volts."""
    drifts = []
    for index, first in enumerate(records):
        if any(abs(first["vin"] - earlier["vin"]) < tolerance for earlier in records[:index]):
            continue
        repeats = [record for record in records[index + 1:] if abs(record["vin"] - first["vin"]) < tolerance]
        if not repeats:
            continue
        for record in (first, repeats[-1]):
            if "width" not in record:
                raise BenchDataError(f"no integration window after CLK rise at {record['rise'] * 1e9:.2f} ns")
        drifts.append(abs(repeats[-1]["width"] - first["width"]) / repeats[-1]["width"])
    if not drifts:
        raise BenchDataError("the record never repeats an input")
    return max(drifts)
