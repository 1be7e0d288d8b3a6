import argparse
import sys
from dataclasses import dataclass, field

from layout.magic import BUILD, ROOT, Script, drc_count, finish, generate, picture, read_mag, run_magic, units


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
    escape: int  # column whose right-hand gap in the top row carries out
    top: str = "sum"  # capm and metal4
    bottom: str = "out"  # metal3

    def cells(self):
        return [(c, r) for r in range(self.rows) for c in range(self.columns)]

    def neighbours(self):
        """Pairs of adjacent units, each joined by a bridge on metal3 and on metal4."""
        return [((c, r), other) for c, r in self.cells() for other in ((c + 1, r), (c, r + 1))
                if other[0] < self.columns and other[1] < self.rows]

    def unit_pf(self):
        # kit values: 2 fF/um2 of area and 0.19 fF/um of perimeter
        return (2.0 * self.side_um ** 2 + 0.19 * 4 * self.side_um) * 1e-3

    def total_pf(self):
        return self.unit_pf() * len(self.cells())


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
                CapArray(columns=4, rows=5, side_um=31.5, gap_um=4.0, escape=1), load_side_um=15.5)


def centroid(row, role):
    slots = [index for index, unit in enumerate(row.units) if unit.role == role]
    return sum(slots) / len(slots)


# DEVICE GEOMETRY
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
    draw_feedback(script, caps)
    array_top = (caps.rows - 1) * pitch + side + 40

    # out leaves through a gap of the top row, from its metal3 bridge
    escape_x = caps.escape * pitch + side + gap // 2
    y_vss = array_top + 600
    y_out = array_top + 2400
    script.paint("metal3", escape_x - 50, (caps.rows - 1) * pitch + side // 2, escape_x + 50, y_out + 55)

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

    # TRANSISTOR ROWS
    placed_rows, channels = [], []
    y = y_out + 2000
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
    junctions["vss"].append(y_vss)
    for net, ys in junctions.items():
        script.paint("metal2", trunk_x[net] - TRUNK_HALF, min(ys) - 40, trunk_x[net] + TRUNK_HALF, max(ys) + 40)

    # PORTS
    for index, port in enumerate(plan.ports, 1):
        if port == caps.top:
            script.label(port, "metal4", side // 2, side // 2, index)
        else:
            script.label(port, "metal2", trunk_x[port], max(junctions[port]), index)
    return script


def draw_feedback(script, caps):
    """Every unit of the array, with bridges between neighbours: metal3 joins bottom plates, metal4 top plates."""
    side, gap = units(caps.side_um), units(caps.gap_um)
    pitch = side + gap

    # Each unit is painted directly because the generator stops at 30 um a side.
    for column, row in caps.cells():
        mim_unit(script, column * pitch, row * pitch, side)

    # a bridge reaches 0.5 um into each unit, past the inset of the top plate's metal4
    band = 500
    for (column, row), other in caps.neighbours():
        x, y = column * pitch, row * pitch
        if other[1] == row:
            box = (x + side - 100, y + side // 2 - band, other[0] * pitch + 100, y + side // 2 + band)
        else:
            box = (x + side // 2 - band, y + side - 100, x + side // 2 + band, other[1] * pitch + 100)
        script.paint("metal4", *box)
        script.paint("metal3", *box)


def mim_unit(script, x, y, side):
    """One cap_mim_m3_1 unit: metal3 bottom plate, capm, and the top plate contact to metal4."""
    script.paint("metal3", x - 40, y - 40, x + side + 40, y + side + 40)
    script.paint("mimcap", x, y, x + side, y + side)
    script.paint("metal4", x + 39, y + 39, x + side - 39, y + side - 39)
    script.cut("mimcapcontact", x + 40, y + 40, x + side - 40, y + side - 40)


def unique(items):
    return list(dict.fromkeys(items))


# BUILD
def build_integrator(plan, out=BUILD, png=False):
    layout_dir, gds_dir = out / "layout", out / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    devices = unique([u.device for u in plan.units()])
    # metal1 along the bottom of the guard ring; full cover on every side breaks mcon rules at the corners
    mags = generate(layout_dir, {d.cell: (d.model, {"w": d.w, "l": d.l, "nf": d.nf, "viagb": 100}) for d in devices})
    geometries = {cell: device_geometry(path) for cell, path in mags.items()}

    drawing = draw_integrator(plan, geometries)
    gds = gds_dir / f"{plan.cell}.gds"
    gds.unlink(missing_ok=True)
    (layout_dir / f"{plan.cell}.mag").unlink(missing_ok=True)
    lines = [f"load {plan.cell}", "snap internal", drawing.text().rstrip("\n")] + finish(plan.cell, gds)
    log = run_magic(layout_dir, f"{plan.cell}.tcl", lines)
    if not gds.exists():
        raise RuntimeError(f"magic wrote no {gds}")
    if png:
        picture(gds, ROOT / "doc/integrator_layout.png")
    return gds, [line for line in log.splitlines() if line.startswith("DRC ")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the integrator into build/gds.")
    parser.add_argument("--png", action="store_true", help="also render it to doc/")
    args = parser.parse_args(argv)
    gds, drc = build_integrator(integrator_plan(), png=args.png)
    print("\n".join(drc))
    print(f"wrote {gds}")
    if drc_count("\n".join(drc)):
        print("Magic DRC errors in the integrator", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
