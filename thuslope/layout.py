"""Drawn core: device plans in Python for the integrator and the comparator, drawn by Magic's generators and painted wires."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.005  # Magic internal unit with magscale 1 2
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def units(um):
    return int(round(um / GRID_UM))


# PLAN
@dataclass(frozen=True)
class Device:
    model: str
    w: float  # per finger
    l: float
    nf: int = 1

    @property
    def cell(self):
        size = f"w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")
        return "int_" + self.model.replace("sky130_fd_pr__", "") + "_" + size

    @property
    def pmos(self):
        return "pfet" in self.model


@dataclass
class Unit:
    name: str
    device: Device
    role: str  # schematic device, or "dummy"
    gate: str
    source: str
    drain: str
    body: str

    @property
    def stripe_nets(self):
        """Source and drain contacts from left to right, S D S D ..."""
        return [self.source if i % 2 == 0 else self.drain for i in range(self.device.nf + 1)]


@dataclass
class Row:
    name: str
    well: str  # net of the row's n-well, "" in the p-substrate
    units: list


@dataclass
class CapArray:
    columns: int
    rows: int
    side_um: float
    gap_um: float
    escape: int  # column whose right-hand gap in the top dummy row carries out

    def role(self, column, row):
        edge = column in (0, self.columns - 1) or row in (0, self.rows - 1)
        return "dummy" if edge else "active"

    def cells(self):
        return [(c, r, self.role(c, r)) for r in range(self.rows) for c in range(self.columns)]

    def unit_pf(self):
        # kit values: 2 fF/um2 of area and 0.19 fF/um of perimeter
        return (2.0 * self.side_um ** 2 + 0.19 * 4 * self.side_um) * 1e-3

    def active_pf(self):
        return self.unit_pf() * sum(1 for *_, role in self.cells() if role == "active")


PAIR_PATTERN = "DABBABAABD"  # A is XMPA (vcm), B is XMPB (inm), D a dummy on tail
INTERLEAVE = "LRRL"


def pair_row():
    lvt = Device("sky130_fd_pr__pfet_01v8_lvt", 5, 1)
    nets = {"A": ("XMPA", "vcm", "foldl"), "B": ("XMPB", "inm", "foldr"), "D": ("dummy", "tail", "tail")}
    units_ = []
    for index, letter in enumerate(PAIR_PATTERN):
        role, gate, drain = nets[letter]
        units_.append(Unit(f"{role}_{index}", lvt, role, gate, "tail", drain, "tail"))
    return Row("pair", "tail", units_)


def interleaved(left, right, device, gate, sources, drains, body):
    """Two matched devices split in units, in the order LRRL."""
    units_ = []
    for index, side in enumerate(INTERLEAVE):
        pick = 0 if side == "L" else 1
        role = (left, right)[pick]
        units_.append(Unit(f"{role}_{index}", device, role, gate, sources[pick], drains[pick], body))
    return units_


def nmos_row():
    long2 = Device("sky130_fd_pr__nfet_01v8", 2, 2)
    units_ = [Unit("XMNTB_0", long2, "XMNTB", "ibias", "vss", "ptail", "vss"),
              Unit("XMNPB_0", long2, "XMNPB", "ibias", "vss", "pcascode", "vss")]
    units_ += interleaved("XMNSL", "XMNSR", Device("sky130_fd_pr__nfet_01v8", 5.5, 2), "ibias",
                          ("vss", "vss"), ("foldl", "foldr"), "vss")
    units_ += interleaved("XMNCL", "XMNCR", Device("sky130_fd_pr__nfet_01v8", 4, 1), "ncas",
                          ("foldl", "foldr"), ("mirror", "out"), "vss")
    return Row("nmos", "", units_)


def pmos_row():
    pfet = "sky130_fd_pr__pfet_01v8"
    units_ = [Unit("XMPTB_0", Device(pfet, 8, 1), "XMPTB", "ptail", "vdd", "ptail", "vdd"),
              Unit("XMPT_0", Device(pfet, 8, 1, 8), "XMPT", "ptail", "vdd", "tail", "vdd")]
    units_ += interleaved("XMPML", "XMPMR", Device(pfet, 6, 1), "mirror", ("vdd", "vdd"), ("upl", "upr"), "vdd")
    units_ += interleaved("XMPCL", "XMPCR", Device(pfet, 6, 1), "pcascode", ("upl", "upr"), ("mirror", "out"), "vdd")
    units_.append(Unit("XMPPB_0", Device(pfet, 1, 4), "XMPPB", "pcascode", "vdd", "pcascode", "vdd"))
    return Row("pmos", "vdd", units_)


@dataclass
class Plan:
    cell: str
    ports: list
    rows: list  # bottom to top
    caps: CapArray
    load_side_um: float
    devices: dict = field(default_factory=dict)

    def units(self):
        return [unit for row in self.rows for unit in row.units]

    def total_width(self, role):
        return sum(u.device.w * u.device.nf for u in self.units() if u.role == role)


def integrator_plan():
    return Plan("integrator", ["vdd", "vss", "ibias", "ncas", "sum", "inm", "vcm", "out"],
                [nmos_row(), pair_row(), pmos_row()],
                CapArray(columns=6, rows=7, side_um=31.5, gap_um=4.0, escape=2), load_side_um=15.5)


def centroid(row, role):
    slots = [index for index, unit in enumerate(row.units) if unit.role == role]
    return sum(slots) / len(slots)


# DEVICE GEOMETRY
def read_mag(path):
    layers, bbox, layer = {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("string FIXED_BBOX"):
            bbox = tuple(int(v) for v in line.split()[2:6])
    if bbox is None or not layers:
        raise ValueError(f"{path} holds no generated device")
    return layers, bbox


@dataclass
class Geometry:
    bbox: tuple  # FIXED_BBOX, which getcell puts on the box's lower left
    extent: tuple  # everything but the n-well
    well: tuple
    stripes: list  # centre x of each source or drain contact
    stripe_y: tuple
    pads: list  # top gate contacts (x1, y1, x2, y2)
    ring_x: int  # between the two middle contacts, clear of their stubs
    ring_y: int  # centre of the ring's bottom side


def device_geometry(path):
    layers, bbox = read_mag(path)
    diffc = layers.get("pdiffc") or layers.get("ndiffc")
    taps = layers.get("nsubdiffcont") or layers.get("psubdiffcont")
    if not diffc or not taps or "polycont" not in layers:
        raise ValueError(f"{path} lacks contacts or a guard ring")
    stripes = sorted({(x1 + x2) // 2 for x1, _, x2, _ in diffc})
    stripe_y = (min(r[1] for r in diffc), max(r[3] for r in diffc))
    pads = sorted(r for r in layers["polycont"] if r[1] > 0)
    solid = [r for name, rects in layers.items() if name != "nwell" for r in rects]
    extent = (min(r[0] for r in solid), min(r[1] for r in solid), max(r[2] for r in solid), max(r[3] for r in solid))
    well = layers["nwell"][0] if "nwell" in layers else extent
    bottom = min(taps, key=lambda r: r[1])
    middle = len(stripes) // 2
    ring_x = (stripes[middle - 1] + stripes[middle]) // 2
    return Geometry(bbox, extent, well, stripes, stripe_y, pads, ring_x, (bottom[1] + bottom[3]) // 2)


# MAGIC SCRIPT
class Script:
    """Magic commands; cuts and labels go last, so that no later metal lands on a contact."""

    def __init__(self):
        self.lines, self.cuts, self.ports = [], [], []

    @staticmethod
    def box(x1, y1, x2, y2):
        return f"box values {min(x1, x2)} {min(y1, y2)} {max(x1, x2)} {max(y1, y2)}"

    def paint(self, layer, x1, y1, x2, y2):
        self.lines += [self.box(x1, y1, x2, y2), f"paint {layer}"]

    def cut(self, layer, x1, y1, x2, y2):
        self.cuts += [self.box(x1, y1, x2, y2), f"paint {layer}"]

    def via1(self, x, y):
        self.paint("metal1", x - 34, y - 26, x + 34, y + 26)
        self.paint("metal2", x - 34, y - 26, x + 34, y + 26)
        self.cut("via1", x - 26, y - 26, x + 26, y + 26)

    def via2(self, x, y):
        self.paint("metal2", x - 38, y - 28, x + 38, y + 28)
        self.paint("metal3", x - 34, y - 34, x + 34, y + 34)
        self.cut("via2", x - 28, y - 28, x + 28, y + 28)

    def via3(self, x, y):
        self.paint("metal3", x - 40, y - 32, x + 40, y + 32)
        self.paint("metal4", x - 34, y - 34, x + 34, y + 34)
        self.cut("via3", x - 32, y - 32, x + 32, y + 32)

    def label(self, name, layer, x, y, index):
        self.ports += [self.box(x - 20, y - 20, x + 20, y + 20), f"label {name} center {layer}", f"port make {index}"]

    def text(self):
        return "\n".join(self.lines + self.cuts + self.ports) + "\n"


def magic(script_path, cwd):
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not rc.exists():
        raise FileNotFoundError(f"{rc} is missing; set PDK_ROOT to the folder that holds sky130A")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script_path)],
                         cwd=cwd, capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    Path(script_path).with_suffix(".log").write_text(log)
    if run.returncode != 0 or "LAYOUT DONE" not in log:
        raise RuntimeError(f"magic failed on {script_path}, see its .log")
    return log


def device_script(devices, scratch):
    lines = [f"load {scratch}"]
    for device in devices:
        lines += [f"set p [sky130::{device.model}_defaults]",
                  f"dict set p w {device.w:g}", f"dict set p l {device.l:g}", f"dict set p nf {device.nf}"]
        # metal1 along the bottom of the guard ring; full cover on every side breaks mcon rules at the corners
        lines.append("dict set p viagb 100")
        lines += ["select clear", f"set before [cellname list children {scratch}]", "box values 0 0 0 0",
                  f"magic::gencell sky130::{device.model} {device.cell}_0 {{*}}$p",
                  "set def \"\"",
                  f"foreach c [cellname list children {scratch}] {{if {{[lsearch $before $c] < 0}} {{set def $c}}}}",
                  f"cellname rename $def {device.cell}"]
    lines += ["writeall force", "puts \"LAYOUT DONE\"", "quit -noprompt"]
    return "\n".join(lines) + "\n"


# PLACEMENT AND ROUTING
TRACK_PITCH = 200  # 1 um between metal3 tracks and between metal2 trunks
TRACK_HALF = 55
STUB_HALF = 30
TRUNK_HALF = 40
UNIT_GAP = 100  # between guard rings


@dataclass
class Placed:
    unit: Unit
    geometry: Geometry
    x: int  # origin of the device cell
    y: int


def place_row(row, geometries, y_bottom):
    """Units left to right, centres on one line; returns them and the row's top."""
    height = max(g.extent[3] - g.extent[1] for g in (geometries[u.device.cell] for u in row.units))
    y = y_bottom + height // 2
    x, placed = 0, []
    for unit in row.units:
        geometry = geometries[unit.device.cell]
        origin = x - geometry.extent[0]
        placed.append(Placed(unit, geometry, origin, y))
        x = origin + geometry.extent[2] + UNIT_GAP
    return placed, y_bottom + height


def draw_integrator(plan, geometries):
    script = Script()
    caps = plan.caps
    side, gap = units(caps.side_um), units(caps.gap_um)
    pitch = side + gap

    # FEEDBACK CAPACITOR ARRAY
    # Each unit is painted directly because the generator stops at 30 um a side.
    array_top = (caps.rows - 1) * pitch + side + 40
    band = 500
    for column, row, _ in caps.cells():
        mim_unit(script, column * pitch, row * pitch, side)

    # bridges between neighbours of one kind: metal3 joins bottom plates, metal4 top plates
    # and a via3 puts both plates of every dummy on vss
    roles = {(c, r): role for c, r, role in caps.cells()}
    escape_pair = {(caps.escape, caps.rows - 1), (caps.escape + 1, caps.rows - 1)}
    for (column, row), role in roles.items():
        for other in ((column + 1, row), (column, row + 1)):
            if roles.get(other) != role:
                continue
            x, y = column * pitch, row * pitch
            if other[1] == row:
                box = (x + side - 100, y + side // 2 - band, other[0] * pitch + 100, y + side // 2 + band)
            else:
                box = (x + side // 2 - band, y + side - 100, x + side // 2 + band, other[1] * pitch + 100)
            script.paint("metal4", *box)
            if {(column, row), other} == escape_pair:
                continue
            script.paint("metal3", *box)
            if role == "dummy":
                script.via3((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    # out leaves through the gap of the dummy ring's m3 chain
    escape_x = caps.escape * pitch + side + gap // 2
    y_vss = array_top + 600
    y_out = array_top + 2400
    script.paint("metal3", escape_x - 50, (caps.rows - 2) * pitch + side // 2, escape_x + 50, y_out + 55)

    # OUTPUT LOAD
    load = units(plan.load_side_um)
    load_x = (caps.columns - 2) * pitch
    load_y = y_out - load // 2
    mim_unit(script, load_x, load_y, load)
    script.paint("metal4", escape_x, y_out - 100, load_x + 200, y_out + 100)
    script.via3(escape_x, y_out)
    load_tab = load_x + load // 2
    script.paint("metal3", load_tab - 100, y_vss - 40, load_tab + 100, load_y)
    script.via2(load_tab, y_vss)
    tab_x = 1 * pitch + side // 2
    script.paint("metal3", tab_x - 100, (caps.rows - 1) * pitch + side, tab_x + 100, y_vss + 40)
    script.via2(tab_x, y_vss)

    # TRANSISTOR ROWS
    placed_rows, channels = [], []
    y = y_out + 2000
    row_nets = []
    for index, row in enumerate(plan.rows):
        below = [u.gate for u in plan.rows[index - 1].units] if index else []
        above = [net for u in row.units for net in u.stripe_nets + [u.body]]
        lower, upper = unique(below), unique(above)
        channel_y = y
        tracks = {}
        for k, net in enumerate(lower):
            tracks[("lower", net)] = channel_y + k * TRACK_PITCH
        base = channel_y + len(lower) * TRACK_PITCH + (400 if lower else 0)
        for k, net in enumerate(upper):
            tracks[("upper", net)] = base + k * TRACK_PITCH
        channels.append(tracks)
        y = base + len(upper) * TRACK_PITCH + 300
        placed, top = place_row(row, geometries, y)
        placed_rows.append(placed)
        y = top + 300
    top_gates = unique([u.gate for u in plan.rows[-1].units])
    channels.append({("lower", net): y + k * TRACK_PITCH for k, net in enumerate(top_gates)})

    # n-wells painted per row, so that the units share one well
    for row, placed in zip(plan.rows, placed_rows):
        if row.well:
            x1 = min(p.x + p.geometry.well[0] for p in placed)
            x2 = max(p.x + p.geometry.well[2] for p in placed)
            y1 = min(p.y + p.geometry.well[1] for p in placed)
            y2 = max(p.y + p.geometry.well[3] for p in placed)
            script.paint("nwell", x1, y1, x2, y2)

    # trunks on metal2 right of the rows
    nets = unique([net for tracks in channels for _, net in tracks])
    right = max(p.x + p.geometry.extent[2] for placed in placed_rows for p in placed)
    trunk_x = {net: right + 600 + k * TRACK_PITCH for k, net in enumerate(nets)}
    junctions = {net: [] for net in nets}
    spans = {}

    def stub(net, half, x, y_from, channel):
        y_track = channel[(half, net)]
        reach = 38 if half == "lower" else -38
        script.paint("metal2", x - STUB_HALF, y_from, x + STUB_HALF, y_track + reach)
        script.via2(x, y_track)
        key = (id(channel), half, net)
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    for index, placed in enumerate(placed_rows):
        for p in placed:
            g, unit = p.geometry, p.unit
            script.lines.append(f"box values {p.x + g.bbox[0]} {p.y + g.bbox[1]} {p.x + g.bbox[0]} {p.y + g.bbox[1]}")
            script.lines.append(f"getcell {unit.device.cell}")
            script.lines.append(f"identify {unit.name}")

            # source and drain contacts down to the channel below
            for x, net in zip(g.stripes, unit.stripe_nets):
                script.via1(p.x + x, p.y)
                stub(net, "upper", p.x + x, p.y, channels[index])

            # guard ring from the middle of its bottom side
            script.via1(p.x + g.ring_x, p.y + g.ring_y)
            stub(unit.body, "upper", p.x + g.ring_x, p.y + g.ring_y, channels[index])

            # gates joined along their top contacts, then up to the channel above
            pad_y1 = p.y + g.pads[0][1] - 6
            pad_y2 = p.y + g.pads[0][3] + 6
            script.paint("metal1", p.x + g.pads[0][0] - 12, pad_y1, p.x + g.pads[-1][2] + 12, pad_y2)
            gate_x = p.x + (g.pads[0][0] + g.pads[0][2]) // 2
            script.via1(gate_x, (pad_y1 + pad_y2) // 2)
            stub(unit.gate, "lower", gate_x, (pad_y1 + pad_y2) // 2, channels[index + 1])

    # tracks out to the trunks
    for channel in channels:
        for (half, net), y_track in channel.items():
            low, high = spans[(id(channel), half, net)]
            script.paint("metal3", low - 60, y_track - TRACK_HALF, trunk_x[net] + 60, y_track + TRACK_HALF)
            script.via2(trunk_x[net], y_track)
            junctions[net].append(y_track)

    # out and vss run down to the capacitors
    script.paint("metal3", trunk_x["out"] - 60, y_out - TRACK_HALF, escape_x + 50, y_out + TRACK_HALF)
    script.via2(trunk_x["out"], y_out)
    junctions["out"].append(y_out)
    script.paint("metal2", trunk_x["vss"] - 60, y_vss - 40, load_tab + 60, y_vss + 40)
    script.paint("metal2", tab_x - 60, y_vss - 40, trunk_x["vss"], y_vss + 40)
    junctions["vss"].append(y_vss)
    for net, ys in junctions.items():
        script.paint("metal2", trunk_x[net] - TRUNK_HALF, min(ys) - 40, trunk_x[net] + TRUNK_HALF, max(ys) + 40)

    # PORTS
    for index, port in enumerate(plan.ports, 1):
        if port == "sum":
            column, row = min(c for c, role in roles.items() if role == "active")
            script.label(port, "metal4", column * pitch + side // 2, row * pitch + side // 2, index)
        else:
            script.label(port, "metal2", trunk_x[port], max(junctions[port]), index)
    return script


def mim_unit(script, x, y, side):
    """One cap_mim_m3_1 unit: metal3 bottom plate, capm, and the top plate contact to metal4."""
    script.paint("metal3", x - 40, y - 40, x + side + 40, y + side + 40)
    script.paint("mimcap", x, y, x + side, y + side)
    script.paint("metal4", x + 39, y + 39, x + side - 39, y + side - 39)
    script.cut("mimcapcontact", x + 40, y + 40, x + side - 40, y + side - 40)


def unique(items):
    return list(dict.fromkeys(items))


# BUILD
def build_integrator(plan, out=BUILD):
    layout_dir, gds_dir = out / "layout", out / "gds"
    layout_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)
    devices = unique([u.device for u in plan.units()])
    stale = [f"{d.cell}.mag" for d in devices] + [f"{plan.cell}_scratch.mag", f"{plan.cell}.mag"]
    for name in stale:
        (layout_dir / name).unlink(missing_ok=True)
    script_path = layout_dir / f"{plan.cell}_devices.tcl"
    script_path.write_text(device_script(devices, f"{plan.cell}_scratch"))
    magic(script_path, layout_dir)
    geometries = {d.cell: device_geometry(layout_dir / f"{d.cell}.mag") for d in devices}

    drawing = draw_integrator(plan, geometries)
    gds = gds_dir / f"{plan.cell}.gds"
    gds.unlink(missing_ok=True)
    head = [f"load {plan.cell}", "snap internal"]
    tail = ["select top cell", "drc euclidean on", "drc style drc(full)", "drc check", "drc catchup",
            "set count [drc list count total]", "puts \"DRC COUNT $count\"",
            "foreach {rule boxes} [drc listall why] {puts \"DRC RULE [llength $boxes] $rule\"}",
            f"save {plan.cell}", f"gds write {gds}", "puts \"LAYOUT DONE\"", "quit -noprompt"]
    script_path = layout_dir / f"{plan.cell}.tcl"
    script_path.write_text("\n".join(head) + "\n" + drawing.text() + "\n".join(tail) + "\n")
    log = magic(script_path, layout_dir)
    if not gds.exists():
        raise RuntimeError(f"magic wrote no {gds}")
    return gds, [line for line in log.splitlines() if line.startswith("DRC ")]


def picture(gds, png, width=700):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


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
    return {key: cell_geometry(found[key], folder / f"{found[key]}.mag") for key in keyed}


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
    body = [line for line in lines if line != "quit -noprompt"]
    script = folder / name
    script.write_text("\n".join(body + ["puts \"LAYOUT DONE\"", "quit -noprompt"]) + "\n")
    return magic(script, folder)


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", action="store_true", help="also render both blocks to doc/")
    args = parser.parse_args(argv)

    gds, drc = build_integrator(integrator_plan())
    print("\n".join(drc))
    print(f"wrote {gds}")
    count = [int(line.split()[2]) for line in drc if line.startswith("DRC COUNT")]
    if args.png:
        picture(gds, ROOT / "doc/integrator_layout.png")

    errors = build_comparator(png=args.png)
    print(f"{COMPARATOR}: {errors} Magic DRC errors")
    print(f"wrote {ROOT / 'build/gds' / (COMPARATOR + '.gds')}")
    if not count or count[0] or errors:
        print("Magic DRC errors in the drawn core", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
