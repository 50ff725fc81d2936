#!/usr/bin/env python3
"""Leakage and switching energy of a gate netlist from the kit's Liberty tables."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
from run_control import PORTS, TOP  # noqa: E402
from run_logic import KIT_DEFINES, gate_module, kit_models, tool  # noqa: E402
from spice_reader import NetlistError, spice_lines, subcircuits  # noqa: E402

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "slope_control" / "slope_control.spice"

# assumptions
# every input pin sees a transition time of 0.1 ns, near that of a minimum cell driving a few gates
SLEW_NS = 0.1
# an output's table is read at the capacitance of the net that it drives, its pins and its wire
# each net transition costs C V^2 / 2 at the library's nominal supply, half of C V^2 on each edge
# an edge of an output costs the mean of its arcs' tables for that edge, leaving out arcs whose table
# is missing or a bare zero (a reset arc that never raises Q), since the input that switched is not traced
# internal power tables hold energy in the capacitance unit times volts squared (pJ for pF and V)
# leakage is each cell's cell_leakage_power, the mean over its input states, from the tt library
# the clock is one net with no buffers, since the netlist has no clock tree yet, loaded by the clock
# pins and the netlist's wire estimate like every other net
# input nets (clk, rst_n, start, cmp) are charged as the logic's own, and outputs carry only their
# wire estimate, since the converter's inputs are a few fF
# only changes from 0 to 1 and from 1 to 0 count as transitions
# a conversion runs from the first rise of start to the later of done rising and wake falling

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"([^"]*)"|([^\s(){}:;,"\\]+)|([(){}:;,])', re.S)


class PowerError(Exception):
    pass


# liberty

class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.groups = {}, []

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def number(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, TypeError, ValueError):
            raise PowerError(f"{self.kind} {' '.join(self.args)} has no number {name}")


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise PowerError(f"the liberty cannot be read near {text[position:position + 40]!r}")
        position = match.end()
        if match.group(1) is not None:
            yield "word", match.group(1)
        elif match.group(2) is not None:
            yield "word", match.group(2)
        elif match.group(3) is not None:
            yield match.group(3), match.group(3)


def parse_liberty(text):
    stream = list(tokens(text))
    index = 0

    def take(kind=None):
        nonlocal index
        if index >= len(stream):
            raise PowerError("the liberty ends inside a group")
        token = stream[index]
        if kind and token[0] != kind:
            raise PowerError(f"the liberty has {token[1]!r} where {kind!r} belongs")
        index += 1
        return token[1]

    def peek():
        return stream[index][0] if index < len(stream) else None

    def body(group):
        while True:
            if peek() == "}":
                take("}")
                return group
            name = take("word")
            if take() == ":":
                value = take("word")
                while peek() == "word":
                    value += " " + take("word")
                take(";")
                group.attributes[name] = value
                continue
            args = []
            while (token := take()) != ")":
                if token != ",":
                    args.append(token)
            if peek() == "{":
                take("{")
                group.groups.append(body(Group(name, args)))
            else:
                if peek() == ";":
                    take(";")
                group.attributes[name] = args

    name = take("word")
    if name != "library" or take() != "(":
        raise PowerError("the liberty does not begin with a library group")
    args = []
    while (token := take()) != ")":
        if token != ",":
            args.append(token)
    take("{")
    library = body(Group(name, args))
    if index != len(stream):
        raise PowerError("the liberty goes on after its library group")
    return library


def unit(text, base):
    match = re.fullmatch(r"\s*([\d.eE+-]+)\s*([a-zA-Z]*)" + base + r"\s*", text or "")
    if not match:
        raise PowerError(f"unit {text!r} is not in {base}")
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if match.group(2).lower() not in prefixes:
        raise PowerError(f"unit {text!r} has an unknown prefix")
    return float(match.group(1)) * prefixes[match.group(2).lower()]


def numbers(words):
    try:
        return [float(value) for word in words for value in word.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise PowerError(f"a table holds a word that is not a number: {words}")


class Table:
    def __init__(self, group, templates):
        self.zero = False
        values = numbers(group.attributes.get("values", []))
        if not values:
            raise PowerError(f"table {group.kind} has no values")
        template = group.args[0] if group.args else "scalar"
        if template == "scalar":
            self.axes, self.values = [], values
            self.zero = values == [0.0]
            return
        if template not in templates:
            raise PowerError(f"table {group.kind} uses the unknown template {template}")
        variables, indexes = templates[template]
        self.axes = []
        for number, variable in enumerate(variables, 1):
            axis = numbers(group.attributes.get(f"index_{number}", indexes[number - 1]))
            self.axes.append((variable, axis))
        size = 1
        for _, axis in self.axes:
            size *= len(axis)
        if size != len(values):
            raise PowerError(f"table {group.kind} has {len(values)} values for a {size}-point grid")
        self.values = values

    def at(self, slew, load):
        if not self.axes:
            return self.values[0]
        point = {"input_transition_time": slew, "total_output_net_capacitance": load}
        # linear in each axis, extended past the ends by the end segments
        spans = []
        for variable, axis in self.axes:
            if variable not in point:
                raise PowerError(f"a table is indexed by {variable}")
            if len(axis) == 1:
                spans.append([(0, 1.0)])
                continue
            place = max(0, min(len(axis) - 2, sum(value <= point[variable] for value in axis) - 1))
            share = (point[variable] - axis[place]) / (axis[place + 1] - axis[place])
            spans.append([(place, 1 - share), (place + 1, share)])
        total = 0.0
        if len(spans) == 1:
            for place, weight in spans[0]:
                total += weight * self.values[place]
        else:
            width = len(self.axes[1][1])
            for first, first_weight in spans[0]:
                for second, second_weight in spans[1]:
                    total += first_weight * second_weight * self.values[first * width + second]
        return total


class Cell:
    def __init__(self, group, templates):
        self.name = group.args[0]
        self.leakage = group.number("cell_leakage_power")
        self.capacitance, self.direction, self.arcs = {}, {}, {}
        for pin in group.find("pin"):
            name = pin.args[0]
            self.direction[name] = pin.attributes.get("direction", "")
            if self.direction[name] == "input":
                self.capacitance[name] = pin.number("capacitance")
            self.arcs[name] = []
            for power in pin.find("internal_power"):
                edges = {}
                for table in power.groups:
                    if table.kind in ("rise_power", "fall_power"):
                        edges[table.kind[:4]] = Table(table, templates)
                self.arcs[name].append(edges)

    def edge_energy(self, pin, edge, slew, load):
        """Internal energy of one edge of the pin, in the library's energy unit."""
        tables = [arc[edge] for arc in self.arcs.get(pin, []) if edge in arc and not arc[edge].zero]
        if not tables:
            return 0.0
        return sum(table.at(slew, load) for table in tables) / len(tables)


def read_liberty(path, wanted):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PowerError(f"cannot read the liberty {path}: {error.strerror}")
    library = parse_liberty(text)
    templates = {}
    for template in library.find("power_lut_template"):
        variables = [template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes]
        indexes = [template.attributes.get(f"index_{number}", []) for number in (1, 2)]
        templates[template.args[0]] = (variables, indexes)
    load_unit = library.attributes.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or not load_unit[1].lower().endswith("f"):
        raise PowerError("the liberty has no capacitive_load_unit")
    units = {
        "leakage": unit(library.attributes.get("leakage_power_unit"), "W"),
        "capacitance": float(load_unit[0]) * unit(f"1{load_unit[1][:-1]}F", "F"),
        "voltage": unit(library.attributes.get("voltage_unit"), "V"),
        "time": unit(library.attributes.get("time_unit"), "s"),
        "supply": library.number("nom_voltage"),
    }
    cells = {}
    for group in library.find("cell"):
        if group.args and group.args[0] in wanted:
            cells[group.args[0]] = Cell(group, templates)
    if missing := sorted(set(wanted) - set(cells)):
        raise PowerError(f"the liberty has no cell {', '.join(missing[:3])}")
    return cells, units


# netlist

def value(word):
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?f?", word.lower())
    if not match:
        raise PowerError(f"{word!r} is not a capacitance")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def read_netlist(path, top):
    """Cell instances as (cell, {pin: net}), and the wire capacitance of each net in farads."""
    try:
        found = subcircuits(spice_lines(path))
    except NetlistError as error:
        raise PowerError(str(error))
    if top not in found:
        raise PowerError(f"the netlist holds no subckt {top}")
    instances, wires = [], {}
    for line in found[top][1]:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) == 4:
            if words[2].lower() not in ("vss", "0"):
                raise PowerError(f"{words[0]} is not a load to vss")
            wires[words[1]] = wires.get(words[1], 0.0) + value(words[3])
        elif name.startswith("x") and words[-1] in found:
            pins = found[words[-1]][0]
            if len(pins) != len(words) - 2:
                raise PowerError(f"{words[0]} gives {len(words) - 2} nodes to {words[-1]}, which has {len(pins)} pins")
            instances.append((words[-1], dict(zip(pins, words[1:-1]))))
        else:
            raise PowerError(f"subckt {top} holds {line!r}, which is neither a cell nor a wire load")
    if not instances:
        raise PowerError(f"subckt {top} holds no cell")
    return instances, wires


# toggles

def read_vcd(path):
    """Rise and fall times of every bit, by net name; a bus bit code[3] is the net code3."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PowerError(f"cannot read the waveform {path}: {error.strerror}")
    header, marker, changes = text.partition("$enddefinitions")
    if not marker:
        raise PowerError(f"{path} has no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise PowerError(f"{path} has no timescale")
    seconds = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    names = {}
    for width, code, reference, bits in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[\d+:\d+\])?\s*\$end", header):
        reference = reference.lstrip("\\")
        if int(width) == 1:
            names.setdefault(code, []).append([reference])
            continue
        high, low = (int(number) for number in re.findall(r"\d+", bits)) if bits else (int(width) - 1, 0)
        step = -1 if high >= low else 1
        names.setdefault(code, []).append([f"{reference}{index}" for index in range(high, low + step, step)])
    if not names:
        raise PowerError(f"{path} declares no signal")

    edges = {name: ([], []) for groups in names.values() for group in groups for name in group}
    state, time = {}, 0.0
    words = iter(changes.replace("$end", " ").split())
    for word in words:
        if word.startswith("#"):
            time = int(word[1:]) * seconds
            continue
        if word.startswith("$"):
            continue
        if word[0] in "bB":
            bits, code = word[1:].lower(), next(words, None)
        elif word[0] in "01xzXZ":
            bits, code = word[0].lower(), word[1:]
        else:
            continue
        if code not in names:
            raise PowerError(f"{path} changes the undeclared signal {code}")
        for group in names[code]:
            padded = bits.rjust(len(group), "x" if bits[0] in "xz" else "0")[-len(group):]
            for name, bit in zip(group, padded):
                last = state.get(name)
                if last == "0" and bit == "1":
                    edges[name][0].append(time)
                elif last == "1" and bit == "0":
                    edges[name][1].append(time)
                state[name] = bit
    return edges


def window(edges):
    """Start and end of the conversion, in seconds."""
    for name in ("start", "done", "wake"):
        if name not in edges:
            raise PowerError(f"the waveform has no signal {name}")
    if not edges["start"][0]:
        raise PowerError("start never rose")
    begin = edges["start"][0][0]
    done = [time for time in edges["done"][0] if time >= begin]
    asleep = [time for time in edges["wake"][1] if time >= begin]
    if not done or not asleep:
        raise PowerError("the conversion never finished (done never rose or wake never fell)")
    return begin, max(done[0], asleep[0])


# figures

def leakage(instances, cells, units):
    watts = sum(cells[cell].leakage for cell, _ in instances) * units["leakage"]
    return watts, watts / units["supply"]


def switching(instances, wires, cells, units, edges, begin, end):
    """Energy in joules from begin to end: all of it, and the part of the clock net."""
    farads = units["capacitance"]
    slew = SLEW_NS * 1e-9 / units["time"]
    joules_per_unit = farads * units["voltage"] ** 2
    supply = units["supply"]
    load = dict(wires)
    for cell, pins in instances:
        for pin, net in pins.items():
            if cells[cell].direction.get(pin) == "input":
                load[net] = load.get(net, 0.0) + cells[cell].capacitance[pin] * farads

    def count(net):
        rises, falls = edges.get(net, ([], []))
        return (sum(begin <= time <= end for time in rises), sum(begin <= time <= end for time in falls))

    nets = set(load) | {net for _, pins in instances for net in pins.values()}
    missing = sorted(net for net in nets if net not in edges and net not in ("vdd", "vss"))
    if missing:
        raise PowerError(f"the waveform lacks {len(missing)} nets, among them {', '.join(missing[:3])}")
    by_net = {}
    for net in nets:
        rises, falls = count(net)
        by_net[net] = (rises + falls) * load.get(net, 0.0) * supply ** 2 / 2
    for cell, pins in instances:
        for pin, net in pins.items():
            if pin not in cells[cell].arcs:
                continue
            rises, falls = count(net)
            pin_load = load.get(net, 0.0) / farads
            energy = (rises * cells[cell].edge_energy(pin, "rise", slew, pin_load)
                      + falls * cells[cell].edge_energy(pin, "fall", slew, pin_load))
            # a pin's energy is booked on its net, so the clock's share holds the flops' clock pins
            by_net[net] = by_net.get(net, 0.0) + energy * joules_per_unit
    return sum(by_net.values()), by_net.get("clk", 0.0)


# conversion in icarus

TESTBENCH = """`timescale 1ns / 1ps

module logic_power_tb;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg enable = 1'b0;
    reg start = 1'b0;
    reg cmp = 1'b0;
    wire wake, az, sample, sel_lo, sel_in, sel_hi, rst, done;
    wire [10:0] code;
    integer trips [0:2];
    integer ramps = 0;
    integer limit = 0;
    integer clocks = 0;

    slope_control dut (.clk(clk), .rst_n(rst_n), .enable(enable), .start(start), .cmp(cmp), .wake(wake),
                       .az(az), .sample(sample), .sel_lo(sel_lo), .sel_in(sel_in), .sel_hi(sel_hi), .rst(rst),
                       .done(done), .code(code));

    always #125 clk = !clk;

    // comparator stand-in
    always @(negedge rst) begin
        limit <= trips[ramps];
        ramps <= ramps + 1;
    end

    always @(posedge clk) begin
        if (rst) begin
            clocks <= 0;
            cmp <= 1'b0;
        end else begin
            clocks <= clocks + 1;
            if (clocks == limit)
                cmp <= 1'b1;
        end
    end

    initial begin
        trips[0] = {lo};
        trips[1] = {mid};
        trips[2] = {hi};
        $dumpfile("logic_power.vcd");
        $dumpvars(1, dut);
        #1000 rst_n = 1'b1;
        #1000 start = 1'b1;
        #500 start = 1'b0;
        wait (done === 1'b1 && wake === 1'b0);
        #1000 $finish;
    end

    initial begin
        #3000000 $display("logic_power_tb: no done within 3 ms");
        $finish;
    end
endmodule
"""


def simulate(netlist, folder, trips):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        gates = folder / "logic_power_gates.v"
        gates.write_text("`timescale 1ns / 1ps\n" + gate_module(subcircuits(spice_lines(netlist)), top=TOP, ports=PORTS))
        bench = folder / "logic_power_tb.v"
        bench.write_text(TESTBENCH.replace("{lo}", str(trips[0])).replace("{mid}", str(trips[1])).replace("{hi}", str(trips[2])))
        image = folder / "logic_power.vvp"
        command = [tool("iverilog"), "-g2012", *KIT_DEFINES, "-o", str(image), "-s", "logic_power_tb",
                   *map(str, kit_models()), str(gates), str(bench)]
    except NetlistError as error:
        raise PowerError(str(error))
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PowerError(f"the gate netlist does not compile:\n{compiled.stderr.strip()}")
    (folder / "logic_power.vcd").unlink(missing_ok=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "logic_power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "no done" in run.stdout:
        raise PowerError(f"the gate-level conversion failed; see {folder / 'logic_power.log'}")
    return folder / "logic_power.vcd"


def write_raw(path, figures):
    """The figures as a one-point ngspice raw file, for a deck to load."""
    names = list(figures)
    lines = ["Title: logic power", "Date: none", "Plotname: logic", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{figures[names[0]]:.9g}"] + [f"\t{figures[name]:.9g}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", help=f"default: $PDK_ROOT/{LIBERTY}")
    parser.add_argument("--netlist", default=str(NETLIST), help="gate netlist as SPICE, with its wire loads")
    parser.add_argument("--top", default="slope_control")
    parser.add_argument("--vcd", help="toggles from this waveform, in place of a conversion in Icarus")
    parser.add_argument("--trips", default="320,1200,1800", help="clocks from each ramp's release to the comparator's trip")
    parser.add_argument("--out", help="folder of the Icarus run; default: $SIGNOFF_DIR, else build/logic_power")
    parser.add_argument("--leakage-only", action="store_true")
    parser.add_argument("--raw", help="write the figures to this ngspice raw file in place of printing them")
    args = parser.parse_args(argv)

    try:
        liberty = args.liberty or (Path(os.environ["PDK_ROOT"]) / LIBERTY if os.environ.get("PDK_ROOT") else None)
        if liberty is None:
            raise PowerError("PDK_ROOT is not set and no --liberty is given")
        instances, wires = read_netlist(args.netlist, args.top)
        cells, units = read_liberty(liberty, {cell for cell, _ in instances})
        watts, amperes = leakage(instances, cells, units)
        figures = {"leakage_nw": watts * 1e9, "leakage_na": amperes * 1e9}
        if not args.leakage_only:
            if args.vcd:
                vcd = Path(args.vcd)
            else:
                trips = [int(word) for word in args.trips.split(",")]
                if len(trips) != 3:
                    raise PowerError("--trips takes three counts")
                folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_power")
                vcd = simulate(args.netlist, folder, trips)
            edges = read_vcd(vcd)
            begin, end = window(edges)
            total, clock = switching(instances, wires, cells, units, edges, begin, end)
            figures |= {"energy_nj": total * 1e9, "clock_nj": clock * 1e9, "time_ms": (end - begin) * 1e3}
    except (PowerError, NetlistError, ValueError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    if args.raw:
        write_raw(args.raw, figures)
    else:
        print(f"logic_cells = {len(instances)}")
        for name, number in figures.items():
            print(f"logic_{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
