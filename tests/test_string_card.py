import shutil
from pathlib import Path

import pytest

from thuslope import string_card

CASES = Path(__file__).parent / "cases" / "string_card"
BASE = "sky130_fd_pr__res_xhigh_po__base.model.spice"
CASE_CARD = (-1.0e-3, 4e-6)


def copy_cases(folder):
    for path in CASES.iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def write_ratio(path, points):
    lines = ["# temp_c ratio ictat_a iref_a rt itest_a"]
    lines += [f"{temperature:g} 0.5 2.7e-07 5e-07 {factor:.9g} 2.5e-07" for temperature, factor in points]
    path.write_text("\n".join(lines) + "\n")


# CARD
def test_case_card_gives_its_body_coefficients():
    # the unit calls the base, whose rbody carries tc1 and tc2 on continuation lines; the model line is not the body's
    assert string_card.read_card(CASES) == pytest.approx(CASE_CARD)


def test_kit_card_gives_the_body_coefficients():
    # sky130_fd_pr's res_xhigh_po__base: rbody ... tc1 = -1.47e-3 tc2 = 2.7e-6
    assert string_card.read_card() == pytest.approx((-1.47e-3, 2.7e-6))


def test_card_factor_known_values():
    assert string_card.card_factor(25, CASE_CARD) == 1
    assert string_card.card_factor(125, CASE_CARD) == pytest.approx(1 - 0.1 + 0.04)
    assert string_card.card_factor(-40, CASE_CARD) == pytest.approx(1 + 0.065 + 4e-6 * 65 * 65)


@pytest.mark.parametrize("old, new", [("+ tc2 = 4e-6\n", ""), ("+ tc1 = -1.0e-3", "+ tc1 = {-1.0e-3}"),
                                      ("rbody ra", "rmain ra"), ("+ tc2 = 4e-6\n", "+ tc2 = 4e-6 tc2 = 5e-6\n")])
def test_garbled_base_card_fails(tmp_path, old, new):
    folder = copy_cases(tmp_path)
    text = (folder / BASE).read_text()
    assert old in text
    (folder / BASE).write_text(text.replace(old, new))
    with pytest.raises(string_card.CardError):
        string_card.read_card(folder)


def test_missing_card_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / BASE).unlink()
    with pytest.raises(string_card.CardError, match="missing"):
        string_card.read_card(folder)
    with pytest.raises(string_card.CardError):
        string_card.card_folder(tmp_path / "nokit")


# FACTOR AGAINST THE CARD
def test_factor_that_follows_the_card_has_no_error(tmp_path):
    points = [(temperature, string_card.card_factor(temperature, CASE_CARD)) for temperature in (-40, 25, 125)]
    write_ratio(tmp_path / "ratio.dat", points)
    error, _ = string_card.factor_error(string_card.read_factors(tmp_path / "ratio.dat"), CASE_CARD)
    assert error == pytest.approx(0, abs=1e-6)


def test_doubled_tc1_gives_its_known_error():
    # tc1 twice the card's: 1 - 0.2 + 0.04 = 0.84 against 0.94 at 125 C
    points = [(temperature, string_card.card_factor(temperature, (2 * CASE_CARD[0], CASE_CARD[1])))
              for temperature in (-40, 25, 125)]
    error, where = string_card.factor_error(points, CASE_CARD)
    assert error == pytest.approx((1 - 0.84 / 0.94) * 100)
    assert where == 125


def test_swapped_sign_of_tc1_is_caught():
    points = [(temperature, string_card.card_factor(temperature, (-CASE_CARD[0], CASE_CARD[1])))
              for temperature in (-40, 125)]
    assert string_card.factor_error(points, CASE_CARD)[0] > 15


@pytest.mark.parametrize("cold, hot, worst, where", [(1.02, 1.01, 2.0, -40), (1.01, 0.97, 3.0, 125)])
def test_worst_is_picked_in_both_orders(cold, hot, worst, where):
    points = [(-40, cold * string_card.card_factor(-40, CASE_CARD)), (125, hot * string_card.card_factor(125, CASE_CARD))]
    assert string_card.factor_error(points, CASE_CARD) == (pytest.approx(worst), where)
    assert string_card.factor_error(points[::-1], CASE_CARD) == (pytest.approx(worst), where)


@pytest.mark.parametrize("text", ["", "# temp_c ratio\n", "-40 0.6 1 1\n", "-40 0.6 1 1 x\n", "-40 0.6 1 1 nan\n",
                                  "-40 0.6 1 1 -1.1\n"])
def test_garbled_ratio_file_fails(tmp_path, text):
    (tmp_path / "ratio.dat").write_text(text)
    with pytest.raises(string_card.CardError):
        string_card.read_factors(tmp_path / "ratio.dat")


def test_missing_ratio_file_fails(tmp_path):
    with pytest.raises(string_card.CardError, match="missing"):
        string_card.read_factors(tmp_path / "ratio.dat")
