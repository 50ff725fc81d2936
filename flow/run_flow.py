#!/usr/bin/env python3
"""Run the trim decoder through the stock OpenROAD flow and print its routing and slack figures."""
import argparse
import os
import re
import shutil
import subprocess
import sys

from netlist_match import NetlistError, prove

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "trim_decoder", "config.mk")
TIMING_SCRIPT = os.path.join(ROOT, "flow", "corner_timing.tcl")
DECODER_NETLIST = os.path.join(ROOT, "build", "trim_decoder", "trim_decoder.spice")
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read the {what} {path}: {error.strerror}")


def last_count(pattern, log, what):
    counts = pattern.findall(log)
    if not counts:
        raise FlowError(f"the route log gives no {what} count")
    return int(counts[-1])


def entries(report, head, what):
    """Count the entries of a report in which each entry starts at an unindented head line."""
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            if line.strip() and count == 0:
                raise FlowError(f"the {what} report has detail before its first entry: {line.strip()}")
            continue
        if not line.startswith(head):
            raise FlowError(f"unexpected line in the {what} report: {line.strip()}")
        count += 1
    return count


def routing_violations(drc_path, antenna_path, route_log_path):
    """(DRC, antenna) counts, each checked against the route log's own count."""
    log = read(route_log_path, "route log")
    drc = entries(read(drc_path, "DRC report"), "violation type:", "DRC")
    logged = last_count(ROUTE_COUNT, log, "DRC")
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations and the route log {logged}")
    antennas = entries(read(antenna_path, "antenna report"), "Net:", "antenna")
    logged = last_count(ANTENNA_COUNT, log, "antenna")
    if antennas != logged:
        raise FlowError(f"the antenna report lists {antennas} nets and the route log {logged}")
    return drc, antennas


def corner_slack(path):
    """(worst, setup, hold) slack in ns from one corner's timing log."""
    found = {}
    for line in read(path, "timing log").splitlines():
        if line.startswith("Warning: There"):
            raise FlowError(f"the constraints are incomplete: {line}")
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FlowError(f"the timing log gives the {kind} slack twice")
        if text == "INF":
            raise FlowError(f"the {kind} slack is INF, so no path is constrained")
        if not re.fullmatch(NUMBER, text):
            raise FlowError(f"the {kind} slack {text} is not a number")
        found[kind] = float(text)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing log gives no {kind} slack")
    return min(found["max"], found["min"]), found["max"], found["min"]


def flow_command(work):
    return ["make", "--no-print-directory", f"--file={os.environ['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]


def flow_variables(work, names):
    try:
        done = subprocess.run(flow_command(work) + [f"print-{name}" for name in names],
                              cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot run make: {error.strerror}")
    values = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if done.returncode or missing:
        raise FlowError(f"the flow does not give {', '.join(missing) or 'its settings'}: {done.stderr.strip()}")
    return values


def run_logged(command, log_path, what, environment=None):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=os.path.dirname(log_path), stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error.strerror}")
    if done.returncode:
        tail = read(log_path, "log").splitlines()[-30:]
        raise FlowError(f"{what} failed with code {done.returncode}, see {log_path}:\n" + "\n".join(tail))


def time_corner(corner, variables, work):
    results = variables["RESULTS_DIR"]
    environment = dict(os.environ,
                       TIMING_ODB=os.path.join(results, "6_final.odb"),
                       TIMING_SPEF=os.path.join(results, "6_final.spef"),
                       TIMING_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                       TIMING_SDC=variables["SDC_FILE"])
    if len(environment["TIMING_LIBERTY"].split()) != 1:
        raise FlowError(f"the {corner} corner has more than one Liberty file")
    for name in ("TIMING_ODB", "TIMING_SPEF", "TIMING_LIBERTY", "TIMING_SDC"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"missing {environment[name]}")
    log_path = os.path.join(work, "timing", f"{corner}.log")
    os.makedirs(os.path.dirname(log_path), exist_ok=True)
    run_logged(["openroad", "-no_splash", "-exit", "-threads", "1", TIMING_SCRIPT],
               log_path, f"timing at the {corner} corner", environment)
    return corner_slack(log_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", DECODER_NETLIST),
                        help="SPICE netlist that the channel simulates, which the routed design must match")
    parser.add_argument("--keep", action="store_true",
                        help="keep earlier results and let make redo only what changed")
    args = parser.parse_args(argv)
    work = os.path.join(ROOT, "build", "flow")

    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        if not args.keep:
            shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work, exist_ok=True)

        # routed design and final report
        make_log = os.path.join(work, "make.log")
        print(f"running the flow, log in {make_log}", flush=True)
        run_logged(flow_command(work) + ["finish"], make_log, "the flow")
        variables = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "LIB_FILES",
                                          *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)])

        # the routed logic is the logic that the channel simulates
        prove(args.netlist, os.path.join(variables["RESULTS_DIR"], "6_final.v"),
              variables["LIB_FILES"].split()[0], "trim_decoder", os.path.join(work, "match"))
        print(f"logic: the routed netlist matches {args.netlist}")

        # routing violations
        reports = variables["REPORTS_DIR"]
        drc, antennas = routing_violations(os.path.join(reports, "5_route_drc.rpt"),
                                           os.path.join(reports, "drt_antennas.log"),
                                           os.path.join(variables["LOG_DIR"], "5_2_route.log"))
        print(f"routing: {drc} DRC violations, {antennas} antenna nets")

        # one corner a session
        slacks = {}
        for corner in CORNERS:
            slacks[corner], setup, hold = time_corner(corner, variables, work)
            print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
    except (FlowError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
