import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/idle_ripple.sp"

# A channel whose out steps by a known amount with the clock and drifts at a known rate, for testing the deck's
# measure only.
STAND_IN = """
.subckt thuslope_chan vdd vss vref12 ibias clk sel_ctat sel_test sel_ref rot cmp out vcm rt=1
Bout level vss V = {rest} + {step}*u(v(clk) - 0.9) + {drift}*time
Rout level out 1
Vcm vcm vss 0.6
Rbias ibias vss 600k
Rsum sum vss 1k
Rcmp cmp vss 1k
Rclk clk vss 1meg
Rrot rot vss 1meg
.ends
"""


def run(tmp_path, step=2e-3, drift=0.0, rest=0.65, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = DECK.read_text()
    text = text.replace(".include string_rt.spi", f".include {ROOT / 'benches/string_rt.spi'}")
    text = re.sub(r"(?m)^\.include \.\./spice/.*$", "", text)
    if edit:
        text = edit(text)
    title, body = text.split("\n", 1)
    stand_in = STAND_IN.replace("{step}", repr(step)).replace("{drift}", repr(drift)).replace("{rest}", repr(rest))
    deck = tmp_path / "idle_ripple.sp"
    deck.write_text("\n".join([title, ".temp 27", ".param vdd=1.8", stand_in]) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(ripple_mv|drift_mv|ibias_ripple_mv) = (\S+)", done.stdout)}
    return done.returncode, figures


def test_clocked_step_is_its_peak_to_peak(tmp_path):
    code, figures = run(tmp_path, step=2e-3)
    assert code == 0
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=0.02)
    assert abs(figures["drift_mv"]) < 0.01
    assert figures["ibias_ripple_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("drift_mv", [1.0, -1.0])
def test_drift_adds_to_the_peak_to_peak_with_its_sign(tmp_path, drift_mv):
    window = 20 / 2.5e6
    code, figures = run(tmp_path, step=2e-3, drift=drift_mv * 1e-3 / window)
    assert code == 0
    assert figures["drift_mv"] == pytest.approx(drift_mv, rel=0.02)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=0.03)


def test_stopped_clock_fails(tmp_path):
    code, figures = run(tmp_path, edit=lambda text: text.replace("pulse(0 {vdd}", "pulse(0 0"))
    assert code != 0 and "ripple_mv" not in figures


def test_out_at_a_rail_fails(tmp_path):
    code, figures = run(tmp_path, rest=1.7)
    assert code != 0 and "ripple_mv" not in figures
