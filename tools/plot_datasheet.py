#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of a sign-off run of the channel."""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
from model_bench import BenchError, read_table, read_transfer  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCE = "extracted core, other blocks schematic"


def read_print(path):
    """Values of one vector printed by ngspice's print command, in index order."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    values = []
    for line in open(path):
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            if int(fields[0]) != len(values):
                raise BenchError(f"{path}: index {fields[0]} out of order")
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise BenchError(f"{path}: cannot read {fields[1]!r}") from None
    if not values:
        raise BenchError(f"{path} holds no values")
    return np.array(values)


def read_figure(path, name):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", open(path).read(), re.MULTILINE)
    if not match:
        raise BenchError(f"{name} is not in {path}")
    return float(match.group(1))


def folder(runs, bench, corner):
    path = os.path.join(runs, bench, corner)
    if not os.path.isdir(path):
        raise BenchError(f"no run folder {path}")
    return path


def plot_transfer(plt, runs, transfer, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for rangeindex, (low, high) in enumerate(((0, 70), (25, 45))):
        for corner in CORNERS:
            place = folder(runs, "model", corner)
            code = int(read_figure(os.path.join(place, "command.log"), "trim_code"))
            table = read_table(os.path.join(place, f"channel_r{rangeindex}_c{code}.txt"))
            axes[rangeindex].plot(table["temp-sweep"], table["v(vsample)"], label=f"{corner}, code {code}")
        temps = np.array([low, high])
        slope = transfer[f"transfer_s{rangeindex}"]
        line = transfer["transfer_vx"] + slope*(temps - transfer["transfer_tx"])
        axes[rangeindex].plot(temps, line, "k--", linewidth=0.8, label="nominal line")
        axes[rangeindex].set_title(f"range {rangeindex}")
        axes[rangeindex].set_xlabel("temperature (C)")
        axes[rangeindex].grid(True, alpha=0.3)
        axes[rangeindex].legend(fontsize=7)
    axes[0].set_ylabel("Vout at the ADC (V)")
    figure.suptitle(f"output at the 37 C trim code ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def finish_single(figure, axes, xlabel, ylabel, title, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n({SOURCE})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def plot_trimmed_error(plt, runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_table(os.path.join(folder(runs, "trim", corner), "trim_error.txt"))
        axes.plot(table["temp-sweep"], table["error"], label=corner)
    for limit in (-1.2, 1.2):
        axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    finish_single(figure, axes, "temperature (C)", "reading error (C)",
                  "range 1 after one-point trim at 37 C", output)


def plot_trim_codes(plt, runs, transfer, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        levels = read_print(os.path.join(folder(runs, "trim", corner), "trim_codes.txt"))
        if len(levels) != 32:
            raise BenchError(f"{len(levels)} trim codes at {corner}")
        axes.plot(np.arange(32), levels, marker=".", label=corner)
    target = transfer["transfer_vx"] + transfer["transfer_s1"]*(37 - transfer["transfer_tx"])
    axes.axhline(target, color="k", linestyle="--", linewidth=0.8, label="37 C on the nominal line")
    finish_single(figure, axes, "trim code", "Vout at 37 C (V)", "range 1 output against trim code", output)


def plot_startup(plt, runs, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)
    for rangeindex in (0, 1):
        for corner in CORNERS:
            table = read_table(os.path.join(folder(runs, "startup", corner), f"startup_r{rangeindex}.txt"))
            axes[rangeindex].plot(1e6*table["time"], table["v(vsample)"], label=corner)
        die = "corner temperature" if rangeindex == 0 else "37 C"
        axes[rangeindex].set_title(f"range {rangeindex}, die at {die}", fontsize=9)
        axes[rangeindex].set_xlabel("time (us)")
        axes[rangeindex].grid(True, alpha=0.3)
        axes[rangeindex].legend(fontsize=8, loc="lower right", bbox_to_anchor=(1, 0.28 if rangeindex == 0 else 0.05))
    axes[0].set_ylabel("Vout at the ADC (V)")
    figure.suptitle(f"start-up after a 10 us ramp from all nodes at zero ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/thermo/spec")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        transfer = read_transfer()
        plot_transfer(plt, args.runs, transfer, os.path.join(args.output, "vout_temperature.png"))
        plot_trimmed_error(plt, args.runs, os.path.join(args.output, "trimmed_error.png"))
        plot_trim_codes(plt, args.runs, transfer, os.path.join(args.output, "trim_codes.png"))
        plot_startup(plt, args.runs, os.path.join(args.output, "startup.png"))
    except (BenchError, OSError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
