"""Record of the benches run at the crossings (make crossings).

Usage: python3 -m gelres.crossings OUT CONFIG SIGNOFF_LOG FOLDER [FOLDER ...], where
each FOLDER is the --out folder of a signoff sim run and SIGNOFF_LOG what they
printed. A bench and corner that left no figure are written as failed, and the
exit status is 1.
"""

import os
import re
import sys
import tomllib

from .waveform import BenchDataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)$")
THRESHOLD = re.compile(r"^threshold ([-+]\d+) mV found at ([-+]?[0-9.]+) mV")


def read_config(path):
    """The configuration with its includes, as one list of rows."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        included, _ = read_config(config["include"])
        rows += included
    return rows, [corner["name"] for corner in config.get("corner", [])]


def bench_figures(rows):
    """The figures that the rows read, grouped by bench, in the rows' order."""
    figures = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        figures.setdefault(bench, [])
        if name not in figures[bench]:
            figures[bench].append(name)
    return figures


def read_run(folder):
    """Every 'name = number' line and located threshold that a run's logs hold. A run
    in which ngspice reported an error gives no figure at all, since a measure that
    failed keeps whatever it held."""
    values = {}
    found = False
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                line = line.strip()
                if line.startswith("Error"):
                    return {}
                match = FIGURE.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        continue
                match = THRESHOLD.match(line)
                if match:
                    values[f"threshold {match.group(1)} mV"] = float(match.group(2))
    if not found:
        raise BenchDataError(f"{folder}: no log")
    return values


def bench_table(bench, names, runs):
    """Markdown table of one bench: a row a corner, a column a figure."""
    lines = [f"### {bench}", "", "| Corner | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]
    complete = True
    for corner, values in runs:
        cells = []
        for name in names:
            if name in values:
                cells.append(f"{values[name]:.4g}")
            else:
                cells.append("failed")
                complete = False
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines + [""], complete


def bench_folders(folders):
    """Each bench's run folder, from the spec folders of the runs."""
    benches = {}
    for folder in folders:
        spec = os.path.join(folder, "spec")
        if not os.path.isdir(spec):
            raise BenchDataError(f"{spec}: no runs")
        for bench in os.listdir(spec):
            path = os.path.join(spec, bench)
            if os.path.isdir(path):
                benches[bench] = path
    return benches


def record(out, config, signoff_log, folders):
    rows, corners = read_config(config)
    figures = bench_figures(rows)
    benches = bench_folders(folders)
    lines = ["# Crossings", "", f"Runs in {', '.join(folders)}, corners of {config}, schematic.", ""]
    complete = True
    for bench, path in sorted(benches.items()):
        runs = []
        for corner in corners:
            run = os.path.join(path, corner)
            if os.path.isdir(run):
                runs.append((corner, read_run(run)))
            else:
                runs.append((corner, {}))
        names = list(figures.get(bench, []))
        if bench == "threshold":
            names += [f"threshold {ideal:+d} mV" for ideal in (-250, -150, -50, 50, 150, 250)]
        table, whole = bench_table(bench, names, runs)
        lines += table
        complete = complete and whole
    with open(signoff_log, errors="replace") as handle:
        lines += ["## What signoff printed", "", "```", handle.read().rstrip(), "```", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    return complete


def main(argv):
    if len(argv) < 5:
        print("usage: python3 -m gelres.crossings OUT CONFIG SIGNOFF_LOG FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    try:
        complete = record(argv[1], argv[2], argv[3], argv[4:])
    except (BenchDataError, OSError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
