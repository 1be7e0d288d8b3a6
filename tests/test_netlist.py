from pathlib import Path

import pytest

from thuslope import netlist
from thuslope.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture(scope="module")
def kit():
    return netlist.read_cells(netlist.CELL_LIBRARY.read_text()), netlist.read_outputs(netlist.CELL_LEF.read_text())


def two_cells():
    return (CASES / "two_cells.v").read_text()


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(".ends", start) + 1]


# KNOWN NETLIST
def test_two_cells(kit):
    module = netlist.read_verilog(two_cells())
    text = netlist.write_spice(module, *kit)
    top = subckt(text, "toggle")
    assert top[0] == ".subckt toggle clk rst_n q_1 q_0 vdd vss"
    assert "X_1_ q_0 vss vss vdd vdd q_1 sky130_fd_sc_hd__inv_1" in top
    assert "Xstate_0__dff_pn0_ clk q_1 rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1" in top
    assert len([line for line in top if line.startswith("X")]) == 2


def test_kit_cells_get_junction_areas(kit):
    text = netlist.write_spice(netlist.read_verilog(two_cells()), *kit)
    inverter = subckt(text, "sky130_fd_sc_hd__inv_1")
    assert any(line.endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88") for line in inverter)
    assert any(line.endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58") for line in inverter)
    assert all(" ad=" in line for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1")
               for line in subckt(text, cell)[1:-1] if line.startswith("X"))


def test_wire_loads(kit):
    text = netlist.write_spice(netlist.read_verilog(two_cells()), *kit, wire_farad=3e-15)
    loads = [line for line in subckt(text, "toggle") if line.startswith("Cw")]
    assert sorted(line.split()[1] for line in loads) == ["clk", "q_0", "q_1", "rst_n"]
    assert all(line.endswith(" vss 3e-15") for line in loads)


def test_clock_buffer_drives_every_clock_pin(kit):
    text = netlist.write_spice(netlist.read_verilog(two_cells()), *kit, wire_farad=3e-15,
                               clock_buffer="sky130_fd_sc_hd__clkbuf_16")
    top = subckt(text, "toggle")
    assert "Xclk_tree clk vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16" in top
    assert "Xstate_0__dff_pn0_ clk_tree q_1 rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1" in top
    assert subckt(text, "sky130_fd_sc_hd__clkbuf_16")
    loads = sorted(line.split()[1] for line in top if line.startswith("Cw"))
    assert loads == ["clk", "clk_tree", "q_0", "q_1", "rst_n"]
    with pytest.raises(NetlistError):
        netlist.write_spice(netlist.read_verilog(two_cells()), *kit, clock_buffer="sky130_fd_sc_hd__nand2_1")
    with pytest.raises(NetlistError):
        netlist.write_spice(netlist.read_verilog(two_cells()), *kit, clock_buffer="sky130_fd_sc_hd__clkbuf_16",
                            clock="clock")


def test_spice_numbers():
    assert netlist.spice_number("420000u") == pytest.approx(0.42)
    assert netlist.spice_number("1e+06u") == pytest.approx(1.0)
    assert netlist.spice_number("3f") == pytest.approx(3e-15)


def test_open_output_gets_its_own_node(kit):
    text = two_cells().replace(".Y(_0_)", ".Y()")
    top = subckt(netlist.write_spice(netlist.read_verilog(text), *kit), "toggle")
    assert "X_1_ q_0 vss vss vdd vdd open__1__y sky130_fd_sc_hd__inv_1" in top


# MISSING OR WRONG INPUT
def test_missing_cell_fails(kit):
    text = two_cells().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(NetlistError, match="no kit netlist for sky130_fd_sc_hd__nokit_1"):
        netlist.write_spice(netlist.read_verilog(text), *kit)


def test_open_input_fails(kit):
    text = two_cells().replace(".A(\\state[0] )", ".A()")
    with pytest.raises(NetlistError, match="input A"):
        netlist.write_spice(netlist.read_verilog(text), *kit)


def test_unknown_pin_fails(kit):
    text = two_cells().replace(".A(\\state[0] )", ".B(\\state[0] )")
    with pytest.raises(NetlistError, match="no pin B"):
        netlist.write_spice(netlist.read_verilog(text), *kit)


def test_undeclared_net_fails():
    with pytest.raises(NetlistError, match="not declared"):
        netlist.read_verilog(two_cells().replace(".D(_0_)", ".D(_9_)"))


def test_garbled_verilog_fails():
    with pytest.raises(NetlistError):
        netlist.read_verilog(two_cells().replace(".CLK(clk),", ".CLK(clk) #,"))


def test_constant_fails():
    with pytest.raises(NetlistError, match="constant"):
        netlist.read_verilog(two_cells().replace(".RESET_B(rst_n)", ".RESET_B(1'b1)"))


# HOLD PATHS OF LOAD-ONCE REGISTERS
def test_flop_with_feedback_holds(kit):
    module = netlist.read_verilog(two_cells())
    assert netlist.hold_paths(module, kit[1], ["state"]) == {"state": (1, 1)}


def test_flop_without_feedback_does_not_hold(kit):
    text = two_cells().replace(".D(_0_)", ".D(rst_n)")
    module = netlist.read_verilog(text)
    assert netlist.hold_paths(module, kit[1], ["state"]) == {"state": (1, 0)}


def test_gated_clock_does_not_hold(kit):
    text = two_cells().replace(".CLK(clk)", ".CLK(rst_n)")
    module = netlist.read_verilog(text)
    assert netlist.hold_paths(module, kit[1], ["state"]) == {"state": (1, 0)}


def test_absent_register_is_counted_as_none(kit):
    module = netlist.read_verilog(two_cells())
    assert netlist.hold_paths(module, kit[1], ["preload_q"]) == {"preload_q": (0, 0)}
