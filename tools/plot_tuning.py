#!/usr/bin/env python3
"""Plot the DCO tuning curves that benches/dco_bench.py writes into its run folder.

Reads tuning.csv (every band and code) and points.csv (the transient points) and writes
doc/plots/tuning_curves.png. This script generated that plot.
"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_RUN = os.path.join("build", "signoff", "namsan_tick.sim.dco", "spec", "dco", "tt")


def read_rows(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: missing columns {sorted(missing)}")
        rows = [{name: float(row[name]) for name in columns} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=DEFAULT_RUN, help="run folder of bench dco")
    parser.add_argument("--out", default=os.path.join("doc", "plots", "tuning_curves.png"))
    args = parser.parse_args()

    curves = read_rows(os.path.join(args.run, "tuning.csv"), ["band", "fine", "f_ghz"])
    points = read_rows(os.path.join(args.run, "points.csv"), ["band", "fine", "f_ghz"])
    bands = sorted({int(row["band"]) for row in curves})
    if len(bands) != 16:
        raise ValueError(f"expected 16 bands, found {len(bands)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in bands:
        rows = [row for row in curves if int(row["band"]) == band]
        colour = colours(band / 15)
        axes.plot([row["fine"] for row in rows], [row["f_ghz"] for row in rows],
                  color=colour, linewidth=1.0)
        marks = [row for row in points if int(row["band"]) == band]
        axes.plot([row["fine"] for row in marks], [row["f_ghz"] for row in marks],
                  "o", color=colour, markersize=2.5)
        axes.annotate(str(band), (127, rows[-1]["f_ghz"]), xytext=(3, -2),
                      textcoords="offset points", fontsize=6)
    axes.axhspan(0.9, 1.1, color="0.9", zorder=0)
    axes.set_xlim(0, 136)
    axes.set_xlabel("FINE code")
    axes.set_ylabel("f (GHz)")
    axes.set_title("DCO tuning curves at tt, schematic (dots: transient points)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
