#!/usr/bin/env python3
"""Estimated wire loads of the blocks that are simulated as schematics."""
import argparse
import sys

# minimum-width metal, from "SkyWater SKY130: Open Source rules and DRC" (the kit's Magic technology
# file): width from the drc section (met1.1, met2.1), capacitance from the nominal parasitic values
# of the extract section, in aF/um2 (area) and aF/um (fringe and sidewall)
WIDTH = 0.14
SPACING = 0.14
METALS = {
    "met1": {"area": 25.78, "fringe": 40.57, "sidewall": 44.0, "offset": 0.25},
    "met2": {"area": 17.5, "fringe": 37.76, "sidewall": 50.0, "offset": 0.3},
}

# a bus line has a neighbour at minimum spacing on each side, which takes the sidewall coupling and
# shields the fringe, so both neighbours count as ground
ROUTINGS = ("lone", "bus")

# net group: metal, routing, length in um (per pin for decoder_net)
GROUPS = {
    # channel floorplan
    "tap_line": ("met2", "bus", 100),
    "select_line": ("met2", "bus", 120),
    "range_select": ("met2", "lone", 200),
    "core_output": ("met2", "lone", 60),
    "bias_line": ("met2", "lone", 100),
    "feedback": ("met2", "lone", 80),
    "tap_output": ("met2", "lone", 100),
    "amplifier_output": ("met2", "lone", 80),
    "pin_net": ("met2", "lone", 100),

    # op-amp, 80 um square
    "opamp_wide": ("met1", "lone", 80),
    "opamp_array": ("met1", "lone", 40),
    "opamp_local": ("met1", "lone", 20),

    # pin pulls, 30 um square
    "pull_gate": ("met1", "lone", 30),

    # tap switches, a column of 32 at 5 um pitch
    "switch_drain_bus": ("met1", "lone", 170),
    "switch_strap": ("met1", "lone", 10),

    # trim string and gain ladder
    "string_strap": ("met1", "lone", 5),
    "step_strap": ("met1", "lone", 20),
    "ladder_strap": ("met1", "lone", 3),
    "range_tap": ("met1", "lone", 20),

    # trim decoder, 40 um by 38 um of cell rows
    "decoder_net": ("met1", "bus", 10),
}

HAND_WRITTEN = {
    "opamp": (
        [("inp", "opamp_array"), ("filtered", "opamp_array")]
        + [(f"filter_{index}", "opamp_local") for index in range(1, 3)]
        + [("inn", "opamp_array"), ("tail", "opamp_array"), ("pair_first", "opamp_array"),
           ("pair_diode", "opamp_array"), ("cascode", "opamp_array"), ("diode", "opamp_wide"),
           ("first", "opamp_wide"), ("out", "opamp_wide"), ("vbn", "opamp_wide"),
           ("sense", "opamp_local"), ("bias_mirror", "opamp_local"), ("bias_sink", "opamp_local"),
           ("bias_foot", "opamp_local")]
    ),
    "pin_pulls": [("pulldown_gate", "pull_gate")],
    "thermo_converter": [("ramp", "opamp_array"), ("top", "opamp_local")],
    "thermo_sensor": [(net, "pin_net") for net in ("sel_in", "sel_lo", "sel_hi", "sample", "rst", "az", "cmp")],
    "thermo_channel_open": (
        [(f"t{index}", "tap_line") for index in range(32)]
        + [(f"sel{index}", "select_line") for index in range(32)]
        + [("rsel", "range_select"), ("rselb", "range_select"), ("vs", "core_output"),
           ("vbn", "bias_line"), ("fb", "feedback"), ("vtap", "tap_output"),
           ("amp_out", "amplifier_output"), ("vout", "pin_net"), ("vref", "pin_net"),
           ("iref", "pin_net")]
        + [(f"trim{index}", "pin_net") for index in range(5)]
        + [("range", "pin_net"), ("wake", "range_select"), ("sleep", "range_select"),
           ("iref_core", "pin_net"), ("vref_string", "pin_net"), ("vlo", "tap_output"),
           ("vhi", "tap_output")]
    ),
}


def per_um(metal, routing):
    if metal not in METALS:
        raise ValueError(f"unknown metal {metal}")
    if routing not in ROUTINGS:
        raise ValueError(f"unknown routing {routing}")
    figures = METALS[metal]
    area = WIDTH * figures["area"]
    if routing == "lone":
        return (area + 2 * figures["fringe"]) * 1e-3
    return (area + 2 * figures["sidewall"] / (SPACING + figures["offset"])) * 1e-3


def wire(metal, routing, length):
    if not length > 0:
        raise ValueError(f"wire length must be positive, got {length}")
    return per_um(metal, routing) * length


def capacitance(group, count=1):
    """Femtofarads of one net of the group; count scales the length (pins of a decoder net)."""
    if group not in GROUPS:
        raise ValueError(f"unknown net group {group}")
    metal, routing, length = GROUPS[group]
    return wire(metal, routing, length * count)


def load(net, group, count=1, name=None):
    return f"cwire_{name or net} {net} vss {capacitance(group, count):.3g}f"


def block(nets):
    """The labelled group of loads, one for each (net, group[, count[, name]]) entry."""
    return ["* estimated wire loads"] + [load(*entry) for entry in nets]


def table():
    lines = [f"{'group':18} {'metal':6} {'routing':8} {'um':>5} {'fF/um':>7} {'fF':>7}"]
    for group, (metal, routing, length) in GROUPS.items():
        lines.append(f"{group:18} {metal:6} {routing:8} {length:5g} {per_um(metal, routing):7.4f} "
                     f"{capacitance(group):7.3g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("block", nargs="?", help="a hand-written block; without it, the table of groups")
    args = parser.parse_args(argv)
    if args.block is None:
        print(table())
        return 0
    if args.block not in HAND_WRITTEN:
        print(f"wire_loads: no hand-written block {args.block}", file=sys.stderr)
        return 2
    print("\n".join(block(HAND_WRITTEN[args.block])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
