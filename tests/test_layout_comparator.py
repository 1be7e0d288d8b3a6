import pytest

from thuslope import layout_comparator as layout


def test_common_centroid_pairs():
    groups = layout.plan()
    for pair in ("preamp", "latch"):
        slots = layout.pair_slots(groups, pair)
        a = [slot for slot in slots if slot[1] == "A"]
        b = [slot for slot in slots if slot[1] == "B"]
        assert len(a) == len(b) == 2
        assert layout.centroid(a) == layout.centroid(b)
        assert slots[0][1] == slots[-1][1] == "dummy"
        assert [role for _, role in slots].count("dummy") == 2


def test_pair_units_are_alike_and_mirrored():
    groups = layout.plan()
    for pair in ("preamp", "latch"):
        units = [d for d in layout.devices(groups) if d.pair == pair]
        assert len({layout.cell_key(d) for d in units}) == 1
        assert [d.flip for d in units] == [False] * 3 + [True] * 3


def test_latch_is_mirrored_about_its_tail_switch():
    groups = layout.plan()
    row = layout.devices(groups[3:6])
    centre = [d.name for d in row].index("XMPLT")
    left, right = row[:centre], row[centre + 1:][::-1]
    assert len(left) == len(right)
    for a, b in zip(left, right):
        assert layout.cell_key(a) == layout.cell_key(b)
        assert (a.pair, a.flip, b.flip) == (b.pair, False, True)
        if a.pair == "latch":
            assert a.role == b.role  # common centroid: A B B A
        else:
            assert {a.role, b.role} == {"A", "B"}


def test_preamplifier_loads_share_the_pair_axis():
    slots = layout.pair_slots(layout.plan(), "load") + layout.pair_slots(layout.plan(), "cross")
    assert sorted(index for index, _ in slots) == [0, 1, 2, 3]
    assert {role for index, role in slots if index < 2} == {"A"}


def test_centroid_catches_a_lopsided_pattern():
    assert layout.centroid([(1, "A"), (2, "A")]) != layout.centroid([(3, "B"), (4, "B")])
    assert layout.centroid([(1, "A"), (4, "A")]) == layout.centroid([(2, "B"), (3, "B")])


def test_plan_matches_the_schematic():
    schematic = layout.schematic_devices()
    drawn = layout.schematic_total_width()
    mosfets = {name: entry for name, entry in schematic.items() if "cap_mim" not in entry[0][-1]}
    assert set(drawn) == set(mosfets)
    for name, (pins, params) in mosfets.items():
        assert drawn[name] == pytest.approx(params["w"], rel=0.01), name

    units = {d.name: d for d in layout.devices() if d.role != "dummy"}
    names = {"preamp": {"A": "XMPA", "B": "XMPB"}, "latch": {"A": "XMPL1", "B": "XMPL2"}}
    for device in units.values():
        name = names[device.pair][device.role] if device.pair in names else device.name
        pins, params = schematic[name]
        assert [device.d, device.g, device.s, device.b] == pins[:4], device.name
        assert device.l == params["l"], device.name
        assert device.model in pins[4], device.name


def test_dummies_are_shorted_to_one_net():
    for device in layout.devices():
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
    tracks = layout.assign_tracks({"a": (0, 5), "b": (3, 8), "c": (6, 9), "d": (5.5, 5.6)})
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["a"]
    assert tracks["d"] not in (tracks["a"], tracks["b"])
    assert tracks == layout.assign_tracks({"d": (5.5, 5.6), "c": (6, 9), "b": (3, 8), "a": (0, 5)})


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
    shape = layout.geometry("device", path)
    assert shape.bbox == (-158, -176, 158, 176)
    assert shape.stripes == [(-67, -81, -21, 19), (21, -81, 67, 19)]
    assert shape.gates == [(-29, 51, 29, 97)]
    assert shape.tie == (-181, -171, -135, 171)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.schematic_devices(tmp_path / "missing.spice")
    path = tmp_path / "device.mag"
    path.write_text(MAG.replace("string FIXED_BBOX -158 -176 158 176\n", ""))
    with pytest.raises(KeyError):
        layout.geometry("device", path)
