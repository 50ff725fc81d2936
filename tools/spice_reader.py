"""Read SPICE netlists: lines with includes and continuations resolved, and their subcircuits."""
import os
import re

INCLUDE = re.compile(r'^\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_lines(path, seen=()):
    """The netlist's lines with continuations joined and includes read in place."""
    path = str(path)
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        include = INCLUDE.match(line)
        if include:
            included = os.path.join(os.path.dirname(path), include.group(1))
            lines += spice_lines(included, (*seen, path))
            continue
        lines.append(line)
    return lines


def subcircuits(lines):
    """Pins and body lines of every subckt, by name."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            if current:
                raise NetlistError(f"subckt {words[1]} starts inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise NetlistError(f"subckt {current} has no .ends")
    return found
