import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "benches/loop_gain.spi"


def toy_deck(gain, pole1, pole2, rin=1e6, rout=100.0):
    """A two-pole loop broken by the bench's probe: it leaves from fwd and comes back to ret."""
    return "\n".join([
        "toy two-pole loop",
        f"Rin fwd 0 {rin}",
        f"E1 a 0 0 fwd {gain}",
        "R1 a b 1k",
        f"C1 b 0 {1 / (2 * math.pi * pole1 * 1e3)}",
        "E2 c 0 b 0 1",
        "R2 c d 1k",
        f"C2 d 0 {1 / (2 * math.pi * pole2 * 1e3)}",
        "E3 e 0 d 0 1",
        f"Rout e ret {rout}",
        "Vprobe fwd ret dc 0 ac 1",
        "Iprobe 0 ret dc 0 ac 0",
        f".include {PROBE}",
        ".end", ""])


def expected(gain, pole1, pole2, rin=1e6, rout=100.0):
    """Margin, crossover and DC gain of the same loop, found on a fine grid."""
    dc = gain * rin / (rin + rout)
    frequency = 1e-3
    while True:
        loop = dc / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
        if abs(loop) < 1:
            return 180 + math.degrees(cmath.phase(loop)), frequency, 20 * math.log10(dc)
        frequency *= 1.0005


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(pm_deg|ugf_hz|dc_gain_db) = (\S+)", done.stdout)}
    return done.returncode, figures


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 5e6), (3000, 10, 2e6), (100, 1e4, 1e5)])
def test_two_pole_loops(tmp_path, gain, pole1, pole2):
    code, figures = run(tmp_path, toy_deck(gain, pole1, pole2))
    margin, crossover, dc = expected(gain, pole1, pole2)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(dc, abs=0.05)


def test_margins_in_both_orders(tmp_path):
    # a wide and a narrow margin must come out in the right order whichever is run first
    narrow = run(tmp_path, toy_deck(3000, 1e3, 1e6))[1]["pm_deg"]
    wide = run(tmp_path, toy_deck(100, 1e3, 1e7))[1]["pm_deg"]
    assert narrow < 40 < 80 < wide
    assert run(tmp_path, toy_deck(3000, 1e3, 1e6))[1]["pm_deg"] == pytest.approx(narrow)


def test_loop_below_unity_fails(tmp_path):
    code, figures = run(tmp_path, toy_deck(0.5, 1e3, 5e6))
    assert code != 0 and "pm_deg" not in figures


def test_positive_feedback_fails(tmp_path):
    code, figures = run(tmp_path, toy_deck(-1000, 1e3, 5e6))
    assert code != 0 and "pm_deg" not in figures


def test_missing_probe_fails(tmp_path):
    text = toy_deck(1000, 1e3, 5e6).replace("Iprobe 0 ret dc 0 ac 0\n", "")
    code, figures = run(tmp_path, text)
    assert code != 0 or "pm_deg" not in figures
