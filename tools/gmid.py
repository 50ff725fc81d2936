#!/usr/bin/env python3
"""Device tables and candidate cell curves for the thermo core, from ngspice sweeps.

The threshold in the device table is the constant-current threshold: the gate
voltage at which the drain current is 100 nA times W/L, at |Vds| = 0.9 V.
Candidate cells are the cascoded cell of the schematic with ideal cascode and
follower bias, written out here from the unit sizes.
"""
import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_header  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)
CORNER_VDD = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
THRESHOLD_CURRENT = 100e-9
SWEEP_VDS = 0.9
KIT = "sky130_fd_pr__"
PMOS = ("pfet_01v8", "pfet_01v8_lvt")


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    series: int = 1
    parallel: int = 1
    short: int = 0
    short_l: float = 0.5

    @property
    def length(self):
        return self.series * self.l + self.short * self.short_l

    @property
    def ratio(self):
        return self.parallel * self.w / self.length

    @property
    def area(self):
        return self.parallel * self.w * self.length

    @property
    def count(self):
        return self.series + self.short

    @property
    def lengths(self):
        """Unit lengths from source to drain; short units sit at the drain end."""
        return [self.l] * self.series + [self.short_l] * self.short

    @property
    def label(self):
        extra = f"+{self.short}x{self.short_l:g}" if self.short else ""
        return f"{self.device}_{self.w:g}x{self.l:g}_s{self.series}{extra}p{self.parallel}"


@dataclass
class Candidate:
    name: str
    m1: Unit
    m2: Unit
    mirror: Unit
    cascode_1: Unit = Unit("nfet_01v8_lvt", 10, 2)
    cascode_2: Unit = Unit("nfet_01v8", 10, 2)
    cascode_p: Unit = Unit("pfet_01v8_lvt", 10, 2)
    follower: Unit = Unit("nfet_01v8_lvt", 4, 1)
    follower_sinks: int = 4
    vcn: float = 1.18
    vcp_drop: float = 1.15
    extra: dict = field(default_factory=dict)


MIRROR = Unit("pfet_01v8", 8, 16, 3, 6)


def lvt_stack(series, short, parallel=4):
    return Unit("nfet_01v8_lvt", 7, 1, series, parallel, short, 0.5)


def standard_stack(series, parallel=4):
    return Unit("nfet_01v8", 7, 1, series, parallel)


# o is the first landed point; the rest pair lvt 7/1 and 7/0.5 units with standard 7/1
# units on their effective mobility exponents, and trim the corner shift with the count
# of short units
CANDIDATES = [
    Candidate("o", Unit("nfet_01v8_lvt", 4, 19, 5, 4), Unit("nfet_01v8", 6, 6, 12, 4), MIRROR),
    Candidate("a", lvt_stack(28, 2), standard_stack(10), MIRROR),
    Candidate("b", lvt_stack(24, 6), standard_stack(10), MIRROR),
    Candidate("c", lvt_stack(32, 0), standard_stack(10), MIRROR),
    Candidate("d", lvt_stack(32, 4), standard_stack(10), MIRROR),
    Candidate("e", lvt_stack(30, 6), standard_stack(10), MIRROR),
    Candidate("f", lvt_stack(28, 8), standard_stack(10), MIRROR),
    Candidate("g", lvt_stack(34, 6), standard_stack(10), MIRROR),
    Candidate("h", lvt_stack(32, 8), standard_stack(10), MIRROR),
    Candidate("i", lvt_stack(36, 8), standard_stack(10), MIRROR),
    Candidate("j", lvt_stack(26, 10), standard_stack(10), MIRROR),
    Candidate("k", lvt_stack(24, 12), standard_stack(10), MIRROR),
    Candidate("l", lvt_stack(28, 10), standard_stack(10), MIRROR),
    Candidate("m", lvt_stack(25, 11), standard_stack(10), MIRROR),
    Candidate("n", lvt_stack(27, 9), standard_stack(10), MIRROR),
    Candidate("p", lvt_stack(24, 10), standard_stack(9), MIRROR),
    Candidate("q", lvt_stack(29, 11), standard_stack(11), MIRROR),
]
CHOSEN = "p"


def junctions(w):
    return f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def stack(name, unit, drain, gate, source, bulk):
    """Series stacks of units, repeated in parallel, as instance lines."""
    lines = []
    for column in range(unit.parallel):
        nodes = [source] + [f"{name}_{column}_{k}" for k in range(1, unit.count)] + [drain]
        for k, length in enumerate(unit.lengths):
            lines.append(f"X{name}_{column}_{k} {nodes[k + 1]} {gate} {nodes[k]} {bulk} "
                         f"{KIT}{unit.device} w={unit.w:g} l={length:g} {junctions(unit.w)}")
    return lines


def top_device(name, unit):
    return f"@m.x{name}_0_{unit.count - 1}.m{KIT}{unit.device}"


def run_deck(text, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stderr or "Error:" in result.stdout:
        raise RuntimeError(f"ngspice failed on {path}")
    return result.stdout


def read_columns(path, count):
    """Rows of a wrdata file, keeping the x column and every y column."""
    rows = []
    with open(path) as handle:
        for line in handle:
            values = line.split()
            if not values:
                continue
            numbers = [float(v) for v in values]
            if len(numbers) != 2 * count:
                raise ValueError(f"{path}: expected {2 * count} columns, got {len(numbers)}")
            rows.append([numbers[0]] + numbers[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def header(process):
    return kit_header.header(process)


# device sweeps

def device_deck(unit, process):
    sign = -1 if unit.device in PMOS else 1
    bulk = "vdd" if sign < 0 else "0"
    lines = [f"device sweep {unit.label} {process}", header(process),
             f"vdd vdd 0 {1.8 if sign < 0 else 0}",
             f"vd d {'vdd' if sign < 0 else '0'} {sign * SWEEP_VDS}",
             f"vg g {'vdd' if sign < 0 else '0'} 0"]
    source = "vdd" if sign < 0 else "0"
    lines += stack("m", unit, "d", "g", source, bulk)
    lines += [".control", "set num_threads=1"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"dc vg 0 {sign * 1.8} {sign * 0.005}",
                  f"let id = {-sign}*i(vd)", f"wrdata {unit.label}_{process}_{temp}.dat id"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_rows(unit, process, folder):
    run_deck(device_deck(unit, process), folder, f"{unit.label}_{process}")
    rows = []
    for temp in TEMPS:
        data = read_columns(os.path.join(folder, f"{unit.label}_{process}_{temp}.dat"), 1)
        vgs = [abs(r[0]) for r in data]
        current = [r[1] for r in data]
        for row in gm_over_id(vgs, current):
            rows.append(dict(device=unit.device, w=unit.w, l=unit.l, series=unit.series,
                             parallel=unit.parallel, process=process, temp=temp,
                             vgs=row[0], id=row[1], gm_id=row[2]))
    return rows


def gm_over_id(vgs, current):
    """gm/ID by central differences of ln(ID); end points by one-sided differences."""
    if len(vgs) != len(current) or len(vgs) < 3:
        raise ValueError("need at least three matching points")
    if any(i <= 0 for i in current):
        raise ValueError("drain current must be positive")
    logs = [math.log(i) for i in current]
    rows = []
    for k in range(len(vgs)):
        lo, hi = max(k - 1, 0), min(k + 1, len(vgs) - 1)
        rows.append((vgs[k], current[k], (logs[hi] - logs[lo]) / (vgs[hi] - vgs[lo])))
    return rows


def threshold(vgs, current, target):
    """Gate voltage where the current first reaches target, interpolated on ln(ID)."""
    for k in range(1, len(vgs)):
        if current[k - 1] < target <= current[k]:
            a, b = math.log(current[k - 1]), math.log(current[k])
            return vgs[k - 1] + (math.log(target) - a) / (b - a) * (vgs[k] - vgs[k - 1])
    raise ValueError(f"current never reaches {target:g} A")


# candidate cells

def cell_lines(c):
    vbn_units = [f"Xref{k} vbn vbn 0 0 {KIT}nfet_01v8 w=2 l=4 {junctions(2)}" for k in range(4)]
    sinks = [f"Xsink{k} g vbn 0 0 {KIT}nfet_01v8 w=2 l=4 {junctions(2)}"
             for k in range(c.follower_sinks)]
    lines = ["vcn vcn 0 {vcn}", "vcp vcp vdd {-vcpdrop}", "iref 0 vbn 2u"] + vbn_units + sinks
    lines += ["vo1 g1 vs 0", "vi1 d1 d1m 0", "vo2 g2 vs 0", "vo4 g4 g 0"]
    lines += stack("m1", c.m1, "d1m", "g1", "0", "0")
    lines += stack("m2", c.m2, "d2", "g2", "0", "0")
    lines += stack("m3", c.mirror, "p1", "g", "vdd", "vdd")
    lines += stack("m4", c.mirror, "p2", "g4", "vdd", "vdd")
    lines += stack("m5", c.cascode_1, "x", "vcn", "d1", "0")
    lines += stack("m6", c.cascode_2, "vs", "vcn", "d2", "0")
    lines += stack("m7", c.cascode_p, "x", "vcp", "p1", "vdd")
    lines += stack("m8", c.cascode_p, "vs", "vcp", "p2", "vdd")
    lines += stack("mf", c.follower, "vdd", "x", "g", "0")
    lines += [f"Xcx x 0 {KIT}cap_mim_m3_1 w=45 l=45", ".nodeset v(vs)=0.8 v(x)=1.0 v(g)=0.5"]
    return lines


def cell_deck(c, process, vdd):
    top = top_device("m1", c.m1)
    lines = [f"candidate cell {c.name} {process}", header(process),
             f".param vdd={vdd} vcn={c.vcn} vcpdrop={c.vcp_drop}", "vdd vdd 0 {vdd}"]
    lines += cell_lines(c)
    lines += [".control", "set num_threads=1",
              "dc temp 0 70 2.5", "wrdata vs_t.dat v(vs) i(vi1) v(x) v(g)",
              "option temp=37",
              "dc vo1 0 0.002 0.001", "wrdata s1.dat v(vs)",
              "dc vo2 0 0.002 0.001", "wrdata s2.dat v(vs)",
              "dc vo4 0 0.002 0.001", "wrdata s4.dat v(vs) i(vi1)",
              "alterparam vdd=1.62", "reset", "op", "let lo = v(vs)", "echo supply_lo $&lo",
              "alterparam vdd=1.98", "reset", "op", "let hi = v(vs)", "echo supply_hi $&hi",
              f"alterparam vdd={vdd}", "reset",
              "option temp=0", "op",
              f"let head = v(d1m) - v(m1_0_{c.m1.count - 1}) - {top}[vdsat]"
              if c.m1.count > 1 else f"let head = v(d1m) - {top}[vdsat]",
              "echo headroom $&head", ".endc", ".end", ""]
    return "\n".join(lines)


def cell_rows(c, process, folder):
    vdd = CORNER_VDD[process]
    out = run_deck(cell_deck(c, process, vdd), folder, f"cell_{c.name}_{process}")
    values = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("supply_lo", "supply_hi", "headroom"):
            values[words[0]] = float(words[1])
    if set(values) != {"supply_lo", "supply_hi", "headroom"}:
        raise RuntimeError(f"candidate {c.name} at {process}: missing supply or headroom figures")
    curve = read_columns(os.path.join(folder, "vs_t.dat"), 4)
    sens = {}
    for key, name in (("dvs_dvt1", "s1.dat"), ("dvs_dvt2", "s2.dat"), ("dvs_dvt4", "s4.dat")):
        data = read_columns(os.path.join(folder, name), 2 if key == "dvs_dvt4" else 1)
        slope = (data[-1][1] - data[0][1]) / (data[-1][0] - data[0][0])
        # a positive gate offset on M2 acts as a lower threshold
        sens[key] = -slope if key == "dvs_dvt2" else slope
    rows = []
    for temp, vs, i1, x, g in curve:
        rows.append(dict(candidate=c.name, process=process, vdd=vdd, temp=temp, vs=vs,
                         i1=-i1 if i1 < 0 else i1, x=x, g=g))
    summary = dict(candidate=c.name, process=process, vdd=vdd,
                   vs_lo=values["supply_lo"], vs_hi=values["supply_hi"],
                   headroom_0c=values["headroom"], **sens,
                   m1=c.m1.label, m2=c.m2.label, mirror=c.mirror.label,
                   m1_area=c.m1.area, m2_area=c.m2.area, mirror_area=c.mirror.area,
                   m1_ratio=c.m1.ratio, m2_ratio=c.m2.ratio,
                   m1_ute=stack_effective(c.m1, "ute"), m1_kt1=stack_effective(c.m1, "kt1"),
                   m2_ute=stack_effective(c.m2, "ute"), m2_kt1=stack_effective(c.m2, "kt1"))
    return rows, summary


MODEL_PREFIX = {"nfet_01v8": "nshort_model", "nfet_01v8_lvt": "nlowvt_model",
                "pfet_01v8": "pshort_model", "pfet_01v8_lvt": "plowvt_model"}


def model_cards():
    """Each .model card of the kit's fet file as its name and a dict of its parameters."""
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    cards, name = [], None
    with open(path) as handle:
        for line in handle:
            if line.startswith(".model "):
                name = line.split()[1]
                cards.append((name, {}))
            elif name and line.startswith("+"):
                words = line[1:].replace("=", " = ").split()
                for k in range(1, len(words) - 1):
                    if words[k] == "=":
                        cards[-1][1][words[k - 1].lower()] = words[k + 1]
            else:
                name = None
    return cards


def number(text):
    """Leading number of a card value; switch parameters in braces are zero at nominal."""
    return float(text.strip("{}").split("-sw_")[0].split("+sw_")[0])


def bin_card(unit, cards=None):
    for name, card in cards or model_cards():
        if not name.startswith(MODEL_PREFIX[unit.device] + "."):
            continue
        limits = {k: number(card[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax") if k in card}
        if len(limits) == 4 and (limits["lmin"] <= unit.l < limits["lmax"]
                                 and limits["wmin"] <= unit.w < limits["wmax"]):
            return name, card
    raise ValueError(f"no bin for {unit.label}")


def model_bin(unit):
    """The kit model bin that a unit falls in, read from the kit's model file."""
    return bin_card(unit)[0]


def effective(unit, parameter, cards=None):
    """A binned parameter at the unit's own size: p + lp/Leff + wp/Weff + pp/(Leff Weff), in metres."""
    _, card = bin_card(unit, cards)
    length = unit.l * 1e-6 - 2 * number(card.get("lint", "0"))
    width = unit.w * 1e-6 - 2 * number(card.get("wint", "0"))
    value = number(card.get(parameter, "0"))
    value += number(card.get("l" + parameter, "0")) / length
    value += number(card.get("w" + parameter, "0")) / width
    value += number(card.get("p" + parameter, "0")) / (length * width)
    return value


def stack_effective(unit, parameter, cards=None):
    """Effective parameter of a stack, weighted by each unit's share of the stack length."""
    parts = [(length, effective(Unit(unit.device, unit.w, length), parameter, cards))
             for length in set(unit.lengths)]
    return sum(length * unit.lengths.count(length) * value for length, value in parts) / unit.length


def cell_netlist(c):
    """The schematic of the chosen candidate, as the layout's unit instances."""
    def units(name, unit, drain, gate, source, bulk):
        return [line.replace(" 0 ", " vss ") for line in stack(name, unit, drain, gate, source, bulk)]

    def dummies(name, unit, rail, count):
        return [f"X{name}{k} {rail} {rail} {rail} {rail} {KIT}{unit.device} w={unit.w:g} "
                f"l={unit.l:g} {junctions(unit.w)}" for k in range(count)]

    lines = [f"* generated by tools/gmid.py --write-cell from candidate {c.name}; "
             "change the candidate there, not this file",
             ".subckt thermo_cell vdd vss vs vcn vcp vbn x xf g", "",
             f"* M1 threshold device, {c.m1.parallel} stacks of {c.m1.series} x {c.m1.w:g}/{c.m1.l:g} "
             f"({model_bin(c.m1)}) and {c.m1.short} x {c.m1.w:g}/{c.m1.short_l:g} "
             f"({model_bin(Unit(c.m1.device, c.m1.w, c.m1.short_l))}), {c.m1.area:g} um2",
             f"* effective ute {effective(c.m1, 'ute'):.2f} against {effective(c.m2, 'ute'):.2f} "
             "on M2; the short units set the corner shift of vs"]
    lines += units("M1", c.m1, "d1", "vs", "vss", "vss")
    lines += ["", f"* M2 threshold device, {c.m2.parallel} stacks of {c.m2.series} x "
              f"{c.m2.w:g}/{c.m2.l:g} ({model_bin(c.m2)}), {c.m2.area:g} um2, sets w1 near 2"]
    lines += units("M2", c.m2, "d2", "vs", "vss", "vss")
    lines += ["", "* array dummies"]
    lines += dummies("MD1_", c.m1, "vss", 4) + dummies("MD2_", c.m2, "vss", 4)
    lines += ["", f"* M3/M4 mirror, {c.mirror.series} x {c.mirror.parallel} units each in "
              f"{model_bin(c.mirror)}, {c.mirror.area:g} um2 each for the ratio mismatch"]
    lines += stack("M3", c.mirror, "p1", "g", "vdd", "vdd")
    lines += stack("M4", c.mirror, "p2", "g", "vdd", "vdd")
    lines += dummies("MD3_", c.mirror, "vdd", 4)
    lines += ["", "* cascodes, lvt on M5 to lift the M1 drain and on M7/M8 to leave the mirror room"]
    lines += units("M5", c.cascode_1, "x", "vcn", "d1", "vss")
    lines += units("M6", c.cascode_2, "vs", "vcn", "d2", "vss")
    lines += stack("M7", c.cascode_p, "x", "vcp", "p1", "vdd")
    lines += stack("M8", c.cascode_p, "vs", "vcp", "p2", "vdd")
    lines += ["", "* mirror gate follower, lvt so that x stays inside the cascode window at every corner"]
    lines += units("MF", c.follower, "vdd", "xf", "g", "vss")
    lines += [f"* {c.follower_sinks} vbn units; the follower current puts the mirror gate pole "
              "above the loop crossing"]
    lines += [f"XMS{k} g vbn vss vss {KIT}nfet_01v8 w=2 l=4 {junctions(2)}"
              for k in range(c.follower_sinks)]
    lines += ["", "* about 10 pF at x holds the follower loop crossing below the mirror gate pole, "
              "with 64 degrees left at ff, 0 C and low capacitors",
              "* returned to vdd, so that x and the mirror gate follow supply ripple above the loop's bandwidth",
              f"XC1 x vdd {KIT}cap_mim_m3_1 w={c.extra.get('cap_w', 70)} l={c.extra.get('cap_l', 70)}",
              ".ends", ""]
    return "\n".join(lines)


def device_units():
    units = set()
    for c in CANDIDATES:
        for u in (c.m1, c.m2, c.mirror, c.cascode_1, c.cascode_2, c.cascode_p, c.follower):
            units.add(u)
            units.add(Unit(u.device, u.w, u.l))
    return sorted(units, key=lambda u: u.label)


def write_csv(path, rows):
    if not rows:
        raise ValueError(f"nothing to write to {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cells-only", action="store_true")
    parser.add_argument("--write-cell", metavar="PATH",
                        help="write the chosen candidate as spice/thermo_cell.spice and stop")
    args = parser.parse_args(argv)
    if args.write_cell:
        chosen = next(c for c in CANDIDATES if c.name == CHOSEN)
        with open(args.write_cell, "w") as handle:
            handle.write(cell_netlist(chosen))
        return 0
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)

    jobs = []
    if not args.cells_only:
        jobs += [("device", u, p) for u in device_units() for p in PROCESSES]
    jobs += [("cell", c, p) for c in CANDIDATES for p in PROCESSES]

    def work(job):
        kind, item, process = job
        label = item.label if kind == "device" else item.name
        folder = os.path.join(out, "runs", f"{kind}_{label}_{process}")
        if kind == "device":
            return kind, device_rows(item, process, folder)
        return kind, cell_rows(item, process, folder)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(work, jobs))

    devices = [r for kind, rows in results if kind == "device" for r in rows]
    curves = [r for kind, (rows, _) in ((k, v) for k, v in results if k == "cell") for r in rows]
    summaries = [s for kind, (_, s) in ((k, v) for k, v in results if k == "cell")]

    if devices:
        write_csv(os.path.join(out, "gmid.csv"), devices)
        thresholds = []
        keys = sorted({(r["device"], r["w"], r["l"], r["series"], r["parallel"], r["process"],
                        r["temp"]) for r in devices})
        for key in keys:
            sel = [r for r in devices if (r["device"], r["w"], r["l"], r["series"],
                                          r["parallel"], r["process"], r["temp"]) == key]
            ratio = key[4] * key[1] / (key[3] * key[2])
            vt = threshold([r["vgs"] for r in sel], [r["id"] for r in sel],
                           THRESHOLD_CURRENT * ratio)
            thresholds.append(dict(device=key[0], w=key[1], l=key[2], series=key[3],
                                   parallel=key[4], process=key[5], temp=key[6], vt=vt))
        write_csv(os.path.join(out, "threshold.csv"), thresholds)
    write_csv(os.path.join(out, "cell_vs.csv"), curves)
    write_csv(os.path.join(out, "cell_summary.csv"), summaries)
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
