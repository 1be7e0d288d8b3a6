import pytest

from thuslope import tables


def test_gm_over_id_of_exponential():
    # weak inversion: I = I0 exp(V / (n Ut)) gives gm/ID = 1/(n Ut) everywhere
    slope = 1 / (1.5 * 0.0259)
    gate = [index * 0.001 for index in range(200)]
    current = [1e-12 * 2.718281828 ** (slope * volts) for volts in gate]
    rows = tables.gm_over_id(gate, current)
    assert all(ratio == pytest.approx(slope, rel=2e-3) for _, _, ratio in rows)


def test_gm_over_id_of_square_law_pmos_sign():
    # I = (V - 0.4)^2 with a negative sign, as a PMOS drain gives: gm/ID = 2/(V - 0.4)
    gate = [0.5 + index * 0.01 for index in range(40)]
    current = [-(volts - 0.4) ** 2 for volts in gate]
    for volts, _, ratio in tables.gm_over_id(gate, current):
        assert ratio == pytest.approx(2 / (volts - 0.4), rel=1e-3)


def test_card_factor():
    assert tables.card_factor(25) == 1
    # the body's tc1 = -1.47e-3 and tc2 = 2.7e-6 in sky130_fd_pr's card
    assert tables.card_factor(125) == pytest.approx(1 - 0.147 + 0.027)


def test_rt_verdict_flat_and_card_in_both_orders():
    flat = {-40: 1000.0, 25: 1000.0, 125: 1000.0}
    follows, worst = tables.rt_verdict(flat)
    # a flat R against the card's 0.880 at 125 C
    assert not follows and worst == pytest.approx(1 / 0.88 - 1)
    card = {temperature: 1000.0 * tables.card_factor(temperature) for temperature in (125, 25, -40)}
    assert tables.rt_verdict(card) == (True, pytest.approx(0, abs=1e-12))
    hot_off = {**card, 125: card[125] * 1.05}
    cold_off = {**card, -40: card[-40] * 1.03}
    assert tables.rt_verdict(hot_off)[1] == pytest.approx(0.05, rel=1e-6)
    assert tables.rt_verdict(cold_off)[1] == pytest.approx(0.03, rel=1e-6)


def test_rt_verdict_missing_or_garbled():
    with pytest.raises(ValueError):
        tables.rt_verdict({25: 1000.0, 125: 800.0})
    with pytest.raises(ValueError):
        tables.rt_verdict({-40: 1000.0, 25: float("nan"), 125: 800.0})


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "table.mos"
    path.write_text("0 1 0 2\n0.01 1.1\n")
    with pytest.raises(ValueError):
        tables.read_columns(path, 2)
    (tmp_path / "empty.mos").write_text("")
    with pytest.raises(ValueError):
        tables.read_columns(tmp_path / "empty.mos", 2)
