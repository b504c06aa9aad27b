"""Side-by-side record of two THD bench runs at one corner.

Usage: python3 -m gelres.thdrecord OUT LABEL_A FOLDER_A LABEL_B FOLDER_B, where each
folder is a run of the thd bench (signoff's spec/thd/CORNER folder).
"""

import os
import sys

from .waveform import BenchDataError

FIGURES = ["thd_db", "h2_db", "h3_db", "spur_db", "residue_amplitude_mv", "window_drift_pct"]
TIMES = ["decks", "options", "max_step", "xtrtol", "wall_s", "cpu_s"]


def complete(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchDataError(f"no {', '.join(missing)} in {source}")
    return values


def read_figures(folder):
    """The figures that the bench printed, from its command log."""
    values = {}
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 3 and words[1] == "=":
                    try:
                        values[words[0]] = float(words[2])
                    except ValueError as error:
                        raise BenchDataError(f"{folder}: garbled figure line {line.strip()!r}") from error
    except OSError as error:
        raise BenchDataError(f"cannot read the run's log ({error})") from error
    return complete(values, FIGURES, f"{folder}: the run's log")


def read_timing(folder):
    try:
        with open(os.path.join(folder, "timing.txt")) as handle:
            timing = dict(line.rstrip("\n").split(" ", 1) for line in handle if " " in line)
    except OSError as error:
        raise BenchDataError(f"cannot read the run's timing ({error})") from error
    return complete(timing, TIMES, f"{folder}: timing.txt")


def table(label_a, folder_a, label_b, folder_b):
    first, second = read_figures(folder_a), read_figures(folder_b)
    first_time, second_time = read_timing(folder_a), read_timing(folder_b)
    lines = [f"| Figure | {label_a} | {label_b} | Difference |", "|---|---|---|---|"]
    for name in FIGURES:
        lines.append(f"| {name} | {first[name]:.2f} | {second[name]:.2f} | {second[name] - first[name]:+.2f} |")
    for name in TIMES:
        lines.append(f"| {name} | {first_time[name]} | {second_time[name]} | |")
    lines.append("")
    lines.append(f"THD moves by {abs(second['thd_db'] - first['thd_db']):.2f} dB.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    text = table(*argv[2:])
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    with open(argv[1], "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchDataError as error:
        print(f"thdrecord: {error}", file=sys.stderr)
        sys.exit(1)
