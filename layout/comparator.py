import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from layout.magic import ROOT, bounds, generate, picture, read_mag, run_magic

# COMPARATOR
COMPARATOR = "comparator"
COMPARATOR_PORTS = ["vdd", "vss", "ibias", "inp", "inn", "clk", "cmp"]
SCALE = 200  # Magic internal units per um (magscale 1 2 on sky130A)

# ROW PITCHES IN UM
GROUP_GAP = 2.0
DEVICE_GAP = 0.6
CHANNEL_PITCH = 0.6
TRACK_WIDTH = 0.32
CHANNEL_MARGIN = 1.0
INTERVAL_GAP = 0.8
SPINE_PITCH = 1.1
SPINE_WIDTH = 0.4
PAD = 0.26  # via1 and via2 drawn size in Magic
CAP_SIDE = 2.0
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
    flip: bool = False  # drawn mirrored, for the right half of the row
    source: str = ""  # schematic instance that this unit belongs to, when it is not the unit's own name


def mos(name, model, w, l, d, g, s, b, nf=1, role="", pair="", source=""):
    return Mos(name, model, w, l, d, g, s, b, nf, role, pair, False, source)


def schematic_name(device):
    return device.source or device.name


# TWINS
# The right half of the row is the left half mirrored with every twin net and twin device swapped.
NET_TWINS = [("prem", "prep"), ("xset", "xrst"), ("oset", "orst"), ("setb", "rstb"), ("q", "qb"), ("nq", "nqb"),
             ("inp", "inn")]
TWIN = {**dict(NET_TWINS), **{b: a for a, b in NET_TWINS}}
DEVICE_TWINS = {"XMPA": "XMPB", "XMPL1": "XMPL2", "XMNLA": "XMNLB", "XMNXA": "XMNXB", "XMPL3": "XMPL4",
                "XMNL5": "XMNL6", "XMNR1": "XMNR2", "XMNR3": "XMNR4", "XMPIS": "XMPIR", "XMNIS": "XMNIR",
                "XMPQ1": "XMPQ3", "XMPQ2": "XMPQ4", "XMNQ1": "XMNQ3", "XMNQ2": "XMNQ4", "XCKA": "XCKB"}
TWIN_DEVICE = {**DEVICE_TWINS, **{b: a for a, b in DEVICE_TWINS.items()}}
# output buffer nets, drawn once at the left end
LOPSIDED = {"qbuf", "cmp"}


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


# DEVICE PLAN
# One row, mirror-symmetric about the latch tail switch XMPLT, with the output buffer added at the left end. Each
# group is one row segment with its own well. Shared devices (tail sources, bias, clock buffer) are split in two
# mirrored halves. Each input pair is drawn A B B A left of the axis and B A A B right of it, with dummies at the
# outer ends, so the mirror with the twins swapped keeps the pair common-centroid wherever its group sits.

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
    preamp = [mos("XMPPD1", lvt, PREAMP_UNIT, 0.5, "tail", "tail", "tail", "tail", role="dummy", pair="preamp")]
    preamp += [unit("XMPP", letter, index, PREAMP_UNIT, 0.5, "preamp") for index, letter in enumerate("ABBA", 1)]
    latch = [mos("XMPLD1", lvt, LATCH_UNIT, 0.35, "vdd", "vdd", "vdd", "vdd", role="dummy", pair="latch")]
    latch += [unit("XMPL", letter, index, LATCH_UNIT, 0.35, "latch") for index, letter in enumerate("ABBA", 1)]
    # inner dummy keeps the gates of XMPL3 (orst) and XMPL4 (oset) away from the pair's gates
    latch += [mos("XMPLD2", lvt, LATCH_UNIT, 0.35, "vdd", "vdd", "vdd", "vdd", role="dummy", pair="latch")]
    left = [
        ("pfet", "vdd", [
            mos("XMPQ1", pfet, 0.5, 0.15, "q", "setb", "vdd", "vdd"),
            mos("XMPQ2", pfet, 0.5, 0.15, "q", "qb", "vdd", "vdd"),
        ]),
        ("nfet", "vss", [
            mos("XMNQ2", nfet, 0.5, 0.15, "nq", "qb", "vss", "vss"),
            mos("XMNQ1", nfet, 0.5, 0.15, "q", "setb", "nq", "vss"),
        ]),
        ("pfet", "vdd", [
            mos("XMPTB1", pfet, 4, 1, "ptail", "ptail", "vdd", "vdd", source="XMPTB"),
            mos("XMPT1", pfet, 4, 1, "tail", "ptail", "vdd", "vdd", nf=8, source="XMPT"),
        ]),
        ("nfet", "vss", [
            mos("XMNK11", nfet, 0.42, 0.15, "clkb", "clk", "vss", "vss", source="XMNK1"),
            mos("XMNK21", nfet, 0.5, 0.15, "clkl", "clkb", "vss", "vss", source="XMNK2"),
            mos("XMNTB1", nfet, 1, 2, "ptail", "ibias", "vss", "vss", source="XMNTB"),
            mos("XMNR1", nfet, 0.5, 0.15, "xset", "clkl", "vss", "vss", role="A", pair="reset_x"),
            mos("XMNIS", nfet, 0.42, 0.5, "setb", "oset", "vss", "vss", role="A", pair="inverter_n"),
            mos("XMNR3", nfet, 0.5, 0.15, "oset", "clkl", "vss", "vss", role="A", pair="reset_o"),
            mos("XMNL5", nfet, 2, 0.15, "oset", "orst", "vss", "vss", role="A", pair="latch_n"),
            mos("XMNXA", nfet, 1.6, 1, "prem", "prep", "vss", "vss", role="A", pair="cross"),
            mos("XMNLA", nfet, 2, 1, "prem", "prem", "vss", "vss", role="A", pair="load"),
        ]),
        ("pfet", "tail", preamp),
    ]
    # the latch tail source, clock buffer and set inverter share the latch well, so lsrc, clkl and oset stay short
    centre = [
        mos("XMPLC1", pfet, 4, 1, "lsrc", "ptail", "vdd", "vdd", nf=6, source="XMPLC"),
        mos("XMPK11", pfet, 0.5, 0.15, "clkb", "clk", "vdd", "vdd", source="XMPK1"),
        mos("XMPK21", pfet, 1, 0.15, "clkl", "clkb", "vdd", "vdd", source="XMPK2"),
        mos("XMPIS", pfet, 1, 0.15, "setb", "oset", "vdd", "vdd", role="A", pair="inverter_p"),
    ]
    centre += latch + [mos("XMPL3", pfet, 2, 0.15, "oset", "orst", "xset", "vdd", role="A", pair="latch_cross")]
    # the tail switch is split in two mirrored halves that abut on the axis, both drains at the axis; a two-finger
    # device would need its second gate contact below the diffusion
    switch = mos("XMPLT1", pfet, 0.5, 0.15, "latchtail", "clkl", "lsrc", "vdd", source="XMPLT")
    right = [(kind, well, [mirror(device) for device in reversed(members)]) for kind, well, members in reversed(left)]
    ends_left = [
        ("pfet", "vdd", [mos("XMPB2", pfet, 2, 0.15, "cmp", "qbuf", "vdd", "vdd"),
                         mos("XMPB1", pfet, 1, 0.15, "qbuf", "q", "vdd", "vdd")]),
        ("nfet", "vss", [mos("XMNB2", nfet, 1, 0.15, "cmp", "qbuf", "vss", "vss"),
                         mos("XMNB1", nfet, 0.5, 0.15, "qbuf", "q", "vss", "vss")]),
    ]
    middle = ("pfet", "vdd", centre + [switch, mirror(switch)] + [mirror(device) for device in reversed(centre)])
    return ends_left + left + [middle] + right


# nets routed first, in this order, with SHIELD_TRACKS empty tracks on either side; each takes its twin along on
# mirrored tracks. clkl goes first, next to the devices, so its stubs to the tail switch stay below the crossovers.
# vdd and vss run between the latch outputs, the preamplifier outputs and setb, so that each swinging net couples
# equally to prem and prep. Otherwise the kick of one decision is still on prem - prep at the next.
SHIELDED = ["clkl", "oset", "vdd", "prem", "vss", "setb", "q", "inp", "xset", "latchtail"]
SHIELD_TRACKS = 3
# inn sits on the 2 pF common-mode network, so a few tenths of a fF from q or qb hold a memory of the last decision
# for microseconds; inp and inn keep wider gaps
WIDE_SHIELD = {"q": 7, "inp": 14}
CROSS_NEAR = 0.3  # left net's layer change, right of the axis
CROSS_FAR = 1.1  # right net's m4 bridge, either side of the axis
# Twins that cross run on tracks this far apart. On neighbouring tracks prem and prep coupled so strongly that the
# preamplifier recovered too slowly from the latch kick.
CROSS_SLOT = 4


# kick caps sit above the preamplifier loads, top plate on the preamplifier output
CAPS = [("XCKA", "prem", "vss"), ("XCKB", "prep", "vss")]


def comparator_devices(groups=None):
    return [device for _, _, members in (groups or comparator_plan()) for device in members]


def pair_centroid(units):
    return sum(position for position, _ in units) / len(units)


def pair_slots(groups, pair):
    """Slot index and role of every unit of one matched pair, counted along the whole row."""
    row = comparator_devices(groups)
    return [(index, device.role) for index, device in enumerate(row) if device.pair == pair]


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


def schematic_total_width(groups=None):
    """Drawn width of each schematic transistor, summed over its units and fingers."""
    totals = {}
    for device in comparator_devices(groups):
        if device.role == "dummy":
            continue
        name = schematic_name(device)
        totals[name] = totals.get(name, 0) + device.w * device.nf
    return totals


# DEVICE CELLS
def cell_key(device):
    return f"{device.model}_w{device.w:g}_l{device.l:g}_nf{device.nf}".replace(".", "p")


def gencell_tcl(device, instance):
    model = f"sky130_fd_pr__{device.model}"
    return "\n".join([
        f"set params [sky130::{model}_defaults]",
        f"dict set params w {device.w:g}",
        f"dict set params l {device.l:g}",
        f"dict set params nf {device.nf}",
        "dict set params botc 0",
        "dict set params viagl 100",
        f"magic::gencell sky130::{model} {instance} {{*}}$params",
    ])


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


# PLACEMENT AND ROUTING
def um(value):
    return value / SCALE


def snap(value):
    return round(value * SCALE) / SCALE


@dataclass
class Pin:
    net: str
    x1: float
    x2: float
    y: float  # where the metal1 leaves the device
    channel: str  # top or bottom


def place(groups, shapes):
    """Lower-left x of every device and whether it ties its run's guard ring; the bboxes sit on y = 0."""
    placed = []
    x = 0.0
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
            placed.append((device, x, tie, kind, well))
            x += um(shape.bbox[2] - shape.bbox[0])
    return placed


def oriented(rect, shape, device, x):
    """A rect of a device cell in the top cell, for the cell's lower-left corner at (x, 0)."""
    x1, y1, x2, y2 = rect
    if device.flip:
        x1, x2 = -x2, -x1
        offset = x + um(shape.bbox[2])
    else:
        offset = x - um(shape.bbox[0])
    return snap(um(x1) + offset), snap(um(y1) - um(shape.bbox[1])), snap(um(x2) + offset), snap(um(y2) - um(shape.bbox[1]))


def device_pins(device, x, tie, shapes):
    shape = shapes[cell_key(device)]
    pins = []
    for index, rect in enumerate(shape.stripes):
        net = device.s if index % 2 == 0 else device.d
        x1, y1, x2, _ = oriented(rect, shape, device, x)
        pins.append(Pin(net, x1, x2, y1, "bottom"))
    first, last = shape.gates[0], shape.gates[-1]
    centre = (first[0] + last[2]) // 2
    half = min(first[2] - first[0], 60) // 2
    x1, _, x2, y2 = oriented((centre - half, first[1], centre + half, first[3]), shape, device, x)
    pins.append(Pin(device.g, x1, x2, y2, "top"))
    if tie:
        x1, y1, x2, _ = oriented(shape.tie, shape, device, x)
        pins.append(Pin(device.b, x1, x2, y1, "bottom"))
    return pins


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


def choose_spine(target, low, high, taken):
    steps = int((high - low) / 0.05) + 1
    candidates = sorted((snap(low + 0.05 * step) for step in range(steps)), key=lambda x: (abs(x - target), x))
    for x in candidates:
        if all(abs(x - other) >= SPINE_PITCH for other in taken):
            return x
    raise RuntimeError(f"no free spine between {low} and {high}")


@dataclass
class Segment:
    net: str
    slot: int
    x1: float
    x2: float


def channel_units(spans, axis):
    """Groups the spans of one channel into track units; twins share a unit, mirrored about the axis.

    Twins that both reach across the axis take two tracks: the left net runs on the first left of the crossover
    and on the second right of it, the right net the other way round."""
    units = {}
    crossings = []
    for net in sorted(spans):
        twin = twin_net(net)
        if twin != net and twin in spans:
            if sum(spans[net]) > sum(spans[twin]):
                continue
            (l1, l2), (r1, r2) = spans[net], spans[twin]
            if l2 < axis - INTERVAL_GAP / 2 and r1 > axis + INTERVAL_GAP / 2:
                units[net] = [Segment(net, 0, l1, l2), Segment(twin, 0, r1, r2)]
                continue
            if l2 < axis + CROSS_FAR + 0.4 or r1 > axis - CROSS_FAR - 0.4:
                raise RuntimeError(f"{net} and {twin} cross the axis too little for a crossover")
            units[net] = [Segment(net, 0, l1, axis + CROSS_NEAR), Segment(net, CROSS_SLOT, axis + CROSS_NEAR, l2),
                          Segment(twin, 0, axis + CROSS_FAR, r2), Segment(twin, CROSS_SLOT, r1, axis - CROSS_FAR)]
            crossings.append(net)
        else:
            units[net] = [Segment(net, 0, *spans[net])]
    return units, crossings


def route(groups, shapes, cap):
    placed = place(groups, shapes)
    pins = [pin for device, x, tie, _, _ in placed for pin in device_pins(device, x, tie, shapes)]
    row_top = max(um(shapes[cell_key(device)].bbox[3] - shapes[cell_key(device)].bbox[1]) for device, *_ in placed)

    def middle(name):
        return [x + um(shapes[cell_key(d)].bbox[2] - shapes[cell_key(d)].bbox[0]) / 2
                for d, x, *_ in placed if d.name == name][0]

    axis = snap((middle("XMPLT1") + middle("XMPLT2")) / 2)

    def reflect(x):
        return snap(2 * axis - x)

    # kick caps above the preamplifier loads, mirrored; both top plates leave on the outer side
    plate = cap[1]
    half = um(plate[2] - plate[0]) / 2
    taken = [axis - SPINE_PITCH, axis, axis + SPINE_PITCH]
    caps = []
    for (name, top, bottom), side in zip(CAPS, (-1, 1)):
        centre = snap(middle("XMNLA")) if side < 0 else reflect(middle("XMNLA"))
        top_drop = snap(centre + side * (half + 1.6))
        caps.append((name, centre, side, top, bottom, top_drop, centre))
        taken += [top_drop, centre]
        pins += [Pin(top, top_drop - 0.2, top_drop + 0.2, None, "top"), Pin(bottom, centre - 0.2, centre + 0.2, None, "top")]

    # spines first, so the channel spans can hold them; a left net and its twin, or a net that is its own mirror
    # image, get one on each side
    spines = []
    needed = sorted({pin.net for pin in pins if len({p.channel for p in pins if p.net == pin.net}) == 2},
                    key=lambda net: (net in LOPSIDED, net))
    for net in needed:
        xs = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net]
        drains = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net and pin.channel == "bottom"]
        if net in LOPSIDED:
            x = choose_spine(sum(drains) / len(drains), min(xs) - 3, max(xs) + 3, taken)
            taken.append(x)
            spines.append((net, x))
            continue
        if net in TWIN and sum(xs) / len(xs) > axis:
            continue
        xs = [x for x in xs if x < axis - 1]
        drains = [x for x in drains if x < axis - 1] or xs
        x = choose_spine(sum(drains) / len(drains), min(xs) - 3, min(max(xs) + 3, axis - 2 * SPINE_PITCH),
                         taken + [reflect(other) for other in taken])
        taken += [x, reflect(x)]
        spines += [(net, x), (twin_net(net), reflect(x))]

    channels = {}
    for channel in ("top", "bottom"):
        spans = {}
        for pin in pins:
            if pin.channel == channel:
                x1, x2 = spans.get(pin.net, (pin.x1, pin.x2))
                spans[pin.net] = (min(x1, pin.x1), max(x2, pin.x2))
        for net, x in spines:
            x1, x2 = spans.get(net, (x, x))
            spans[net] = (min(x1, x - SPINE_WIDTH / 2), max(x2, x + SPINE_WIDTH / 2))
        for port in COMPARATOR_PORTS:
            if port in spans and port not in TWIN:
                x1, x2 = spans[port]
                spans[port] = (x1, max(x2, x1 + 1.0))
        units, crossings = channel_units(spans, axis)
        footprints = {name: [(segment.slot, segment.x1, segment.x2) for segment in unit] for name, unit in units.items()}
        bases = assign_units(footprints, SHIELDED, LOPSIDED)
        segments = [(segment.net, bases[name] + segment.slot, segment.x1, segment.x2)
                    for name, unit in units.items() for segment in unit]
        channels[channel] = (segments, [(net, bases[net]) for net in crossings])
    return placed, pins, row_top, spines, caps, channels, axis


def track_of(channels, channel, net, x):
    """Track of the segment of a net that holds x."""
    found = [(min(abs(x - x1), abs(x - x2)) if not x1 - 0.01 <= x <= x2 + 0.01 else -1, track)
             for name, track, x1, x2 in channels[channel][0] if name == net]
    if not found:
        raise RuntimeError(f"{net} has no track in the {channel} channel")
    distance, track = min(found)
    if distance > 0:
        raise RuntimeError(f"{net} at {x} lies on no segment of the {channel} channel")
    return track


def track_y(channel, track, row_top):
    if channel == "top":
        return snap(row_top + CHANNEL_MARGIN + CHANNEL_PITCH * track)
    return snap(-CHANNEL_MARGIN - CHANNEL_PITCH * track)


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


def comparator_script(groups, shapes, cap, cell_folder, gds):
    placed, pins, row_top, spines, caps, channels, axis = route(groups, shapes, cap)
    lines = ["drc off", "snap internal", f"addpath {cell_folder}", f"load {COMPARATOR}"]

    # DEVICES
    for device, x, _, _, _ in placed:
        shape = shapes[cell_key(device)]
        origin = x + um(shape.bbox[2]) if device.flip else x - um(shape.bbox[0])
        orientation = "h " if device.flip else ""
        lines += [f"getcell {shape.cell} {orientation}child 0 0 parent {origin:.3f}um {-um(shape.bbox[1]):.3f}um",
                  f"identify {device.name}"]

    # GATE BARS
    for device, x, _, _, _ in placed:
        shape = shapes[cell_key(device)]
        if len(shape.gates) > 1:
            first, last = shape.gates[0], shape.gates[-1]
            lines += paint("metal1", *oriented((first[0], first[1], last[2], first[3]), shape, device, x))

    # WELLS
    for kind, well, members in groups:
        spots = [(x, shapes[cell_key(d)]) for d, x, *_ in placed if d in members]
        if kind == "pfet":
            x1 = spots[0][0] - 0.27
            x2 = spots[-1][0] + um(spots[-1][1].bbox[2] - spots[-1][1].bbox[0]) + 0.27
            y2 = max(um(shape.bbox[3] - shape.bbox[1]) for _, shape in spots) + 0.27
            lines += paint("nwell", x1, -0.27, x2, y2)

    # PIN STUBS
    for pin in pins:
        if pin.y is None:
            continue
        centre = (pin.x1 + pin.x2) / 2
        y = track_y(pin.channel, track_of(channels, pin.channel, pin.net, centre), row_top)
        lines += paint("metal1", pin.x1, pin.y, pin.x2, y)
        lines += via1(centre, y)

    # TRACKS
    for channel, (segments, _) in channels.items():
        for net, track, x1, x2 in segments:
            y = track_y(channel, track, row_top)
            lines += paint("metal2", x1 - 0.2, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)

    # CROSSOVERS
    # The left net changes track on metal3 just right of the axis, the right net bridges over it on metal4.
    for channel, (_, crossings) in channels.items():
        for net, track in crossings:
            low, high = track_y(channel, track, row_top), track_y(channel, track + CROSS_SLOT, row_top)
            near, far = axis + CROSS_NEAR, axis + CROSS_FAR
            lines += via2(near, low) + via2(near, high)
            lines += paint("metal3", near - SPINE_WIDTH / 2, low, near + SPINE_WIDTH / 2, high)
            lines += via23(far, low) + via23(2 * axis - far, high)
            lines += paint("metal4", far - 0.2, low, far + 0.2, high)
            lines += paint("metal4", 2 * axis - far - 0.2, high - 0.2, far + 0.2, high + 0.2)

    # SPINES
    for net, x in spines:
        top = track_y("top", track_of(channels, "top", net, x), row_top)
        bottom = track_y("bottom", track_of(channels, "bottom", net, x), row_top)
        lines += paint("metal3", x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top)
        lines += via2(x, top) + via2(x, bottom)

    # KICK CAPS
    cap_cell, plate, contact = cap
    highest = max(track for _, track, _, _ in channels["top"][0])
    cap_y = snap(track_y("top", highest, row_top) + 1.5 - um(plate[1]))
    for name, centre, side, top, bottom, top_drop, bottom_drop in caps:
        orientation = "h " if side > 0 else ""
        lines += [f"getcell {cap_cell} {orientation}child 0 0 parent {centre:.3f}um {cap_y:.3f}um", f"identify {name}"]
        inner = centre - side * (um(contact[0]) + 0.3)
        contact_y = cap_y + (um(contact[1]) + um(contact[3])) / 2
        lines += paint("metal4", inner, contact_y - 0.2, top_drop, contact_y + 0.2)
        lines += via3(top_drop, contact_y)
        top_track = track_y("top", track_of(channels, "top", top, top_drop), row_top)
        lines += paint("metal3", top_drop - SPINE_WIDTH / 2, top_track, top_drop + SPINE_WIDTH / 2, contact_y)
        lines += via2(top_drop, top_track)
        bottom_track = track_y("top", track_of(channels, "top", bottom, bottom_drop), row_top)
        lines += paint("metal3", bottom_drop - SPINE_WIDTH / 2, bottom_track, bottom_drop + SPINE_WIDTH / 2,
                       cap_y + um(plate[1]))
        lines += via2(bottom_drop, bottom_track)

    # COMPARATOR_PORTS
    for number, port in enumerate(COMPARATOR_PORTS, 1):
        for channel in ("top", "bottom"):
            found = sorted((x1, track) for net, track, x1, _ in channels[channel][0] if net == port)
            if found:
                break
        x1, track = found[0]
        y = track_y(channel, track, row_top)
        lines += [box(x1, y - TRACK_WIDTH / 2, x1 + 0.4, y + TRACK_WIDTH / 2), f"label {port} c metal2",
                  f"port make {number}"]

    lines += ["select top cell", "drc on", "drc catchup", "puts \"DRCCOUNT [drc list count total]\"", "puts \"DRCWHY [drc listall why]\"",
              "save", f"gds write {gds}", "quit -noprompt"]
    return lines


def build_comparator(groups=None, png=True):
    groups = groups or comparator_plan()
    folder = ROOT / "build/layout"
    cell_folder = folder / "comparator_cells"
    gds = ROOT / "build/gds" / f"{COMPARATOR}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    keyed = {}
    for device in comparator_devices(groups):
        keyed.setdefault(cell_key(device), device)
    # Magic loads a leftover cell of the same name and would paint over it
    for stale in [folder / f"{COMPARATOR}.mag", *cell_folder.glob("*.mag")]:
        stale.unlink(missing_ok=True)
    shapes = generate_cells(cell_folder, keyed)
    cap = cap_geometry(cell_folder)
    lines = comparator_script(groups, shapes, cap, cell_folder, gds)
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
