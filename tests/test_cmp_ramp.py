import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thuslope import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cmp_ramp.sp"

# An ideal comparator that decides inp - inn - offset at the falling clock edge, for testing the deck's counting only.
STAND_IN = """
.subckt comparator vdd vss ptail lbias inp inn clk cmp
Bdiff diff vss V = {sign}*(v(inp) - v(inn)) - {offset}
Aslice [diff clk] [decision clock] slicer
.model slicer adc_bridge(in_low=0 in_high=0)
Aclkn clock clockn invert
.model invert d_inverter(rise_delay=100p fall_delay=100p)
Aflop decision clockn null null held heldn flop
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
Aout [held] [cmp] driver
.model driver dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
.ends
"""


def run(tmp_path, offset=0.0, sign=1, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = DECK.read_text()
    if edit:
        text = edit(text)
    title, body = text.split("\n", 1)
    stand_in = STAND_IN.replace("{sign}", str(sign)).replace("{offset}", repr(offset))
    cells = [f".include {ROOT / 'spice' / name}" for name in ("bias_gen.spice", "integrator.spice")]
    header = [title, spice.kit_lib("tt"), ".temp 27", ".param vdd=1.8", *cells, stand_in]
    deck = tmp_path / "cmp_ramp.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(wrong_decisions|decisions|worst_wrong_mv) = (\S+)", done.stdout)}
    return done.returncode, figures


def test_ideal_comparator_makes_no_wrong_decision(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["wrong_decisions"] == 0 and figures["worst_wrong_mv"] == 0
    assert figures["decisions"] >= 20


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_gives_wrong_decisions_below_it(tmp_path, offset):
    code, figures = run(tmp_path, offset=offset)
    assert code == 0
    assert figures["wrong_decisions"] > 0
    assert 0.5 < figures["worst_wrong_mv"] <= 3.1


def test_swapped_inputs_are_all_wrong(tmp_path):
    code, figures = run(tmp_path, sign=-1)
    assert code == 0
    assert figures["wrong_decisions"] == figures["decisions"] >= 20


def test_dead_reference_fails(tmp_path):
    code, figures = run(tmp_path, edit=lambda text: text.replace("Vref vref12 0 1.2", "Vref vref12 0 0"))
    assert code != 0 and "wrong_decisions" not in figures
