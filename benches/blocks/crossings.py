#!/usr/bin/env python3
"""Run every bench of a block configuration at each of its corners and print the figures as tables."""
import argparse
import re
import subprocess
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a figure printed more than once in a run is summarised as its lowest..highest value
FIGURE = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?")


def parse(bench, corner, output):
    """(figures, reason) from the summary line that signoff sim prints for one run."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return None, f"{len(lines)} summary lines"
    figures = {}
    for item in lines[0].split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            return None, lines[0]
        figures[match[1]] = float(match[2]) if match[3] is None else (float(match[2]), float(match[3]))
    return figures, ""


def simulate(config, bench, corner):
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
    return done.stdout + done.stderr


def cell(value):
    return f"{value[0]:.5g}..{value[1]:.5g}" if isinstance(value, tuple) else f"{value:.5g}"


def table(bench, corners, runs):
    names = list(dict.fromkeys(name for corner in corners for name in runs[corner]))
    first = max([len(bench), *(len(name) + 2 for name in names)])
    widths = [max(len(corner), 10) for corner in corners]
    lines = [bench.ljust(first) + "".join("  " + corner.rjust(width) for corner, width in zip(corners, widths))]
    for name in names:
        cells = [cell(runs[corner][name]) if name in runs[corner] else "-" for corner in corners]
        lines.append(("  " + name).ljust(first) + "".join("  " + cell.rjust(width) for cell, width in zip(cells, widths)))
    return "\n".join(lines)


def run_all(config, run=simulate, only=(), at=()):
    """Print one table a bench and return the runs that gave no figures."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    if unknown := [name for name in at if name not in corners]:
        raise SystemExit(f"{config} has no corner {', '.join(unknown)}")
    corners = [name for name in corners if not at or name in at]
    benches = [bench["name"] for bench in settings.get("bench", [])]
    if unknown := [name for name in only if name not in benches]:
        raise SystemExit(f"{config} has no bench {', '.join(unknown)}")
    benches = [name for name in benches if not only or name in only]
    if not corners or not benches:
        raise SystemExit(f"{config} names no corner or no bench")
    failures = []
    for bench in benches:
        runs = {}
        for corner in corners:
            figures, reason = parse(bench, corner, run(config, bench, corner))
            if figures is None:
                failures.append(f"{bench} {corner}: {reason}")
            runs[corner] = figures or {}
        print(table(bench, corners, runs))
        print()
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="*", help="a subset of the configuration's benches")
    parser.add_argument("--corner", action="append", default=[], help="a subset of its corners")
    arguments = parser.parse_args()
    failures = run_all(arguments.config, only=arguments.benches, at=arguments.corner)
    for failure in failures:
        print("no figures:", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
