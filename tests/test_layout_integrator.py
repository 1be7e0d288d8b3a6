import re
from pathlib import Path

import pytest

from layout import integrator as layout

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "integrator.spice"


def schematic_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(re.findall(r"(\w+)=([\d.]+)", line))
            devices[fields[0]] = (fields[1:-len(params) - 1], {k: float(v) for k, v in params.items()})
    return devices


@pytest.fixture
def plan():
    return layout.integrator_plan()


# PLAN AGAINST THE SCHEMATIC
def test_every_transistor_is_drawn_at_its_width(plan):
    devices = schematic_devices()
    transistors = {name for name, (_, params) in devices.items() if "l" in params and not name.startswith("XC")}
    assert {u.role for u in plan.units() if u.role != "dummy"} == transistors
    for name in transistors:
        _, params = devices[name]
        assert plan.total_width(name) == pytest.approx(params["w"], rel=0.01), name
        lengths = {u.device.l for u in plan.units() if u.role == name}
        assert lengths == {params["l"]}, name


def test_unit_nets_follow_the_schematic(plan):
    devices = schematic_devices()
    for unit in plan.units():
        if unit.role == "dummy":
            continue
        drain, gate, source, body = devices[unit.role][0]
        assert (unit.drain, unit.gate, unit.source, unit.body) == (drain, gate, source, body), unit.name


def test_feedback_units_match_the_schematic(plan):
    units_ = {name: pins for name, (pins, _) in schematic_devices().items() if name.startswith("XCF")}
    sizes = {(p["w"], p["l"]) for name, (_, p) in schematic_devices().items() if name.startswith("XCF")}
    assert len(plan.caps.cells()) == len(units_) == 20
    assert sizes == {(plan.caps.side_um, plan.caps.side_um)}
    # top plate (capm) first, on sum
    assert set(map(tuple, units_.values())) == {(plan.caps.top, plan.caps.bottom)} == {("sum", "out")}
    assert plan.caps.total_pf() == pytest.approx(40.0, rel=0.01)


def test_load_matches_the_schematic(plan):
    pins, params = schematic_devices()["XCL"]
    assert pins == ["out", "vss"]
    assert params["w"] == params["l"] == plan.load_side_um


# COMMON CENTROID AND DUMMIES
def test_pair_is_common_centroid_with_end_dummies(plan):
    row = next(r for r in plan.rows if r.name == "pair")
    roles = [u.role for u in row.units]
    assert roles[0] == roles[-1] == "dummy"
    assert roles.count("XMPA") == roles.count("XMPB") == 4
    assert layout.centroid(row, "XMPA") == layout.centroid(row, "XMPB")
    assert all(u.gate == u.source == u.drain == u.body == "tail" for u in row.units if u.role == "dummy")
    assert row.well == "tail"


@pytest.mark.parametrize("left, right", [("XMNSL", "XMNSR"), ("XMNCL", "XMNCR"), ("XMPML", "XMPMR"), ("XMPCL", "XMPCR")])
def test_matched_devices_share_a_centroid(plan, left, right):
    row = next(r for r in plan.rows if any(u.role == left for u in r.units))
    assert layout.centroid(row, left) == layout.centroid(row, right)


def test_centroid_tells_a_side_by_side_pair():
    device = layout.Device("sky130_fd_pr__nfet_01v8", 1, 1)
    row = layout.Row("test", "", [layout.Unit(str(i), device, role, "g", "s", "d", "b") for i, role in enumerate("AABB")])
    assert layout.centroid(row, "A") == 0.5
    assert layout.centroid(row, "B") == 2.5
    row.units.reverse()
    assert layout.centroid(row, "A") == 2.5


# FEEDBACK ARRAY
def test_array_holds_only_the_schematic_units(plan):
    caps = plan.caps
    units_ = [params for name, (_, params) in schematic_devices().items() if name.startswith("XCF")]
    assert caps.columns * caps.rows == len(set(caps.cells())) == len(units_)
    assert abs(caps.columns - caps.rows) <= 1
    schematic_pf = sum(2.0 * p["w"] * p["l"] + 0.19 * 2 * (p["w"] + p["l"]) for p in units_) * 1e-3
    assert caps.total_pf() == pytest.approx(schematic_pf, rel=1e-9)
    assert 0 <= caps.escape < caps.columns - 1


def test_every_neighbour_pair_is_bridged_once():
    caps = layout.CapArray(columns=3, rows=2, side_um=10, gap_um=4, escape=0)
    pairs = caps.neighbours()
    assert len(pairs) == len(set(pairs)) == 2 * 2 + 3 * 1
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in pairs)


def test_every_unit_gets_a_plate_contact(plan):
    script = layout.Script()
    layout.draw_feedback(script, plan.caps)
    assert script.cuts.count("paint mimcapcontact") == script.lines.count("paint mimcap") == 20
    bridges = len(plan.caps.neighbours())
    assert script.lines.count("paint metal4") == script.lines.count("paint metal3") == 20 + bridges


def test_stripes_alternate_source_and_drain():
    unit = layout.Unit("u", layout.Device("sky130_fd_pr__pfet_01v8", 8, 1, 8), "XMPT", "g", "s", "d", "b")
    assert unit.stripe_nets == ["s", "d"] * 4 + ["s"]


def test_unit_capacitance_uses_area_and_perimeter():
    caps = layout.CapArray(columns=3, rows=2, side_um=10, gap_um=4, escape=0)
    assert caps.unit_pf() == pytest.approx(0.2076)
    assert caps.total_pf() == pytest.approx(6 * 0.2076)


# DEVICE CELLS
MAG = """magic
tech sky130A
magscale 1 2
<< checkpaint >>
rect -999 -999 999 999
<< nwell >>
rect -425 -719 425 719
<< pdiffc >>
rect -275 -488 -241 488
rect -17 -488 17 488
rect 241 -488 275 488
<< nsubdiffcont >>
rect -293 649 293 683
rect -389 -587 -355 587
rect 355 -587 389 587
rect -293 -683 293 -649
<< polycont >>
rect -213 547 -45 581
rect 45 547 213 581
rect -213 -581 -45 -547
<< properties >>
string FIXED_BBOX -372 -666 372 666
<< end >>
"""


def test_device_geometry_reads_contacts_and_ring(tmp_path):
    path = tmp_path / "dev.mag"
    path.write_text(MAG)
    geometry = layout.device_geometry(path)
    assert geometry.stripes == [-258, 0, 258]
    assert geometry.pads == [(-213, 547, -45, 581), (45, 547, 213, 581)]
    assert geometry.ring_x == -129
    assert geometry.ring_y == -666
    assert geometry.bbox == (-372, -666, 372, 666)
    assert geometry.extent == (-389, -683, 389, 683)
    assert geometry.well == (-425, -719, 425, 719)


def test_device_geometry_refuses_a_cell_without_a_ring(tmp_path):
    path = tmp_path / "dev.mag"
    path.write_text(MAG.replace("nsubdiffcont", "comment"))
    with pytest.raises(ValueError):
        layout.device_geometry(path)


@pytest.mark.parametrize("text", ["", "magic\n<< end >>\n", MAG.replace("string FIXED_BBOX", "string other")])
def test_read_mag_refuses_an_empty_or_garbled_cell(tmp_path, text):
    path = tmp_path / "dev.mag"
    path.write_text(text)
    with pytest.raises(ValueError):
        layout.read_mag(path)


def test_read_mag_refuses_a_missing_cell(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.read_mag(tmp_path / "none.mag")


# SCRIPT
def test_cuts_follow_every_metal():
    script = layout.Script()
    script.via2(0, 0)
    script.paint("metal3", -500, -55, 500, 55)
    lines = script.text().splitlines()
    assert lines[-1] == "paint via2"
    assert lines.index("paint via2") > max(i for i, line in enumerate(lines) if line == "paint metal3")


def test_vias_meet_the_drawn_minimum():
    # via1 0.26 um, via2 0.28 um, via3 0.32 um as Magic draws them
    for method, size in (("via1", 52), ("via2", 56), ("via3", 64)):
        script = layout.Script()
        getattr(script, method)(1000, 1000)
        x1, y1, x2, y2 = map(int, script.cuts[0].split()[2:])
        assert (x2 - x1, y2 - y1) == (size, size)
