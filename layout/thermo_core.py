import sys
from pathlib import Path

import gdstk

# array groups: unit w and l in um, units in series, stacks in parallel
# a tuple of lengths gives each unit of a stack from its source end
ARRAYS = {
    "M1": dict(model="nfet_01v8_lvt", w=7, l=(1,) * 24 + (0.5,) * 10, series=34, parallel=4),
    "M2": dict(model="nfet_01v8", w=7, l=1, series=9, parallel=4),
    "M3": dict(model="pfet_01v8", w=8, l=16, series=3, parallel=6),
    "M4": dict(model="pfet_01v8", w=8, l=16, series=3, parallel=6),
}

# single devices: name, model, w, l, drain, gate, source
NMOS_ROW = [
    ("M5", "nfet_01v8_lvt", 10, 2, "x", "vcn", "d1"),
    ("M6", "nfet_01v8", 10, 2, "vs", "vcn", "d2"),
    ("MF", "nfet_01v8_lvt", 4, 1, "vdd", "xf", "g"),
    ("MS0", "nfet_01v8", 2, 4, "g", "vbn", "vss"),
    ("MS1", "nfet_01v8", 2, 4, "g", "vbn", "vss"),
    ("MS2", "nfet_01v8", 2, 4, "g", "vbn", "vss"),
    ("MS3", "nfet_01v8", 2, 4, "g", "vbn", "vss"),
    ("MR0", "nfet_01v8", 2, 4, "iref", "vbn", "vss"),
    ("MR1", "nfet_01v8", 2, 4, "iref", "vbn", "vss"),
    ("MR2", "nfet_01v8", 2, 4, "iref", "vbn", "vss"),
    ("MR3", "nfet_01v8", 2, 4, "iref", "vbn", "vss"),
    ("MC0", "nfet_01v8", 8, 8, "vss", "iref", "vss"),
    ("MC1", "nfet_01v8", 8, 8, "vss", "iref", "vss"),
    ("MC2", "nfet_01v8", 8, 8, "vss", "iref", "vss"),
    ("MC3", "nfet_01v8", 8, 8, "vss", "iref", "vss"),
    ("MH", "nfet_01v8_lvt", 4, 1, "vdd", "iref_gate", "vbn"),
    ("MHS", "nfet_01v8", 2, 4, "vbn", "vbn", "vss"),
    ("MB1", "nfet_01v8", 2, 4, "vbp", "vbn", "vss"),
    ("MB2", "nfet_01v8", 2, 4, "vcp", "vbn", "vss"),
    ("MD1", "nfet_01v8", 2, 2.4, "vcn", "vcn", "nr"),
    ("MD2", "nfet_01v8_lvt", 4, 4, "nr", "nr", "vss"),
    ("MSN", "nfet_01v8", 2, 1, "sd", "vs", "vss"),
    ("MIS", "nfet_01v8", 2, 4, "st", "vbn", "ni"),
    ("MIJ", "nfet_01v8", 1, 2, "ni", "sd", "vss"),
]
PMOS_ROW = [
    ("M7", "pfet_01v8_lvt", 10, 2, "x", "vcp", "p1"),
    ("M8", "pfet_01v8_lvt", 10, 2, "vs", "vcp", "p2"),
    ("MPD", "pfet_01v8", 2, 4, "vbp", "vbp", "vdd"),
    ("MPS", "pfet_01v8", 2, 4, "vcn", "vbp", "vdd"),
    ("MPC", "pfet_01v8", 2, 4, "vcp", "vcp", "vdd"),
    ("MSP", "pfet_01v8", 2, 4, "sd", "vbp", "vdd"),
]

# follower loop capacitor, top plate on x, bottom plate on vdd
CAPACITOR = dict(w=70, l=70)

# spines left to right; st only holds the start-up jumper, and x is last so that its met3 landing stays clear of
# the capacitor's bottom plate
SPINES = ["vss", "vdd", "vs", "d1", "d2", "g", "p1", "p2", "vcn", "vcp", "vbp", "sd", "st", "x"]
# tracks bottom up; st lies next to x so that the start-up jumper crosses no other track
CHANNEL_N = ["vss", "d1", "d2", "g", "vdd", "iref", "iref_gate", "xf", "vbn", "vbp", "vcp", "nr", "ni", "sd", "vcn", "vs",
             "st", "x"]
CHANNEL_P = ["x", "vs", "vcp", "vcn", "vbp", "sd", "p1", "p2", "vdd"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# rules in nm
END = 290  # diffusion beyond a gate, with a contact column
GAP = 210  # gate to gate on shared diffusion, no contact
CONTACTED_GAP = 280
TRACK = 620
SPINE = 700
ROW_GAP = 900
ARRAY_GAP = 1600  # room for a tap strip between rows

cell = gdstk.Cell("thermo_core")


def nm(microns):
    return int(round(microns * 1000))


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def label(layer, text, x, y):
    number, datatype = LABELS[layer]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))


def spread(span, size, pitch):
    count = max(1, (span - size) // pitch + 1)
    used = size + (count - 1) * pitch
    start = (span - used) // 2 // 5 * 5
    return [start + n * pitch for n in range(count)]


def lengths(group):
    unit = group["l"]
    if not isinstance(unit, (tuple, list)):
        return [nm(unit)] * group["series"]
    if len(unit) != group["series"]:
        raise ValueError(f"{len(unit)} unit lengths for a stack of {group['series']}")
    return [nm(one) for one in unit]


# contacts and vias

def diff_contacts(x, y0, y1):
    """A licon column from x on diffusion between y0 and y1; returns the met1 extent."""
    cuts = [y0 + offset for offset in spread(y1 - y0 - 80, 170, 340)]
    cuts = [y + 40 for y in cuts]
    for y in cuts:
        box("licon", x, y, x + 170, y + 170)
    bottom, top = cuts[0] - 80, cuts[-1] + 250
    box("li", x, bottom, x + 170, top)
    vias = [bottom + offset for offset in spread(top - bottom, 170, 360)]
    for y in vias:
        box("mcon", x, y, x + 170, y + 170)
    box("met1", x - 30, vias[0] - 60, x + 200, vias[-1] + 230)
    return vias[0] - 60, vias[-1] + 230


def poly_contact(x, y):
    box("licon", x - 85, y - 85, x + 85, y + 85)
    box("npc", x - 185, y - 185, x + 185, y + 185)
    box("li", x - 165, y - 90, x + 165, y + 90)
    box("mcon", x - 85, y - 85, x + 85, y + 85)
    box("met1", x - 160, y - 160, x + 160, y + 160)


def via1(x, y):
    box("via", x - 75, y - 75, x + 75, y + 75)
    box("met1", x - 160, y - 160, x + 160, y + 160)
    box("met2", x - 160, y - 160, x + 160, y + 160)


def via2(x, y):
    box("via2", x - 100, y - 100, x + 100, y + 100)
    box("met2", x - 185, y - 185, x + 185, y + 185)
    box("met3", x - 250, y - 250, x + 250, y + 250)


def via3(x, y):
    box("via3", x - 100, y - 100, x + 100, y + 100)
    box("met3", x - 250, y - 250, x + 250, y + 250)
    box("met4", x - 250, y - 250, x + 250, y + 250)


def implant(kind, lvt, x0, y0, x1, y1):
    box("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if lvt:
        box("lvtn", x0 - 180, y0 - 180, x1 + 180, y1 + 180)


def ring(kind, x0, y0, x1, y1):
    """A tap ring whose outer edge is the given box; only li on top, so wires cross it on met1 and met2."""
    sides = [(x0, y0, x1, y0 + 470), (x0, y1 - 470, x1, y1), (x0, y0, x0 + 470, y1), (x1 - 470, y0, x1, y1)]
    for side in sides:
        box("tap", *side)
        box("li", *side)
    select = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in [(x0, y0, x1, y0 + 595), (x0, y1 - 595, x1, y1), (x0, y0, x0 + 595, y1), (x1 - 595, y0, x1, y1)]:
        box(select, a - 125, b - 125, c + 125, d + 125)
    for offset in spread(x1 - x0 - 1400, 170, 510):
        for y in (y0 + 150, y1 - 320):
            box("licon", x0 + 700 + offset, y, x0 + 870 + offset, y + 170)
    for offset in spread(y1 - y0 - 1400, 170, 510):
        for x in (x0 + 150, x1 - 320):
            box("licon", x, y0 + 700 + offset, x + 170, y0 + 870 + offset)


def tap_strip(kind, x0, x1, y):
    """A tap across an array between two rows, joined to its ring at both ends."""
    box("tap", x0, y, x1, y + 410)
    box("li", x0, y, x1, y + 410)
    box("psdm" if kind == "p" else "nsdm", x0, y - 125, x1, y + 535)
    for offset in spread(x1 - x0 - 1400, 170, 510):
        box("licon", x0 + 700 + offset, y + 120, x0 + 870 + offset, y + 290)


# devices

class Stack:
    """Where a drawn stack can be wired: the centres of its end columns and of its poly contact."""

    def __init__(self, source, drain, gate, nets):
        self.source, self.drain, self.gate, self.nets = source, drain, gate, nets


def stack(x0, y0, w, units, kind, lvt, nets, mirror=False, contacted=False, bar=0):
    """A horizontal diffusion strip with its gates joined by a poly bar above it, at the row's widest strip.
    nets is (source, gate, drain). A contacted stack has a column between every two gates and ties them all to its
    source on met1."""
    bar = max(w, bar)
    gap = CONTACTED_GAP if contacted else GAP
    total = 2 * END + sum(units) + gap * (len(units) - 1)

    def at(u):
        return x0 + (total - u if mirror else u)

    def rect(layer, u0, v0, u1, v1):
        box(layer, at(u0), y0 + v0, at(u1), y0 + v1)

    rect("diff", 0, 0, total, w)
    u = END
    for n, length in enumerate(units):
        rect("poly", u, -130, u + length, bar + 600)
        if contacted and n:
            column = at(u - 225) if not mirror else at(u - 55)
            diff_contacts(column, y0, y0 + w)
            box("met1", column - 30, y0 + w // 2, column + 200, y0 + bar + 585)
        u += length + gap
    rect("poly", -740, bar + 250, total - END, bar + 600)
    poly_contact(at(-575), y0 + bar + 425)
    source = at(60) if not mirror else at(230)
    drain = at(total - 230) if not mirror else at(total - 60)
    diff_contacts(source, y0, y0 + w)
    diff_contacts(drain, y0, y0 + w)
    implant(kind, lvt, min(at(0), at(total)), y0, max(at(0), at(total)), y0 + w)
    if contacted:
        rect("met1", -735, bar + 265, total - 30, bar + 585)
        for column in (source, drain):
            box("met1", column - 30, y0 + w // 2, column + 200, y0 + bar + 585)
    return Stack(source + 85, drain + 85, at(-575), nets)


def single(x0, y0, w, length, kind, lvt, up=True):
    """One gate with contacts on both sides and its poly contact on the channel side.
    Returns the met1 points that face the channel as {terminal: (x, y)}, and the drawn length."""
    total = 2 * END + length

    def v(offset):
        return y0 + offset if up else y0 - offset

    box("diff", x0, v(0), x0 + total, v(w))
    box("poly", x0 + END, v(-130), x0 + END + length, v(w + 600))
    centre = x0 + END + length // 2
    poly_contact(centre, v(w + 425))
    low, high = sorted((v(0), v(w)))
    pins = {}
    for terminal, x in (("s", x0 + 60), ("d", x0 + total - 230)):
        extent = diff_contacts(x, low, high)
        pins[terminal] = (x + 85, extent[1] if up else extent[0])
    pins["g"] = (centre, v(w + 425))
    implant(kind, lvt, x0, low, x0 + total, high)
    return pins, total


# wiring

stubs = []  # (net, y, [x of each via1 on the stub])
verticals = []  # (net, x, y from, channel)


def stub(net, y, xs):
    stubs.append((net, y, list(xs)))


def array(rows, x0, y0, kind, drain_of, gate, strip):
    """Rows of stacks bottom up, each row a list of (group, mirrored, x offset). 'dummy:group' is a whole stack and
    'end:group' one unit, both tied to the rail. Stubs on met2 leave every row to the right, at three heights inside
    the diffusion band and one over the gate bar."""
    y, placed_rows = y0, []
    rail = "vss" if kind == "n" else "vdd"
    for entries in rows:
        w = max(nm(ARRAYS[name.split(":")[-1]]["w"]) for name, _, _ in entries)
        placed = []
        for name, mirror, offset in entries:
            group = ARRAYS[name.split(":")[-1]]
            lvt = group["model"].endswith("lvt")
            dummy = ":" in name
            units = lengths(group)[:1] if name.startswith("end:") else lengths(group)
            nets = (rail, rail, rail) if dummy else (rail, gate, drain_of[name])
            placed.append(stack(x0 + offset, y, nm(group["w"]), units, kind, lvt, nets, mirror, dummy, w))
        narrowest = min(nm(ARRAYS[name.split(":")[-1]]["w"]) for name, _, _ in entries)
        placed_rows.append((y, w, narrowest, placed))
        y += w + ARRAY_GAP
        if len(placed_rows) < len(rows):
            tap_strip("p" if kind == "n" else "n", *strip, y - 850)
    top = y - ARRAY_GAP

    for y, w, narrowest, placed in placed_rows:
        heights = [y + narrowest * n // 4 for n in (1, 2, 3)]
        stub(rail, heights[0], [one.source for one in placed] + [one.drain for one in placed if one.nets[2] == rail])
        drains = {}
        for one in placed:
            if one.nets[2] != rail:
                drains.setdefault(one.nets[2], []).append(one.drain)
        for level, (net, xs) in enumerate(drains.items()):
            stub(net, heights[level + 1], xs)
        gates = [one.gate for one in placed if one.nets[1] != rail]
        if gates:
            stub(gate, y + w + 425, gates)
    return top


def row(devices, x0, y0, kind, up, channel):
    """Single devices side by side, each terminal wired straight to its track in the channel."""
    height = max(nm(device[2]) for device in devices)
    x, right = x0, x0
    for name, model, w, length, drain, gate, source in devices:
        pins, total = single(x, y0 if up else y0 + height, nm(w), nm(length), kind, model.endswith("lvt"), up)
        for terminal, net in (("d", drain), ("g", gate), ("s", source)):
            verticals.append((net, *pins[terminal], channel))
        right = x + total
        x += total + ROW_GAP
    return right, height


def channel(nets, y0):
    return {net: y0 + n * TRACK for n, net in enumerate(nets)}


def draw_verticals(tracks, channel_name):
    for net, x, y, name in verticals:
        if name == channel_name:
            target = tracks[net]
            box("met1", x - 150, y, x + 150, target)
            stub(net, target, [x])


def draw_stubs(spine_x):
    """Each track or stub runs from its leftmost via to its net's spine, or between its vias where there is none."""
    merged = {}
    for net, y, xs in stubs:
        merged.setdefault((net, y), []).extend(xs)
    for (net, y), xs in merged.items():
        if net in spine_x:
            xs.append(spine_x[net])
        box("met2", min(xs) - 160, y - 160, max(xs) + 160, y + 160)
        for x in sorted(set(xs)):
            via1(x, y)


def build(path):
    n_groups = [name for name in ARRAYS if ARRAYS[name]["model"].startswith("n")]
    p_groups = [name for name in ARRAYS if ARRAYS[name]["model"].startswith("p")]
    margin, left = 1500, 2000

    # cascodes, follower, sinks, bias and the iref capacitors
    end, height = row(NMOS_ROW, left + margin, margin, "n", True, "n")
    right_row = end + margin
    ring("p", left - 800, 0, right_row, 2 * margin + height)
    ring_corner(right_row, 0, "vss")
    tracks_n = channel(CHANNEL_N, 2 * margin + height + 600)
    middle = max(tracks_n.values()) + 600

    # the capacitor takes the left of the middle band, where nothing is drawn below met2
    mim_x, mim_y = left - 500, middle + 300

    # M1 and M2 beside it, a two-column checkerboard with dummy rows and a dummy unit at each end
    first, second = n_groups
    rows, width = two_columns(first, second, ends=True)
    ring_left = mim_x + nm(CAPACITOR["w"]) + 800
    right_n = ring_left + 800 + 2 * margin + width
    top = array(rows, ring_left + 800 + margin, middle + margin, "n", {first: "d1", second: "d2"}, "vs",
                (ring_left, right_n))
    ring("p", ring_left, middle, right_n, top + margin)
    ring_corner(right_n, middle, "vss")
    tracks_p = channel(CHANNEL_P, top + margin + 600)

    # p-type devices of the cell and bias above M1 and M2, facing their channel, in their own well
    bottom = max(tracks_p.values()) + 600
    end, height = row(PMOS_ROW, ring_left + 800 + margin, bottom + margin, "p", False, "p")
    right_well = end + margin
    well_top = bottom + 2 * margin + height
    ring("n", ring_left, bottom, right_well, well_top)
    box("nwell", ring_left - 400, bottom - 400, right_well + 400, well_top + 400)
    ring_corner(right_well, bottom, "vdd")

    # M3 and M4 across the top, in a second well
    p_first, p_second = p_groups
    rows, width = two_columns(p_first, p_second)
    well_bottom = max(mim_y + nm(CAPACITOR["l"]) + 300, well_top) + 2500
    right_p = max(right_row, right_n, right_well, left + 2 * margin + width)
    top = array(rows, left + margin, well_bottom + margin, "p", {p_first: "p1", p_second: "p2"}, "g", (left - 800, right_p))
    well_top = top + margin
    ring("n", left - 800, well_bottom, right_p, well_top)
    box("nwell", left - 1200, well_bottom - 400, right_p + 400, well_top + 400)
    ring_corner(right_p, well_top, "vdd", top=True)

    draw_verticals(tracks_n, "n")
    draw_verticals(tracks_p, "p")
    spine_x = {net: right_p + 1500 + n * SPINE for n, net in enumerate(SPINES)}

    leg_x = spine_x.pop("st")

    # start-up leg: the sink switch reaches x through this one jumper
    jumper("st", "x", leg_x, tracks_n)

    capacitor(mim_x, mim_y, spine_x)
    draw_stubs(spine_x)
    for net, x in spine_x.items():
        ys = [y for one, y, _ in stubs if one == net]
        box("met1", x - 160, min(ys) - 160, x + 160, max(ys) + 160)

    for net in ("vdd", "vss", "vs", "x", "g", "sd"):
        ys = sorted({y for one, y, _ in stubs if one == net})
        label("met1", net, spine_x[net], ys[len(ys) // 2])
    for net in ("iref", "iref_gate", "vbn", "xf"):
        label("met2", net, min(x for one, x, _, _ in verticals if one == net), tracks_n[net])

    library = gdstk.Library("thermo_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def stack_length(group, contacted=False, units=None):
    units = lengths(group)[:units]
    return 2 * END + sum(units) + (CONTACTED_GAP if contacted else GAP) * (len(units) - 1)


def two_columns(first, second, ends=False):
    """Rows of a checkerboard: each row holds a stack of either group facing one of the other, drains in the middle,
    and rows alternate so that both groups share one centroid. Returns the rows and their width in nm."""
    length = {name: stack_length(ARRAYS[name]) for name in (first, second)}
    extra = sum(stack_length(ARRAYS[name], contacted=True) - length[name] for name in (first, second))
    centre = 1000 + extra
    end = max(stack_length(ARRAYS[name], units=1) for name in (first, second)) + 1740 if ends else 0
    inner = length[first] + centre + length[second]

    def entries(one, other, dummy):
        if dummy:
            spans = [stack_length(ARRAYS[one], contacted=True), stack_length(ARRAYS[other], contacted=True)]
            found = [("dummy:" + one, False, end), ("dummy:" + other, True, end + inner - spans[1])]
        else:
            found = [(one, False, end), (other, True, end + length[one] + centre)]
        if ends:
            found = [("end:" + one, False, 0), *found, ("end:" + other, True, end + inner + 1740)]
        return found

    count = ARRAYS[first]["parallel"]
    if ARRAYS[second]["parallel"] != count:
        raise ValueError(f"{first} and {second} share every row, so they need the same number of stacks")
    pairs = [(first, second) if n % 2 == 0 else (second, first) for n in range(count)]
    rows = [entries(*pairs[0], True), *(entries(*pair, False) for pair in pairs), entries(*pairs[-1], True)]
    return rows, 2 * end + inner


def ring_corner(x, y, net, top=False):
    y = y - 235 if top else y + 235
    box("mcon", x - 320, y - 85, x - 150, y + 85)
    stub(net, y, [x - 235])


def jumper(net, to, x, tracks):
    stub(net, tracks[net], [x])
    stub(to, tracks[to], [x])
    box("met1", x - 150, tracks[net], x + 150, tracks[to])


def capacitor(x0, y0, spine_x):
    """MIM with its met3 bottom plate to vdd, capm with via3 to a met4 top plate on x."""
    width, length = nm(CAPACITOR["w"]), nm(CAPACITOR["l"])
    top = y0 + length
    box("capm", x0, y0, x0 + width, top)
    box("met3", x0 - 300, y0 - 300, x0 + width + 300, top + 300)
    box("met4", x0, y0, x0 + width, top)
    for dx in spread(width - 800, 200, 3000):
        for dy in spread(length - 800, 200, 3000):
            box("via3", x0 + 400 + dx, y0 + 400 + dy, x0 + 600 + dx, y0 + 600 + dy)

    # plates out to their spines, across the p-type row below the mirror array
    tab = top + 1500
    box("met3", x0 + width - 1000, tab - 250, spine_x["vdd"] + 250, tab + 250)
    box("met3", x0 + width - 1000, top, x0 + width + 300, tab + 250)
    via2(spine_x["vdd"], tab)
    stub("vdd", tab, [spine_x["vdd"]])
    box("met4", x0 + width - 1000, top - 1000, spine_x["x"] + 250, top)
    via3(spine_x["x"], top - 500)
    via2(spine_x["x"], top - 500)
    stub("x", top - 500, [spine_x["x"]])


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/thermo_core.gds")
