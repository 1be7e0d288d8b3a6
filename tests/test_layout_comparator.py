import pytest

from layout import comparator as layout


def halves(groups=None):
    """Devices left and right of the axis, each counted outwards from the axis."""
    row = layout.comparator_devices(groups)
    axis = [d.name for d in row].index("XMPLT2")
    return row[:axis][::-1], row[axis:]


def fake_shapes(groups):
    shapes = {}
    for device in layout.comparator_devices(groups):
        width = round(200 * (device.w * 0.1 + device.nf * 0.8 + 0.6))
        shapes[layout.cell_key(device)] = layout.MosGeometry("cell", (-width, -100, width, 100), [], [], (0, 0, 0, 0))
    return shapes


def test_right_half_is_the_left_half_mirrored_with_twins_swapped():
    left, right = halves()
    assert len(right) <= len(left)
    for a, b in zip(left, right):
        assert layout.cell_key(a) == layout.cell_key(b), a.name
        assert (a.flip, b.flip) == (False, True), a.name
        assert [b.d, b.g, b.s, b.b] == [layout.twin_net(net) for net in (a.d, a.g, a.s, a.b)], a.name
        assert {a.role, b.role} in ({"A", "B"}, {""}, {"dummy"}), a.name
    extra = {layout.schematic_name(d) for d in left[len(right):]}
    assert extra == {"XMPB1", "XMPB2", "XMNB1", "XMNB2"}


def test_placement_is_mirror_symmetric():
    groups = layout.comparator_plan()
    shapes = fake_shapes(groups)
    placed = {device.name: (x, device) for device, x, *_ in layout.place(groups, shapes)}

    def centre(name):
        x, device = placed[name]
        bbox = shapes[layout.cell_key(device)].bbox
        return x + (bbox[2] - bbox[0]) / 400

    axis = (centre("XMPLT1") + centre("XMPLT2")) / 2
    left, right = halves(groups)
    for a, b in zip(left, right):
        assert centre(a.name) - axis == pytest.approx(axis - centre(b.name), abs=1e-6), a.name


def test_input_pairs_are_common_centroid_with_dummies_at_the_ends():
    groups = layout.comparator_plan()
    left, right = halves(groups)
    axis = len(left) - 0.5
    for pair in ("preamp", "latch"):
        slots = layout.pair_slots(groups, pair)
        a = [slot for slot in slots if slot[1] == "A"]
        b = [slot for slot in slots if slot[1] == "B"]
        assert len(a) == len(b) == 4
        assert layout.pair_centroid(a) == pytest.approx(axis) and layout.pair_centroid(b) == pytest.approx(axis)
        assert any(index < axis for index, _ in a) and any(index > axis for index, _ in a)
        assert slots[0][1] == slots[-1][1] == "dummy"
        assert {role for _, role in slots[1:-1]} <= {"A", "B", "dummy"}


def test_input_units_share_one_row_so_the_pairs_are_centred_in_y():
    row = layout.comparator_devices()
    for pair in ("preamp", "latch"):
        units = [device for device in row if device.pair == pair]
        assert len({(device.model, device.w, device.l, device.nf) for device in units}) == 1, pair


def test_tail_switch_on_the_axis_and_each_twin_on_its_own_side():
    left, right = halves()
    assert layout.schematic_name(left[0]) == layout.schematic_name(right[0]) == "XMPLT"
    names = {layout.schematic_name(d) for d in right if d.pair not in ("preamp", "latch")}
    for a, b in layout.DEVICE_TWINS.items():
        if a not in ("XCKA", "XMPA", "XMPL1"):
            assert b in names and a not in names, b


def test_mirror_swaps_names_nets_and_roles():
    device = layout.mos("XMNL5", "nfet_01v8", 2, 0.15, "oset", "orst", "vss", "vss", role="A", pair="latch_n")
    twin = layout.mirror(device)
    assert (twin.name, twin.d, twin.g, twin.s, twin.role, twin.flip) == ("XMNL6", "orst", "oset", "vss", "B", True)
    unit = layout.mos("XMPPA2", "pfet_01v8_lvt", 2.5, 0.5, "prem", "inp", "tail", "tail", role="A", pair="preamp",
                      source="XMPA")
    twin = layout.mirror(unit)
    assert (twin.name, twin.source, twin.g, twin.d) == ("XMPPB2", "XMPB", "inn", "prep")
    half = layout.mos("XMPT1", "pfet_01v8", 4, 1, "tail", "ptail", "vdd", "vdd", nf=4, source="XMPT")
    assert (layout.mirror(half).name, layout.mirror(half).source) == ("XMPT2", "XMPT")


def test_centroid_catches_a_lopsided_pattern():
    assert layout.pair_centroid([(1, "A"), (2, "A")]) != layout.pair_centroid([(3, "B"), (4, "B")])
    assert layout.pair_centroid([(1, "A"), (4, "A")]) == layout.pair_centroid([(2, "B"), (3, "B")])


def test_plan_matches_the_schematic():
    schematic = layout.schematic_devices()
    drawn = layout.schematic_total_width()
    mosfets = {name: entry for name, entry in schematic.items() if "cap_mim" not in entry[0][-1]}
    assert set(drawn) == set(mosfets)
    for name, (pins, params) in mosfets.items():
        assert drawn[name] == pytest.approx(params["w"], rel=0.01), name

    for device in layout.comparator_devices():
        if device.role == "dummy":
            continue
        pins, params = schematic[layout.schematic_name(device)]
        assert [device.d, device.g, device.s, device.b] == pins[:4], device.name
        assert device.l == params["l"], device.name
        assert device.model in pins[4], device.name


def test_dummies_are_shorted_to_one_net():
    for device in layout.comparator_devices():
        if device.role == "dummy":
            assert device.d == device.g == device.s == device.b


def test_kick_caps_match_the_schematic():
    schematic = layout.schematic_devices()
    for name, top, bottom in layout.CAPS:
        pins, params = schematic[name]
        assert pins[:2] == [top, bottom]
        assert params["w"] == params["l"] == layout.CAP_SIDE


def test_schematic_has_no_wire_loads():
    text = (layout.ROOT / "spice/comparator.spice").read_text()
    assert not [line for line in text.splitlines() if line.upper().startswith("C")]


def test_tracks_share_only_disjoint_intervals():
    def single(intervals):
        return layout.assign_units({net: [(0, x1, x2)] for net, (x1, x2) in intervals.items()})

    tracks = single({"a": (0, 5), "b": (3, 8), "c": (6, 9), "d": (5.5, 5.6)})
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["a"]
    assert tracks["d"] not in (tracks["a"], tracks["b"])
    assert tracks == single({"d": (5.5, 5.6), "c": (6, 9), "b": (3, 8), "a": (0, 5)})


def test_crossing_twins_take_mirrored_tracks():
    spans = {"prem": (-10, 5), "prep": (-5, 10), "xset": (-8, -2), "xrst": (2, 8), "vdd": (-9, 9)}
    units, crossings = layout.channel_units(spans, 0)
    assert crossings == ["prem"]
    assert [(s.net, s.slot) for s in units["xset"]] == [("xset", 0), ("xrst", 0)]
    segments = {(s.net, s.slot): (s.x1, s.x2) for s in units["prem"]}
    slot = layout.CROSS_SLOT
    assert segments[("prem", 0)] == (-10, layout.CROSS_NEAR) and segments[("prem", slot)] == (layout.CROSS_NEAR, 5)
    assert segments[("prep", 0)] == (layout.CROSS_FAR, 10) and segments[("prep", slot)] == (-5, -layout.CROSS_FAR)
    with pytest.raises(RuntimeError):
        layout.channel_units({"oset": (-5, 0.5), "orst": (-0.5, 5)}, 0)
    units, crossings = layout.channel_units({"inp": (5, 8), "inn": (-8, -5)}, 0)
    assert crossings == [] and [(s.net, s.slot) for s in units["inn"]] == [("inn", 0), ("inp", 0)]


def test_units_keep_their_shield_tracks():
    units = {"prem": [(0, -10, 0.3), (4, 0.3, 5)], "vdd": [(0, -9, 9)], "clk": [(0, 20, 30)]}
    bases = layout.assign_units(units, ["prem"])
    assert bases["prem"] == 0
    assert bases["vdd"] == 4 + layout.SHIELD_TRACKS + 1
    assert bases["clk"] == 0


def test_track_of_finds_the_segment_under_a_pin():
    channels = {"top": ([("prem", 3, -10, 0.3), ("prem", 7, 0.3, 5)], [])}
    assert layout.track_of(channels, "top", "prem", -4) == 3
    assert layout.track_of(channels, "top", "prem", 4) == 7
    with pytest.raises(RuntimeError):
        layout.track_of(channels, "top", "prem", 9)
    with pytest.raises(RuntimeError):
        layout.track_of(channels, "top", "prep", 0)


def test_spines_keep_their_pitch():
    x = layout.choose_spine(10, 5, 15, [10, 11])
    assert abs(x - 10) >= layout.SPINE_PITCH and abs(x - 11) >= layout.SPINE_PITCH
    with pytest.raises(RuntimeError):
        layout.choose_spine(10, 9.5, 10.5, [10])


MAG = """magic
tech sky130A
magscale 1 2
<< ndiffc >>
rect 27 -69 61 7
rect -61 -69 -27 7
<< polycont >>
rect -17 57 17 91
<< metal1 >>
rect -181 159 -135 171
rect -181 -159 -175 159
rect -181 -171 -135 -159
rect -29 51 29 97
<< properties >>
string FIXED_BBOX -158 -176 158 176
<< end >>
"""


def test_device_geometry_from_a_mag_file(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(MAG)
    shape = layout.cell_geometry("device", path)
    assert shape.bbox == (-158, -176, 158, 176)
    assert shape.stripes == [(-67, -81, -21, 19), (21, -81, 67, 19)]
    assert shape.gates == [(-29, 51, 29, 97)]
    assert shape.tie == (-181, -171, -135, 171)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.schematic_devices(tmp_path / "missing.spice")
    path = tmp_path / "device.mag"
    path.write_text(MAG.replace("string FIXED_BBOX -158 -176 158 176\n", ""))
    with pytest.raises(ValueError):
        layout.cell_geometry("device", path)
