"""The THD benches as coherent decks run side by side, one ngspice thread each.

Deck k of n continues the test sine at sample 64 k / n and converts two
warm-up samples of its own before its 64 / n measured ones, so the decks
together hold exactly the samples of one 66-conversion run.
"""

import os
import resource
import sys
import time

from . import post
from .runner import MAX_STEP, OPTIONS, ROOT, STANDARD_CELLS, finish_deck, inline, start_deck, stop_decks
from .stage import WARM_UP
from .waveform import BenchDataError

INCLUDES = ["spice/flash.spice", "spice/conversion_control.spice", "spice/gelresiduestage.spice",
            "benches/supplies.spice", "benches/harness.spice", "trim/codes.spice"]
COLUMNS = ["CLK", "D0", "D1", "D2", "nextp", "nextn", "srcp", "srcn", "xdut.integ"]
FREQUENCY = 48.4375e6
PERIOD = 10e-9
FIRST_RISE = 5e-9
PHASE_DEG = 10.0
AMPLITUDE = 0.02


def sine_phase(first_sample):
    """Phase in degrees at t = 0 of a deck whose first conversion is sample first_sample."""
    cycles = FREQUENCY * PERIOD * first_sample
    return (PHASE_DEG + 360.0 * (cycles - int(cycles))) % 360.0


def deck(name, ritc, first_sample, count, header, netlist, options=OPTIONS, xtrtol=None, max_step=MAX_STEP):
    """One deck: count conversions of the sine from sample first_sample on."""
    stop = FIRST_RISE + PERIOD * (count - 1) + 0.5 * PERIOD + 3e-9
    phase = sine_phase(first_sample)
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), *STANDARD_CELLS)
    lines = [f"* residue THD, RITC {ritc}, samples {first_sample} to {first_sample + count - 1}",
             f".include {header}", f".include {netlist}", f".include {cells}"]
    lines += [inline(path) for path in INCLUDES]
    lines += [f".param ritc={ritc}",
              f".option {options}",
              f"vinp srcp 0 sin(0.6 {AMPLITUDE} {FREQUENCY:.6g} 0 0 {phase:.6f})",
              f"vinn srcn 0 sin(0.6 {-AMPLITUDE} {FREQUENCY:.6g} 0 0 {phase:.6f})",
              f".tran 100p {stop * 1e9:.3f}n 0 {max_step}",
              ".control", "set num_threads=1"]
    if xtrtol is not None:
        # ngspice sets trtol to 1 in a deck with XSPICE devices unless xtrtol says otherwise
        lines.append(f"set xtrtol={xtrtol}")
    lines += ["save " + " ".join(COLUMNS), "run",
              "let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]",
              "let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]",
              "print trim_vtc trim_dt",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(COLUMNS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plan(decks):
    """First sample and conversion count of each deck, warm-ups included."""
    if decks < 1 or post.THD_SAMPLES % decks:
        raise BenchDataError(f"{post.THD_SAMPLES} samples do not split into {decks} decks")
    measured = post.THD_SAMPLES // decks
    return [(measured * index, measured + WARM_UP) for index in range(decks)]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("thd", "thd_off"):
        print("usage: python3 -m gelres.thdbench {thd,thd_off}", file=sys.stderr)
        return 2
    name = argv[1]
    ritc = 1 if name == "thd" else 0
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # solver comparisons: THD_DECKS=1 gives the single 66-conversion run, THD_OPTIONS,
    # THD_MAX_STEP and THD_XTRTOL other solver settings
    decks = int(os.environ.get("THD_DECKS", "2"))
    options = os.environ.get("THD_OPTIONS", OPTIONS)
    xtrtol = os.environ.get("THD_XTRTOL")
    max_step = os.environ.get("THD_MAX_STEP", MAX_STEP)
    names = [f"{name}{index}" for index in range(decks)]
    wall = time.monotonic()
    started = []
    try:
        for deck_name, (first, count) in zip(names, plan(decks)):
            text = deck(deck_name, ritc, first, count, header, netlist, options, xtrtol, max_step)
            started.append(start_deck(folder, deck_name, text))
        for deck_name, run in zip(names, started):
            finish_deck(folder, deck_name, run)
    finally:
        stop_decks(started)
    wall = time.monotonic() - wall
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "timing.txt"), "w") as handle:
        handle.write(f"decks {decks}\noptions {options}\nmax_step {max_step}\nxtrtol {xtrtol or 1}\nwall_s {wall:.1f}\ncpu_s {cpu.ru_utime + cpu.ru_stime:.1f}\n")

    post.report_thd_decks(folder, names)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchDataError, KeyError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
