#!/usr/bin/env python3
"""Run the trim decoder's Icarus testbench and reset test on its RTL and on its gate netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "tools"))
from spice_reader import NetlistError, spice_lines, subcircuits  # noqa: E402

VECTORS = 64

# summary line, figure, items a vector
TOPS = {
    "trim_decoder_tb": (re.compile(r"(\d+) vectors, (\d+) checks, (\d+) failures"), "failures", 4),
    "trim_decoder_reset": (re.compile(r"(\d+) vectors, (\d+) output bits, (\d+) unknown"), "unknown_outputs", 34),
}

PORTS = {"trim": ("input", 5), "range": ("input", 1), "wake": ("input", 1), "sel": ("output", 32), "rsel": ("output", 1), "rselb": ("output", 1)}
KIT_VERILOG = ["primitives.v", "sky130_fd_sc_hd.v"]
# functional models with power pins, so a cell cut off from a supply drives x
KIT_DEFINES = ["-DFUNCTIONAL", "-DUSE_POWER_PINS", "-DUNIT_DELAY="]
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class LogicBenchError(NetlistError):
    pass


# summary lines

def read_summary(top, log):
    """The count from the one summary line that the top prints at its end."""
    pattern, _, items = TOPS[top]
    prefix = f"{top}:"
    lines = [line[len(prefix):].strip() for line in log.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise LogicBenchError(f"{top} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise LogicBenchError(f"{top} summary cannot be read: {lines[0]!r}")
    vectors, total, count = (int(value) for value in match.groups())

    # a bench that stopped early would report a low count, so the totals must be whole
    expected = VECTORS * items
    if vectors != VECTORS or total != expected:
        raise LogicBenchError(f"{top} covered {vectors} vectors and {total} items, not {VECTORS} and {expected}")
    if count > total:
        raise LogicBenchError(f"{top} counts {count} of {total} items")
    return count


# gate netlist

def net(name):
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def port_bits(ports):
    """Verilog bits of the ports, in the order of the channel's instance line."""
    bits = ["vdd", "vss"]
    for name, (_, width) in ports.items():
        bits += [name] if width == 1 else [f"{name}[{index}]" for index in range(width)]
    return bits


def gate_module(cells, top="trim_decoder", ports=PORTS):
    """Verilog of a SPICE subckt of standard cells, with supplies tied off inside."""
    if top not in cells:
        raise LogicBenchError(f"the netlist holds no subckt {top}")
    pins, body = cells[top]
    bits = port_bits(ports)
    if len(pins) != len(bits) or len(set(pins)) != len(pins):
        raise LogicBenchError(f"subckt {top} has pins {' '.join(pins)}, not {len(bits)} distinct pins")

    # pins join by position, as in the channel's instance line, so a reordered subckt shows up as a wrong code
    nets = dict(zip(pins, bits))
    wires = []
    instances = []
    for line in body:
        words = line.split()
        name, nodes, kind = words[0], words[1:-1], words[-1]

        # estimated wire loads carry no logic
        if name.lower().startswith("c") and len(words) == 4 and words[2] == "vss":
            continue
        if not name.lower().startswith("x") or any("=" in word for word in words):
            raise LogicBenchError(f"subckt {top} holds {line!r}, which is not a cell instance")
        if kind not in cells:
            raise LogicBenchError(f"cell {kind} has no subckt in the netlist")
        cell_pins = cells[kind][0]
        if len(cell_pins) != len(nodes):
            raise LogicBenchError(f"{name} gives {len(nodes)} nodes to {kind}, which has {len(cell_pins)} pins")
        for node in nodes:
            if node not in nets:
                nets[node] = net(node)
                wires.append(f"    wire {nets[node]};")
        connections = ", ".join(f".{pin}({nets[node]})" for pin, node in zip(cell_pins, nodes))
        instances.append(f"    {kind} {net(name)} ({connections});")
    if not instances:
        raise LogicBenchError(f"subckt {top} holds no cell")

    declarations = []
    for name, (direction, width) in ports.items():
        size = f"[{width - 1}:0] " if width > 1 else ""
        declarations.append(f"    {direction} wire {size}{name}")
    lines = [f"module {top} (", ",\n".join(declarations), ");", "",
             "    wire vdd = 1'b1;", "    wire vss = 1'b0;"]
    lines += wires + [""] + instances + ["", "endmodule"]
    return "\n".join(lines) + "\n"


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def simulate(top, sources, defines, folder, read=None):
    """Compile and run one top; read takes the top and its log and returns its count."""
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(image), "-s", top,
               *map(str, sources), str(BENCHES / f"{top}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicBenchError(f"{top} does not compile in {folder}:\n{compiled.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(log)
    if run.returncode != 0:
        raise LogicBenchError(f"{top} simulation in {folder} exited with {run.returncode}")
    return (read or read_summary)(top, log)


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicBenchError("PDK_ROOT is not set")
    paths = [Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / name for name in KIT_VERILOG]
    for path in paths:
        if not path.is_file():
            raise LogicBenchError(f"missing kit model {path}")
    return paths


def run_all(rtl, netlist, folder):
    """Counts by design, and the figures summed over the RTL and the gate netlist."""
    gates = folder / "gates" / "trim_decoder_gates.v"
    gates.parent.mkdir(parents=True, exist_ok=True)
    gates.write_text(gate_module(subcircuits(spice_lines(netlist))))
    designs = {"rtl": ([rtl], []), "gates": ([*kit_models(), gates], KIT_DEFINES)}

    counts = {}
    for design, (sources, defines) in designs.items():
        (folder / design).mkdir(parents=True, exist_ok=True)
        counts[design] = {figure: simulate(top, sources, defines, folder / design)
                          for top, (_, figure, _) in TOPS.items()}
    figures = {figure: sum(count[figure] for count in counts.values()) for _, figure, _ in TOPS.values()}
    return counts, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "trim_decoder.sv"))
    parser.add_argument("--netlist", help="decoder SPICE netlist; default: $SIGNOFF_NETLIST, else the one make decoder builds")
    parser.add_argument("--out", help="default: $SIGNOFF_DIR, else build/logic")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST")
                   or ROOT / "build" / "trim_decoder" / "trim_decoder.spice")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        counts, figures = run_all(Path(args.rtl), netlist, folder)
    except (NetlistError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    # counts above zero still exit 0, because the rows judge them
    for design, count in counts.items():
        print(f"{design}: {count['failures']} failures, {count['unknown_outputs']} unknown outputs")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
