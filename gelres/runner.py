"""Whole-stage transients of held levels, for the trim procedure.

Each batch is one ngspice run of the harness with a warm-up conversion and
then one conversion a level. Decks include signoff's header and netlist.
"""

import os
import shutil
import subprocess

from .stage import WARM_UP, conversions
from .waveform import BenchDataError, load_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ["clk", "d0", "d1", "d2", "nextp", "nextn", "srcp", "srcn", "xdut.integ"]
INCLUDES = ["spice/flash.spice", "spice/conversion_control.spice", "spice/gelresiduestage.spice",
            "benches/supplies.spice", "benches/harness.spice"]
STANDARD_CELLS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
PERIOD_NS = 10


def input_source(name, levels, sign):
    """PWL of level k, applied 1 ns after conversion k-1 sampled."""
    points = [(0.0, 0.6 + sign * levels[0] / 2)]
    for index in range(1, len(levels)):
        change = PERIOD_NS * index - 4
        points.append((change, 0.6 + sign * levels[index - 1] / 2))
        points.append((change + 0.05, 0.6 + sign * levels[index] / 2))
    body = " ".join(f"{time:g}n {value:.5f}" for time, value in points)
    return f"{name} src{'p' if sign > 0 else 'n'} 0 pwl({body})"


def inline(path):
    """A project SPICE file with $ROOT filled in, as signoff does for its own decks."""
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().replace("$ROOT", ROOT)


# rshunt: the operating point failed at VTC_TRIM = 12 without it, and 1 pA/V on
# every node is far below the stage's leakage. Trapezoidal with steps of 20 ps at most
# comes nearer a 5 ps run than gear does, and costs less.
OPTIONS = "method=trap reltol=1e-3 klu rshunt=1e12"
MAX_STEP = "20p"


def deck(levels, vtc_code, dt_code, ritc, header, netlist, table):
    stop = PERIOD_NS * len(levels) + 7
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), *STANDARD_CELLS)
    lines = [f"* held levels, VTC_TRIM {vtc_code}, DT_TRIM {dt_code}, RITC {int(ritc)}",
             f".include {header}", f".include {netlist}", f".include {cells}"]
    lines += [inline(path) for path in INCLUDES]
    lines += [f".param vtc_code={vtc_code} dt_code={dt_code} ritc={int(ritc)}",
              f".option {OPTIONS}",
              input_source("vinp", levels, 1), input_source("vinn", levels, -1),
              f".tran 100p {stop}n 0 {MAX_STEP}",
              ".control", "set num_threads=1", "save " + " ".join(COLUMNS), "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} " + " ".join(COLUMNS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice loads the kit's compiled models through this file beside the deck."""
    # Decks start side by side in one folder, so the file is written once and moved into
    # place whole: an ngspice that reads it while the next deck starts must never see it
    # half written.
    target = os.path.join(folder, ".spiceinit")
    if os.path.exists(target):
        return
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    partial = target + ".partial"
    shutil.copy(source, partial)
    os.replace(partial, target)


def check_log(path, name):
    """ngspice goes on after some failures (a model library that does not load), so read its log."""
    with open(path) as handle:
        for line in handle:
            lowered = line.lower()
            if lowered.startswith("error") or "cannot open" in lowered or "failed to load" in lowered:
                raise BenchDataError(f"{name}: {line.strip()}")


def start_deck(folder, name, text):
    """Write a deck as NAME.sp and start ngspice on it, logging to NAME.log."""
    spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return process, log


def finish_deck(folder, name, started):
    """Wait for a deck and fail on a non-zero exit or an error in its log."""
    process, log = started
    code = process.wait()
    log.close()
    if code != 0:
        raise BenchDataError(f"{name}: ngspice exited with {code}, see {name}.log")
    check_log(os.path.join(folder, f"{name}.log"), name)


def stop_decks(started):
    for process, log in started:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def start_batch(folder, name, levels, vtc_code, dt_code, ritc, header, netlist):
    """Write the deck of a warm-up at 0 V and then the levels, and start ngspice on it."""
    text = deck([0.0] * WARM_UP + list(levels), vtc_code, dt_code, ritc, header, netlist, f"{name}.txt")
    return start_deck(folder, name, text)


def finish_batch(folder, name, levels, started):
    """Wait for a batch and return one record a level."""
    finish_deck(folder, name, started)
    time, columns = load_table(os.path.join(folder, f"{name}.txt"), COLUMNS)
    records = conversions(time, columns)[WARM_UP:]
    if len(records) != len(levels):
        raise BenchDataError(f"{name}: {len(records)} conversions for {len(levels)} levels")
    return records


def run_batches(folder, names, batches, header, netlist):
    """Run independent batches side by side, one ngspice thread each."""
    started = [start_batch(folder, name, *batch, header, netlist) for name, batch in zip(names, batches)]
    try:
        return [finish_batch(folder, name, batch[0], run) for name, batch, run in zip(names, batches, started)]
    finally:
        stop_decks(started)
