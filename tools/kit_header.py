#!/usr/bin/env python3
"""Print the SKY130 model includes for one process, resistor and capacitor corner.

The combined library is included file by file, as the sign-off run does, because
its .lib wrapper costs about 12 s of parsing for every simulation.
"""
import argparse
import os
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": "typical", "high": "high", "low": "low"}


def header(process, res="nom", cap="nom", mismatch=False, seed=1):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise ValueError(f"unknown passive corner {res!r}/{cap!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise RuntimeError(f"no combined model library under {combined}")
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = os.path.join(combined, "continuous")
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{res}.spice",
              f".include {continuous}/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    rescap = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              f".option seed={seed}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("process", choices=PROCESSES)
    parser.add_argument("--res", default="nom", choices=sorted(PASSIVES))
    parser.add_argument("--cap", default="nom", choices=sorted(PASSIVES))
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(header(args.process, args.res, args.cap, args.mismatch, args.seed))
    except (ValueError, RuntimeError) as error:
        print(f"kit_header: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
