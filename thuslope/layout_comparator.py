"""Comparator layout: a device plan, a small channel router and the Magic script drawn from them."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "comparator"
PORTS = ["vdd", "vss", "ibias", "inp", "inn", "clk", "cmp"]
SCALE = 200  # Magic internal units per um (magscale 1 2 on sky130A)

# ROW PITCHES IN UM
GROUP_GAP = 2.0
DEVICE_GAP = 0.6
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
CHANNEL_MARGIN = 1.0
INTERVAL_GAP = 0.8
SPINE_PITCH = 1.1
SPINE_WIDTH = 0.4
PAD = 0.26  # via1 and via2 drawn size in Magic
CAP_SIDE = 2.0


@dataclass(frozen=True)
class Device:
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
    flip: bool = False  # drawn mirrored, for the right half of a symmetric group


def mos(name, model, w, l, d, g, s, b, nf=1, role="", pair="", flip=False):
    return Device(name, model, w, l, d, g, s, b, nf, role, pair, flip)


def mirrored(devices):
    return [Device(**{**device.__dict__, "flip": True}) for device in devices]


def pair_units(prefix, pattern, model, w, l, a, b, dummy, bulk, pair):
    """Units of a common-centroid pair in row order; a and b are (drain, gate, source) of each half."""
    units = []
    counts = {"A": 0, "B": 0, "D": 0}
    for letter in pattern:
        counts[letter] += 1
        index = counts[letter]
        if letter == "D":
            units.append(mos(f"{prefix}D{index}", model, w, l, dummy, dummy, dummy, bulk, role="dummy", pair=pair))
        else:
            drain, gate, source = a if letter == "A" else b
            units.append(mos(f"{prefix}{letter}{index}", model, w, l, drain, gate, source, bulk, role=letter, pair=pair))
    return units


# DEVICE PLAN
# Each group is one row segment with its own well; devices of equal geometry in a group abut and share their rings.
# The latch is mirrored about one axis, right half drawn flipped, so each of its nets sees the same wiring as its twin.
def plan():
    lvt = "pfet_01v8_lvt"
    preamp_pair = pair_units("XMPP", "DABBAD", lvt, 2.5, 0.5, ("prem", "inp", "tail"), ("prep", "inn", "tail"),
                             "tail", "tail", "preamp")
    latch_pair = pair_units("XMPL", "DABBAD", lvt, 4, 0.35, ("xset", "prem", "latchtail"),
                            ("xrst", "prep", "latchtail"), "vdd", "vdd", "latch")
    nfet = "nfet_01v8"
    pfet = "pfet_01v8"
    groups = [
        ("pfet", "tail", preamp_pair[:3] + mirrored(preamp_pair[3:])),
        ("nfet", "vss", [
            mos("XMNXA", nfet, 0.8, 1, "prem", "prep", "vss", "vss", role="A", pair="cross"),
            mos("XMNLA", nfet, 1, 1, "prem", "prem", "vss", "vss", role="A", pair="load"),
            *mirrored([mos("XMNLB", nfet, 1, 1, "prep", "prep", "vss", "vss", role="B", pair="load"),
                       mos("XMNXB", nfet, 0.8, 1, "prep", "prem", "vss", "vss", role="B", pair="cross")]),
            mos("XMNTB", nfet, 2, 2, "ptail", "ibias", "vss", "vss"),
        ]),
        ("pfet", "vdd", [
            mos("XMPTB", pfet, 4, 1, "ptail", "ptail", "vdd", "vdd", nf=2),
            mos("XMPT", pfet, 4, 1, "tail", "ptail", "vdd", "vdd", nf=8),
            mos("XMPLC", pfet, 4, 1, "lsrc", "ptail", "vdd", "vdd", nf=8),
        ]),
        ("nfet", "vss", [
            mos("XMNIR", nfet, 0.42, 0.5, "rstb", "orst", "vss", "vss", role="A", pair="inverter_n"),
            mos("XMNR3", nfet, 0.5, 0.15, "oset", "clkl", "vss", "vss", role="A", pair="reset_o"),
            mos("XMNR1", nfet, 0.5, 0.15, "xset", "clkl", "vss", "vss", role="A", pair="reset_x"),
            mos("XMNL5", nfet, 2, 0.15, "oset", "orst", "vss", "vss", role="A", pair="latch_n"),
        ]),
        ("pfet", "vdd", [
            mos("XMPIR", pfet, 1, 0.15, "rstb", "orst", "vdd", "vdd", role="A", pair="inverter_p"),
            mos("XMPL3", pfet, 2, 0.15, "oset", "orst", "xset", "vdd", role="A", pair="latch_cross"),
            *latch_pair[:3],
            mos("XMPLT", pfet, 1, 0.15, "latchtail", "clkl", "lsrc", "vdd"),
            *mirrored(latch_pair[3:]),
            *mirrored([mos("XMPL4", pfet, 2, 0.15, "orst", "oset", "xrst", "vdd", role="B", pair="latch_cross"),
                       mos("XMPIS", pfet, 1, 0.15, "setb", "oset", "vdd", "vdd", role="B", pair="inverter_p")]),
        ]),
        ("nfet", "vss", mirrored([
            mos("XMNL6", nfet, 2, 0.15, "orst", "oset", "vss", "vss", role="B", pair="latch_n"),
            mos("XMNR2", nfet, 0.5, 0.15, "xrst", "clkl", "vss", "vss", role="B", pair="reset_x"),
            mos("XMNR4", nfet, 0.5, 0.15, "orst", "clkl", "vss", "vss", role="B", pair="reset_o"),
            mos("XMNIS", nfet, 0.42, 0.5, "setb", "oset", "vss", "vss", role="B", pair="inverter_n"),
        ])),
        ("pfet", "vdd", [
            mos("XMPK1", pfet, 1, 0.15, "clkb", "clk", "vdd", "vdd"),
            mos("XMPK2", pfet, 2, 0.15, "clkl", "clkb", "vdd", "vdd"),
            mos("XMPQ1", pfet, 0.5, 0.15, "q", "setb", "vdd", "vdd"),
            mos("XMPQ2", pfet, 0.5, 0.15, "q", "qb", "vdd", "vdd"),
            mos("XMPQ3", pfet, 0.5, 0.15, "qb", "rstb", "vdd", "vdd"),
            mos("XMPQ4", pfet, 0.5, 0.15, "qb", "q", "vdd", "vdd"),
            mos("XMPB1", pfet, 1, 0.15, "qbuf", "q", "vdd", "vdd"),
            mos("XMPB2", pfet, 2, 0.15, "cmp", "qbuf", "vdd", "vdd"),
        ]),
        ("nfet", "vss", [
            mos("XMNK1", nfet, 0.5, 0.15, "clkb", "clk", "vss", "vss"),
            mos("XMNK2", nfet, 1, 0.15, "clkl", "clkb", "vss", "vss"),
            mos("XMNQ1", nfet, 0.5, 0.15, "q", "setb", "nq", "vss"),
            mos("XMNQ2", nfet, 0.5, 0.15, "nq", "qb", "vss", "vss"),
            mos("XMNQ3", nfet, 0.5, 0.15, "qb", "rstb", "nqb", "vss"),
            mos("XMNQ4", nfet, 0.5, 0.15, "nqb", "q", "vss", "vss"),
            mos("XMNB1", nfet, 0.5, 0.15, "qbuf", "q", "vss", "vss"),
            mos("XMNB2", nfet, 1, 0.15, "cmp", "qbuf", "vss", "vss"),
        ]),
    ]
    return groups


# nets routed first, low in their channel and with SHIELD_TRACKS tracks on either side empty, so that their coupling
# stays small and close to their twin's; a fraction of a fF from the clock on one latch node is millivolts of offset
SHIELDED = ["oset", "orst", "xset", "xrst", "latchtail", "prem", "prep", "setb", "rstb"]
TWINS = {"oset": "orst", "xset": "xrst", "setb": "rstb", "prem": "prep"}
SHIELD_TRACKS = 3


# kick caps sit above the preamplifier loads, top plate on the preamplifier output
CAPS = [("XCKA", "prem", "vss"), ("XCKB", "prep", "vss")]


def devices(groups=None):
    return [device for _, _, members in (groups or plan()) for device in members]


def centroid(units):
    return sum(position for position, _ in units) / len(units)


def pair_slots(groups, pair):
    """Slot index and role of every unit of one matched pair, counted along its own group."""
    for _, _, members in groups:
        slots = [(index, device.role) for index, device in enumerate(members) if device.pair == pair]
        if slots:
            return slots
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


def schematic_total_width(groups=None):
    """Drawn width of each schematic transistor, summed over its units and fingers."""
    totals = {}
    for device in devices(groups):
        if device.role == "dummy":
            continue
        name = device.name
        if device.pair in ("preamp", "latch"):
            name = {"preamp": {"A": "XMPA", "B": "XMPB"}, "latch": {"A": "XMPL1", "B": "XMPL2"}}[device.pair][device.role]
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


def read_mag(path):
    layers = {}
    current = None
    properties = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"<< (\S+) >>", line)
        if found:
            current = found.group(1)
            continue
        if line.startswith("rect ") and current:
            layers.setdefault(current, []).append(tuple(int(value) for value in line.split()[1:5]))
        elif line.startswith("string ") and current == "properties":
            _, key, value = line.split(" ", 2)
            properties[key] = value
    return layers, properties


@dataclass
class Geometry:
    cell: str
    bbox: tuple
    stripes: list  # metal1 of source and drain contacts, left to right
    gates: list  # metal1 of gate contacts, left to right
    tie: tuple  # metal1 on the left side of the guard ring


def geometry(cell, path):
    layers, properties = read_mag(path)
    bbox = tuple(int(value) for value in properties["FIXED_BBOX"].split())
    diffc = sorted(layers.get("ndiffc", []) + layers.get("pdiffc", []))
    stripes = [(x1 - 6, y1 - 12, x2 + 6, y2 + 12) for x1, y1, x2, y2 in diffc]
    gates = sorted((x1 - 12, y1 - 6, x2 + 12, y2 + 6) for x1, y1, x2, y2 in layers["polycont"])
    left = min(rect[0] for rect in layers["metal1"])
    ring = [rect for rect in layers["metal1"] if rect[0] == left]
    tie = (left, min(rect[1] for rect in ring), max(rect[2] for rect in ring), max(rect[3] for rect in ring))
    return Geometry(cell, bbox, stripes, gates, tie)


def generate_cells(folder, keyed):
    """Draws each distinct device once and reads back where its terminals are."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["drc off", "load cellgen", "box 0 0 0 0"]
    for key, device in keyed.items():
        lines += [gencell_tcl(device, key)]
    lines += ["writeall force", "quit -noprompt"]
    run_magic(folder, "cells.tcl", lines)
    found = {}
    use = re.compile(r"use (\S+)\s+(\S+)")
    for line in (folder / "cellgen.mag").read_text().splitlines():
        match = use.match(line)
        if match:
            found[match.group(2)] = match.group(1)
    return {key: geometry(found[key], folder / f"{found[key]}.mag") for key in keyed}


def cap_geometry(folder):
    lines = ["drc off", "load capgen", "box 0 0 0 0", "set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]",
             f"dict set params w {CAP_SIDE:g}", f"dict set params l {CAP_SIDE:g}", "dict set params bconnect 0",
             "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 kick {*}$params", "writeall force", "quit -noprompt"]
    run_magic(folder, "caps.tcl", lines)
    cell = re.search(r"use (\S+)\s+kick", (folder / "capgen.mag").read_text()).group(1)
    layers, _ = read_mag(folder / f"{cell}.mag")
    plate = bounds(layers["metal3"])
    contact = bounds(layers["mimcapcontact"])
    return cell, plate, contact


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def run_magic(folder, name, lines):
    script = folder / name
    script.write_text("\n".join(lines) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed on {script}, see {name}.log")
    return result.stdout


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
    middle = shape.gates[len(shape.gates) // 2]
    centre = (middle[0] + middle[2]) // 2
    half = min(middle[2] - middle[0], 60) // 2
    x1, _, x2, y2 = oriented((centre - half, middle[1], centre + half, middle[3]), shape, device, x)
    pins.append(Pin(device.g, x1, x2, y2, "top"))
    if tie:
        x1, y1, x2, _ = oriented(shape.tie, shape, device, x)
        pins.append(Pin(device.b, x1, x2, y1, "bottom"))
    return pins


def assign_tracks(intervals, shielded=()):
    """Left-edge track assignment; intervals is {net: (x1, x2)}, returns {net: track}.

    Shielded nets go first, in the order given, and keep SHIELD_TRACKS tracks on either side empty."""
    tracks = []

    def fits(track, x1, x2, guarded):
        for other in range(track - SHIELD_TRACKS, track + SHIELD_TRACKS + 1):
            if other < 0 or other >= len(tracks):
                continue
            for start, end, shield in tracks[other]:
                apart = end + INTERVAL_GAP <= x1 or x2 + INTERVAL_GAP <= start
                if not apart and (other == track or guarded or shield):
                    return False
        return True

    order = [net for net in shielded if net in intervals]
    order += sorted((net for net in intervals if net not in order), key=lambda net: (intervals[net][0], net))
    result = {}
    for net in order:
        x1, x2 = intervals[net]
        guarded = net in shielded
        track = 0
        while not fits(track, x1, x2, guarded):
            track += 1
        while len(tracks) <= track:
            tracks.append([])
        tracks[track].append((x1, x2, guarded))
        result[net] = track
    return result


def choose_spine(target, low, high, taken):
    steps = int((high - low) / 0.05) + 1
    candidates = sorted((snap(low + 0.05 * step) for step in range(steps)), key=lambda x: (abs(x - target), x))
    for x in candidates:
        if all(abs(x - other) >= SPINE_PITCH for other in taken):
            return x
    raise RuntimeError(f"no free spine between {low} and {high}")


def route(groups, shapes, cap):
    placed = place(groups, shapes)
    pins = [pin for device, x, tie, _, _ in placed for pin in device_pins(device, x, tie, shapes)]
    row_top = max(um(shapes[cell_key(device)].bbox[3] - shapes[cell_key(device)].bbox[1]) for device, *_ in placed)

    # kick caps above the preamplifier loads, mirrored about the load pair
    loads = [x + um(shapes[cell_key(d)].bbox[2] - shapes[cell_key(d)].bbox[0]) / 2
             for d, x, *_ in placed if d.name in ("XMNLA", "XMNLB")]
    axis = sum(loads) / 2

    # kick caps above the preamplifier loads; the second is mirrored, so both top plates leave on the outer side
    plate = cap[1]
    half = um(plate[2] - plate[0]) / 2
    taken = []
    caps = []
    for (name, top, bottom), side in zip(CAPS, (-1, 1)):
        centre = snap(axis + side * (half + 1.5))
        top_drop = snap(centre + side * (half + 1.6))
        caps.append((name, centre, side, top, bottom, top_drop, centre))
        taken += [top_drop, centre]
        pins += [Pin(top, top_drop - 0.2, top_drop + 0.2, None, "top"), Pin(bottom, centre - 0.2, centre + 0.2, None, "top")]

    # spines first, so the channel intervals can hold them
    latch_axis = [x + um(shapes[cell_key(d)].bbox[2] - shapes[cell_key(d)].bbox[0]) / 2
                  for d, x, *_ in placed if d.name == "XMPLT"][0]
    spines = []
    needed = [net for net in sorted({pin.net for pin in pins}) if len({pin.channel for pin in pins if pin.net == net}) == 2]
    needed.sort(key=lambda net: net not in ("oset", "xset"))
    for net in needed:
        if net in dict(spines):
            continue
        xs = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net]
        twin = TWINS.get(net)
        if twin in needed and net in ("oset", "xset"):
            x = choose_spine(sum(xs) / len(xs), min(xs) - 3, max(xs) + 3,
                             taken + [2 * latch_axis - other for other in taken])
            taken += [x, snap(2 * latch_axis - x)]
            spines += [(net, x), (twin, snap(2 * latch_axis - x))]
            continue
        # near the drains, so a clock that enters the latch only as a gate keeps its spine out of it
        drains = [(pin.x1 + pin.x2) / 2 for pin in pins if pin.net == net and pin.channel == "bottom"]
        x = choose_spine(sum(drains) / len(drains), min(xs) - 3, max(xs) + 3, taken)
        taken.append(x)
        spines.append((net, x))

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
        for port in PORTS:
            if port in spans:
                x1, x2 = spans[port]
                spans[port] = (x1, max(x2, x1 + 1.0))
        channels[channel] = (spans, assign_tracks(spans, SHIELDED))
    return placed, pins, row_top, spines, caps, channels


def track_y(channel, track, row_top):
    if channel == "top":
        return snap(row_top + CHANNEL_MARGIN + TRACK_PITCH * track)
    return snap(-CHANNEL_MARGIN - TRACK_PITCH * track)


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


def script(groups, shapes, cap, cell_folder, gds):
    placed, pins, row_top, spines, caps, channels = route(groups, shapes, cap)
    lines = ["drc off", "snap internal", f"addpath {cell_folder}", f"load {CELL}"]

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
        spans, tracks = channels[pin.channel]
        y = track_y(pin.channel, tracks[pin.net], row_top)
        centre = (pin.x1 + pin.x2) / 2
        lines += paint("metal1", pin.x1, pin.y, pin.x2, y)
        lines += via1(centre, y)

    # TRACKS
    for channel, (spans, tracks) in channels.items():
        for net, (x1, x2) in spans.items():
            y = track_y(channel, tracks[net], row_top)
            lines += paint("metal2", x1 - 0.2, y - TRACK_WIDTH / 2, x2 + 0.2, y + TRACK_WIDTH / 2)

    # SPINES
    for net, x in spines:
        top = track_y("top", channels["top"][1][net], row_top)
        bottom = track_y("bottom", channels["bottom"][1][net], row_top)
        lines += paint("metal3", x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top)
        lines += via2(x, top) + via2(x, bottom)

    # KICK CAPS
    cap_cell, plate, contact = cap
    cap_y = snap(track_y("top", max(channels["top"][1].values()), row_top) + 1.5 - um(plate[1]))
    for name, centre, side, top, bottom, top_drop, bottom_drop in caps:
        orientation = "h " if side > 0 else ""
        lines += [f"getcell {cap_cell} {orientation}child 0 0 parent {centre:.3f}um {cap_y:.3f}um", f"identify {name}"]
        inner = centre - side * (um(contact[0]) + 0.3)
        contact_y = cap_y + (um(contact[1]) + um(contact[3])) / 2
        lines += paint("metal4", inner, contact_y - 0.2, top_drop, contact_y + 0.2)
        lines += via3(top_drop, contact_y)
        top_track = track_y("top", channels["top"][1][top], row_top)
        lines += paint("metal3", top_drop - SPINE_WIDTH / 2, top_track, top_drop + SPINE_WIDTH / 2, contact_y)
        lines += via2(top_drop, top_track)
        bottom_track = track_y("top", channels["top"][1][bottom], row_top)
        lines += paint("metal3", bottom_drop - SPINE_WIDTH / 2, bottom_track, bottom_drop + SPINE_WIDTH / 2,
                       cap_y + um(plate[1]))
        lines += via2(bottom_drop, bottom_track)

    # PORTS
    for number, port in enumerate(PORTS, 1):
        channel = "top" if port in channels["top"][0] else "bottom"
        x1, _ = channels[channel][0][port]
        y = track_y(channel, channels[channel][1][port], row_top)
        lines += [box(x1, y - TRACK_WIDTH / 2, x1 + 0.4, y + TRACK_WIDTH / 2), f"label {port} c metal2",
                  f"port make {number}"]

    lines += ["select top cell", "drc on", "drc catchup", "puts \"DRCCOUNT [drc list count total]\"", "puts \"DRCWHY [drc listall why]\"",
              "save", f"gds write {gds}", "quit -noprompt"]
    return lines


def build(groups=None, png=True):
    groups = groups or plan()
    folder = ROOT / "build/layout"
    cell_folder = folder / "comparator_cells"
    gds = ROOT / "build/gds" / f"{CELL}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    keyed = {}
    for device in devices(groups):
        keyed.setdefault(cell_key(device), device)
    # Magic loads a leftover cell of the same name and would paint over it
    for stale in [folder / f"{CELL}.mag", *cell_folder.glob("*.mag")]:
        stale.unlink(missing_ok=True)
    shapes = generate_cells(cell_folder, keyed)
    cap = cap_geometry(cell_folder)
    lines = script(groups, shapes, cap, cell_folder, gds)
    output = run_magic(folder, f"{CELL}.tcl", lines)
    found = re.search(r"DRCCOUNT (\d+)", output)
    if not found:
        raise RuntimeError("magic printed no DRC count")
    if png:
        render(gds, ROOT / "doc/comparator_layout.png")
    return int(found.group(1))


def render(gds, png, width=1600):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, int(width * 0.4))


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the comparator with Magic")
    parser.add_argument("--no-png", action="store_true")
    args = parser.parse_args(argv)
    errors = build(png=not args.no_png)
    print(f"{CELL}: {errors} Magic DRC errors")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
