import json

import pytest

from thuslope import fit

TEMPERATURES = [-40.0 + 5.0 * step for step in range(34)]
RATIO_25 = 0.55
SLOPE = 1.7e-3


def straight(temperature):
    return RATIO_25 - SLOPE * (temperature - 25.0)


# T = 25 + (RATIO_25 - r) / SLOPE, so straight() reads back exactly
EXACT = [25.0 + RATIO_25 / SLOPE, -1.0 / SLOPE, 0.0]


def write_ratio(folder, temperatures, ratios):
    lines = ["# temp_c ratio ictat_a iref_a rt"]
    lines += [f"{temperature:g} {ratio:.12g} 2.7e-07 5e-07 1" for temperature, ratio in zip(temperatures, ratios)]
    (folder / fit.RATIO_FILE).write_text("\n".join(lines) + "\n")


def write_dem(folder, temperatures, states):
    lines = ["# temp_c ratio_0 ratio_1 ictat_1_a iref_1_a itest_1_a"]
    lines += [f"{temperature:g} {zero:.12g} {one:.12g} 2.7e-07 5e-07 2.5e-07"
              for temperature, (zero, one) in zip(temperatures, states)]
    (folder / fit.DEM_FILE).write_text("\n".join(lines) + "\n")


def write_fit(path, coefficients):
    path.write_text(json.dumps({"generated": "test", "coefficients": coefficients}))


# FIT
def test_fit_recovers_a_quadratic():
    coefficients = [300.0, -420.0, -150.0]
    ratios = [0.35 + 0.01 * step for step in range(31)]
    temperatures = [fit.to_temperature(coefficients, ratio) for ratio in ratios]
    assert fit.fit_quadratic(temperatures, ratios) == pytest.approx(coefficients, rel=1e-6)


def test_exact_curve_has_no_error():
    ratios = [straight(temperature) for temperature in TEMPERATURES]
    assert fit.worst_error(TEMPERATURES, ratios, EXACT)[0] == pytest.approx(0.0, abs=1e-9)


def test_constant_shift_is_removed_by_the_offset():
    ratios = [straight(temperature) + 0.004 for temperature in TEMPERATURES]
    assert fit.worst_error(TEMPERATURES, ratios, EXACT)[0] == pytest.approx(0.0, abs=1e-9)


# KNOWN ERRORS
def test_gain_error_gives_its_known_error():
    # a 1% high ratio reads (T - 25) * 1% after the offset, so 1.0 C at 125 C
    ratios = [straight(temperature) * 1.01 for temperature in TEMPERATURES]
    error, where = fit.worst_error(TEMPERATURES, ratios, EXACT)
    assert error == pytest.approx(1.0, abs=1e-6)
    assert where == 125.0
    errors = fit.temperature_errors(TEMPERATURES, ratios, EXACT)
    assert errors[0] == pytest.approx(-0.65, abs=1e-6)
    assert errors[-1] == pytest.approx(1.0, abs=1e-6)


def test_offset_is_interpolated_between_20_and_30_c():
    temperatures = [value for value in TEMPERATURES if value != 25.0]
    ratios = [straight(temperature) * 1.01 for temperature in temperatures]
    assert fit.worst_error(temperatures, ratios, EXACT)[0] == pytest.approx(1.0, abs=1e-6)


def test_offset_needs_points_around_25_c():
    with pytest.raises(fit.FitError):
        fit.offset_at([30.0, 40.0], [0.0, 1.0])


@pytest.mark.parametrize("cold, hot, worst, where", [(-2.0, 1.0, 2.0, -40.0), (1.0, -2.0, 2.0, 125.0), (0.5, -0.4, 0.5, -40.0)])
def test_worst_is_picked_in_both_orders(cold, hot, worst, where):
    ratios = [straight(temperature) for temperature in TEMPERATURES]
    # a ratio low by SLOPE * x reads x C high
    ratios[0] -= SLOPE * cold
    ratios[-1] -= SLOPE * hot
    assert fit.worst_error(TEMPERATURES, ratios, EXACT) == (pytest.approx(worst, abs=1e-6), where)


# CHECK COMMAND
def test_check_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_ratio(tmp_path, TEMPERATURES, [straight(temperature) * 0.98 for temperature in TEMPERATURES])
    write_dem(tmp_path, TEMPERATURES, [(straight(t) * 0.98, straight(t) * 1.01) for t in TEMPERATURES])
    fit_path = tmp_path / "fit.json"
    write_fit(fit_path, EXACT)
    monkeypatch.setattr(fit, "FIT_PATH", fit_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fit.main(["check"])
    out = capsys.readouterr().out
    assert "temp_error_c = 2.0000" in out
    # the mean ratio is 0.995 of the line: 0.5 C at 125 C
    assert "temp_error_dem_c = 0.5000" in out
    # a flat factor of 1 against the kit card's 0.88 at 125 C
    assert "string_factor_error_pct = 13.6364" in out
    assert "largest string factor error at 125 C" in out


# DEM FIGURES
@pytest.mark.parametrize("zero, one, worst, step", [(0.98, 1.02, 0.0, -6.471), (0.98, 1.00, 1.0, -3.235), (1.00, 0.96, 2.0, 6.471)])
def test_dem_error_and_step_have_known_values(zero, one, worst, step):
    states = [(straight(t) * zero, straight(t) * one) for t in TEMPERATURES]
    error, where, found = fit.dem_errors(TEMPERATURES, states, EXACT)
    assert error == pytest.approx(worst, abs=1e-6)
    if worst:
        assert where == 125.0
    # at 25 C a gain g reads (1 - g) * RATIO_25 / SLOPE away from the line
    expected = ((1 - (zero + one) / 2) - (1 - zero)) * RATIO_25 / SLOPE
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(step, abs=1e-3)


def test_dem_file_must_agree_with_the_ratio_file(tmp_path, monkeypatch):
    fit_path = tmp_path / "fit.json"
    write_fit(fit_path, EXACT)
    write_ratio(tmp_path, TEMPERATURES, [straight(t) for t in TEMPERATURES])
    with pytest.raises(fit.FitError, match="missing"):
        fit.check_dem(tmp_path, fit_path)
    write_dem(tmp_path, TEMPERATURES, [(straight(t) * 1.001, straight(t)) for t in TEMPERATURES])
    with pytest.raises(fit.FitError, match="differ"):
        fit.check_dem(tmp_path, fit_path)
    write_dem(tmp_path, TEMPERATURES[:-1], [(straight(t), straight(t)) for t in TEMPERATURES[:-1]])
    with pytest.raises(fit.FitError, match="different temperatures"):
        fit.check_dem(tmp_path, fit_path)


@pytest.mark.parametrize("text", ["-40 0.6 0.6 1 1\n", "-40 0.6 x 1 1 1\n", "-40 0.6 -0.6 1 1 1\n", "25 0.5 0.5 1 1 1\n-40 0.6 0.6 1 1 1\n0 0.5 0.5 1 1 1\n"])
def test_garbled_dem_file_fails(tmp_path, text):
    (tmp_path / fit.DEM_FILE).write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_dem(tmp_path / fit.DEM_FILE)


def test_missing_ratio_file_fails(tmp_path):
    fit_path = tmp_path / "fit.json"
    write_fit(fit_path, EXACT)
    with pytest.raises(fit.FitError, match="missing"):
        fit.check(tmp_path, fit_path)


@pytest.mark.parametrize(
    "text",
    [
        "-40 0.65\n-35 abc\n",
        "-40 0.65\n-35\n",
        "-40 nan\n",
        "-40 -0.6\n",
        "",
        "Error: no such vector\n",
    ],
)
def test_garbled_ratio_file_fails(tmp_path, text):
    (tmp_path / fit.RATIO_FILE).write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_ratio(tmp_path / fit.RATIO_FILE)


def test_short_sweep_fails(tmp_path):
    temperatures = [value for value in TEMPERATURES if value <= 100.0]
    write_ratio(tmp_path, temperatures, [straight(temperature) for temperature in temperatures])
    with pytest.raises(fit.FitError, match="covers"):
        fit.read_ratio(tmp_path / fit.RATIO_FILE)


def test_unordered_sweep_fails(tmp_path):
    temperatures = list(TEMPERATURES)
    temperatures[3], temperatures[4] = temperatures[4], temperatures[3]
    write_ratio(tmp_path, temperatures, [straight(temperature) for temperature in temperatures])
    with pytest.raises(fit.FitError, match="rise"):
        fit.read_ratio(tmp_path / fit.RATIO_FILE)


@pytest.mark.parametrize("text", [None, "{", '{"coefficients": [1, 2]}', '{"coefficients": [1, "a", 3]}'])
def test_missing_or_garbled_fit_fails(tmp_path, text):
    write_ratio(tmp_path, TEMPERATURES, [straight(temperature) for temperature in TEMPERATURES])
    fit_path = tmp_path / "fit.json"
    if text is not None:
        fit_path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.check(tmp_path, fit_path)


def test_check_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(fit.FitError):
        fit.main(["check"])


def test_committed_fit_loads():
    coefficients = fit.load_fit()
    # the ratio falls as temperature rises, so dT/dr is negative across the range
    assert all(coefficients[1] + 2 * coefficients[2] * ratio < 0 for ratio in (0.35, 0.5, 0.65))
