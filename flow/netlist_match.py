"""Prove that a routed gate netlist and a SPICE netlist of the same kit cells compute the same logic."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from spice_reader import NetlistError, spice_lines, subcircuits  # noqa: E402,F401

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", re.MULTILINE)


def escaped(name):
    return "\\" + name + " "


def routed_ports(verilog, top):
    """[(direction, name, width)] of the top module of a flat gate netlist."""
    match = re.search(rf"^module\s+{re.escape(top)}\b(.*?)^endmodule", verilog, re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"the routed netlist has no module {top}")
    ports = []
    for direction, high, low, name in PORT.findall(match.group(1)):
        if high and low != "0":
            raise NetlistError(f"port {name} does not count from bit 0")
        ports.append((direction, name, int(high) + 1 if high else 0))
    if not ports:
        raise NetlistError(f"module {top} of the routed netlist has no ports")
    return ports


def channel_verilog(spice_path, verilog, top):
    """The SPICE subcircuit top written as a Verilog module, with the routed netlist's ports."""
    cells = subcircuits(spice_lines(spice_path))
    if top not in cells:
        raise NetlistError(f"{spice_path} has no subckt {top}")
    pins, body_lines = cells[top]

    # cell instances only; wire loads and other devices carry no logic for the proof
    instances = [[word for word in line.split() if "=" not in word]
                 for line in body_lines if line.split()[0].lower().startswith("x")]
    ports = routed_ports(verilog, top)

    # the spice netlist spells bit 3 of sel as sel3
    nets = {}
    for _, name, width in ports:
        for bit in range(width):
            nets[f"{name}{bit}"] = f"{name}[{bit}]"
        if not width:
            nets[name] = name
    signals = [pin for pin in pins if pin not in ("vdd", "vss")]
    if set(signals) != set(nets):
        missing = sorted(set(nets) - set(signals))
        extra = sorted(set(signals) - set(nets))
        raise NetlistError(f"the ports differ: the spice netlist lacks {missing} and adds {extra}")

    lines = [f"module channel_{top} ({', '.join(name for _, name, _ in ports)});"]
    for direction, name, width in ports:
        lines.append(f"  {direction} {f'[{width - 1}:0] ' if width else ''}{name};")
    internal = set()
    body = []
    for words in instances:
        instance, nodes, kind = words[0], words[1:-1], words[-1]
        if kind not in cells:
            raise NetlistError(f"{instance} is a {kind}, which the netlist does not define")
        cell_pins = cells[kind][0]
        if len(nodes) != len(cell_pins):
            raise NetlistError(f"{instance} has {len(nodes)} nodes for the {len(cell_pins)} pins of {kind}")
        connections = []
        for pin, node in zip(cell_pins, nodes):
            if pin in SUPPLIES:
                if node != SUPPLIES[pin]:
                    raise NetlistError(f"{instance} has {pin} on {node}")
                continue
            if node not in nets:
                internal.add(node)
            connections.append(f".{pin}({nets.get(node) or escaped(node)})")
        body.append(f"  {kind} {escaped(instance)}({', '.join(connections)});")
    lines += [f"  wire {escaped(node)};" for node in sorted(internal)]
    lines += body + ["endmodule", ""]
    return "\n".join(lines)


def prove(spice_path, routed_path, liberty, top, folder):
    """Write the proof's files and log in folder, and raise NetlistError unless the two match."""
    try:
        with open(routed_path) as handle:
            verilog = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the routed netlist {routed_path}: {error.strerror}")
    os.makedirs(folder, exist_ok=True)
    channel = os.path.join(folder, f"channel_{top}.v")
    with open(channel, "w") as handle:
        handle.write(channel_verilog(spice_path, verilog, top))

    script = "\n".join([
        f"read_liberty -ignore_miss_func {liberty}",
        f"read_verilog {channel}",
        f"read_verilog {routed_path}",
        f"miter -equiv -flatten -make_assert channel_{top} {top} match",
        "hierarchy -top match",
        "sat -verify -prove-asserts -show-inputs match",
        ""])
    script_path = os.path.join(folder, "match.ys")
    with open(script_path, "w") as handle:
        handle.write(script)
    log_path = os.path.join(folder, "match.log")
    try:
        done = subprocess.run(["yosys", "-q", "-l", log_path, "-s", script_path], capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"cannot run yosys: {error.strerror}")
    if done.returncode:
        raise NetlistError(f"the routed netlist and {spice_path} differ, see {log_path}: {done.stderr.strip()}")
