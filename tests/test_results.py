from pathlib import Path

import pytest

from thuslope import results

VALUES = Path(__file__).parent / "cases" / "results" / "values.csv"
SPECS = {"supply_current": {"max": 80}, "temp_error_mismatch": {"max": 3.0}, "pm_ref": {"min": 55},
         "code": {"min": -1, "max": 1}}


def test_rows_of_a_run():
    lines = results.table(results.read_values(VALUES), SPECS)
    assert lines[2] == "| supply_current | at most 80 | 40.4 |  |  | uA | extracted core, sequencer on the kit's cells |"
    assert lines[3].startswith("| temp_error_mismatch | at most 3 | 1.8 (sample 2, worst of 3) |  |  |")
    assert lines[4].startswith("| pm_ref | at least 55 | 72.1 | 78.6 | 69.6 | deg |")


def test_a_figure_of_no_corner_goes_below_the_table(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npm_integrator,tt,76.1,deg,layout\n"
                      "integrator_area,the bounding box of integrator,35775.7,um2,layout\n")
    lines = results.table(results.read_values(values),
                          {"pm_integrator": {"min": 55}, "integrator_area": {"max": 42088, "stretch": True}})
    assert lines[2].startswith("| pm_integrator | at least 55 | 76.1 |  |  | deg |")
    assert lines[-1] == ("- integrator_area (stretch): 35,776 um2 (the bounding box of integrator), at most 42,088; "
                         "drawn integrator")
    # a row with values at a corner and of none is garbled
    values.write_text("row,where,value,unit\npm_integrator,tt,76.1,deg\npm_integrator,the box,1,deg\n")
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(values), {"pm_integrator": {"min": 55}})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    entries = [("sample 1", 0.4), ("sample 2", -0.7), ("sample 3", 0.6)][::order]
    assert results.cell(entries, SPECS["code"]).startswith("-0.7 (sample 2")
    low = [("a", 60.0), ("b", 56.0)][::order]
    assert results.cell(low, SPECS["pm_ref"]).startswith("56 (b")


def test_garbled_or_missing_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("40.4", "forty"))
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    garbled.write_text("row,value\nsupply_current,40\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(VALUES), {"supply_current": {"max": 80}})


def test_block_goes_between_its_markers():
    text = f"head\n{results.START}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, [results.START, "new", results.END]) == \
        f"head\n{results.START}\nnew\n{results.END}\ntail\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers", ["x"])
