import math

import pytest

from thuslope import decks
from thuslope import model_bench as bench
from test_codes import make_run

PERIOD = bench.CLOCK
STEP = 20e-9


# STEERING BENCH
def steering_run(capacitance=42e-12, leak=20e-12, currents=None, charges=None, steps=None, bench_current=None):
    """out less vcm as the model has it: ramps while a current is in sum, a fixed offset while it is, half a pair's
    charge at each edge, leakage throughout."""
    currents = currents or {"ref": 0.5e-6, "ctat": 0.27e-6, "test": 0.25e-6}
    charges = charges or {"ref": 2e-15, "ctat": -1e-15, "test": 3e-15}
    steps = steps or {"ref": 9e-3, "ctat": -5e-3, "test": -4e-3}
    bench_current = bench.BENCH_CURRENT if bench_current is None else bench_current
    edges = []
    for source, pairs in bench.STEER_PAIRS.items():
        for on, off in pairs:
            edges.append((on, off, bench.CURRENT_SIGN[source] * currents[source], charges[source], steps[source]))
    edges.append((*bench.BENCH_PAIR, bench_current, 0.0, 0.0))
    end = bench.STEER_CLOCKS * PERIOD
    time = [index * STEP for index in range(int(end / STEP) + 1)]
    values = []
    for moment in time:
        settled = 0.05 + leak * moment / capacitance
        offset = 0.0
        for on, off, current, charge, step in edges:
            t_on, t_off = on * PERIOD, off * PERIOD
            if moment >= t_on:
                settled += current * (min(moment, t_off) - t_on) / capacitance + charge / 2 / capacitance
            if moment >= t_off:
                settled += charge / 2 / capacitance
            if t_on <= moment < t_off:
                offset += step
        values.append(settled + offset)
    return {"time": time, "out_above_vcm": values}


def test_steering_known_answer():
    found = bench.steering_parameters(steering_run())
    assert found["c_eff"] == pytest.approx(42e-12, rel=1e-3)
    assert found["i_leak"] == pytest.approx(20e-12, rel=2e-2)
    assert found["i_ref_steered"] == pytest.approx(0.5e-6, rel=1e-3)
    assert found["i_ctat_steered"] == pytest.approx(0.27e-6, rel=1e-3)
    assert found["q_ref"] == pytest.approx(2e-15, abs=0.05e-15)
    assert found["q_ctat"] == pytest.approx(-1e-15, abs=0.05e-15)
    assert found["q_test"] == pytest.approx(3e-15, abs=0.05e-15)
    assert found["step_ref"] == pytest.approx(9e-3, abs=1e-5)
    assert found["step_ctat"] == pytest.approx(-5e-3, abs=1e-5)
    assert found["step_test"] == pytest.approx(-4e-3, abs=1e-5)


def test_steering_capacitance_scales():
    # twice the capacitance halves every slope; a factor of 2 must show
    found = bench.steering_parameters(steering_run(capacitance=84e-12))
    assert found["c_eff"] == pytest.approx(84e-12, rel=1e-3)
    assert found["i_ctat_steered"] == pytest.approx(0.27e-6, rel=1e-3)


def test_steering_rejects_a_wrong_sign():
    with pytest.raises(bench.ModelError):
        bench.steering_parameters(steering_run(bench_current=-bench.BENCH_CURRENT))
    with pytest.raises(bench.ModelError):
        bench.steering_parameters(steering_run(currents={"ref": -0.5e-6, "ctat": 0.27e-6, "test": 0.25e-6}))


def test_steering_needs_its_column():
    with pytest.raises(bench.ModelError):
        bench.steering_parameters({"time": [0, 1e-6], "out": [0.0, 0.0]})


# COMPARATOR BENCH
def comparator_run(offset=1e-3, rise_delay=8e-9, fall_delay=12e-9, span=3e-3, ramp_clocks=bench.RAMP_CLOCKS):
    """vin up and down a triangle, then a step each way; the decision follows the sign of vin less offset at each
    falling clock edge, after the delay of its direction."""
    end = (2 * ramp_clocks + 8) * PERIOD
    time = [index * 1e-9 for index in range(int(end / 1e-9) + 1)]
    ramp = ramp_clocks * PERIOD

    def vin(moment):
        if moment < ramp:
            return -span + 2 * span * moment / ramp
        if moment < 2 * ramp:
            return span - 2 * span * (moment - ramp) / ramp
        if moment < 2 * ramp + 2 * PERIOD:
            return -span
        return 5e-3 if moment < 2 * ramp + 5 * PERIOD else -5e-3

    clock = [1.8 if (moment % PERIOD) < PERIOD / 2 else 0.0 for moment in time]
    decision, state, pending = [], 0.0, []
    for moment in time:
        if pending and moment >= pending[0][0]:
            state = pending.pop(0)[1]
        decision.append(state)
        edge = moment - PERIOD / 2
        if edge >= 0 and abs(edge % PERIOD) < 0.5e-9:
            new = 1.8 if vin(moment - 2e-9) > offset else 0.0
            if new != (pending[-1][1] if pending else state):
                pending.append((moment + (rise_delay if new else fall_delay), new))
    return {"time": time, "vin": [vin(moment) for moment in time], "clock": clock, "decision": decision}


def test_comparator_known_answer():
    found = bench.comparator_parameters(comparator_run(offset=1e-3))
    assert found["v_os"] == pytest.approx(1e-3, abs=0.06e-3)
    assert found["t_cmp"] == pytest.approx(12e-9, abs=1.5e-9)


def test_comparator_offset_sign():
    assert bench.comparator_parameters(comparator_run(offset=-2e-3))["v_os"] == pytest.approx(-2e-3, abs=0.06e-3)


def test_comparator_takes_the_slower_direction_in_both_orders():
    slow_rise = bench.comparator_parameters(comparator_run(rise_delay=20e-9, fall_delay=5e-9))
    slow_fall = bench.comparator_parameters(comparator_run(rise_delay=5e-9, fall_delay=20e-9))
    assert slow_rise["t_cmp"] == pytest.approx(20e-9, abs=1.5e-9)
    assert slow_fall["t_cmp"] == pytest.approx(20e-9, abs=1.5e-9)


def test_comparator_that_never_trips_fails():
    with pytest.raises(bench.ModelError):
        bench.comparator_parameters(comparator_run(offset=10e-3))


# SOURCES TABLE
def test_sources_table(tmp_path):
    path = tmp_path / "ratio.dat"
    path.write_text("# temp_c ratio ictat_a iref_a rt itest_a\n25 0.5 2.5e-7 5e-7 1 2.4e-7\n30 0.4 2e-7 5e-7 0.99 2.5e-7\n")
    rows = bench.read_sources(path)
    assert bench.at_temperature(rows, 27)[1] == pytest.approx(0.46)
    assert bench.at_temperature(rows, 27)[5] == pytest.approx(2.44e-7)
    with pytest.raises(bench.ModelError):
        bench.at_temperature(rows, 40)


def test_sources_table_garbled(tmp_path):
    path = tmp_path / "ratio.dat"
    with pytest.raises(bench.ModelError):
        bench.read_sources(path)
    path.write_text("25 0.5 2.5e-7 5e-7 1\n30 0.4 2e-7 5e-7 0.99\n")
    with pytest.raises(bench.ModelError):
        bench.read_sources(path)
    path.write_text("25 0.5 2.5e-7 5e-7 1 x\n30 0.4 2e-7 5e-7 0.99 2e-7\n")
    with pytest.raises(bench.ModelError):
        bench.read_sources(path)
    path.write_text("25 0.5 2.5e-7 5e-7 1 -2e-7\n30 0.4 2e-7 5e-7 0.99 2e-7\n")
    with pytest.raises(bench.ModelError):
        bench.read_sources(path)


# STRAIGHT-LINE FIGURES
def test_inl_known_bump_either_sign():
    xs = [0.36 + 0.01 * index for index in range(30)]
    for bump in (0.4, -0.4):
        ys = [1024 * x + (bump if index == 12 else 0.0) for index, x in enumerate(xs)]
        worst, slope = bench.inl(xs, ys)
        assert worst == pytest.approx(bump * (1 - 1 / 30), abs=0.02)
        assert slope == pytest.approx(1024, rel=1e-3)


def test_temperature_step_takes_the_flattest_step_in_both_orders():
    temperatures = [-40, -35, -30]
    assert bench.temperature_step(temperatures, [0.650, 0.641, 0.6365], 1024) == pytest.approx(5 / (1024 * 0.0045))
    assert bench.temperature_step(temperatures, [0.650, 0.6455, 0.6365], 1024) == pytest.approx(5 / (1024 * 0.0045))
    with pytest.raises(bench.ModelError):
        bench.temperature_step(temperatures, [0.65, 0.65, 0.64], 1024)


def test_code_noise():
    assert bench.code_noise_lsb(1e-3, 5e-3) == pytest.approx(math.sqrt(2) * 0.2)


# TRANSISTOR CONVERSION
def test_transistor_conversion_reads_count_and_residues():
    data = make_run([128], [69])
    data["vcm"] = [0.6] * len(data["time"])
    data["out"] = [0.6 + (0.004 if moment < 50e-6 else -0.002) for moment in data["time"]]
    found = bench.transistor_conversion(data)
    assert found["count"] == 69
    assert found["residue_start_v"] == pytest.approx(0.004)
    assert found["residue_end_v"] == pytest.approx(-0.002)


def test_transistor_conversion_needs_a_full_charge():
    data = make_run([32], [17])
    data["vcm"] = [0.6] * len(data["time"])
    with pytest.raises(bench.ModelError):
        bench.transistor_conversion(data)


# DECK WRAPPING
def test_wrap_deck(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    (deck.parent / "rig.spi").write_text("")
    deck.write_text("title line\n.include rig.spi\n.include spice/steer.spice\n.param vdd=1.8\n"
                    ".model a d_cosim sim_args=[\"$ROOT/x.vvp\"]\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n.include models.spice\n.param vdd=1.62\n")
    decks.wrap_deck(deck, header, "/n.spice", tmp_path / "run.sp")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0] == "* title line"
    assert lines[1:3] == [f".include {header}", ".include /n.spice"]
    assert lines[3] == f".include {deck.parent / 'rig.spi'}"
    assert lines[4] == f".include {bench.ROOT / 'spice' / 'steer.spice'}"
    assert 'sim_args=["./cosim.vvp"]' in lines[6]
    assert (tmp_path / "cosim.vvp").resolve() == bench.ROOT / "x.vvp"
    # the corner's supply comes last, so it wins over the deck's default
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_wrap_deck_inlines_an_included_deck(tmp_path):
    deck = tmp_path / "benches" / "fast.sp"
    deck.parent.mkdir()
    (deck.parent / "slow.sp").write_text("* slow deck\n.param fclk=2.5e6\n"
                                         ".model a d_cosim sim_args=[\"$ROOT/x.vvp\"]\n.end\n")
    deck.write_text("fast deck\n.include slow.sp\n.param fclk=20e6\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    decks.wrap_deck(deck, header, "/n.spice", tmp_path / "run.sp")
    lines = (tmp_path / "run.sp").read_text().splitlines()
    # the included deck's lines come in its place, so the later fclk still wins
    assert lines.index(".param fclk=2.5e6") < lines.index(".param fclk=20e6")
    assert any('sim_args=["./cosim.vvp"]' in line for line in lines)
    assert not any("$ROOT" in line or "slow.sp" in line and line.startswith(".include") for line in lines)
    assert lines.count(".end") == 1
    with pytest.raises(decks.DeckError):
        decks.wrap_deck(deck.parent / "absent.sp", header, "/n.spice", tmp_path / "run.sp")


def test_string_noise():
    # 4kT/R over 51.2 us of charge and 35.8 us of discharge, against the 200 fC of one LSB at 2.5 MHz; T1 = 1024
    # at 20 MHz takes as long with an LSB eight times smaller
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 0.5e-6 / 1.2 * (51.2e-6 + 0.7 * 51.2e-6) / 2) / (0.5e-6 * 400e-9)
    assert bench.string_noise_lsb(27, 0.7, 0.5e-6, 400e-9, 128) == pytest.approx(expected)
    assert bench.string_noise_lsb(27, 0.7, 0.5e-6, 50e-9, 1024) == pytest.approx(expected * 8)


def test_steering_charge_in_lsb():
    # 2 fC and -1 fC of pair charge against 0.5 uA for one 400 ns clock
    found = bench.steering_figures(bench.steering_parameters(steering_run()))
    assert found["charge_lsb"] == pytest.approx(3e-15 / (0.5e-6 * 400e-9), rel=2e-2)


def test_signoff_environment_in_order_and_missing(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert decks.signoff_environment("SIGNOFF_TEMP", "SIGNOFF_HEADER") == ["27", "h.spice"]
    assert decks.signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") is None
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    assert decks.signoff_environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST") is None
