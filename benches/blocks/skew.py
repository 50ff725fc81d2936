#!/usr/bin/env python3
"""Run the channel at tt with lvt threshold drift against the standard devices and tabulate the trim's reach."""
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "tools"))
import transfer_lines  # noqa: E402

CONFIG = "benches/blocks/skew.toml"
TRANSFER = "benches/transfer.inc"
DRIFTS_MV = (-6.0, -3.0, 0.0, 3.0, 6.0)
SEEDS = 30
TOP_CODE = 31
WINDOW_V = (0.25, 1.35)
TRIMMED_LIMIT_C = 1.2
LVT_VARIABLE = "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"
UNTRIMMED = ("code_needed", "vout0_v", "vout31_v", "target_v", "vs_v", "cell_drive_v")
TRIM = ("best_code", "error_c", "step_c", "cell_drive_v")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


class RunError(Exception):
    pass


def parse_figures(text, where):
    """Every non-blank line must be one figure, printed once."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match or not re.fullmatch(NUMBER, match[2]):
            raise RunError(f"{where}: not a figure: {line.strip()!r}")
        if match[1] in figures:
            raise RunError(f"{where}: {match[1]} printed twice")
        figures[match[1]] = float(match[2])
    return figures


def require(figures, names, where):
    if missing := [name for name in names if name not in figures]:
        raise RunError(f"{where}: no {', '.join(missing)}")
    return figures


def applied_drift(header, where):
    values = re.findall(rf"^\.param\s+{LVT_VARIABLE}\s*=\s*({NUMBER})\s*$", header, re.M)
    if len(values) != 1:
        raise RunError(f"{where}: {len(values)} settings of {LVT_VARIABLE}")
    return 1000*float(values[0])


def read_sample(folder, drift_mv, names):
    where = os.path.relpath(folder)
    try:
        log = open(os.path.join(folder, "command.log")).read()
        header = open(os.path.join(folder, "header_skew.spice")).read()
    except OSError as error:
        raise RunError(f"{where}: {error.strerror}: {os.path.basename(error.filename)}")
    if not math.isclose(applied_drift(header, where), drift_mv, abs_tol=1e-6):
        raise RunError(f"{where}: header sets {applied_drift(header, where):g} mV, not {drift_mv:g}")
    return require(parse_figures(log, where), names, where)


def check_extracted(folder):
    netlist = os.path.join(folder, "cells.spice")
    if not os.path.exists(netlist) or not re.search(r"^\* thermo_core, extracted", open(netlist).read(), re.M):
        raise RunError(f"{os.path.relpath(netlist)}: no extracted core")


def read_run(folder, drift_mv, seeds=SEEDS):
    """Per-seed untrimmed figures, sample 1 first, and the trim bench's figures."""
    spec = os.path.join(folder, "untrimmed", "spec", "untrimmed")
    trim_folder = os.path.join(folder, "trim", "spec", "trim", "tt")
    check_extracted(os.path.join(spec, "tt_sample_1"))
    check_extracted(trim_folder)
    found = sorted(os.listdir(spec))
    expected = sorted(f"tt_sample_{seed}" for seed in range(1, seeds + 1))
    if found != expected:
        raise RunError(f"{os.path.relpath(spec)}: {len(found)} runs, not samples 1 to {seeds}")
    untrimmed = [read_sample(os.path.join(spec, f"tt_sample_{seed}"), drift_mv, UNTRIMMED)
                 for seed in range(1, seeds + 1)]
    trim = read_sample(trim_folder, drift_mv, TRIM)
    return untrimmed, trim


def spread(values):
    """Mean and 3 sigma (sample sigma, as the sign-off rows take it)."""
    if len(values) < 2:
        raise RunError(f"{len(values)} values give no sigma")
    if len(set(values)) == 1:
        raise RunError(f"all {len(values)} seeds gave {values[0]}: mismatch is off")
    return statistics.mean(values), 3*statistics.stdev(values)


def inside(value):
    return WINDOW_V[0] <= value <= WINDOW_V[1]


def seed_code(seed, reference):
    """Fractional code that nulls the 37 C error, and whether an end output left the window.

    With both end outputs inside the window this is the bench's own code_needed. Otherwise it is
    read from the end that stays inside, with the seed's volts per code from the zero-drift run,
    since the drift moves Vs and leaves the tap step and the gain alone.
    """
    if inside(seed["vout0_v"]) and inside(seed["vout31_v"]):
        return seed["code_needed"], False
    step = (reference["vout0_v"] - reference["vout31_v"])/TOP_CODE
    if not (inside(reference["vout0_v"]) and inside(reference["vout31_v"])) or step <= 0:
        raise RunError("the zero-drift run gives no volts per code for this seed")
    if inside(seed["vout0_v"]):
        return (seed["vout0_v"] - seed["target_v"])/step, True
    if inside(seed["vout31_v"]):
        return TOP_CODE + (seed["vout31_v"] - seed["target_v"])/step, True
    raise RunError(f"both end outputs ({seed['vout0_v']:.4g} V, {seed['vout31_v']:.4g} V) lie outside the window")


def reading_shift(seed, reference, slope):
    """Reading shift at a fixed code, from an end whose output stays inside the window in both runs."""
    for name in ("vout0_v", "vout31_v"):
        if inside(seed[name]) and inside(reference[name]):
            return (seed[name] - reference[name])/slope
    raise RunError("no end output stays inside the window in both runs")


def summarize(drift_mv, untrimmed, trim, reference, slope):
    if len(untrimmed) != len(reference):
        raise RunError(f"{len(untrimmed)} seeds against {len(reference)} at zero drift")
    codes, clipped = zip(*(seed_code(seed, base) for seed, base in zip(untrimmed, reference)))
    mean, three_sigma = spread(list(codes))
    return {
        "drift_mv": drift_mv,
        "vs_shift_mv": 1000*statistics.mean(seed["vs_v"] - base["vs_v"] for seed, base in zip(untrimmed, reference)),
        "shift_c": statistics.mean(reading_shift(seed, base, slope) for seed, base in zip(untrimmed, reference)),
        "code_mean": mean,
        "code_3sigma": three_sigma,
        "code_low": mean - three_sigma,
        "code_high": mean + three_sigma,
        "covered": mean - three_sigma >= 0 and mean + three_sigma <= TOP_CODE,
        "clipped": sum(clipped),
        "best_code": int(trim["best_code"]),
        "trimmed_c": trim["error_c"],
        "trimmed_ok": trim["error_c"] <= TRIMMED_LIMIT_C,
    }


def crossing(inner, outer, low, high):
    """Drift between two rows at which the first bound leaves 0..31 (inner inside, outer not)."""
    drifts = []
    for bound, limit, beyond in ((low, 0, lambda value: value < 0), (high, TOP_CODE, lambda value: value > TOP_CODE)):
        start, stop = bound(inner), bound(outer)
        if beyond(stop) and not beyond(start):
            drifts.append(inner["drift_mv"] + (limit - start)/(stop - start)*(outer["drift_mv"] - inner["drift_mv"]))
    if not drifts:
        raise RunError(f"no bound leaves the trim range between {inner['drift_mv']:g} and {outer['drift_mv']:g} mV")
    return min(drifts, key=lambda drift: abs(drift - inner["drift_mv"]))


def reach(rows, low, high):
    """Lowest and highest drift that the trim range covers, interpolated; None where even zero drift is not covered."""
    ordered = sorted(rows, key=lambda row: row["drift_mv"])
    zero = [index for index, row in enumerate(ordered) if row["drift_mv"] == 0]
    if len(zero) != 1:
        raise RunError("the rows need exactly one zero-drift run")

    def within(row):
        return low(row) >= 0 and high(row) <= TOP_CODE

    if not within(ordered[zero[0]]):
        return None
    ends = []
    for side in (ordered[zero[0]::-1], ordered[zero[0]:]):
        end = side[-1]["drift_mv"]
        for inner, outer in zip(side, side[1:]):
            if not within(outer):
                end = crossing(inner, outer, low, high)
                break
        ends.append(end)
    return tuple(ends)


def transfer_slope(path=TRANSFER):
    try:
        return transfer_lines.read_transfer(path)["transfer_s1"]
    except ValueError as error:
        raise RunError(str(error)) from None


def covered_text(ends, rows, what):
    if ends is None:
        return f"The trim range does not cover zero drift {what}."
    low, high = ends
    first = min(row["drift_mv"] for row in rows)
    last = max(row["drift_mv"] for row in rows)
    low_text = f"{low:+.1f} mV" if low > first else f"{first:+g} mV or beyond"
    high_text = f"{high:+.1f} mV" if high < last else f"{last:+g} mV or beyond"
    return f"The trim range covers lvt drift from {low_text} to {high_text} {what}."


def table(rows, failures):
    heading = ("drift (mV)", "Vs shift (mV)", "shift (C)", "code mean", "3 sigma", "mean-3s", "mean+3s",
               "in 0..31", "end out", "best code", "trimmed (C)", "<= 1.2 C")
    lines = ["lvt threshold drift against nfet_01v8, corner tt, extracted core, untrimmed bench "
             f"with {SEEDS} seeds, trim bench without mismatch", ""]
    cells = [heading]
    for row in sorted(rows, key=lambda row: row["drift_mv"]):
        cells.append((signed(row["drift_mv"]), f"{row['vs_shift_mv']:+.2f}", f"{row['shift_c']:+.2f}",
                      f"{row['code_mean']:.2f}", f"{row['code_3sigma']:.2f}", f"{row['code_low']:.2f}",
                      f"{row['code_high']:.2f}", "yes" if row["covered"] else "no", str(row["clipped"]),
                      str(row["best_code"]), f"{row['trimmed_c']:.3f}", "yes" if row["trimmed_ok"] else "no"))
    widths = [max(len(line[column]) for line in cells) for column in range(len(heading))]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in cells]
    lines.append("")
    lines.append("end out: seeds whose code was read from one end, the other end's output lying outside "
                 f"{WINDOW_V[0]} to {WINDOW_V[1]} V")
    if rows and not failures:
        lines.append(covered_text(reach(rows, lambda row: row["code_low"], lambda row: row["code_high"]), rows,
                                  "with the code mean +- 3 sigma inside 0 to 31"))
        lines.append(covered_text(reach(rows, lambda row: row["code_mean"], lambda row: row["code_mean"]), rows,
                                  "for the mean code alone"))
    for failure in failures:
        lines.append(f"failed: {failure}")
    return "\n".join(lines) + "\n"


def simulate(bench, drift_mv, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "-D", f"lvt_drift_mv={drift_mv:g}",
               "--out", folder]
    # without --samples the trim bench runs once, at tt without mismatch
    if bench == "untrimmed":
        command += ["--samples", str(SEEDS)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def signed(drift_mv):
    return f"{drift_mv:+g}" if drift_mv else "0"


def folder_name(out, drift_mv):
    return os.path.join(out, f"lvt_{signed(drift_mv)}mv")


def run_all(out, drifts=DRIFTS_MV, cores=3, run=simulate, slope=None, seeds=SEEDS):
    """Rows and failures; a drift the trim cannot cover is a row, a simulation that fails is a failure."""
    if 0 not in drifts:
        raise RunError("every skew run needs the zero-drift run as its reference")
    slope = transfer_slope() if slope is None else slope
    failures, failed = [], set()

    # one signoff run a core, each running one ngspice at a time, the long untrimmed runs first
    if run is not None:
        jobs = [(bench, drift_mv) for bench in ("untrimmed", "trim") for drift_mv in sorted(drifts, key=abs)]
        folders = [os.path.join(folder_name(out, drift_mv), bench) for bench, drift_mv in jobs]
        for folder in folders:
            os.makedirs(os.path.dirname(folder), exist_ok=True)
        with ThreadPoolExecutor(max_workers=cores) as pool:
            results = list(pool.map(lambda job, folder: run(*job, folder), jobs, folders))
        for (bench, drift_mv), folder, (code, output) in zip(jobs, folders, results):
            with open(folder + ".log", "w") as handle:
                handle.write(output)
            if code:
                failures.append(f"{signed(drift_mv)} mV: signoff sim of {bench} exit {code}, "
                                f"see {os.path.relpath(folder)}.log")
                failed.add(drift_mv)

    runs = {}
    for drift_mv in sorted(set(drifts) - failed, key=abs):
        try:
            runs[drift_mv] = read_run(folder_name(out, drift_mv), drift_mv, seeds)
        except RunError as error:
            failures.append(f"{signed(drift_mv)} mV: {error}")
    if 0 not in runs:
        return [], failures

    rows = []
    for drift_mv, (untrimmed, trim) in runs.items():
        try:
            rows.append(summarize(drift_mv, untrimmed, trim, runs[0][0], slope))
        except RunError as error:
            failures.append(f"{signed(drift_mv)} mV: {error}")
    return rows, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/skew")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="signoff runs at once, one ngspice each")
    parser.add_argument("--drift", type=float, action="append", help="lvt drift in mV; zero is always run")
    parser.add_argument("--collect", action="store_true", help="tabulate the runs already in --out")
    arguments = parser.parse_args()
    drifts = sorted(set(arguments.drift or DRIFTS_MV) | {0.0})

    os.makedirs(arguments.out, exist_ok=True)
    rows, failures = run_all(arguments.out, drifts, arguments.cores, run=None if arguments.collect else simulate)
    text = table(rows, failures)
    with open(os.path.join(arguments.out, "skew.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
