import tomllib

import pytest

from thuslope import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin | at least 55 | 79.45 | deg | x | 79.45 | 79.45 | met on the schematic |
| largest error | at most 3 | 3.4 | C | x | 0.2 | 3.4 | missed on the schematic |
"""


def test_config_holds_one_crossing():
    config = tomllib.loads(crossings.crossing_config(crossings.CROSSINGS[1]))
    assert config["include"] == "signoff/thuslope.toml"
    corner = config["corner"][0]
    assert (corner["name"], corner["process"], corner["vdd"], corner["temp"]) == ("fast_hot_low_vdd", "ff", 1.62, 125)
    assert corner["res"] == corner["cap"] == "low"


def test_crossings_cover_the_ranges():
    seen = {(process, vdd, temperature, passives) for _, _, process, vdd, temperature, passives in crossings.CROSSINGS}
    assert ("ss", 1.98, -40, "high") in seen and ("ff", 1.62, 125, "low") in seen
    assert ("ss", 1.62, -40, "low") in seen and ("ff", 1.98, 125, "high") in seen


def test_table_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    assert [row["Worst"] for row in rows] == ["79.45", "3.4"]
    assert rows[1]["Status"].startswith("missed") and rows[0]["Limit"] == "at least 55"


def test_table_columns_in_another_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Status | Unit | Worst | Limit | Row |\n|---|---|---|---|---|\n| met | deg | 60 | at least 55 | pm |\n")
    assert crossings.read_table(path) == [{"Row": "pm", "Limit": "at least 55", "Worst": "60", "Unit": "deg", "Status": "met"}]


@pytest.mark.parametrize("text", ["", "no table here\n", "| Row | Limit |\n|---|---|\n| a | b |\n",
                                  TABLE + "| short | row |\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossings.ReportError):
        crossings.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.ReportError):
        crossings.read_table(tmp_path / "table.md")


def test_figures_of_this_bench_and_corner_only():
    output = "\n".join([
        "cmp_ramp fast_hot_low_vdd fclk=2500000.0: wrong_decisions=0, decisions=105",
        "cmp_ramp slow_cold_high_vdd fclk=2500000.0: wrong_decisions=7, decisions=105",
        "cmp_ramp fast_hot_low_vdd fclk=20000000.0: wrong_decisions=1, decisions=104",
        "ratio fast_hot_low_vdd: temp_error_c=1.2",
    ])
    line = crossings.figures_line(output, "cmp_ramp", "fast_hot_low_vdd")
    assert line == "(fclk=2500000.0) wrong_decisions=0, decisions=105; (fclk=20000000.0) wrong_decisions=1, decisions=104"
    assert crossings.figures_line(output, "ratio", "fast_hot_low_vdd") == "temp_error_c=1.2"
    with pytest.raises(crossings.ReportError):
        crossings.figures_line(output, "chan", "fast_hot_low_vdd")


def test_report_keeps_misses_and_failed_runs():
    rows = [{"Row": "largest error", "Limit": "at most 3", "Worst": "3.4", "Unit": "C", "Status": "missed on the schematic"}]
    results = [
        {"crossing": "fast_hot_low_vdd", "bench": "ratio", "failed": False, "rows": rows, "figures": "temp_error_c=3.4"},
        {"crossing": "fast_hot_low_vdd", "bench": "chan", "failed": True, "rows": [], "figures": "ngspice: error"},
    ]
    text = crossings.report(results)
    assert "| ratio | largest error | at most 3 | 3.4 C | missed on the schematic |" in text
    assert "| chan | | | ngspice: error | run failed |" in text
    assert "make crossings" in text.splitlines()[2]


def test_escaped_bar_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|\n"
                    "| largest \\|error\\| | at most 3 | 0.34 | C | met on the schematic |\n")
    rows = crossings.read_table(path)
    assert rows == [{"Row": "largest |error|", "Limit": "at most 3", "Worst": "0.34", "Unit": "C", "Status": "met on the schematic"}]
