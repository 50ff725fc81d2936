#!/usr/bin/env python3
"""One on-demand reading of the whole sensor: the trim code from the channel's dc output, then a conversion from sleep."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join(ROOT, "benches", "convert")

# reading number: die temperature and range
READINGS = {0: (37, 1), 1: (37, 0), 2: (25, 1), 3: (45, 1)}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class BenchError(Exception):
    pass


def figures(log, names):
    """The named figures that a deck printed, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def subckts(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def deck_text(body, header, netlist, settings):
    """A deck with the sign-off's header and netlist, the reading's settings and the includes inlined.

    An include whose subckts the netlist already holds is left out, as the sign-off leaves out a
    deck's own copies of its cells, so the extracted core stays the one simulated.
    """
    lines = open(body).read().splitlines()
    if not lines:
        raise BenchError(f"{body} is empty")
    cells = subckts(open(netlist).read())
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            included = open(os.path.join(ROOT, match.group(1))).read()
            defined = subckts(included)
            if not (defined and defined <= cells):
                out += included.replace("$ROOT", ROOT).splitlines()
            continue
        if line.startswith(".param reading=") and settings:
            line = ".param " + " ".join(f"{name}={value}" for name, value in settings.items())
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(folder, name, text, names):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)

    # ngspice goes on after an error in a control script, so an error line fails the run
    errors = [line for line in log.splitlines() if line.lower().startswith("error:")
              or "time reversal" in line.lower()]
    if result.returncode or errors:
        raise BenchError(f"{name}: ngspice failed ({(errors or ['exit %d' % result.returncode])[0]})")
    return figures(log, names)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        reading = int(float(os.environ.get("SIGNOFF_READING", "0")))
        if reading not in READINGS:
            raise BenchError(f"no reading {reading}")
        dietemp, rng = READINGS[reading]

        trim = run_deck(folder, "trim", deck_text(os.path.join(DECKS, "trim.sp"), header, netlist, {}),
                        ["trim_code", "trim_fraction", "dc_error_c"])
        settings = {"reading": reading, "trim_code": int(trim["trim_code"])}
        text = deck_text(os.path.join(DECKS, "conversion.sp"), header, netlist, settings)
        text = text.replace("\n.control\n", f"\n.control\noption temp = {dietemp}\n", 1)
        conversion = run_deck(folder, "conversion", text, ["code", "reading_c", "error_c", "time_ms"])
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"run_convert: {error}", file=sys.stderr)
        return 1

    print(f"reading = {reading}")
    print(f"die_temp_c = {dietemp}")
    print(f"range = {rng}")
    for name, value in {**trim, **conversion}.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
