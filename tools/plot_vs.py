#!/usr/bin/env python3
"""Plot the cell output against temperature at the three process corners."""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

PROCESSES = ("ss", "tt", "ff")


def read_curves(path, candidate):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["candidate"] != candidate:
                continue
            curve = curves.setdefault(row["process"], ([], []))
            curve[0].append(float(row["temp"]))
            curve[1].append(1000*float(row["vs"]))
    missing = [process for process in PROCESSES if process not in curves]
    if missing:
        raise ValueError(f"no rows for candidate {candidate!r} at {', '.join(missing)} in {path}")
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--candidate", default=gmid.CHOSEN)
    parser.add_argument("--output", default="doc/vs_temperature.png")
    args = parser.parse_args(argv)
    try:
        curves = read_curves(f"{args.tables}/cell_vs.csv", args.candidate)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_vs: {error}", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for process in PROCESSES:
        axes.plot(*curves[process], label=process)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vs (mV)")
    axes.set_title(f"cell output, candidate {args.candidate}, ideal bias (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
