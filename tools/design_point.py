#!/usr/bin/env python3
"""Design point of each thermo cell candidate from the tables of tools/gmid.py."""
import argparse
import csv
import math
import os
import sys

# kit threshold matching, mV um
MATCH = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
ALLOWANCE_MV = {"opamp": 0.5, "string": 0.3, "rest": 0.2}
STEP_C = 0.55
CODES = 31
SIGMA_ESTIMATE = 1.3
CLOSURE_MARGIN_C = 0.3
HEADROOM_MIN = 0.15
# the nfet_01v8_lvt pair's tail leaves saturation near 0.61 V of input at ss and 0 C, 0.59 V at 70 C
INPUT_FLOOR = 0.62


def read_table(path, required):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"missing table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: empty table")
    missing = [k for k in required if k not in rows[0]]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return rows


def endpoint_tc(temps, values):
    return (values[-1] - values[0]) / (temps[-1] - temps[0])


def endpoint_nonlinearity(temps, values):
    """Largest distance from the end-point line, in degrees of that line's slope."""
    if len(temps) < 3 or len(temps) != len(values):
        raise ValueError("need three or more matching points")
    slope = endpoint_tc(temps, values)
    if slope == 0:
        raise ValueError("flat curve has no temperature reading")
    worst = max(abs(v - (values[0] + slope * (t - temps[0]))) for t, v in zip(temps, values))
    return worst / abs(slope)


def interpolate(temps, values, at):
    for k in range(1, len(temps)):
        if temps[k - 1] <= at <= temps[k]:
            f = (at - temps[k - 1]) / (temps[k] - temps[k - 1])
            return values[k - 1] + f * (values[k] - values[k - 1])
    raise ValueError(f"{at} outside {temps[0]}..{temps[-1]}")


def device_of(label):
    for name in sorted(MATCH, key=len, reverse=True):
        if label.startswith(name + "_"):
            return name
    raise ValueError(f"unknown device in {label!r}")


def sigma_parts(summary):
    """Mismatch sigma of Vs in mV, by part."""
    m1 = MATCH[device_of(summary["m1"])] / math.sqrt(float(summary["m1_area"]))
    m2 = MATCH[device_of(summary["m2"])] / math.sqrt(float(summary["m2_area"]))
    m3 = MATCH[device_of(summary["mirror"])] / math.sqrt(float(summary["mirror_area"]))
    thresholds = math.hypot(float(summary["dvs_dvt1"]) * m1, float(summary["dvs_dvt2"]) * m2)
    mirror = abs(float(summary["dvs_dvt4"])) * math.sqrt(2) * m3
    parts = dict(thresholds=thresholds, mirror=mirror, **ALLOWANCE_MV)
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


def closure(corner_error_c, sigma_c):
    """Half trim range left after the corner error and the sigma margin, in degrees."""
    need = abs(corner_error_c) + 3 * SIGMA_ESTIMATE * sigma_c + CLOSURE_MARGIN_C
    return CODES / 2 * STEP_C - need


def candidate_points(curves, summaries):
    by_key = {}
    for row in curves:
        by_key.setdefault((row["candidate"], row["process"]), []).append(
            (float(row["temp"]), float(row["vs"]), float(row["i1"])))
    points = []
    for name in dict.fromkeys(s["candidate"] for s in summaries):
        rows = {s["process"]: s for s in summaries if s["candidate"] == name}
        if "tt" not in rows:
            raise ValueError(f"candidate {name} has no tt run")
        result = dict(name=name, summary=rows["tt"], corners={})
        tt_curve = sorted(by_key[(name, "tt")])
        temps = [c[0] for c in tt_curve]
        tc_tt = endpoint_tc(temps, [c[1] for c in tt_curve])
        vs37_tt = interpolate(temps, [c[1] for c in tt_curve], 37)
        for process, summary in rows.items():
            curve = sorted(by_key[(name, process)])
            temps = [c[0] for c in curve]
            vs = [c[1] for c in curve]
            current = [c[2] for c in curve]
            parts = sigma_parts(summary)
            shift = interpolate(temps, vs, 37) - vs37_tt
            corner_error = shift / abs(tc_tt)
            sigma_c = parts["total"] * 1e-3 / abs(tc_tt)
            result["corners"][process] = dict(
                tc=endpoint_tc(temps, vs) * 1e3,
                inl=endpoint_nonlinearity(temps, vs),
                vs35=interpolate(temps, vs, 35), vs70=interpolate(temps, vs, 70),
                shift_mv=shift * 1e3, shift_c=corner_error,
                supply_mv=(float(summary["vs_hi"]) - float(summary["vs_lo"])) * 1e3,
                headroom=float(summary["headroom_0c"]),
                current=interpolate(temps, current, 37) * 1e6,
                sigma=parts, sigma_c=sigma_c, closure=closure(corner_error, sigma_c))
        points.append(result)
    return points


def report(points):
    lines = []
    for p in points:
        s = p["summary"]
        lines.append(f"candidate {p['name']}: M1 {s['m1']} ({float(s['m1_area']):.0f} um2), "
                     f"M2 {s['m2']} ({float(s['m2_area']):.0f} um2), "
                     f"M3/M4 {s['mirror']} ({float(s['mirror_area']):.0f} um2 each), "
                     f"w1 {float(s['dvs_dvt1']):.2f}")
        lines.append(f"  effective ute {float(s['m1_ute']):.3f} / {float(s['m2_ute']):.3f}, "
                     f"kt1 {float(s['m1_kt1']):.4f} / {float(s['m2_kt1']):.4f} (M1 / M2)")
        lines.append("  corner  Vs35 V  Vs70 V  TC mV/C  INL C  dVs37 mV  dVs37 C  supply mV"
                     "  head V  I1 uA  sig_thr  sig_mir  sig mV  sig C  closure C")
        for process, c in p["corners"].items():
            lines.append(
                f"  {process:6s}  {c['vs35']:.4f}  {c['vs70']:.4f}  {c['tc']:7.3f}  {c['inl']:5.2f}"
                f"  {c['shift_mv']:8.2f}  {c['shift_c']:7.2f}  {c['supply_mv']:9.3f}"
                f"  {c['headroom']:6.3f}  {c['current']:5.2f}  {c['sigma']['thresholds']:7.2f}"
                f"  {c['sigma']['mirror']:7.2f}  {c['sigma']['total']:6.2f}  {c['sigma_c']:5.2f}"
                f"  {c['closure']:9.2f}")
        worst = min(c["closure"] for c in p["corners"].values())
        ok = (worst >= 0 and all(c["tc"] <= -0.9 and c["inl"] <= 0.8 and c["vs70"] >= INPUT_FLOOR
                                 for c in p["corners"].values())
              and p["corners"].get("ss", {}).get("headroom", 0) >= HEADROOM_MIN)
        lines.append(f"  worst closure margin {worst:.2f} C; {'meets' if ok else 'misses'} the cell targets")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    try:
        curves = read_table(os.path.join(args.tables, "cell_vs.csv"),
                            ("candidate", "process", "temp", "vs", "i1"))
        summaries = read_table(os.path.join(args.tables, "cell_summary.csv"),
                               ("candidate", "process", "vs_lo", "vs_hi", "headroom_0c",
                                "dvs_dvt1", "dvs_dvt2", "dvs_dvt4", "m1", "m2", "mirror",
                                "m1_area", "m2_area", "mirror_area", "m1_ute", "m2_ute",
                                "m1_kt1", "m2_kt1"))
        print(report(candidate_points(curves, summaries)))
    except (OSError, ValueError, KeyError) as error:
        print(f"design_point: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
