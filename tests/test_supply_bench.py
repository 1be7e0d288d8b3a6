from pathlib import Path

import pytest

from thuslope import codes, supply_bench

CASES = Path(__file__).parent / "cases"
CLOCKS = CASES / "supply" / "clocks.txt"
TWO_CELLS = CASES / "netlist" / "two_cells.v"
PERIOD = 400e-9
VDD = 1.8


@pytest.fixture
def records():
    return supply_bench.read_clocks(CLOCKS)


# CLOCK RECORD
def test_record_bits(records):
    assert len(records) == 12
    # k is 128 from edge 2: its top bit is k_7, not k_0
    assert supply_bench.bit(records[3], "k_7") == 1
    assert supply_bench.bit(records[3], "k_0") == 0
    assert supply_bench.bit(records[1], "k_5") == 1
    # count[0] is the last character of the bit string
    assert supply_bench.bit(records[5], "count[0]") == 1
    assert supply_bench.bit(records[5], "count[1]") == 0
    assert supply_bench.bit(records[5], "count[2]") == 1
    assert supply_bench.bit(records[4], "done") == 1
    assert supply_bench.bit(records[3], "done") == 0
    assert supply_bench.bit(records[0], "preload_2") == 1
    assert supply_bench.bit(records[0], "preload_1") == 0


def test_record_names_that_are_missing(records):
    with pytest.raises(codes.MeasureError):
        supply_bench.bit(records[0], "count[13]")
    with pytest.raises(codes.MeasureError):
        supply_bench.bit(records[0], "count")
    with pytest.raises(codes.MeasureError):
        supply_bench.bit(records[0], "nothing")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(" 101 0 0000000000101 ", " 1x1 0 0000000000101 "),   # an unknown bit
    lambda text: text.replace("\n5 ", "\n6 ", 1),                                      # an edge out of order
    lambda text: text.replace(" 00100000 0 ", " 0010000 0 ", 1),                       # a field one bit short
    lambda text: text.split("\n", 1)[1],                                                # no header
    lambda text: "",
])
def test_garbled_record_fails(tmp_path, damage):
    path = tmp_path / "clocks.txt"
    path.write_text(damage(CLOCKS.read_text()))
    with pytest.raises(codes.MeasureError):
        supply_bench.read_clocks(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(codes.MeasureError):
        supply_bench.read_clocks(tmp_path / "clocks.txt")


# WINDOW
def test_done_edges(records):
    # done reads 1 before edges 4 and 9, so the edges that set it are 3 and 8
    assert supply_bench.done_edges(records) == [3, 8]


def test_window_matches_the_analog_deck(records):
    assert supply_bench.window(records, PERIOD, 3 * PERIOD + 1.6e-9, 8 * PERIOD + 1.6e-9) == (3, 8)


@pytest.mark.parametrize("first, second", [
    (4 * PERIOD + 1.6e-9, 8 * PERIOD + 1.6e-9),      # one clock late
    (3 * PERIOD + 1.6e-9, 7 * PERIOD + 1.6e-9),      # one clock early
    (3 * PERIOD - 1.6e-9, 8 * PERIOD + 1.6e-9),      # before its edge
])
def test_window_off_by_a_clock_fails(records, first, second):
    with pytest.raises(codes.MeasureError):
        supply_bench.window(records, PERIOD, first, second)


def test_window_with_a_trip_search_fails(tmp_path):
    # the state after edge 5 (read before edge 6) becomes SEARCH_DOWN, inside the window from edge 3 to edge 8
    lines = CLOCKS.read_text().splitlines()
    lines[7] = lines[7].replace(" 11 1 111 0 ", " 11 1 011 0 ", 1)
    path = tmp_path / "clocks.txt"
    path.write_text("\n".join(lines) + "\n")
    records = supply_bench.read_clocks(path)
    assert supply_bench.phase(records, 5) == "011"
    with pytest.raises(codes.MeasureError, match="trip search"):
        supply_bench.window(records, PERIOD, 3 * PERIOD + 1.6e-9, 8 * PERIOD + 1.6e-9)


@pytest.mark.parametrize("state, search", [("0001", True), ("0100", True), ("0101", False), ("1000", False),
                                           ("0000", False)])
def test_search_states_at_the_present_width(records, state, search):
    # four bits of state as the present log writes them; 1000 is the swap of a dem conversion, no search
    changed = [dict(record) for record in records]
    changed[6]["state"] = state
    if search:
        with pytest.raises(codes.MeasureError, match="trip search"):
            supply_bench.window(changed, PERIOD, 3 * PERIOD + 1.6e-9, 8 * PERIOD + 1.6e-9)
    else:
        assert supply_bench.window(changed, PERIOD, 3 * PERIOD + 1.6e-9, 8 * PERIOD + 1.6e-9) == (3, 8)


def test_window_needs_two_strobes(records):
    with pytest.raises(codes.MeasureError):
        supply_bench.window(records[:8], PERIOD, 3 * PERIOD, 8 * PERIOD)


def test_segments_cover_the_window():
    assert supply_bench.segments(10, 110, 50) == [(10, 60), (60, 110)]
    parts = supply_bench.segments(10, 211, 50)
    assert len(parts) == 5
    assert parts[0][0] == 10 and parts[-1][1] == 211
    assert all(earlier[1] == later[0] for earlier, later in zip(parts, parts[1:]))
    assert all(end - start <= 50 for start, end in parts)
    with pytest.raises(codes.MeasureError):
        supply_bench.segments(10, 10)


# SEGMENT DECK
def test_inputs_change_at_the_falling_edge():
    # the segment starts a quarter period before its first rising edge, so a falling edge is at (j - 1/4) periods
    text = supply_bench.pwl([0, 1, 1, 0], PERIOD, VDD)
    numbers = [float(word) for word in text.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0, 0)
    assert points[1] == pytest.approx((0.75 * PERIOD, 0))
    assert points[2] == pytest.approx((0.75 * PERIOD + 2e-9, VDD))
    assert points[3] == pytest.approx((2.75 * PERIOD, VDD))
    assert points[4] == pytest.approx((2.75 * PERIOD + 2e-9, 0))
    assert len(points) == 5


def test_flops_of_a_netlist():
    assert supply_bench.flops(TWO_CELLS) == [("state[0]", "xstate_0__dff_pn0_", "sky130_fd_sc_hd__dfrtp_1")]


def test_unknown_flop_fails(tmp_path):
    path = tmp_path / "other.v"
    path.write_text(TWO_CELLS.read_text().replace("dfrtp_1", "dfrtp_4"))
    with pytest.raises(codes.MeasureError):
        supply_bench.flops(path)


FLOPS = [("count[0]", "xcount_0", "sky130_fd_sc_hd__dfrtp_1"), ("count[1]", "xcount_1", "sky130_fd_sc_hd__dfrtp_1")]


def with_dem(records, high_edges=()):
    """The case's records with the dem input that the present clock log also holds, high before high_edges."""
    return [dict(record, dem="1" if edge in high_edges else "0") for edge, record in enumerate(records)]


def test_segment_starts_in_the_recorded_state(records):
    lines = supply_bench.segment_lines(with_dem(records), FLOPS, 4, 7, PERIOD, VDD)
    # before edge 5 the count reads 5: bit 0 high, bit 1 low
    assert ".ic v(xseq.xcount_0.a_1108_47#)=1.8 v(xseq.xcount_0.a_1283_21#)=0" in lines
    assert ".ic v(xseq.xcount_1.a_1108_47#)=0 v(xseq.xcount_1.a_1283_21#)=1.8" in lines
    assert f".param fclk={1 / PERIOD:.9g} tstop={3 * PERIOD:.9g}" in lines
    cmp = next(line for line in lines if line.startswith("Vcmp "))
    # cmp reads 1 before edges 5, 6 and 7 and 0 before edge 8, the segment's fourth edge
    assert "pwl(0 1.8 " in cmp and f"{2.75 * PERIOD:.6g} 1.8 " in cmp and cmp.endswith(" 0)")


def test_segment_drives_dem_from_the_record(records):
    lines = supply_bench.segment_lines(with_dem(records, high_edges=(6, 7)), FLOPS, 4, 7, PERIOD, VDD)
    dem = next(line for line in lines if line.startswith("Vdem "))
    # dem reads 0 before edge 5, the segment's first edge, and 1 before edges 6 and 7
    assert dem.startswith("Vdem dem_src 0 pwl(0 0 ")
    assert f"{0.75 * PERIOD:.6g} 0 " in dem and f"{0.75 * PERIOD + 2e-9:.6g} 1.8 " in dem
    assert f"{2.75 * PERIOD:.6g} 1.8 " in dem and dem.endswith(" 0)")


def test_segment_without_dem_fails(records):
    with pytest.raises(codes.MeasureError, match="dem"):
        supply_bench.segment_lines(records, FLOPS, 4, 7, PERIOD, VDD)


def test_segment_past_the_record_fails(records):
    with pytest.raises(codes.MeasureError):
        supply_bench.segment_lines(with_dem(records), FLOPS, 8, 11, PERIOD, VDD)


def states_table(levels):
    """Slave nodes of FLOPS at a quarter period before each rising edge of a segment, steady between them."""
    time, first, second = [], [], []
    for index, (low_bit, high_bit) in enumerate(levels):
        for moment in (index * PERIOD, (index + 0.5) * PERIOD):
            time.append(moment)
            first.append(low_bit * VDD)
            second.append(high_bit * VDD)
    return {"time": time, "xseq.xcount_0.a_1108_47#": first, "xseq.xcount_1.a_1108_47#": second}


def test_state_check(records):
    # before edges 5, 6, 7 and 8 the count reads 5, 6, 7 and 8
    right = states_table([(1, 0), (0, 1), (1, 1), (0, 0)])
    assert supply_bench.check_states(right, records, FLOPS, 4, 7, PERIOD, VDD) == []
    # the count stuck at 6 after edge 6
    stuck = states_table([(1, 0), (0, 1), (0, 1), (0, 1)])
    assert supply_bench.check_states(stuck, records, FLOPS, 4, 7, PERIOD, VDD) == [(7, "count[0]"), (8, "count[1]")]


def test_state_check_needs_every_flop(records):
    table = states_table([(1, 0), (0, 1), (1, 1), (0, 0)])
    del table["xseq.xcount_1.a_1108_47#"]
    with pytest.raises(codes.MeasureError):
        supply_bench.check_states(table, records, FLOPS, 4, 7, PERIOD, VDD)


# SAMPLING
def test_phase_is_the_state_after_the_edge(records):
    assert supply_bench.phase(records, 4) == "101"
    assert supply_bench.phase(records, 5) == "111"


def long_record(charge, hold=2, discharge=40):
    """Phases of a window: a load edge, charge clocks, hold clocks and discharge clocks, then the finish edge."""
    states = ["101"] * (1 + charge) + ["110"] * hold + ["111"] * discharge + ["000"] * 2
    records = [{"state": state, "done": "0"} for state in states]
    # done is set at edge 0, which loads the window's conversion, and at its finish edge
    records[1]["done"] = records[-1]["done"] = "1"
    return records


def test_sample_plan_draws_every_phase():
    records = long_record(128)
    last = len(records) - 2
    plan = supply_bench.sample_plan(records, 0, last, 16, 3)
    assert plan[0] == (0, 16) and plan[-1] == (last - 3, last)
    sampled = {edge for start, end in plan for edge in range(start + 1, end + 1)}
    phases = {supply_bench.phase(records, edge) for edge in sampled}
    assert phases == {supply_bench.phase(records, edge) for edge in range(1, last + 1)}
    # the charge-to-hold and hold-to-discharge changes, two clocks apart, share one segment of 18 clocks
    assert len(sampled) == 16 + 18 + 3
    assert supply_bench.phase_ends(records, 0, last) <= sampled
    # an end segment as long as the others
    plan = supply_bench.sample_plan(records, 0, last, 16, 16)
    assert plan[-1] == (last - 16, last)


@pytest.mark.parametrize("end_length", [1, 17])
def test_sample_plan_with_an_end_segment_out_of_range_fails(end_length):
    records = long_record(128)
    with pytest.raises(codes.MeasureError):
        supply_bench.sample_plan(records, 0, len(records) - 2, 16, end_length)


def test_sample_plan_of_a_short_window_is_every_clock():
    records = long_record(10, discharge=10)
    assert supply_bench.sample_plan(records, 0, 23, 16) == supply_bench.segments(0, 23, 16)


def test_growing_record_stops_at_its_last_whole_line(tmp_path):
    text = CLOCKS.read_text()
    path = tmp_path / "clocks.txt"
    cut = text.index("\n6 ") + 8
    path.write_text(text[:cut])
    assert len(supply_bench.read_clocks(path, growing=True)) == 6
    with pytest.raises(codes.MeasureError):
        supply_bench.read_clocks(path)
    path.write_text(text)
    assert supply_bench.read_clocks(path, growing=True) == supply_bench.read_clocks(path)


def test_settled_plan_grows_into_the_sample_plan():
    records = long_record(128, discharge=80)
    last = len(records) - 2
    final = supply_bench.sample_plan(records, 0, last, 16)
    assert supply_bench.settled_plan(records[:40], 16) == []
    # with the charge under way only the start is fixed
    assert supply_bench.settled_plan(records[:100], 16) == [(0, 16)]
    # a change of phase is fixed once the record runs well past it
    assert supply_bench.settled_plan(records[:175], 16) == final[:1]
    assert supply_bench.settled_plan(records[:176], 16) == final[:2]
    for length in range(40, len(records) + 1):
        assert set(supply_bench.settled_plan(records[:length], 16)) <= set(final)
    assert supply_bench.settled_plan(records, 16) == final


def test_cells_slots_limit_the_runs(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(supply_bench, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(supply_bench, "CELL_SLOTS", 2)
    monkeypatch.setattr(supply_bench, "POLL_SECONDS", 0.01)
    entered = threading.Event()

    def third():
        with supply_bench.cells_slot():
            entered.set()

    with supply_bench.cells_slot():
        with supply_bench.cells_slot():
            waiting = threading.Thread(target=third)
            waiting.start()
            assert not entered.wait(0.2)
        assert entered.wait(2)
    waiting.join()


def test_integral_of_a_ramp():
    time, values = [0, 1, 2, 4], [0, 1, 2, 4]
    assert supply_bench.integral(time, values, 0, 4) == pytest.approx(8)
    assert supply_bench.integral(time, values, 0.5, 1.5) == pytest.approx(1)


def test_clock_charges():
    # 1 uA from vdd throughout, and the clock source gives 2 uA in the first half of each clock and takes it back
    time = [index * PERIOD / 4 for index in range(9)]
    table = {"time": time, "vdd#branch": [-1e-6] * 9,
             "vclk#branch": [-2e-6, -2e-6, -2e-6, 2e-6, 2e-6, -2e-6, -2e-6, 2e-6, 2e-6]}
    charges = supply_bench.clock_charges(table, 2, PERIOD)
    assert charges[0][0] == pytest.approx(1e-6 * PERIOD)
    assert charges[0][1] == pytest.approx(2e-6 * PERIOD / 2)
    del table["vclk#branch"]
    with pytest.raises(codes.MeasureError):
        supply_bench.clock_charges(table, 2, PERIOD)


def test_window_charge_takes_each_phase_mean():
    records = long_record(6, hold=2, discharge=6)
    # after edges 1 to 5 the sequencer charges, after 6 and 7 it holds, after 8 to 13 it discharges, then it idles
    assert supply_bench.phase_ends(records, 0, 15) == {1, 5, 6, 7, 8, 13, 14, 15}
    sampled = {1: 9.0, 2: 1.0, 3: 3.0, 5: 7.0, 6: 10.0, 7: 11.0, 8: 20.0, 9: 5.0, 13: 8.0, 14: 0.5, 15: 0.4}
    total = supply_bench.window_charge(records, 0, 15, sampled)
    # edge 4 takes the mean of the inner charge clocks 2 and 3, edges 10 to 12 that of the inner discharge clock 9
    assert total == pytest.approx(9 + 1 + 3 + 2 + 7 + 10 + 11 + 20 + 5 + 3 * 5 + 8 + 0.5 + 0.4)
    del sampled[13]
    with pytest.raises(codes.MeasureError):
        supply_bench.window_charge(records, 0, 15, sampled)


# CURRENT
def fake_segments(current, clock_current=1e-7, wrong=()):
    def run_segment(folder, header, netlist_path, records, flop_list, start, end, period, vdd):
        charges = {edge: (current * period, clock_current * period) for edge in range(start + 1, end + 1)}
        return charges, list(wrong)
    return run_segment


def test_logic_current_from_the_segments(records):
    sampled = {}
    for current, start, end in ((2e-6, 3, 5), (4e-6, 5, 8)):
        sampled.update(fake_segments(current)(None, None, None, records, FLOPS, start, end, PERIOD, VDD)[0])
    logic, clock = supply_bench.logic_current(records, 3, 8, PERIOD, sampled)
    assert logic == pytest.approx((2 * 2e-6 + 3 * 4e-6) / 5)
    assert clock == pytest.approx(1e-7)


def fake_channel(monkeypatch, text=None):
    def run_deck(deck, folder, name, header, netlist):
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "clocks.txt").write_text(text or CLOCKS.read_text())
        # the 20 MHz deck's clock is eight times faster
        period = PERIOD / 8 if "20mhz" in deck else PERIOD
        return run, {"idd_ua": 37.0, "conversion_us": 2.0, "t_first": 3 * period + 1.6e-9,
                     "t_second": 8 * period + 1.6e-9}
    monkeypatch.setattr(supply_bench, "run_deck", run_deck)
    monkeypatch.setattr(supply_bench, "flops", lambda verilog: FLOPS)
    monkeypatch.setattr(supply_bench, "POLL_SECONDS", 0.01)


def test_measure_returns_the_cells_charges_and_fails_on_a_wrong_state(monkeypatch, tmp_path, records):
    fake_channel(monkeypatch)
    monkeypatch.setattr(supply_bench, "BENCHES", {"supply": ("benches/supply.sp", 1 / PERIOD, "", None)})
    monkeypatch.setattr(supply_bench, "run_segment", fake_segments(3e-6))
    figures, found, span, sampled = supply_bench.measure("supply", tmp_path, "h", "n", VDD)
    assert span == (3, 8) and len(found) == 12
    assert sorted(sampled) == [4, 5, 6, 7, 8]
    assert supply_bench.channel_figures(figures, found, span, PERIOD, sampled) == pytest.approx(
        {"idd_ua": 40.0, "idd_analog_ua": 37.0, "idd_logic_ua": 3.0, "clock_input_ua": 0.1, "conversion_us": 2.0,
         "window_clocks": 5})
    # without cells only the channel deck runs
    monkeypatch.setattr(supply_bench, "run_segment", None)
    assert supply_bench.measure("supply", tmp_path, "h", "n", VDD, cells_run=False)[3] == {}

    monkeypatch.setattr(supply_bench, "run_segment", fake_segments(3e-6, wrong=[(6, "count[0]")]))
    with pytest.raises(codes.MeasureError):
        supply_bench.measure("supply", tmp_path, "h", "n", VDD)


# ONE WINDOW'S CHARGES IN ANOTHER
def test_transfer_between_windows_of_one_shape():
    source, target = long_record(8, discharge=6), long_record(8, discharge=6)
    last = len(source) - 2
    sampled = {edge: float(edge) for edge in range(1, last + 1)}
    assert supply_bench.transfer(source, (0, last), sampled, target, (0, last)) == sampled


@pytest.mark.parametrize("longer", ["source", "target"])
def test_transfer_keeps_each_run_s_ends(longer):
    # one window's discharge is a clock longer than the other's, in both orders
    short, long = long_record(8, discharge=6), long_record(8, discharge=7)
    source, target = (long, short) if longer == "source" else (short, long)
    source_last, target_last = len(source) - 2, len(target) - 2
    sampled = {edge: 100.0 + edge for edge in range(1, source_last + 1)}
    mapped = supply_bench.transfer(source, (0, source_last), sampled, target, (0, target_last))
    assert sorted(mapped) == list(range(1, target_last + 1))
    # the load, the charge, the hold and the discharge's first clocks keep their places
    for edge in range(1, 12):
        assert mapped[edge] == sampled[edge]
    # the discharge's last clock and the finish take the source's last two clocks
    assert mapped[target_last] == sampled[source_last]
    assert mapped[target_last - 1] == sampled[source_last - 1]
    ends = supply_bench.phase_ends(target, 0, target_last)
    assert supply_bench.window_charge(target, 0, target_last, mapped) > 0
    assert ends <= set(mapped)


def test_transfer_between_windows_of_other_phases_fails():
    source = long_record(8, discharge=6)
    target = long_record(8, hold=0, discharge=6)
    with pytest.raises(codes.MeasureError, match="same phases"):
        supply_bench.transfer(source, (0, len(source) - 2), {1: 1.0}, target, (0, len(target) - 2))


def test_main_takes_the_20mhz_cells_from_the_2_5mhz_run(monkeypatch, tmp_path, capsys):
    fake_channel(monkeypatch)
    monkeypatch.setattr(supply_bench, "BENCHES", {
        "supply": ("benches/supply.sp", 1 / PERIOD, "", None),
        "supply_20mhz": ("benches/supply_20mhz.sp", 8 / PERIOD, "20mhz", "supply")})
    runs = []

    def run_segment(folder, header, netlist_path, records, flop_list, start, end, period, vdd):
        runs.append((Path(folder).name, period))
        return fake_segments(3e-6)(folder, header, netlist_path, records, flop_list, start, end, period, vdd)
    monkeypatch.setattr(supply_bench, "run_segment", run_segment)
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert supply_bench.main(["supply", "supply_20mhz"]) == 0
    # only the 2.5 MHz window ran on the cells
    assert {name for name, _ in runs} == {"supply"}
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the same charge a clock over clocks eight times shorter
    assert float(printed["idd_logic_ua"]) == pytest.approx(3.0)
    assert float(printed["idd_logic_20mhz_ua"]) == pytest.approx(24.0)
    assert float(printed["idd_20mhz_ua"]) == pytest.approx(61.0)
    assert "logic_clocks" in printed and "logic_clocks_20mhz" not in printed
    # with every clock wanted, both windows run on the cells
    runs.clear()
    assert supply_bench.main(["supply", "supply_20mhz", "--every-clock"]) == 0
    assert {name for name, _ in runs} == {"supply", "supply_20mhz"}


def test_marked_names():
    assert supply_bench.marked("idd_ua", "") == "idd_ua"
    assert supply_bench.marked("idd_logic_ua", "20mhz") == "idd_logic_20mhz_ua"
    assert supply_bench.marked("conversion_us", "20mhz") == "conversion_20mhz_us"
    assert supply_bench.marked("window_clocks", "20mhz") == "window_clocks_20mhz"


def test_main_needs_the_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert supply_bench.main(["supply"]) == 2
    assert supply_bench.main(["nothing"]) == 2
    assert supply_bench.main(["supply", "supply"]) == 2
    assert supply_bench.main([]) == 2
