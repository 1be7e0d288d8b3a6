import pytest

from layout import comparator as layout


def row_devices(row):
    return [device for _, _, members in row for device in members]


def halves(row):
    """Devices left and right of the axis, each counted outwards from the axis; the end groups left out."""
    devices = [d for d in row_devices(row) if d.name not in layout.LOPSIDED_DEVICES]
    middle = len(devices) // 2
    return devices[:middle][::-1], devices[middle:]


def fake_shapes(rows):
    """Cells with one gate and two contact stripes, sized by their device, for plans that need no Magic."""
    shapes = {}
    for device in layout.comparator_devices(rows):
        half = round(100 * (device.w * 0.1 + device.nf * 0.8 + 0.6))
        height = round(100 * (device.w + 1.3))
        stripes = [(-half + 40, -height + 40, -half + 80, height - 80), (half - 80, -height + 40, half - 40, height - 80)]
        shapes[layout.cell_key(device)] = layout.MosGeometry("cell", (-half, -height, half, height), stripes,
                                                             [(-30, height - 70, 30, height - 30)],
                                                             (-half, -height, -half + 20, height))
    return shapes


CAP = ("kick", (-300, -300, 300, 300), (-200, -200, 200, 200))


def test_every_row_is_its_left_half_mirrored_with_twins_swapped():
    for row in layout.comparator_plan():
        left, right = halves(row)
        assert len(left) == len(right)
        for a, b in zip(left, right):
            assert layout.cell_key(a) == layout.cell_key(b), a.name
            assert (a.flip, b.flip) == (False, True), a.name
            assert [b.d, b.g, b.s, b.b] == [layout.twin_net(net) for net in (a.d, a.g, a.s, a.b)], a.name
            assert {a.role, b.role} in ({"A", "B"}, {""}, {"dummy"}), a.name
    ends = {d.name for row in layout.comparator_plan() for d in row_devices(row) if d.name in layout.LOPSIDED_DEVICES}
    assert ends == {"XMPB1", "XMPB2", "XMNB1", "XMNB2"}


def test_placement_is_mirror_symmetric_and_leaves_the_axis_clear():
    rows = layout.comparator_plan()
    shapes = fake_shapes(rows)
    placed = {p.device.name: p for p in layout.place(rows, shapes)}

    def centre(name):
        spot = placed[name]
        return spot.x + layout.width(shapes[layout.cell_key(spot.device)]) / 2

    for row in rows:
        left, right = halves(row)
        for a, b in zip(left, right):
            assert centre(a.name) == pytest.approx(-centre(b.name), abs=1e-6), a.name
        inner = left[0]
        edge = placed[inner.name].x + layout.width(shapes[layout.cell_key(inner)])
        assert edge == pytest.approx(-layout.AXIS_GAP / 2)


def test_input_pairs_are_common_centroid_with_dummies_at_the_ends():
    rows = layout.comparator_plan()
    for pair in ("preamp", "latch"):
        row = next(row for row in rows if any(d.pair == pair for d in row_devices(row)))
        axis = (len(row_devices(row)) - 1) / 2
        slots = layout.pair_slots(rows, pair)
        a = [slot for slot in slots if slot[1] == "A"]
        b = [slot for slot in slots if slot[1] == "B"]
        assert len(a) == len(b) == 4
        assert layout.pair_centroid(a) == pytest.approx(axis) and layout.pair_centroid(b) == pytest.approx(axis)
        assert any(index < axis for index, _ in a) and any(index > axis for index, _ in a)
        assert slots[0][1] == slots[-1][1] == "dummy"
        assert {role for _, role in slots[1:-1]} <= {"A", "B", "dummy"}


def test_input_units_share_one_row_so_the_pairs_are_centred_in_y():
    for pair in ("preamp", "latch"):
        rows = [row for row in layout.comparator_plan() if any(d.pair == pair for d in row_devices(row))]
        assert len(rows) == 1
        units = [d for d in row_devices(rows[0]) if d.pair == pair]
        assert len({(d.model, d.w, d.l, d.nf) for d in units}) == 1, pair


def test_tail_switch_beside_the_axis_and_each_twin_on_its_own_side():
    rows = layout.comparator_plan()
    latch = next(row for row in rows if any(d.pair == "latch" for d in row_devices(row)))
    left, right = halves(latch)
    assert layout.schematic_name(left[0]) == layout.schematic_name(right[0]) == "XMPLT"
    names = {layout.schematic_name(d) for row in rows for d in halves(row)[1] if d.pair not in ("preamp", "latch")}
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


def test_ports_follow_the_schematic():
    text = (layout.ROOT / "spice/comparator.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == layout.COMPARATOR_PORTS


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


def test_crossing_twins_swap_tracks_and_the_climber_alternates():
    spans = {"prem": (-10, 5), "prep": (-5, 10), "xset": (-8, -2), "xrst": (2, 8), "vdd": (-9, 9)}
    outer, inner, slot = layout.CROSS_OUTER, layout.CROSS_INNER, layout.CROSS_SLOT
    units, crossings = layout.channel_units(spans)
    assert crossings == [("prem", True)]
    assert [(s.net, s.slot) for s in units["xset"]] == [("xset", 0), ("xrst", 0)]
    segments = {(s.net, s.slot): (s.x1, s.x2) for s in units["prem"]}
    assert segments[("prem", 0)] == (-10, -outer) and segments[("prem", slot)] == (inner, 5)
    assert segments[("prep", 0)] == (outer, 10) and segments[("prep", slot)] == (-5, -inner)
    # the twin that stays on metal2 takes the middle track across the axis
    assert segments[("prep", 1)] == (-inner, outer)

    units, crossings = layout.channel_units(spans, climbers={"prem"})
    assert crossings == [("prem", False)]
    assert {(s.net, s.slot): (s.x1, s.x2) for s in units["prem"]}[("prem", 1)] == (-outer, inner)

    with pytest.raises(RuntimeError):
        layout.channel_units({"oset": (-5, 0.5), "orst": (-0.5, 5)})
    units, crossings = layout.channel_units({"inp": (5, 8), "inn": (-8, -5)})
    assert crossings == [] and [(s.net, s.slot) for s in units["inn"]] == [("inn", 0), ("inp", 0)]


def test_halves_run_as_two_segments_on_one_track():
    units, _ = layout.channel_units({"vdd": (-9, 9)}, halves={"vdd": [(-9, -4), (4, 9)]})
    assert [(s.slot, s.x1, s.x2) for s in units["vdd"]] == [(0, -9, -4), (0, 4, 9)]


def test_overlapping_crossovers_fail():
    layout.check_crossings(("row", "top"), [("prem", 0, True), ("oset", 4, False)])
    with pytest.raises(RuntimeError):
        layout.check_crossings(("row", "top"), [("prem", 0, True), ("oset", 2, False)])


def test_units_keep_their_shield_tracks():
    slot = layout.CROSS_SLOT
    units = {"prem": [(0, -10, 0.3), (slot, 0.3, 5)], "vdd": [(0, -9, 9)], "clk": [(0, 20, 30)]}
    bases = layout.assign_units(units, ["prem"])
    assert bases["prem"] == 0
    assert bases["vdd"] == slot + layout.SHIELD_TRACKS + 1
    assert bases["clk"] == 0


def test_track_of_finds_the_segment_under_a_pin():
    channels = {"top": ([("prem", 3, -10, 0.3), ("prem", 7, 0.3, 5)], [])}
    assert layout.track_of(channels, "top", "prem", -4) == 3
    assert layout.track_of(channels, "top", "prem", 4) == 7
    with pytest.raises(RuntimeError):
        layout.track_of(channels, "top", "prem", 9)
    with pytest.raises(RuntimeError):
        layout.track_of(channels, "top", "prep", 0)


def test_spines_keep_their_pitch_where_their_extents_meet():
    x = layout.choose_spine(10, 5, 15, [(10, 0, 4, "a"), (11, 0, 4, "b")], (2, 6), "c")
    assert abs(x - 10) >= layout.SPINE_PITCH and abs(x - 11) >= layout.SPINE_PITCH
    assert layout.choose_spine(10, 5, 15, [(10, 0, 1, "a")], (3, 6), "c") == 10
    with pytest.raises(RuntimeError):
        layout.choose_spine(10, 9.5, 10.5, [(10, 0, 4, "a")], (0, 4), "c")


@pytest.mark.parametrize("clock, quiet", [("clkl", "tail"), ("tail", "clkl"), ("oset", "prem"), ("prem", "oset")])
def test_clocks_keep_apart_from_bias_and_decisions_from_the_preamplifier(clock, quiet):
    # a channel apart is still too near, in either order
    x = layout.choose_spine(10, 0, 20, [(10, 0, 4, quiet)], (5, 6), clock)
    assert abs(x - 10) >= layout.QUIET_GAP
    assert layout.choose_spine(10, 0, 20, [(10, 0, 4, "vdd")], (5, 6), clock) == 10


def test_route_is_mirror_symmetric_with_a_shield_between_the_preamplifier_and_the_latch():
    rows = layout.comparator_plan()
    routing = layout.route(rows, fake_shapes(rows), CAP)
    spines = {(net, x) for net, x, *_ in routing.spines if net not in layout.LOPSIDED}
    assert all((layout.twin_net(net), -x) in spines for net, x in spines)
    assert all(abs(x) >= layout.SPINE_CLEAR * layout.SPINE_PITCH for _, x in spines)
    crossed = 0
    for channel, (segments, crossings) in routing.channels.items():
        middles = {(layout.twin_net(net) if climbs else net, track + 1) for net, track, climbs in crossings}
        found = {(net, track, round(x1, 3), round(x2, 3)) for net, track, x1, x2 in segments}
        for net, track, x1, x2 in found:
            if net in layout.LOPSIDED or (net, track) in middles:
                continue
            if layout.twin_net(net) == net and x1 < 0 < x2:
                # a track across the axis may run further left, to the output buffer
                assert x1 <= -x2 + 1e-3, (channel, net, track)
                continue
            # the same inner end on the other side; a left segment may run further out, to the output buffer
            inner, outer = (x2, x1) if x2 <= 0 else (x1, x2)
            partners = [(a, b) for name, t, a, b in found if name == layout.twin_net(net) and t == track
                        and abs((b if inner > 0 else a) + inner) < 1e-3]
            assert partners, (channel, net, track)
            a, b = partners[0]
            assert (outer <= -b + 1e-3) if outer < 0 else (outer <= -a + 1e-3), (channel, net, track)
        nets = {net for net, *_ in segments}
        if nets & layout.SENSITIVE and nets & layout.SWINGING:
            widths = [x2 - x1 for net, _, x1, x2 in segments if net == layout.SHIELD]
            assert widths and max(widths) > 40, channel
        crossed += len(crossings)
    assert crossed >= 6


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
    path.write_text(MAG.replace("<< polycont >>\nrect -17 57 17 91\n", ""))
    with pytest.raises(KeyError):
        layout.cell_geometry("device", path)
