import math

import pytest

from thuslope import codes, swap

UP, DOWN, END = 100e-6, 250e-6, 400e-6


def record(tau_up=5e-6, tau_down=8e-6, step=0.01, vcm_step=2e-3, points=4000):
    """Currents that settle exponentially after each swap, from a step of the given share."""
    data = {"time": [], "ictat": [], "iref": [], "state": [], "vcm_v": []}
    for index in range(points + 1):
        moment = END * index / points
        if moment < UP:
            share, state, vcm = 0.0, 0.0, 0.6
        elif moment < DOWN:
            share, state = step * math.exp(-(moment - UP) / tau_up), 1.8
            vcm = 0.6 + vcm_step * math.exp(-(moment - UP) / tau_up)
        else:
            share, state = -step * math.exp(-(moment - DOWN) / tau_down), 0.0
            vcm = 0.6 + vcm_step * math.exp(-(moment - DOWN) / tau_down)
        data["time"].append(moment)
        data["ictat"].append(2.7e-7 * (1 + share))
        data["iref"].append(5.0e-7)
        data["state"].append(state)
        data["vcm_v"].append(vcm)
    return data


def expected_settle(tau, step=0.01):
    # step * exp(-t/tau) * 1024 * ratio = 0.02
    return tau * math.log(step * 1024 * 0.54 / 0.02)


@pytest.mark.parametrize("tau_up, tau_down", [(5e-6, 8e-6), (8e-6, 5e-6)])
def test_settle_times_follow_each_direction(tau_up, tau_down):
    found = swap.figures(record(tau_up, tau_down))
    assert found["settle_up_us"] == pytest.approx(expected_settle(tau_up) * 1e6, abs=0.15)
    assert found["settle_down_us"] == pytest.approx(expected_settle(tau_down) * 1e6, abs=0.15)
    assert found["settle_us"] == pytest.approx(max(expected_settle(tau_up), expected_settle(tau_down)) * 1e6, abs=0.15)
    assert found["ratio_0"] == pytest.approx(0.54)
    assert found["ratio_1"] == pytest.approx(0.54)
    assert found["vcm_step_mv"] == pytest.approx(2.0, rel=0.01)
    assert found["vcm_shift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_the_edge_itself_is_not_part_of_the_settled_state():
    # a point a third of the way up the edge, where a switch's charge already moves the reference current
    data = record()
    index = next(position for position, moment in enumerate(data["time"]) if moment >= UP)
    data["time"].insert(index, UP - 1e-9)
    data["state"].insert(index, 0.6)
    data["ictat"].insert(index, 2.7e-7)
    data["iref"].insert(index, 5.0e-7 * 1.05)
    data["vcm_v"].insert(index, 0.6)
    found = swap.figures(data)
    assert found["settle_up_us"] == pytest.approx(expected_settle(5e-6) * 1e6 + 1e-3, abs=0.15)


def test_a_larger_step_takes_longer():
    small = swap.figures(record(step=0.005))["settle_us"]
    large = swap.figures(record(step=0.02))["settle_us"]
    assert large - small == pytest.approx(8 * math.log(4), abs=0.2)


def test_no_swap_and_an_unsettled_state_fail():
    data = record()
    data["state"] = [0.0] * len(data["state"])
    with pytest.raises(codes.MeasureError, match="one swap"):
        swap.figures(data)
    # a state still moving at the end of its segment is given the whole segment, so it misses any shorter wait
    assert swap.figures(record(tau_down=60e-6))["settle_down_us"] == pytest.approx((END - DOWN) * 1e6, rel=1e-3)
    assert swap.figures(record(tau_up=60e-6))["settle_up_us"] == pytest.approx((DOWN - UP) * 1e6, rel=1e-3)
    # the power-up before the first swap must settle
    slow = record()
    for index, moment in enumerate(slow["time"]):
        if moment < UP:
            slow["ictat"][index] *= 1 + 0.01 * moment / UP
    with pytest.raises(codes.MeasureError, match="not settled"):
        swap.figures(slow)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    with pytest.raises(codes.MeasureError, match="missing"):
        swap.main([str(tmp_path)])
    (tmp_path / "swap.txt").write_text("time ictat iref state vcm_v\n0 1 1 0\n1 1 1 0 0.6\n")
    with pytest.raises(codes.MeasureError):
        swap.main([str(tmp_path)])
