from pathlib import Path

import pytest

from test_codes import make_run
from thuslope import fit, plots

CASES = Path(__file__).parent / "cases/plots"
SPEC = CASES / "spec"
FIT = CASES / "fit.json"
LARGEST_PNG = 150_000


def write_table(path, data):
    names = list(data)
    rows = zip(*(data[name] for name in names))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def write_cells(folder, extracted=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of a bench"] + [f"* {cell}, extracted by Magic" for cell in extracted] + ["* bias_gen"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


# TEMPERATURE ERROR
def test_known_ratio_table_gives_known_error():
    # the tt table is 1% above a ratio that the case fit reads back exactly, so (T - 25) * 1% after the offset
    temperatures, errors = plots.temperature_errors(SPEC / "ratio/tt", fit.load_fit(FIT))
    assert temperatures[0] == -40 and temperatures[-1] == 125
    assert errors[0] == pytest.approx(-0.65, abs=1e-6)
    assert errors[-1] == pytest.approx(1.0, abs=1e-6)
    assert errors[temperatures.index(25)] == pytest.approx(0.0, abs=1e-9)


def test_worst_error_in_either_order():
    coefficients = fit.load_fit(FIT)
    sets = [(name, *plots.temperature_errors(SPEC / "ratio" / name, coefficients)) for name in ("tt", "fast_hot")]
    for ordered in (sets, sets[::-1]):
        name, error, where = plots.worst_of(ordered)
        assert (name, where) == ("fast_hot", 125)
        assert error == pytest.approx(2.0, abs=1e-6)


def test_ratio_plots_drawn_and_small(tmp_path):
    # the case folder holds no chan or int_loop runs, so those two plots must fail and stay undrawn
    assert plots.main(["--spec", str(SPEC), "--out", str(tmp_path), "--fit", str(FIT), "--samples", "2"]) == 1
    drawn = sorted(path.name for path in tmp_path.iterdir())
    assert drawn == ["core_layout.png", "ratio_vs_temperature.png", "temperature_error.png"]
    assert all(path.stat().st_size < LARGEST_PNG for path in tmp_path.iterdir())


def test_dem_plot_from_both_states(tmp_path):
    # state 0 runs 2% above the line, state 1 2% below, so dem low reads 2 C at 125 C and dem high nothing
    temperatures = [-40, -20, 0, 25, 50, 75, 100, 125]
    line = {row.split()[0]: float(row.split()[1]) for row in (SPEC / "ratio/tt/ratio.dat").read_text().splitlines()
            if row.strip() and not row.startswith("#")}
    base = [line[f"{t:g}"] / 1.01 for t in temperatures]
    for number, (zero, one) in enumerate(((1.02, 0.98), (1.01, 0.99)), 1):
        folder = tmp_path / f"ratio/tt_sample_{number}"
        folder.mkdir(parents=True)
        write_cells(folder)
        (folder / "ratio.dat").write_text("".join(f"{t} {r * zero:.9g} 2.7e-07 5e-07 1 2.5e-07\n" for t, r in zip(temperatures, base)))
        (folder / "ratio_dem.dat").write_text("".join(f"{t} {r * zero:.9g} {r * one:.9g} 2.7e-07 5e-07 2.5e-07\n"
                                                      for t, r in zip(temperatures, base)))
    files, _, summary = plots.dem_error_plot(tmp_path, tmp_path, FIT, 2)
    assert (tmp_path / "temperature_error_dem.png").stat().st_size < LARGEST_PNG
    assert "2.00 C with dem low (tt sample 1)" in summary
    assert "0.00 C with dem high" in summary
    assert len(files) == 4
    (tmp_path / "ratio/tt_sample_2/ratio_dem.dat").unlink()
    with pytest.raises(plots.PlotError, match="ratio_dem.dat"):
        plots.dem_error_plot(tmp_path, tmp_path, FIT, 2)


def test_missing_folder_fails(tmp_path, capsys):
    assert plots.main(["--spec", str(CASES / "absent"), "--out", str(tmp_path / "out")]) == 1
    assert "absent" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_sample_fails():
    with pytest.raises(plots.PlotError, match="tt_sample_3"):
        plots.sample_folders(SPEC, "ratio", "tt", 3)


# CAPTIONS
def test_caption_names_the_netlist(tmp_path):
    assert plots.netlist_words(SPEC / "ratio/tt") == "schematic"
    write_cells(tmp_path / "run", ["integrator", "comparator"])
    assert plots.netlist_words(tmp_path / "run") == "extracted integrator and comparator, schematic elsewhere"
    with pytest.raises(plots.PlotError):
        plots.netlist_words(tmp_path)


# CODE AGAINST K
def test_model_sweep_read_and_garbled(tmp_path):
    assert plots.read_sweep(CASES / "model_sweep.csv")[-1] == (128.0, 69.2)
    garbled = tmp_path / "sweep.csv"
    garbled.write_text("k,count\n32,17\n96,x\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(garbled)
    garbled.write_text("k,code\n32,17\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(garbled)


def write_prediction(folder, ratio):
    (folder / "prediction").mkdir(parents=True, exist_ok=True)
    (folder / "prediction" / "ratio.dat").write_text(f"27 {ratio} {ratio * 5e-7:.6e} 5e-07 1 2.5e-07\n")


def test_code_plot_from_chan_runs(tmp_path):
    spec = tmp_path / "spec"
    for corner, counts in zip(plots.CORNERS, [[68, 17, 51], [83, 21, 62], [46, 12, 35]]):
        folder = spec / "chan" / corner
        write_cells(folder, ["integrator", "comparator"])
        write_table(folder / "channel" / "chan.txt", make_run([128, 32, 96], counts))
        write_prediction(folder, 0.53)
    files, note, _ = plots.code_plot(spec, tmp_path, CASES / "model_sweep.csv")
    assert (tmp_path / "code_vs_k.png").stat().st_size < LARGEST_PNG
    assert "chan bench, extracted integrator and comparator" in note
    assert len(files) == 4


def test_code_plot_fails_without_a_corner(tmp_path):
    folder = tmp_path / "spec/chan/tt"
    write_cells(folder)
    write_table(folder / "channel" / "chan.txt", make_run([128, 32, 96], [68, 17, 51]))
    write_prediction(folder, 0.53)
    with pytest.raises(plots.PlotError, match="slow_cold"):
        plots.code_plot(tmp_path / "spec", tmp_path)
    assert not (tmp_path / "code_vs_k.png").exists()


# LOOP GAIN
def test_loop_plot_needs_its_columns(tmp_path):
    spec = tmp_path / "spec"
    frequency = [10.0 ** (step / 4) for step in range(40)]
    for corner in plots.CORNERS:
        folder = spec / "int_loop" / corner
        write_cells(folder, ["integrator"])
        write_table(folder / "loop_gain.txt", {"frequency": frequency, "loopdb": [70 - 20 * (step / 4) for step in range(40)],
                                               "loopdeg": [-90.0] * 40})
    plots.loop_plot(spec, tmp_path)
    assert (tmp_path / "integrator_loop_gain.png").exists()

    write_table(spec / "int_loop/tt/loop_gain.txt", {"frequency": frequency, "loopdb": [0.0] * 40})
    (tmp_path / "integrator_loop_gain.png").unlink()
    with pytest.raises(plots.PlotError, match="loopdeg"):
        plots.loop_plot(spec, tmp_path)
    assert not (tmp_path / "integrator_loop_gain.png").exists()
