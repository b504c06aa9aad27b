"""Figures of the whole-stage benches, read from the tables their decks write.

Run as `python3 -m gelres.post BENCH` after a deck; the run folder is taken
from SIGNOFF_DIR (or the current folder).
"""

import os
import sys

import numpy as np

from . import conversion as judge
from . import cubic, spectrum, thresholds
from .stage import WARM_UP, conversions, window_drift, windows
from .waveform import BenchDataError, crossings, load_table, sample

STAGE_COLUMNS = ["clk", "d0", "d1", "d2", "nextp", "nextn", "srcp", "srcn"]
THD_CYCLES = 31
THD_SAMPLES = 64
STEPS_WARM_UP = 1   # 20 mismatch samples at slow make this the costliest bench


def check_trim(folder, log="run.log"):
    """The deck must have run with its corner's codes from trim/codes.csv."""
    from .trimbench import committed_codes

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchDataError("SIGNOFF_CORNER is not set")
    used = {}
    try:
        with open(os.path.join(folder, log)) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 3 and words[0] in ("trim_vtc", "trim_dt") and words[1] == "=":
                    used[words[0]] = round(float(words[2]))
    except OSError as error:
        raise BenchDataError(f"cannot read run.log ({error})") from error
    if len(used) != 2:
        raise BenchDataError(f"{log} does not give the trim codes used")
    if (used["trim_vtc"], used["trim_dt"]) != committed_codes(corner):
        raise BenchDataError(f"the deck ran with codes {used}, not those of {corner} in trim/codes.csv")


def classify(vin):
    size = abs(vin)
    if size > 0.42:
        return "overrange"
    if abs(size - 0.375) < 1e-3:
        return "fullscale"
    if abs(vin * 10 - round(vin * 10)) < 1e-2:
        return "centre"
    for threshold in (0.05, 0.15, 0.25):
        if min(abs(size - threshold - 0.02), abs(size - threshold + 0.02)) < 1e-3:
            return "threshold"
    raise BenchDataError(f"input {vin * 1e3:.1f} mV is none of the bench's levels")


def print_drift(records, warm_up=WARM_UP):
    """Window drift from the last warm-up conversion on, a figure of its own."""
    try:
        print(f"window_drift_pct = {100 * window_drift(records[warm_up - 1:]):.3f}")
    except BenchDataError as error:
        print(f"window drift not measured: {error}", file=sys.stderr)


def report_conversion(folder, name="conversion"):
    time, columns = load_table(os.path.join(folder, f"{name}.txt"), STAGE_COLUMNS + ["xdut.integ"])
    check_trim(folder)
    records = conversions(time, columns)[WARM_UP:]
    levels = [judge.Level(r["vin"], classify(r["vin"]), r["code"], r["vout"]) for r in records]

    for level, record in zip(levels, records):
        faults = "; ".join(judge.level_faults(level)) or "ok"
        window = f"{record['width'] * 1e9:.3f} ns" if "width" in record else "none"
        print(f"level {level.vin * 1e3:+7.1f} mV  {level.kind:9s}  D {level.code:+d}  "
              f"residue {level.vout * 1e3:+7.1f} mV  window {window}  {faults}")

    print(f"errors = {judge.count_errors(levels)}")
    if name == "codes":
        return
    print(f"stage_gain = {judge.stage_gain(levels):.4f}")
    print_drift(conversions(time, columns))

    # each window figure is left out, and its row unmeasured, when it cannot be taken
    normal = [(level, record) for level, record in zip(levels, records) if level.kind != "overrange"]
    try:
        print(f"cutoff_margin_ns = {min(windows(records, 'cutoff_margin')) * 1e9:.3f}")
    except BenchDataError as error:
        print(f"conversion: cut-off margin not measured: {error}", file=sys.stderr)
    try:
        spread = judge.dt_spread([level for level, _ in normal], windows([record for _, record in normal]))
        print(f"dt_spread_pct = {100 * spread:.2f}")
    except BenchDataError as error:
        print(f"conversion: dt per code not measured: {error}", file=sys.stderr)


def thd_records(folder, names, logs=None):
    """Records of the decks of one THD run, each deck's warm-ups first."""
    logs = logs or [f"{name}.log" for name in names]
    measured = THD_SAMPLES // len(names)
    runs = []
    for name, log in zip(names, logs):
        time, columns = load_table(os.path.join(folder, f"{name}.txt"), STAGE_COLUMNS + ["xdut.integ"])
        check_trim(folder, log)
        records = conversions(time, columns)
        if len(records) < measured + WARM_UP:
            raise BenchDataError(f"{name}: {len(records)} conversions, {measured} needed after the warm-up")
        runs.append(records[-(measured + WARM_UP):])
    return runs


def settled_order(runs):
    """Records from each deck's last warm-up on, ordered by their place in their own deck, so
    that window_drift compares an input's earliest conversion after start-up with its latest."""
    tagged = [(place, record) for records in runs for place, record in enumerate(records[WARM_UP - 1:])]
    return [record for _, record in sorted(tagged, key=lambda item: item[0])]


def report_thd_decks(folder, names, logs=None):
    runs = thd_records(folder, names, logs)
    residues = [record["vout"] for records in runs for record in records[WARM_UP:]]
    print(f"thd_db = {spectrum.thd_db(residues, THD_CYCLES):.2f}")
    print(f"h2_db = {spectrum.harmonic_db(residues, THD_CYCLES, 2):.2f}")
    print(f"h3_db = {spectrum.harmonic_db(residues, THD_CYCLES, 3):.2f}")
    spur_bin, spur_db = spectrum.largest_spur(residues, THD_CYCLES)
    print(f"spur_bin = {spur_bin}")
    print(f"spur_db = {spur_db:.2f}")
    print(f"residue_amplitude_mv = {500 * (max(residues) - min(residues)):.1f}")
    try:
        print(f"window_drift_pct = {100 * window_drift(settled_order(runs)):.3f}")
    except BenchDataError as error:
        print(f"window drift not measured: {error}", file=sys.stderr)


def report_steps(folder):
    time, columns = load_table(os.path.join(folder, "steps.txt"), STAGE_COLUMNS + ["xdut.integ", "fia_in"])
    check_trim(folder)
    records = conversions(time, columns)[STEPS_WARM_UP:]
    fia_in = [float(np.interp(start - 50e-12, time, columns["fia_in"])) for start in windows(records, "start")]
    vout = [r["vout"] for r in records]
    vin = [r["vin"] for r in records]
    coefficients = cubic.fit(fia_in, vout)
    top = int(np.argmax(vin))
    bottom = int(np.argmin(vin))
    amplitude = 0.5 * abs(fia_in[top] - fia_in[bottom]) * 0.04 / (0.5 * (vin[top] - vin[bottom]))
    print(f"thd_fit_db = {cubic.thd_db(coefficients, amplitude):.2f}")
    print(f"fia_gain = {coefficients[1]:.3f}")
    print_drift(conversions(time, columns), STEPS_WARM_UP)


def report_threshold(folder):
    taps = ["xflash.p0", "xflash.p1", "xflash.p2", "xflash.p3", "xflash.n0", "xflash.n1", "xflash.n2"]
    outputs = [f"th{k}" for k in range(6)]
    time, columns = load_table(os.path.join(folder, "threshold.txt"), ["clk", "srcp", "srcn"] + taps + outputs)
    high = float(np.max(columns["clk"]))
    rises = crossings(time, columns["clk"], high / 2, rising=True)[WARM_UP:]
    vin = sample(time, columns["srcp"] - columns["srcn"], rises - 0.1e-9)

    def first_edge(name, start):
        edges = crossings(time, columns[name], high / 2, rising=True)
        edges = edges[(edges > start) & (edges < start + 5e-9)]
        if edges.size == 0:
            raise BenchDataError(f"{name} has no edge after CLK rise at {start * 1e9:.2f} ns")
        return edges[0]

    located = []
    for index, (ideal, (p_tap, n_tap)) in enumerate(zip(thresholds.THRESHOLDS, thresholds.PAIRS)):
        margins = [first_edge(f"xflash.n{n_tap}", rise) - first_edge(f"xflash.p{p_tap}", rise) for rise in rises]
        decisions = [int(sample(time, columns[f"th{index}"], rise + 4.5e-9)[0] > high / 2) for rise in rises]
        located.append(thresholds.locate(vin, margins, decisions))
        print(f"threshold {ideal * 1e3:+.0f} mV found at {located[-1] * 1e3:+.2f} mV from {len(rises)} levels")
    print(f"error_mv = {thresholds.worst_error(located) * 1e3:.2f}")


REPORTS = {"conversion": report_conversion, "codes": lambda folder: report_conversion(folder, "codes"),
           "steps": report_steps, "power": check_trim, "threshold": report_threshold}


def main(argv):
    if len(argv) != 2 or argv[1] not in REPORTS:
        print(f"usage: python3 -m gelres.post {{{','.join(REPORTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        REPORTS[argv[1]](folder)
    except BenchDataError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
