"""Drawn core: a device plan in Python, drawn by Magic's generators and painted wires."""

import argparse
import os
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
def build(plan, out=BUILD):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", help="also render the GDS to this picture")
    args = parser.parse_args(argv)
    gds, drc = build(integrator_plan())
    print("\n".join(drc))
    print(f"wrote {gds}")
    if args.png:
        picture(gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
