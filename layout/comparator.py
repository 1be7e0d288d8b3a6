import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from layout.magic import ROOT, bounds, generate, picture, read_mag, run_magic

# COMPARATOR
COMPARATOR = "comparator"
COMPARATOR_PORTS = ["vdd", "vss", "ptail", "lbias", "inp", "inn", "clk", "cmp"]
SCALE = 200  # Magic internal units per um (magscale 1 2 on sky130A)

# PITCHES IN UM
GROUP_GAP = 2.0
DEVICE_GAP = 0.6
CHANNEL_PITCH = 0.6
TRACK_WIDTH = 0.32
CHANNEL_MARGIN = 1.0
CHANNEL_GAP = 1.2  # between the top channel of one row and the bottom channel of the next
INTERVAL_GAP = 0.8
SPINE_PITCH = 1.1
SPINE_WIDTH = 0.4
PAD = 0.26  # via1 and via2 drawn size in Magic
CAP_SIDE = 2.0
CAP_GAP = 1.5
# Each row's halves stand this far apart, so that no device stub passes the crossovers on the axis. With the tail
# switch's stubs beside it, the crossover of xset and xrst left 0.16 fF more on latchtail-xset than on its twin.
AXIS_GAP = 7.0
PREAMP_UNIT = 1.25  # four units of each preamplifier input
LATCH_UNIT = 2  # four units of each latch input


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    nf: int = 1
    role: str = ""  # A or B of a matched pair, or dummy
    pair: str = ""
    flip: bool = False  # drawn mirrored, for the right half of a row
    source: str = ""  # schematic instance that this unit belongs to, when it is not the unit's own name


def mos(name, model, w, l, d, g, s, b, nf=1, role="", pair="", source=""):
    return Mos(name, model, w, l, d, g, s, b, nf, role, pair, False, source)


def schematic_name(device):
    return device.source or device.name


# TWINS
# Every row is mirror-symmetric about x = 0, its right half the left half mirrored with every twin net and twin
# device swapped.
NET_TWINS = [("prem", "prep"), ("xset", "xrst"), ("oset", "orst"), ("setb", "rstb"), ("q", "qb"), ("nq", "nqb"),
             ("inp", "inn")]
TWIN = {**dict(NET_TWINS), **{b: a for a, b in NET_TWINS}}
DEVICE_TWINS = {"XMPA": "XMPB", "XMPL1": "XMPL2", "XMNLA": "XMNLB", "XMNXA": "XMNXB", "XMPL3": "XMPL4",
                "XMNL5": "XMNL6", "XMNR1": "XMNR2", "XMNR3": "XMNR4", "XMPIS": "XMPIR", "XMNIS": "XMNIR",
                "XMPQ1": "XMPQ3", "XMPQ2": "XMPQ4", "XMNQ1": "XMNQ3", "XMNQ2": "XMNQ4", "XCKA": "XCKB"}
TWIN_DEVICE = {**DEVICE_TWINS, **{b: a for a, b in DEVICE_TWINS.items()}}
# the output buffer hangs on q alone and is drawn once, at the left end of the logic row
LOPSIDED = {"qbuf", "cmp"}
LOPSIDED_DEVICES = {"XMPB1", "XMPB2", "XMNB1", "XMNB2"}


def twin_net(net):
    return TWIN.get(net, net)


def mirror(device):
    """The right-half twin of a left-half device."""
    if device.pair in ("preamp", "latch"):
        prefix, letter, index = device.name[:-2], device.name[-2], int(device.name[-1])
        name = prefix + {"A": "B", "B": "A", "D": "D"}[letter] + str(index + 2 if letter == "D" else index)
    elif device.name in DEVICE_TWINS:
        name = DEVICE_TWINS[device.name]
    else:
        name = device.name[:-1] + "2"
    role = {"A": "B", "B": "A"}.get(device.role, device.role)
    return Mos(name, device.model, device.w, device.l, twin_net(device.d), twin_net(device.g), twin_net(device.s),
               twin_net(device.b), device.nf, role, device.pair, not device.flip,
               TWIN_DEVICE.get(device.source, device.source))


def symmetric_row(outer, centre, ends=()):
    """A row from its left half: outer groups from the left end inwards, then one centre group whose members run
    up to the axis and continue mirrored in the same well. ends are drawn once, left of everything."""
    kind, well, members = centre
    right = [(k, w, [mirror(device) for device in reversed(group)]) for k, w, group in reversed(outer)]
    return list(ends) + list(outer) + [(kind, well, members + [mirror(device) for device in reversed(members)])] + right


# DEVICE PLAN
# Five rows, bottom to top: the SR latch, output inverters and clock buffer; the preamplifier loads and the latch's
# NMOS; the latch's PMOS with its tail source; the preamplifier pair with its tail source; the two bias diodes with
# their MOS capacitors. Each input pair is drawn A B B A left of the axis and B A A B right of it, with dummies at
# the outer ends, so the mirror with the twins swapped keeps the pair common-centroid.

# INPUT PAIR UNITS
UNIT_PINS = {("preamp", "A"): ("prem", "inp", "tail", "tail", "XMPA"),
             ("preamp", "B"): ("prep", "inn", "tail", "tail", "XMPB"),
             ("latch", "A"): ("xset", "prem", "latchtail", "vdd", "XMPL1"),
             ("latch", "B"): ("xrst", "prep", "latchtail", "vdd", "XMPL2")}


def unit(prefix, letter, index, w, l, pair):
    d, g, s, b, source = UNIT_PINS[(pair, letter)]
    return mos(f"{prefix}{letter}{index}", "pfet_01v8_lvt", w, l, d, g, s, b, role=letter, pair=pair, source=source)


def comparator_plan():
    lvt = "pfet_01v8_lvt"
    nfet = "nfet_01v8"
    pfet = "pfet_01v8"

    # LOGIC ROW
    buffer = [
        ("pfet", "vdd", [mos("XMPB2", pfet, 2, 0.15, "cmp", "qbuf", "vdd", "vdd"),
                         mos("XMPB1", pfet, 1, 0.15, "qbuf", "q", "vdd", "vdd")]),
        ("nfet", "vss", [mos("XMNB2", nfet, 1, 0.15, "cmp", "qbuf", "vss", "vss"),
                         mos("XMNB1", nfet, 0.5, 0.15, "qbuf", "q", "vss", "vss")]),
    ]
    logic_p = ("pfet", "vdd", [
        mos("XMPQ1", pfet, 0.5, 0.15, "q", "setb", "vdd", "vdd"),
        mos("XMPQ2", pfet, 0.5, 0.15, "q", "qb", "vdd", "vdd"),
        mos("XMPIS", pfet, 1, 0.15, "setb", "oset", "vdd", "vdd", role="A", pair="inverter_p"),
        mos("XMPK21", pfet, 1, 0.15, "clkl", "clkb", "vdd", "vdd", source="XMPK2"),
        mos("XMPK11", pfet, 0.5, 0.15, "clkb", "clk", "vdd", "vdd", source="XMPK1"),
    ])
    logic_n = ("nfet", "vss", [
        mos("XMNQ2", nfet, 0.5, 0.15, "nq", "qb", "vss", "vss"),
        mos("XMNQ1", nfet, 0.5, 0.15, "q", "setb", "nq", "vss"),
        mos("XMNIS", nfet, 0.42, 0.5, "setb", "oset", "vss", "vss", role="A", pair="inverter_n"),
        mos("XMNK21", nfet, 0.5, 0.15, "clkl", "clkb", "vss", "vss", source="XMNK2"),
        mos("XMNK11", nfet, 0.42, 0.15, "clkb", "clk", "vss", "vss", source="XMNK1"),
    ])
    logic = symmetric_row([logic_p], logic_n, buffer)

    # PREAMPLIFIER LOADS AND LATCH NMOS
    loads = symmetric_row([], ("nfet", "vss", [
        mos("XMNLA", nfet, 2, 1, "prem", "prem", "vss", "vss", role="A", pair="load"),
        mos("XMNXA", nfet, 1.6, 1, "prem", "prep", "vss", "vss", role="A", pair="cross"),
        mos("XMNL5", nfet, 2, 0.15, "oset", "orst", "vss", "vss", role="A", pair="latch_n"),
        mos("XMNR3", nfet, 0.5, 0.15, "oset", "clkl", "vss", "vss", role="A", pair="reset_o"),
        mos("XMNR1", nfet, 0.5, 0.15, "xset", "clkl", "vss", "vss", role="A", pair="reset_x"),
    ]))

    # LATCH PMOS
    # The tail switch is split in two mirrored halves that abut on the axis, both drains at the axis. The inner
    # dummy keeps the gates of XMPL3 (orst) and XMPL4 (oset) away from the pair's gates.
    latch = [mos("XMPLPD1", lvt, LATCH_UNIT, 0.35, "vdd", "vdd", "vdd", "vdd", role="dummy", pair="latch")]
    latch += [unit("XMPLP", letter, index, LATCH_UNIT, 0.35, "latch") for index, letter in enumerate("ABBA", 1)]
    latch += [mos("XMPLPD2", lvt, LATCH_UNIT, 0.35, "vdd", "vdd", "vdd", "vdd", role="dummy", pair="latch")]
    latch_row = symmetric_row([], ("pfet", "vdd", [
        mos("XMPLC1", pfet, 6, 1, "lsrc", "lbias", "vdd", "vdd", nf=4, source="XMPLC"),
        *latch,
        mos("XMPL3", pfet, 2, 0.15, "oset", "orst", "xset", "vdd", role="A", pair="latch_cross"),
        mos("XMPLT1", pfet, 0.5, 0.15, "latchtail", "clkl", "lsrc", "vdd", source="XMPLT"),
    ]))

    # PREAMPLIFIER
    preamp = [mos("XMPPD1", lvt, PREAMP_UNIT, 0.5, "tail", "tail", "tail", "tail", role="dummy", pair="preamp")]
    preamp += [unit("XMPP", letter, index, PREAMP_UNIT, 0.5, "preamp") for index, letter in enumerate("ABBA", 1)]
    # a dummy on either side of the axis leaves room for the crossovers of prem and prep and of inp and inn
    preamp += [mos("XMPPD2", lvt, PREAMP_UNIT, 0.5, "tail", "tail", "tail", "tail", role="dummy", pair="preamp")]
    preamp_row = symmetric_row([("pfet", "vdd", [mos("XMPT1", pfet, 6.4, 1, "tail", "ptail", "vdd", "vdd", nf=5,
                                                     source="XMPT")])], ("pfet", "tail", preamp))

    # BIAS
    bias_row = symmetric_row([], ("pfet", "vdd", [
        mos("XMPDL1", pfet, 4, 6.25, "vdd", "lbias", "vdd", "vdd", source="XMPDL"),
        mos("XMPLB1", pfet, 4, 1, "lbias", "lbias", "vdd", "vdd", source="XMPLB"),
        mos("XMPTB1", pfet, 4, 1, "ptail", "ptail", "vdd", "vdd", source="XMPTB"),
        mos("XMPDP1", pfet, 4, 6.25, "vdd", "ptail", "vdd", "vdd", source="XMPDP"),
    ]))
    return [logic, loads, latch_row, preamp_row, bias_row]


# kick caps at both ends of the load row, top plate on the preamplifier output
CAPS = [("XCKA", "prem", "vss"), ("XCKB", "prep", "vss")]
CAP_ROW = 1

# nets routed first, in this order, with SHIELD_TRACKS empty tracks on either side (more for the inputs); each takes
# its twin along on mirrored tracks. The twins come first, so that their crossovers sit next to their own row.
SHIELDED = ["prem", "inp", "vss", "xset", "oset", "q", "setb", "clkl", "clkb", "clk", "latchtail", "lsrc", "tail",
            "ptail", "lbias"]
SHIELD_TRACKS = 1
WIDE_SHIELD = {"inp": 2}
# Twins that cross swap between two tracks with one track between them. One twin climbs to metal3 at CROSS_OUTER
# on its own side and comes down at CROSS_INNER on the other, the other twin jogs on metal2 through the middle
# track along the mirror image of that path, so the two differ only in the layer of a short L.
CROSS_OUTER = 1.0
CROSS_INNER = 0.4
CROSS_SLOT = 2

# A vss line runs between every two channels, so that no track of one channel faces a track of the next. Without
# it clkl at the top of the latch row's gate channel took 0.68 fF from tail at the bottom of the next one.
SHIELD = "vss"
CLOCKS = {"clk", "clkb", "clkl"}
QUIET = {"ptail", "lbias", "tail"}
# nets that swing with the decision stay as far from the preamplifier's nets, so the kick of one decision does not
# reach the next through prem - prep
SWINGING = {"oset", "orst", "xset", "xrst", "setb", "rstb", "q", "qb", "latchtail", "lsrc"}
SENSITIVE = {"prem", "prep", "inp", "inn"}
APART = [(CLOCKS, QUIET), (SWINGING, SENSITIVE)]
QUIET_GAP = 5.0
# Spines keep clear of the crossovers on the axis by more than Magic's 8 um coupling halo. A clkl spine 3.4 um
# from them took 0.057 fF more from the twin that climbed to metal3 than from the one that stayed on metal2.
SPINE_CLEAR = 9  # pitches either side of the axis
# clkl climbs as near the axis as that allows, where the tail switch takes it
SPINE_TARGET = {"clkl": -SPINE_CLEAR * SPINE_PITCH}


def comparator_rows(rows=None):
    return rows or comparator_plan()


def comparator_devices(rows=None):
    return [device for row in comparator_rows(rows) for _, _, members in row for device in members]


def pair_centroid(units):
    return sum(position for position, _ in units) / len(units)


def pair_slots(rows, pair):
    """Slot index and role of every unit of one matched pair, counted along the row that holds it."""
    for row in comparator_rows(rows):
        devices = [device for _, _, members in row for device in members]
        if any(device.pair == pair for device in devices):
            return [(index, device.role) for index, device in enumerate(devices) if device.pair == pair]
    return []


# SCHEMATIC
def schematic_devices(path=None):
    """Instances of the comparator leaf as {name: (pins, params)}."""
    text = Path(path or ROOT / "spice/comparator.spice").read_text()
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        pins = [field for field in fields[1:] if "=" not in field]
        result[fields[0]] = (pins, {key: float(value) for key, value in params.items()})
    return result


def schematic_total_width(rows=None):
    """Drawn width of each schematic transistor, summed over its units and fingers."""
    totals = {}
    for device in comparator_devices(rows):
        if device.role == "dummy":
            continue
        name = schematic_name(device)
        totals[name] = totals.get(name, 0) + device.w * device.nf
    return totals


# DEVICE CELLS
def cell_key(device):
    return f"{device.model}_w{device.w:g}_l{device.l:g}_nf{device.nf}".replace(".", "p")


@dataclass
class MosGeometry:
    cell: str
    bbox: tuple
    stripes: list  # metal1 of source and drain contacts, left to right
    gates: list  # metal1 of gate contacts, left to right
    tie: tuple  # metal1 on the left side of the guard ring


def cell_geometry(cell, path):
    layers, bbox = read_mag(path)
    diffc = sorted(layers.get("ndiffc", []) + layers.get("pdiffc", []))
    stripes = [(x1 - 6, y1 - 12, x2 + 6, y2 + 12) for x1, y1, x2, y2 in diffc]
    gates = sorted((x1 - 12, y1 - 6, x2 + 12, y2 + 6) for x1, y1, x2, y2 in layers["polycont"])
    left = min(rect[0] for rect in layers["metal1"])
    ring = [rect for rect in layers["metal1"] if rect[0] == left]
    tie = (left, min(rect[1] for rect in ring), max(rect[2] for rect in ring), max(rect[3] for rect in ring))
    return MosGeometry(cell, bbox, stripes, gates, tie)


def generate_cells(folder, keyed):
    """Draws each distinct device once and reads back where its terminals are."""
    devices = {key: (f"sky130_fd_pr__{d.model}", {"w": float(d.w), "l": float(d.l), "nf": d.nf, "botc": 0, "viagl": 100})
               for key, d in keyed.items()}
    return {key: cell_geometry(key, path) for key, path in generate(folder, devices).items()}


def cap_geometry(folder):
    side = float(CAP_SIDE)
    path = generate(folder, {"kick": ("sky130_fd_pr__cap_mim_m3_1", {"w": side, "l": side, "bconnect": 0})})["kick"]
    layers, _ = read_mag(path)
    return "kick", bounds(layers["metal3"]), bounds(layers["mimcapcontact"])


# PLACEMENT
def um(value):
    return value / SCALE


def snap(value):
    return round(value * SCALE) / SCALE


def width(shape):
    return um(shape.bbox[2] - shape.bbox[0])


def height(shape):
    return um(shape.bbox[3] - shape.bbox[1])


@dataclass
class Placed:
    device: Mos
    x: float  # lower-left corner of the cell's bbox, relative to the axis
    tie: bool  # ties its run's guard ring to the body net
    kind: str
    well: str
    row: int


def place(rows, shapes):
    """Lower-left x of every device in its row, each row centred on the axis at x = 0 without its end groups."""
    placed = []
    for row_index, groups in enumerate(rows):
        x = 0.0
        row = []
        for index, (kind, well, members) in enumerate(groups):
            if index:
                x += GROUP_GAP
            keys = [cell_key(device) for device in members]
            for position, device in enumerate(members):
                shape = shapes[keys[position]]
                first = position == 0 or keys[position - 1] != keys[position]
                last = position == len(members) - 1 or keys[position + 1] != keys[position]
                if position and first:
                    x += DEVICE_GAP
                tie = last if device.flip else first
                row.append(Placed(device, x, tie, kind, well, row_index))
                x += width(shape)
        symmetric = [p for p in row if p.device.name not in LOPSIDED_DEVICES]
        end = symmetric[-1]
        axis = (symmetric[0].x + end.x + width(shapes[cell_key(end.device)])) / 2
        for p in row:
            centre = p.x + width(shapes[cell_key(p.device)]) / 2
            p.x = snap(p.x - axis + (AXIS_GAP if centre > axis else -AXIS_GAP) / 2)
        placed += row
    return placed


def oriented(rect, shape, device, x):
    """A rect of a device cell relative to its row's base, for the cell's lower-left corner at (x, 0)."""
    x1, y1, x2, y2 = rect
    if device.flip:
        x1, x2 = -x2, -x1
        offset = x + um(shape.bbox[2])
    else:
        offset = x - um(shape.bbox[0])
    return snap(um(x1) + offset), snap(um(y1) - um(shape.bbox[1])), snap(um(x2) + offset), snap(um(y2) - um(shape.bbox[1]))


@dataclass
class Pin:
    net: str
    x1: float
    x2: float
    y: float  # where the metal1 leaves the device, relative to the row's base; None for a cap's drop
    channel: tuple  # (row, "top" or "bottom")


def device_pins(spot, shapes):
    device = spot.device
    shape = shapes[cell_key(device)]
    pins = []
    for index, rect in enumerate(shape.stripes):
        net = device.s if index % 2 == 0 else device.d
        x1, y1, x2, _ = oriented(rect, shape, device, spot.x)
        pins.append(Pin(net, x1, x2, y1, (spot.row, "bottom")))
    first, last = shape.gates[0], shape.gates[-1]
    centre = (first[0] + last[2]) // 2
    half = min(first[2] - first[0], 60) // 2
    x1, _, x2, y2 = oriented((centre - half, first[1], centre + half, first[3]), shape, device, spot.x)
    pins.append(Pin(device.g, x1, x2, y2, (spot.row, "top")))
    if spot.tie:
        x1, y1, x2, _ = oriented(shape.tie, shape, device, spot.x)
        pins.append(Pin(device.b, x1, x2, y1, (spot.row, "bottom")))
    return pins


# ROUTING
# Channels are stacked bottom to top as row 0 bottom, row 0 top, row 1 bottom and so on. Spines run on metal3 and
# reach across rows; a spine's extent counts channels, with the row between its two channels at half steps.
def level(channel):
    row, side = channel
    return 2 * row + (1 if side == "top" else 0)


def assign_units(units, shielded=(), late=()):
    """First-fit track assignment of units that each hold one or more tracks.

    units is {name: [(slot, x1, x2)]}, a slot being a track offset within the unit; returns {name: base track}.
    Shielded units go first, in the order given, and keep SHIELD_TRACKS tracks on either side empty; late ones go
    last, so they cannot move the others."""
    tracks = []

    def fits(base, footprint, guard):
        for slot, x1, x2 in footprint:
            track = base + slot
            for other, intervals in enumerate(tracks):
                for start, end, shield in intervals:
                    apart = end + INTERVAL_GAP <= x1 or x2 + INTERVAL_GAP <= start
                    if not apart and abs(other - track) <= max(guard, shield):
                        return False
        return True

    order = [name for name in shielded if name in units]
    order += sorted((name for name in units if name not in order),
                    key=lambda name: (name in late, min(x1 for _, x1, _ in units[name]), name))
    result = {}
    for name in order:
        guard = WIDE_SHIELD.get(name, SHIELD_TRACKS) if name in shielded else 0
        base = 0
        while not fits(base, units[name], guard):
            base += 1
        for slot, x1, x2 in units[name]:
            while len(tracks) <= base + slot:
                tracks.append([])
            tracks[base + slot].append((x1, x2, guard))
        result[name] = base
    return result


def choose_spine(target, low, high, taken, extent=None, net=None):
    """A spine x near target, SPINE_PITCH from every taken spine whose extent meets this one's, and QUIET_GAP
    between spines of the classes in APART that reach within a channel of each other."""
    steps = int((high - low) / 0.05) + 1
    candidates = sorted((snap(low + 0.05 * step) for step in range(steps)), key=lambda x: (abs(x - target), x))

    def clear(x, other):
        pair = {net, other[3]} if len(other) > 3 else set()
        if any(pair & first and pair & second for first, second in APART):
            return abs(x - other[0]) >= QUIET_GAP or not meets(other, extent, 1)
        return abs(x - other[0]) >= SPINE_PITCH or not meets(other, extent)

    for x in candidates:
        if all(clear(x, other) for other in taken):
            return x
    raise RuntimeError(f"no free spine between {low} and {high}")


def meets(spine, extent, margin=0):
    if extent is None or len(spine) < 3:
        return True
    return not (spine[2] + margin < extent[0] or extent[1] + margin < spine[1])


@dataclass
class Segment:
    net: str
    slot: int
    x1: float
    x2: float


def channel_units(spans, halves=None, climbers=()):
    """Groups the spans of one channel into track units; twins share a unit, mirrored about the axis at x = 0.

    Twins that both reach across the axis cross over: the left net runs on the unit's first track left of the
    axis and on its third right of it, the right net the other way round, and the twin that does not climb to
    metal3 takes the middle track across the axis. climbers names the left nets whose own twin climbs instead. A
    net in halves runs as a left and a right segment on one track. Returns the units and the crossings as
    (left net, whether the left net climbs)."""
    units = {}
    crossings = []
    outer, inner = CROSS_OUTER, CROSS_INNER
    for net in sorted(spans):
        twin = twin_net(net)
        if halves and net in halves:
            units[net] = [Segment(net, 0, x1, x2) for x1, x2 in halves[net]]
        elif twin != net and twin in spans:
            if sum(spans[net]) > sum(spans[twin]):
                continue
            (l1, l2), (r1, r2) = spans[net], spans[twin]
            if l2 < -INTERVAL_GAP / 2 and r1 > INTERVAL_GAP / 2:
                units[net] = [Segment(net, 0, l1, l2), Segment(twin, 0, r1, r2)]
                continue
            if l2 < outer + 0.4 or r1 > -outer - 0.4:
                raise RuntimeError(f"{net} and {twin} cross the axis too little for a crossover")
            climbs = net not in climbers
            units[net] = [Segment(net, 0, l1, -outer), Segment(net, CROSS_SLOT, inner, l2),
                          Segment(twin, 0, outer, r2), Segment(twin, CROSS_SLOT, r1, -inner)]
            middle = Segment(twin, 1, -inner, outer) if climbs else Segment(net, 1, -outer, inner)
            units[net].append(middle)
            crossings.append((net, climbs))
        else:
            units[net] = [Segment(net, 0, *spans[net])]
    return units, crossings


@dataclass
class Route:
    placed: list
    pins: list
    heights: list  # of each row's devices
    spines: list  # (net, x, lowest level, highest level)
    caps: list  # (name, centre, side, top net, bottom net, top drop, bottom drop)
    channels: dict  # channel: (segments as (net, track, x1, x2), crossings as (left net, base track, it climbs))
    bases: list  # y of each row's device bottom


def reflect(x):
    return snap(-x)


def route(rows, shapes, cap):
    placed = place(rows, shapes)
    pins = [pin for spot in placed for pin in device_pins(spot, shapes)]
    heights = [max(height(shapes[cell_key(p.device)]) for p in placed if p.row == index) for index in range(len(rows))]

    # kick caps beyond both ends of their row, mirrored; both plates drop to the row's bottom channel
    _, plate, _ = cap
    plate_width = um(plate[2] - plate[0])
    row_spots = [p for p in placed if p.row == CAP_ROW]
    left_end = min(p.x for p in row_spots)
    reserved = [(sign * step * SPINE_PITCH, -1, 99) for step in range(SPINE_CLEAR) for sign in (-1, 1)]
    caps = []
    cap_level = 2 * CAP_ROW + 0.5
    for (name, top, bottom), side in zip(CAPS, (-1, 1)):
        centre = snap(left_end - CAP_GAP - plate_width / 2 - 1.6)
        centre = centre if side < 0 else reflect(centre)
        top_drop = snap(centre + side * (plate_width / 2 + 1.6))
        bottom_drop = centre
        caps.append((name, centre, side, top, bottom, top_drop, bottom_drop))
        channel = (CAP_ROW, "bottom")
        pins += [Pin(top, top_drop - 0.2, top_drop + 0.2, None, channel),
                 Pin(bottom, bottom_drop - 0.2, bottom_drop + 0.2, None, channel)]
        for x in (top_drop, bottom_drop):
            reserved.append((x, 2 * CAP_ROW, cap_level))
        for step in range(int(plate_width / SPINE_PITCH) + 3):
            reserved.append((snap(centre - plate_width / 2 - 0.6 + step * SPINE_PITCH / 2), cap_level, cap_level))

    # spines first, so the channel spans can hold them; a left net and its twin, or a net that is its own mirror
    # image, get one on each side
    spines = []
    levels = {}
    for pin in pins:
        levels.setdefault(pin.net, set()).add(level(pin.channel))
    needed = sorted((net for net, found in levels.items() if len(found) > 1), key=lambda net: (net in LOPSIDED, net))
    taken = list(reserved)
    for net in needed:
        extent = (min(levels[net]), max(levels[net]))
        if net == SHIELD:
            extent = (extent[0], max(extent[1], 2 * len(rows) - 1.5))
        xs = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net]
        drains = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net and pin.channel[1] == "bottom"]
        if net in LOPSIDED:
            x = choose_spine(sum(drains) / len(drains), min(xs) - 3, max(xs) + 3, taken, extent, net)
            taken.append((x, *extent, net))
            spines.append((net, x, *extent))
            continue
        if net in TWIN and sum(xs) / len(xs) > 0:
            continue
        if net in TWIN:
            extent = (min(extent[0], *levels[twin_net(net)]), max(extent[1], *levels[twin_net(net)]))
        xs = [x for x in xs if x < -1] or [-SPINE_CLEAR * SPINE_PITCH]
        drains = [x for x in drains if x < -1] or xs
        mirrored = taken + [(reflect(other[0]), *other[1:]) for other in taken]
        target = SPINE_TARGET.get(net, sum(drains) / len(drains))
        x = choose_spine(target, min(xs) - 3, min(max(xs) + 3, -SPINE_CLEAR * SPINE_PITCH), mirrored, extent, net)
        taken += [(x, *extent, net), (reflect(x), *extent, twin_net(net))]
        spines += [(net, x, *extent), (twin_net(net), reflect(x), *extent)]

    # A net that is its own mirror image and has a spine on each side crosses the axis in one channel only, where
    # no twins cross and its pins on either side come closest; elsewhere each half runs to its own spine.
    joins = {}
    spined = {net for net, *_ in spines}
    # channels where a twin crosses the axis, which a joining track avoids where it can
    crossed = {pin.channel for pin in pins if pin.net in TWIN
               and any(other.channel == pin.channel and other.net == pin.net and (other.x1 + other.x2) * (pin.x1 + pin.x2) < 0
                       for other in pins)}
    for net in spined - set(TWIN) - LOPSIDED:
        gaps = {}
        for pin in pins:
            if pin.net == net:
                low, high = gaps.get(pin.channel, (-1e9, 1e9))
                centre = (pin.x1 + pin.x2) / 2
                gaps[pin.channel] = (max(low, centre) if centre < 0 else low, min(high, centre) if centre >= 0 else high)
        joins[net] = min(gaps, key=lambda channel: (channel in crossed, gaps[channel][1] - gaps[channel][0],
                                                    level(channel)))

    block_left = min([pin.x1 for pin in pins] + [x - SPINE_WIDTH / 2 for _, x, _, _ in spines])
    block_right = max([pin.x2 for pin in pins] + [x + SPINE_WIDTH / 2 for _, x, _, _ in spines])
    channels = {}
    climbed = {}
    for row in range(len(rows)):
        for side in ("bottom", "top"):
            channel = (row, side)
            spans = {}
            for pin in pins:
                if pin.channel == channel:
                    x1, x2 = spans.get(pin.net, (pin.x1, pin.x2))
                    spans[pin.net] = (min(x1, pin.x1), max(x2, pin.x2))
            for net, x, low, high in spines:
                if net in spans:
                    x1, x2 = spans[net]
                    spans[net] = (min(x1, x - SPINE_WIDTH / 2), max(x2, x + SPINE_WIDTH / 2))
            for port in COMPARATOR_PORTS:
                if port in spans and port not in TWIN:
                    x1, x2 = spans[port]
                    spans[port] = (x1, max(x2, x1 + 1.0))
            # where the preamplifier's nets and the nets that swing with the decision share a channel, a vss
            # track across the whole block runs between them
            shielded = bool(set(spans) & SENSITIVE and set(spans) & SWINGING)
            if shielded:
                spans[SHIELD] = (block_left, block_right)
            halves = {}
            for net in list(spans):
                if net in TWIN or net in LOPSIDED or joins.get(net, channel) == channel or (shielded and net == SHIELD):
                    continue
                found = [(pin.x1, pin.x2) for pin in pins if pin.channel == channel and pin.net == net]
                found += [(x - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2) for name, x, _, _ in spines if name == net]
                left = [span for span in found if sum(span) < 0]
                right = [span for span in found if sum(span) >= 0]
                halves[net] = [(min(x1 for x1, _ in side), max(x2 for _, x2 in side)) for side in (left, right)]
            # the twin that climbs alternates from one crossing to the next, so the layers even out over the block
            climbers = {net for net in spans if climbed.get(frozenset((net, twin_net(net)))) == net}
            units, crossings = channel_units(spans, halves, climbers)
            footprints = {name: [(s.slot, s.x1, s.x2) for s in unit_] for name, unit_ in units.items()}
            bases = assign_units(footprints, SHIELDED, LOPSIDED)
            segments = [(s.net, bases[name] + s.slot, s.x1, s.x2) for name, unit_ in units.items() for s in unit_]
            crossing_tracks = [(net, bases[net], climbs) for net, climbs in crossings]
            for net, climbs in crossings:
                climbed[frozenset((net, twin_net(net)))] = net if climbs else twin_net(net)
            check_crossings(channel, crossing_tracks)
            channels[channel] = (segments, crossing_tracks)

    # ROW HEIGHTS
    bases = []
    y = 0.0
    for row in range(len(rows)):
        below = track_count(channels, (row, "bottom"))
        if row:
            y += CHANNEL_GAP + CHANNEL_MARGIN + CHANNEL_PITCH * (below - 1)
        bases.append(snap(y))
        y += heights[row] + CHANNEL_MARGIN + CHANNEL_PITCH * (track_count(channels, (row, "top")) - 1)
    return Route(placed, pins, heights, spines, caps, channels, bases)


def check_crossings(channel, crossings):
    spans = sorted((base, base + CROSS_SLOT, net) for net, base, _ in crossings)
    for (low, high, net), (other_low, _, other) in zip(spans, spans[1:]):
        if other_low <= high:
            raise RuntimeError(f"crossovers of {net} and {other} overlap in channel {channel}")


def track_count(channels, channel):
    segments = channels[channel][0]
    return max((track for _, track, _, _ in segments), default=0) + 1


def track_of(channels, channel, net, x):
    """Track of the segment of a net that holds x."""
    found = [(min(abs(x - x1), abs(x - x2)) if not x1 - 0.01 <= x <= x2 + 0.01 else -1, track)
             for name, track, x1, x2 in channels[channel][0] if name == net]
    if not found:
        raise RuntimeError(f"{net} has no track in channel {channel}")
    distance, track = min(found)
    if distance > 0:
        raise RuntimeError(f"{net} at {x} lies on no segment of channel {channel}")
    return track


def track_y(routing, channel, track):
    row, side = channel
    base = routing.bases[row]
    if side == "top":
        return snap(base + routing.heights[row] + CHANNEL_MARGIN + CHANNEL_PITCH * track)
    return snap(base - CHANNEL_MARGIN - CHANNEL_PITCH * track)


# MAGIC SCRIPT
def box(x1, y1, x2, y2):
    return f"box {snap(min(x1, x2)):.3f}um {snap(min(y1, y2)):.3f}um {snap(max(x1, x2)):.3f}um {snap(max(y1, y2)):.3f}um"


def paint(layer, x1, y1, x2, y2):
    return [box(x1, y1, x2, y2), f"paint {layer}"]


def via1(x, y):
    half = PAD / 2
    return (paint("metal1", x - half, y - half - 0.03, x + half, y + half + 0.03)
            + paint("metal2", x - half - 0.03, y - half, x + half + 0.03, y + half)
            + paint("via1", x - half, y - half, x + half, y + half))


def via2(x, y):
    return (paint("metal2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            + paint("metal3", x - SPINE_WIDTH / 2, y - 0.2, x + SPINE_WIDTH / 2, y + 0.2)
            + paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14))


def via3(x, y):
    return (paint("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            + paint("metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            + paint("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16))


def via23(x, y):
    # taller metal3 pad, since a bare via2 and via3 stack is below the metal3 minimum area
    return via2(x, y) + via3(x, y) + paint("metal3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)


def comparator_script(rows, shapes, cap, cell_folder, gds):
    routing = route(rows, shapes, cap)
    channels = routing.channels
    lines = ["drc off", "snap internal", f"addpath {cell_folder}", f"load {COMPARATOR}"]

    # DEVICES
    for spot in routing.placed:
        shape = shapes[cell_key(spot.device)]
        origin = spot.x + um(shape.bbox[2]) if spot.device.flip else spot.x - um(shape.bbox[0])
        orientation = "h " if spot.device.flip else ""
        y = routing.bases[spot.row] - um(shape.bbox[1])
        lines += [f"getcell {shape.cell} {orientation}child 0 0 parent {origin:.3f}um {y:.3f}um",
                  f"identify {spot.device.name}"]

    # GATE BARS
    for spot in routing.placed:
        shape = shapes[cell_key(spot.device)]
        if len(shape.gates) > 1:
            first, last = shape.gates[0], shape.gates[-1]
            x1, y1, x2, y2 = oriented((first[0], first[1], last[2], first[3]), shape, spot.device, spot.x)
            base = routing.bases[spot.row]
            lines += paint("metal1", x1, y1 + base, x2, y2 + base)

    # WELLS
    for row, groups in enumerate(rows):
        for kind, well, members in groups:
            if kind != "pfet":
                continue
            spots = [p for p in routing.placed if p.row == row and p.device in members]
            x1 = spots[0].x - 0.27
            x2 = spots[-1].x + width(shapes[cell_key(spots[-1].device)]) + 0.27
            top = max(height(shapes[cell_key(p.device)]) for p in spots)
            base = routing.bases[row]
            lines += paint("nwell", x1, base - 0.27, x2, base + top + 0.27)

    # PIN STUBS
    for pin in routing.pins:
        if pin.y is None:
            continue
        centre = (pin.x1 + pin.x2) / 2
        y = track_y(routing, pin.channel, track_of(channels, pin.channel, pin.net, centre))
        lines += paint("metal1", pin.x1, pin.y + routing.bases[pin.channel[0]], pin.x2, y)
        lines += via1(centre, y)

    # TRACKS
    for channel, (segments, _) in channels.items():
        for net, track, x1, x2 in segments:
            y = track_y(routing, channel, track)
            lines += paint("metal2", x1 - 0.2, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)

    # CROSSOVERS
    for channel, (_, crossings) in channels.items():
        for net, track, climbs in crossings:
            low, middle, high = (track_y(routing, channel, track + slot) for slot in (0, 1, CROSS_SLOT))
            side = -1 if climbs else 1
            outer, inner = side * CROSS_OUTER, -side * CROSS_INNER
            lines += via2(outer, low) + via2(inner, high)
            lines += paint("metal3", outer - SPINE_WIDTH / 2, low, outer + SPINE_WIDTH / 2, high + SPINE_WIDTH / 2)
            lines += paint("metal3", outer + side * SPINE_WIDTH / 2, high - SPINE_WIDTH / 2, inner, high + SPINE_WIDTH / 2)
            half = TRACK_WIDTH / 2
            lines += paint("metal2", -outer - half, low, -outer + half, middle)
            lines += paint("metal2", -inner - half, middle, -inner + half, high)

    # SHIELDS
    left = min(x1 for segments, _ in channels.values() for _, _, x1, _ in segments) - 0.2
    right = max(x2 for segments, _ in channels.values() for _, _, _, x2 in segments) + 0.2
    shields = []
    for row in range(len(rows) - 1):
        y = track_y(routing, (row, "top"), track_count(channels, (row, "top")) - 1) + CHANNEL_GAP / 2
        shields.append(y)
        lines += paint("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # SPINES
    for net, x, low, high in routing.spines:
        ys = [y for y in shields if net == SHIELD]
        for channel in channels:
            if low <= level(channel) <= high and any(name == net and x1 - 0.01 <= x <= x2 + 0.01
                                                     for name, _, x1, x2 in channels[channel][0]):
                ys.append(track_y(routing, channel, track_of(channels, channel, net, x)))
        if len(ys) < 2:
            raise RuntimeError(f"the spine of {net} at {x} meets fewer than two tracks")
        lines += paint("metal3", x - SPINE_WIDTH / 2, min(ys), x + SPINE_WIDTH / 2, max(ys))
        for y in ys:
            lines += via2(x, y)

    # KICK CAPS
    cap_cell, plate, contact = cap
    channel = (CAP_ROW, "bottom")
    base = routing.bases[CAP_ROW]
    cap_y = snap(base + (routing.heights[CAP_ROW] - um(plate[3] - plate[1])) / 2 - um(plate[1]))
    for name, centre, side, top, bottom, top_drop, bottom_drop in routing.caps:
        orientation = "h " if side > 0 else ""
        lines += [f"getcell {cap_cell} {orientation}child 0 0 parent {centre:.3f}um {cap_y:.3f}um", f"identify {name}"]
        inner = centre - side * (um(contact[0]) + 0.3)
        contact_y = cap_y + (um(contact[1]) + um(contact[3])) / 2
        lines += paint("metal4", inner, contact_y - 0.2, top_drop, contact_y + 0.2)
        lines += via3(top_drop, contact_y)
        top_track = track_y(routing, channel, track_of(channels, channel, top, top_drop))
        lines += paint("metal3", top_drop - SPINE_WIDTH / 2, top_track, top_drop + SPINE_WIDTH / 2, contact_y)
        lines += via2(top_drop, top_track)
        bottom_track = track_y(routing, channel, track_of(channels, channel, bottom, bottom_drop))
        lines += paint("metal3", bottom_drop - SPINE_WIDTH / 2, bottom_track, bottom_drop + SPINE_WIDTH / 2,
                       cap_y + um(plate[1]) + 0.2)
        lines += via2(bottom_drop, bottom_track)

    # PORTS
    for number, port in enumerate(COMPARATOR_PORTS, 1):
        found = sorted((level(channel), x1, track, channel) for channel, (segments, _) in channels.items()
                       for net, track, x1, _ in segments if net == port)
        if not found:
            raise RuntimeError(f"port {port} has no track")
        _, x1, track, channel = found[0]
        y = track_y(routing, channel, track)
        lines += [box(x1, y - TRACK_WIDTH / 2, x1 + 0.4, y + TRACK_WIDTH / 2), f"label {port} c metal2",
                  f"port make {number}"]

    lines += ["select top cell", "drc on", "drc catchup", "puts \"DRCCOUNT [drc list count total]\"",
              "puts \"DRCWHY [drc listall why]\"", "save", f"gds write {gds}", "quit -noprompt"]
    return lines


def build_comparator(rows=None, png=True):
    rows = comparator_rows(rows)
    folder = ROOT / "build/layout"
    cell_folder = folder / "comparator_cells"
    gds = ROOT / "build/gds" / f"{COMPARATOR}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    keyed = {}
    for device in comparator_devices(rows):
        keyed.setdefault(cell_key(device), device)
    # Magic loads a leftover cell of the same name and would paint over it
    for stale in [folder / f"{COMPARATOR}.mag", *cell_folder.glob("*.mag")]:
        stale.unlink(missing_ok=True)
    shapes = generate_cells(cell_folder, keyed)
    cap = cap_geometry(cell_folder)
    lines = comparator_script(rows, shapes, cap, cell_folder, gds)
    output = run_magic(folder, f"{COMPARATOR}.tcl", lines)
    found = re.search(r"DRCCOUNT (\d+)", output)
    if not found:
        raise RuntimeError("magic printed no DRC count")
    if png:
        picture(gds, ROOT / "doc/comparator_layout.png")
    return int(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the comparator into build/gds.")
    parser.add_argument("--png", action="store_true", help="also render it to doc/")
    args = parser.parse_args(argv)
    errors = build_comparator(png=args.png)
    print(f"{COMPARATOR}: {errors} Magic DRC errors")
    print(f"wrote {ROOT / 'build/gds' / (COMPARATOR + '.gds')}")
    if errors:
        print("Magic DRC errors in the comparator", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
