#!/usr/bin/env python3
"""Seconds and gmin-stepping fallbacks of every simulation in a sign-off run folder."""
import argparse
import os
import re
import sys

SAMPLE = re.compile(r"_sample_\d+$")
FALLBACK = "Starting dynamic gmin stepping"


class RunError(Exception):
    pass


LAUNCH = ("run.log.cmd", "command.log.cmd")


def run_folders(root):
    for folder, _, files in os.walk(root):
        if any(name in files for name in LAUNCH + ("run.log", "command.log")):
            yield folder


def measure(folder):
    # a run lasts from its launch record to the last file it wrote; a command bench
    # writes a log for each deck it runs, so every log in the folder is counted
    launches = [os.path.join(folder, name) for name in LAUNCH if os.path.isfile(os.path.join(folder, name))]
    if len(launches) != 1:
        raise RunError(f"{folder} has no single launch record")
    logs = [os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".log")]
    if not logs:
        raise RunError(f"{folder} has no log")
    start = os.path.getmtime(launches[0])
    # a link's own time, since a fault's copy of the project may be gone when this runs
    stop = max(os.lstat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder))
    if max(os.path.getmtime(log) for log in logs) < start:
        raise RunError(f"the logs in {folder} are older than its launch record")
    fallbacks = 0
    for log in logs:
        with open(log, errors="replace") as handle:
            fallbacks += sum(line.count(FALLBACK) for line in handle)
    return stop - start, fallbacks


def collect(root):
    if not os.path.isdir(root):
        raise RunError(f"{root} is not a folder")
    table = {}
    for folder in run_folders(root):
        relative = os.path.relpath(folder, root)
        key = SAMPLE.sub("", relative)
        seconds, fallbacks = measure(folder)
        entry = table.setdefault(key, [0.0, 0, 0])
        entry[0] += seconds
        entry[1] += fallbacks
        entry[2] += 1
    if not table:
        raise RunError(f"no simulation folder under {root}")
    return table


def report(table):
    # a folder that holds runs below it (a planted fault's own run) spans their time,
    # so it is listed but left out of the total
    spanning = {key for key in table if any(other.startswith(key + "/") for other in table)}
    lines = [f"{'run':48} {'seconds':>9} {'gmin':>6} {'runs':>5}"]
    for key in sorted(table):
        seconds, fallbacks, runs = table[key]
        name = key + (" *" if key in spanning else "")
        lines.append(f"{name:48} {seconds:9.0f} {fallbacks:6d} {runs:5d}")
    counted = [entry for key, entry in table.items() if key not in spanning]
    lines.append(f"{'total':48} {sum(entry[0] for entry in counted):9.0f} {sum(entry[1] for entry in counted):6d} "
                 f"{sum(entry[2] for entry in counted):5d}")
    if spanning:
        lines.append("* spans the runs below it and is left out of the total")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("roots", nargs="+", help="sign-off run folders, such as build/signoff/thermo")
    args = parser.parse_args()
    try:
        for root in args.roots:
            print(f"== {root}")
            print(report(collect(root)))
    except RunError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
