import pytest

from thuslope import budget

# a straight fit, T = 25 + (0.54 - r)/0.0022, so a ratio gain error e reads e*(T - 25) C after the 25 C offset
SLOPE = 0.0022
COEFFICIENTS = [25 + 0.54 / SLOPE, -1 / SLOPE, 0.0]
NOMINAL_GRID = [-40, -20, 25, 50, 125]
SAMPLE_GRID = [-40, 25, 125]


def row(temperature, string_gain=1.0, copy_gain=1.0, v_r=0.7):
    """Factors of a channel on the fit's line; string_gain scales the current of string A and its copies,
    copy_gain the copy's current alone, as a mismatch of the flip would move it against the output."""
    ratio = 0.54 - SLOPE * (temperature - 25)
    i_ref = 5e-7
    i_a = ratio * i_ref * string_gain
    i_copy = i_a * copy_gain
    return {"temp_c": temperature, "v_e": 0.7, "v_r": v_r, "v_x": 1.2, "i_a": i_a, "i_copy": i_copy,
            "i_ctat": i_a, "i_b": i_ref, "i_ref_copy": i_ref, "i_ref": i_ref}


def write(path, rows):
    lines = ["# " + " ".join(budget.COLUMNS)]
    lines += [" ".join(f"{entry[name]:.9g}" for name in budget.COLUMNS) for entry in rows]
    path.write_text("\n".join(lines) + "\n")


def test_string_gain_reads_its_known_error_in_its_own_group_only():
    nominal = [row(t) for t in NOMINAL_GRID]
    for gain, expected in ((1.01, 1.0), (1.02, 2.0), (0.99, -1.0)):
        temperatures, curves, total = budget.group_errors(nominal, [row(t, string_gain=gain) for t in SAMPLE_GRID],
                                                          COEFFICIENTS)
        assert temperatures == SAMPLE_GRID
        assert budget.worst(curves["strings"]) == pytest.approx(expected, rel=1e-6)
        assert budget.worst(total) == pytest.approx(expected, rel=1e-6)
        # the error is cold-negative and hot-positive for a gain above one
        assert curves["strings"][0] == pytest.approx(-0.65 * expected, rel=1e-6)
        for name in ("pnp_feed", "ctat_ota", "ref_ota", "ctat_mirror", "ctat_flip", "ref_mirror"):
            assert max(abs(value) for value in curves[name]) < 1e-9


def test_a_copy_error_moves_mirror_and_flip_apart_and_not_the_ratio():
    nominal = [row(t) for t in NOMINAL_GRID]
    _, curves, total = budget.group_errors(nominal, [row(t, copy_gain=1.01) for t in SAMPLE_GRID], COEFFICIENTS)
    assert budget.worst(curves["ctat_mirror"]) == pytest.approx(1.0, rel=1e-6)
    assert budget.worst(curves["ctat_flip"]) == pytest.approx(-(1 - 1 / 1.01) * 100, rel=1e-6)
    assert max(abs(value) for value in total) < 1e-9


def test_worst_keeps_the_sign_in_both_orders():
    assert budget.worst([1.0, -2.0]) == -2.0
    assert budget.worst([-2.0, 1.0]) == -2.0
    assert budget.worst([0.5, 3.0]) == 3.0


def test_budget_names_the_sample_of_the_largest_in_both_orders():
    nominal = [row(t) for t in NOMINAL_GRID]
    small = [row(t, string_gain=1.005) for t in SAMPLE_GRID]
    large = [row(t, string_gain=0.98) for t in SAMPLE_GRID]
    for samples, label in (([(1, small), (2, large)], 2), ([(1, large), (2, small)], 1)):
        table, _ = budget.budget(nominal, samples, COEFFICIENTS)
        strings = next(entry for entry in table if entry["group"] == "strings")
        assert strings["largest_sample"] == label
        assert strings["largest_c"] == pytest.approx(-2.0, rel=1e-6)
        assert strings["rms_c"] == pytest.approx(((0.5 ** 2 + 2.0 ** 2) / 2) ** 0.5, rel=1e-6)
        assert strings["share"] == pytest.approx(1.0)


def test_report_reads_a_spec_folder(tmp_path):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / budget.FACTORS_FILE, [row(t) for t in NOMINAL_GRID])
    for number, gain in ((1, 1.01), (2, 0.995), (10, 1.0)):
        (tmp_path / f"tt_sample_{number}").mkdir()
        write(tmp_path / f"tt_sample_{number}" / budget.FACTORS_FILE, [row(t, string_gain=gain) for t in SAMPLE_GRID])
    text = budget.report(tmp_path, "tt", COEFFICIENTS, "test run")
    assert "### tt, 3 samples" in text
    assert "| strings | the two strings (R_B/R_A) | 0.645 | +1.000 (1) | 100% |" in text
    assert "largest +1.000 C (sample 1)" in text
    assert "| 1 | 125 | +0.000 | +0.000 | +0.000 | +1.000 | +0.000 | +0.000 | +0.000 | +1.000 | +1.000 |" in text
    assert text.index("| 1 |") < text.index("| 2 |") < text.index("| 10 |")


@pytest.mark.parametrize("text, message", [
    ("-40 0.7 0.7 1.2 1 1 1 1 1\n25 0.7 0.7 1.2 1 1 1 1 1\n125 0.7 0.7 1.2 1 1 1 1 1\n", "expected 10 values"),
    ("-40 0.7 0.7 1.2 1 1 1 1 1 x\n", "not a number"),
    ("-40 0.7 0.7 1.2 1 1 -1 1 1 1\n", "not a positive number"),
    ("-40 0.7 0.7 1.2 1 1 1 1 1 nan\n", "not a positive number"),
    ("25 0.7 0.7 1.2 1 1 1 1 1 1\n-40 0.7 0.7 1.2 1 1 1 1 1 1\n125 0.7 0.7 1.2 1 1 1 1 1 1\n", "do not rise"),
    ("", "fewer than three"),
])
def test_garbled_factors_fail(tmp_path, text, message):
    path = tmp_path / budget.FACTORS_FILE
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_factors(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_factors(tmp_path / budget.FACTORS_FILE)
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.sample_folders(tmp_path, "tt")
    (tmp_path / "tt").mkdir()
    with pytest.raises(budget.BudgetError, match="no samples"):
        budget.sample_folders(tmp_path, "tt")
    nominal = [row(t) for t in (-40, 125)] + [row(130)]
    with pytest.raises(budget.BudgetError, match="no point at 25"):
        budget.group_errors(nominal, [row(t) for t in SAMPLE_GRID], COEFFICIENTS)


def test_rotated_errors_cancel_in_the_mean_of_the_states():
    nominal = [[row(t) for t in NOMINAL_GRID], [row(t) for t in NOMINAL_GRID]]
    sample = [[row(t, string_gain=1.01) for t in SAMPLE_GRID], [row(t, string_gain=1 / 1.01) for t in SAMPLE_GRID]]
    _, curves, total = budget.group_errors(nominal, sample, COEFFICIENTS)
    assert max(abs(value) for value in curves["strings"]) < 1e-9
    # the mean of 1.01 and 1/1.01 is 1 + 0.5e-4 / 1.01
    assert budget.worst(total) == pytest.approx(100 * (1.01 + 1 / 1.01 - 2) / 2, rel=1e-4)
    unrotated = [[row(t, string_gain=1.01) for t in SAMPLE_GRID], [row(t, string_gain=1.01) for t in SAMPLE_GRID]]
    _, curves, total = budget.group_errors(nominal, unrotated, COEFFICIENTS)
    assert budget.worst(curves["strings"]) == pytest.approx(1.0, rel=1e-6)


def test_report_reads_both_states(tmp_path):
    for folder, gains in (("tt", (1.0, 1.0)), ("tt_sample_1", (1.02, 1.0))):
        (tmp_path / folder).mkdir()
        for name, gain in zip(budget.STATE_FILES, gains):
            grid = NOMINAL_GRID if folder == "tt" else SAMPLE_GRID
            write(tmp_path / folder / name, [row(t, string_gain=gain) for t in grid])
    text = budget.report(tmp_path, "tt", COEFFICIENTS, "test run", dem=True)
    assert "mean of the two rotation states" in text
    assert "| strings | the two strings (R_B/R_A) | 0.995 |" in text
    with pytest.raises(budget.BudgetError, match="missing"):
        (tmp_path / "tt" / "factors_1.dat").unlink()
        budget.report(tmp_path, "tt", COEFFICIENTS, "test run", dem=True)
