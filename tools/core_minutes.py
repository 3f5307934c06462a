#!/usr/bin/env python3
"""Core-minutes by bench of one sign-off run, from its run folders, as a Markdown table.

A run's wall time runs from its command file to the last file that it wrote. Core-minutes add
the time of every simulation in it: its CPU time where the bench's harness wrote it (NAME.cpu,
in seconds), else from its deck (NAME.sp, written just before the run) to the last write of its
log (NAME.log). A command bench that runs two simulations at a time counts both, and a run at a
lower priority does not count the time it waited for a core. A run folder with no deck (the
logic bench) counts its wall time once.
"""

import argparse
import sys
from pathlib import Path


def run_minutes(folder):
    """(wall minutes, core-minutes) of one run folder."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder}: no command file, so no start time")
    wall = (max(path.stat().st_mtime for path in files) - min(starts)) / 60
    seconds = 0.0
    decks = 0
    for path in files:
        deck = path.with_suffix(".sp")
        if path.suffix != ".log" or not deck.is_file():
            continue
        cpu = path.with_suffix(".cpu")
        if cpu.is_file():
            seconds += float(cpu.read_text())
        else:
            seconds += max(path.stat().st_mtime - deck.stat().st_mtime, 0.0)
        decks += 1
    return wall, (seconds / 60 if decks else wall)


def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no run folders")
        walls = [wall for wall, _ in runs]
        rows.append((bench.name, len(runs), sum(core for _, core in runs), min(walls),
                     max(walls)))
    lines = ["| bench | runs | core-minutes | wall minutes a run |", "|---|---|---|---|"]
    for name, count, core, low, high in sorted(rows, key=lambda row: -row[2]):
        spread = f"{low:.1f}" if abs(high - low) < 0.05 else f"{low:.1f} to {high:.1f}"
        lines.append(f"| {name} | {count} | {core:.0f} | {spread} |")
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path, help="signoff's output folder, holding spec/")
    options = parser.parse_args(argv)
    spec = options.run_folder / "spec"
    try:
        if not spec.is_dir():
            raise ValueError(f"{spec} is not a folder")
        print(table(spec))
    except (OSError, ValueError) as error:
        print(f"core_minutes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
