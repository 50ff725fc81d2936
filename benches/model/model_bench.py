#!/usr/bin/env python3
"""Fit the Verilog-A channel model from block runs and compare it with the transistor channel."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "thermo_channel.osdi")
TRANSFER = os.path.join(ROOT, "benches", "transfer.inc")

sys.path.insert(0, os.path.join(ROOT, "tools"))
import transfer_lines  # noqa: E402

TFIT = 37.0
FIT_CODE = 16
CODE_SPREAD = 8
# output window of the gain stage: 0.25 V up to 0.27 V below the supply
WINDOW_LOW = 0.25
WINDOW_HEADROOM = 0.27
# mirror gate drive below this means the cell is off
DRIVE_ON = 0.8
# transistor channel runs side by side, one thread each
CHANNEL_JOBS = 3


class BenchError(Exception):
    pass


# deck assembly and runs

def deck_text(body, header, netlist=None, lines_ahead=()):
    text = open(body).read().splitlines()
    if not text:
        raise BenchError(f"{body} is empty")
    out = [text[0], f".include {header}"]
    if netlist:
        out.append(f".include {netlist}")
    out += list(lines_ahead)
    for line in text[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(folder, name, text, *outputs):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    targets = [os.path.join(folder, output) for output in outputs]
    for target in targets:
        if os.path.exists(target):
            os.remove(target)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)

    # ngspice goes on after an error in a control script, so an error line fails the run
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        raise BenchError(f"{name}: ngspice failed ({(errors or ['exit %d' % result.returncode])[0]})")
    tables = [read_table(target) for target in targets]
    if len(tables) > 1:
        return tables

    # each sweep keeps its own record for the datasheet's plots
    os.replace(targets[0], os.path.join(folder, f"{name}.txt"))
    return tables[0]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} was not written")
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{os.path.basename(path)} holds no data")
    names = rows[0]
    try:
        values = np.array([[float(item) for item in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{os.path.basename(path)}: {error}") from None
    if values.shape[1] != len(names):
        raise BenchError(f"{os.path.basename(path)}: {values.shape[1]} columns under {len(names)} names")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise BenchError(f"no column {name}")
    return table[name]


# fits

def fit_core(temp, vs):
    """Quadratic in (T - TFIT): a0, a1, a2 and the largest residual."""
    if len(temp) < 3:
        raise BenchError("the core fit needs three temperatures or more")
    dt = np.asarray(temp) - TFIT
    a2, a1, a0 = np.polyfit(dt, vs, 2)
    residual = np.max(np.abs(np.polyval([a2, a1, a0], dt) - vs))
    return a0, a1, a2, residual


def fit_taps(fractions):
    """Tap fraction of vref against code: c0, c1."""
    codes = np.arange(len(fractions))
    c1, c0 = np.polyfit(codes, fractions, 1)
    return c0, c1


def fit_gain(vin, vout, vtap):
    """Closed-loop gain and input-referred offset against the unloaded tap voltage.

    vout = G (vin + e) - (G - 1) vtap, so the slope is G and the intercept gives e.
    """
    if len(vin) < 2 or np.ptp(vin) <= 0:
        raise BenchError("the gain fit needs two input levels or more")
    gain, intercept = np.polyfit(vin, vout, 1)
    offset = (intercept + (gain - 1)*vtap)/gain
    return gain, offset


def linear_in_temp(temp_a, value_a, temp_b, value_b):
    """Value at TFIT and its relative drift per kelvin, from two temperatures."""
    slope = (value_b - value_a)/(temp_b - temp_a)
    centre = value_a + slope*(TFIT - temp_a)
    return centre, slope/centre


def linear_offset(temp_a, value_a, temp_b, value_b):
    slope = (value_b - value_a)/(temp_b - temp_a)
    return value_a + slope*(TFIT - temp_a), slope


def split_blocks(table, sweep, count):
    """Split a nested sweep (input inner, temperature outer) into its temperature blocks."""
    values = column(table, sweep)
    if len(values) % count:
        raise BenchError(f"{len(values)} points do not split into {count} temperatures")
    size = len(values)//count
    return [{name: data[index*size:(index + 1)*size] for name, data in table.items()}
            for index in range(count)]


def read_transfer(path=TRANSFER):
    try:
        return transfer_lines.read_transfer(path)
    except ValueError as error:
        raise BenchError(str(error)) from None


def trim_code(params, transfer, vref):
    """Code that makes the model read 37 C in range 1 on the nominal line."""
    target = transfer["transfer_vx"] + transfer["transfer_s1"]*(TFIT - transfer["transfer_tx"])
    gain = params["g1"]
    level = gain*(params["a0"] + params["e1"])
    fraction = (level - target)/((gain - 1)*vref)
    code = (fraction - params["c0"])/params["c1"]
    return int(min(31, max(0, round(code))))


def compare(transistor, model, slope, low, high):
    """Largest model error in degrees of the nominal slope, over points inside the window."""
    transistor = np.asarray(transistor)
    model = np.asarray(model)
    if transistor.shape != model.shape:
        raise BenchError("the model and the transistors were swept over different points")
    inside = (transistor >= low) & (transistor <= high)
    if not inside.any():
        return None, inside
    return float(np.max(np.abs(model[inside] - transistor[inside]))/abs(slope)), inside


def uncovered_temps(temps, covered):
    """Temperatures of a range that no code compared, so the agreement would not span the range."""
    return [float(temp) for temp, hit in zip(temps, covered) if not hit]


def model_card(params):
    names = ("tfit", "a0", "a1", "a2", "c0", "c1", "rstring", "g0", "g1", "k0", "k1",
             "e0", "e1", "d0", "d1")
    values = " ".join(f"{name}={params[name]:.9g}" for name in names)
    return f".model thermo_channel_fit thermo_channel {values}"


# the bench

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: missing signoff setting {error}", file=sys.stderr)
        return 2
    try:
        return bench(header, netlist, folder, vdd)
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1


def bench(header, netlist, folder, vdd):
    if not os.path.exists(OSDI):
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    shutil.copy(OSDI, os.path.join(folder, "thermo_channel.osdi"))
    transfer = read_transfer()
    params = {"tfit": TFIT}

    # sensing core
    core = run_deck(folder, "core", deck_text(os.path.join(DECKS, "core.sp"), header, netlist),
                    "core.txt")
    temp = column(core, "temp-sweep")
    if np.min(column(core, "drive")) < DRIVE_ON:
        raise BenchError("the cell is off in the core run")
    params["a0"], params["a1"], params["a2"], core_residual = fit_core(temp, column(core, "v(vs)"))

    # string taps, unloaded
    string = run_deck(folder, "string", deck_text(os.path.join(DECKS, "string.sp"), header, netlist),
                      "string.txt")
    string_temp = column(string, "temp-sweep")
    vref_node = column(string, "v(vref)")
    taps = np.array([column(string, f"v(t{index})") for index in range(32)])
    at_fit = np.argmin(np.abs(string_temp - TFIT))
    fractions = np.array([np.interp(TFIT, string_temp, tap/vref_node) for tap in taps])
    params["c0"], params["c1"] = fit_taps(fractions)
    current = np.interp(TFIT, string_temp, -column(string, "i(vreference)"))
    if current <= 0:
        raise BenchError("no current into the string")
    params["rstring"] = np.interp(TFIT, string_temp, vref_node)/current
    tap_drift = np.max(np.abs(taps/vref_node - taps[:, [at_fit]]/vref_node[at_fit]))

    def unloaded_tap(at_temp):
        return np.interp(at_temp, string_temp, taps[FIT_CODE])

    # gain of each range with the string attached
    tables = run_deck(folder, "gain", deck_text(os.path.join(DECKS, "gain.sp"), header, netlist),
                      "gain0.txt", "gain1.txt")
    for rangeindex, temps in ((0, (0.0, 70.0)), (1, (25.0, 45.0))):
        table = tables[rangeindex]
        if np.min(column(table, "drive")) < DRIVE_ON:
            raise BenchError(f"the cell is off in the range {rangeindex} gain run")
        fitted = []
        for block, at_temp in zip(split_blocks(table, "v-sweep", 2), temps):
            fitted.append(fit_gain(block["v-sweep"], block["v(vout)"], unloaded_tap(at_temp)))
        params[f"g{rangeindex}"], params[f"k{rangeindex}"] = linear_in_temp(
            temps[0], fitted[0][0], temps[1], fitted[1][0])
        params[f"e{rangeindex}"], params[f"d{rangeindex}"] = linear_offset(
            temps[0], fitted[0][1], temps[1], fitted[1][1])

    card = model_card(params)
    with open(os.path.join(folder, "model_card.inc"), "w") as handle:
        handle.write(card + "\n")

    # model against transistors at the trim code and either side of it
    trim = trim_code(params, transfer, 1.2)
    codes = sorted({max(0, trim - CODE_SPREAD), trim, min(31, trim + CODE_SPREAD)})
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    worst = {0: 0.0, 1: 0.0}
    points = 0

    # the transistor runs are the slow part and share no files, so they run side by side
    def channel_run(job):
        rangeindex, code = job
        name = f"channel_r{rangeindex}_c{code}"
        ahead = [f".param code={code} rng={rangeindex}"]
        text = deck_text(os.path.join(DECKS, "channel.sp"), header, netlist, ahead)
        if "wrdata channel.txt" not in text:
            raise BenchError("the channel deck writes no channel.txt")
        return run_deck(folder, name, text.replace("wrdata channel.txt", f"wrdata {name}.out"), f"{name}.out")

    jobs = [(rangeindex, code) for rangeindex in (0, 1) for code in codes]
    with ThreadPoolExecutor(max_workers=CHANNEL_JOBS) as pool:
        channels = dict(zip(jobs, pool.map(channel_run, jobs)))

    for rangeindex in (0, 1):
        slope = transfer[f"transfer_s{rangeindex}"]
        covered = None
        for code in codes:
            ahead = [f".param code={code} rng={rangeindex}"]
            name = f"r{rangeindex}_c{code}"
            channel = channels[(rangeindex, code)]
            if np.min(column(channel, "drive")) < DRIVE_ON:
                raise BenchError(f"the cell is off in the channel run {name}")
            model = run_deck(folder, f"model_{name}",
                             deck_text(os.path.join(DECKS, "model.sp"), header, None, ahead + [card]),
                             "model.txt")
            error, inside = compare(column(channel, "v(vsample)"), column(model, "v(vsample)"),
                                    slope, low, high)
            if error is not None:
                worst[rangeindex] = max(worst[rangeindex], error)
            points += int(inside.sum())
            covered = inside if covered is None else covered | inside
        uncovered = uncovered_temps(column(channel, "temp-sweep"), covered)
        if uncovered:
            raise BenchError(f"range {rangeindex} is compared at no code at {uncovered} C")

    figures = {
        "error_c": max(worst.values()),
        "error_r0_c": worst[0],
        "error_r1_c": worst[1],
        "points": points,
        "trim_code": trim,
        "vs37_v": params["a0"],
        "vs_tc_mv_per_c": 1e3*params["a1"],
        "vs_curvature_uv_per_c2": 1e6*params["a2"],
        "vs_fit_residual_uv": 1e6*core_residual,
        "tap0_fraction": params["c0"],
        "tap_step_ppm": 1e6*params["c1"],
        "tap_drift_ppm": 1e6*tap_drift,
        "string_kohm": 1e-3*params["rstring"],
        "gain_r0": params["g0"],
        "gain_r1": params["g1"],
        "gain_tc_r0_ppm": 1e6*params["k0"],
        "gain_tc_r1_ppm": 1e6*params["k1"],
        "offset_r0_mv": 1e3*params["e0"],
        "offset_r1_mv": 1e3*params["e1"],
        "offset_drift_r0_uv_per_c": 1e6*params["d0"],
        "offset_drift_r1_uv_per_c": 1e6*params["d1"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
