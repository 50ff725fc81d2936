#!/usr/bin/env python3
"""Run a channel deck with the lvt threshold moved against the standard devices."""
import argparse
import os
import re
import subprocess
import sys

LVT_VARIABLE = "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"
GLOBALS = "models_global.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
ERROR = re.compile(r"\s*error\b", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def shifted_header(text, drift_mv):
    """The header with the lvt variable set just after the kit's global parameters."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if INCLUDE.match(line) and line.rstrip('"').endswith(GLOBALS)]
    if len(places) != 1:
        raise ValueError(f"the header includes {GLOBALS} {len(places)} times, not once")
    # a later .param of the same name replaces the kit's zero; the mismatch draws are left as they were
    lines.insert(places[0] + 1, f".param {LVT_VARIABLE} = {drift_mv / 1000:.6g}")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(path, supplied, seen=()):
    """Deck lines with project includes inlined and the files of supplied cells left out."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in open(path).read().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        target = match[1]
        text = open(target).read()
        defined = subcircuits(text)

        # signoff's netlist already holds these cells, the core as extracted
        if defined and defined <= supplied:
            continue
        if defined & supplied:
            raise ValueError(f"{target} mixes supplied cells with others: {sorted(defined & supplied)}")
        lines += expand(target, supplied, (*seen, path))
    return lines


def deck(deck_path, header, netlist_path, supplied):
    body = expand(deck_path, supplied)
    title, rest = body[0], body[1:]
    rest = [line for line in rest if line.strip().lower() != ".end"]
    return "\n".join([title, header.rstrip("\n"), f'.include "{netlist_path}"', *rest, ".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("drift_mv", type=float, help="lvt threshold drift against the standard devices")
    arguments = parser.parse_args()

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if missing := [name for name in names if not os.environ.get(name)]:
        sys.exit(f"not run by signoff: {', '.join(missing)} unset")
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    header = shifted_header(open(os.environ["SIGNOFF_HEADER"]).read(), arguments.drift_mv)
    with open(os.path.join(folder, "header_skew.spice"), "w") as handle:
        handle.write(header)
    text = deck(arguments.deck, header, netlist, subcircuits(open(netlist).read()))
    run_path = os.path.join(folder, "run.sp")
    with open(run_path, "w") as handle:
        handle.write(text)

    done = subprocess.run(["ngspice", "-b", run_path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)

    # ngspice goes on after an error in a control block, so an error line fails the run
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.match(line)]
    figures = [line.strip() for line in done.stdout.splitlines() if FIGURE.match(line)]
    if done.returncode or errors or not figures:
        print(f"ngspice exit {done.returncode}, {len(errors)} error lines, {len(figures)} figures, "
              f"see {run_path[:-3]}.log", file=sys.stderr)
        for line in errors[:5]:
            print(line, file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
