#!/usr/bin/env python3
"""Run the slope control's Icarus testbench and reset test on its RTL and on its gate netlist."""
import argparse
import os
import re
import sys
from pathlib import Path

from run_logic import KIT_DEFINES, LogicBenchError, gate_module, kit_models, simulate

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from spice_reader import NetlistError, spice_lines, subcircuits  # noqa: E402

TOP = "slope_control"
PORTS = {"clk": ("input", 1), "rst_n": ("input", 1), "enable": ("input", 1), "start": ("input", 1),
         "cmp": ("input", 1), "wake": ("output", 1), "az": ("output", 1), "sample": ("output", 1),
         "sel_lo": ("output", 1), "sel_in": ("output", 1), "sel_hi": ("output", 1), "rst": ("output", 1),
         "done": ("output", 1), "code": ("output", 11)}

# summary line, figure, and the totals a whole run reaches
TOPS = {
    "slope_control_tb": (re.compile(r"(\d+) conversions, (\d+) checks, (\d+) failures"), "failures", (135, 1350)),
    "slope_control_reset": (re.compile(r"(\d+) vectors, (\d+) output bits, (\d+) unknown"), "unknown_outputs", (64, 1216)),
}


def read_summary(top, log):
    """The count from the one summary line that the top prints at its end."""
    pattern, _, whole = TOPS[top]
    prefix = f"{top}:"
    lines = [line[len(prefix):].strip() for line in log.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise LogicBenchError(f"{top} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise LogicBenchError(f"{top} summary cannot be read: {lines[0]!r}")
    runs, total, count = (int(value) for value in match.groups())

    # a bench that stopped early would report a low count
    if (runs, total) != whole:
        raise LogicBenchError(f"{top} covered {runs} runs and {total} items, not {whole[0]} and {whole[1]}")
    if count > total:
        raise LogicBenchError(f"{top} counts {count} of {total} items")
    return count


def run_all(rtl, netlist, folder):
    """Counts by design, and the figures summed over the RTL and the gate netlist."""
    gates = folder / "gates" / f"{TOP}_gates.v"
    gates.parent.mkdir(parents=True, exist_ok=True)

    # the gate model has no timescale of its own, and the testbench's delays need one
    text = gate_module(subcircuits(spice_lines(netlist)), top=TOP, ports=PORTS)
    gates.write_text("`timescale 1ns / 1ps\n" + text)
    designs = {"rtl": ([rtl], []), "gates": ([*kit_models(), gates], KIT_DEFINES)}

    counts = {}
    for design, (sources, defines) in designs.items():
        (folder / design).mkdir(parents=True, exist_ok=True)
        counts[design] = {figure: simulate(top, sources, defines, folder / design, read_summary)
                          for top, (_, figure, _) in TOPS.items()}
    figures = {figure: sum(count[figure] for count in counts.values()) for _, figure, _ in TOPS.values()}
    return counts, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / f"{TOP}.sv"))
    parser.add_argument("--netlist", help="gate netlist as SPICE; default: $SIGNOFF_NETLIST, else the one make control builds")
    parser.add_argument("--out", help="default: $SIGNOFF_DIR, else build/logic_control")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST")
                   or ROOT / "build" / TOP / f"{TOP}.spice")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_control")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        counts, figures = run_all(Path(args.rtl), netlist, folder)
    except (NetlistError, OSError) as error:
        print(f"run_control: {error}", file=sys.stderr)
        return 1

    # counts above zero still exit 0, because the rows judge them
    for design, count in counts.items():
        print(f"{design}: {count['failures']} failures, {count['unknown_outputs']} unknown outputs")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
