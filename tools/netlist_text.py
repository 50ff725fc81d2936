"""Pieces shared by the scripts that type out regular netlists."""
import sys


def junction(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def write_netlist(name, build, output, errors=(ValueError,)):
    try:
        text = build()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    with open(output, "w") as handle:
        handle.write(text)
    return 0
