import pytest

from thuslope import chan_bench, codes


def fake_prediction(row, dem_row=None):
    def run_deck(deck, folder, name, header, netlist):
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "ratio.dat").write_text("# temp_c ratio ictat_a iref_a rt itest_a\n" + row)
        if dem_row is not None:
            (run / "ratio_dem.dat").write_text("# temp_c ratio_0 ratio_1 ictat_1_a iref_1_a itest_1_a\n" + dem_row)
        return run, {}
    return run_deck


def test_prediction_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(chan_bench, "run_deck", fake_prediction("125 0.36 2.3E-07 6.4E-07 0.78 3.2E-07\n",
                                                                "125 0.359375 0.361 2.31E-07 6.4E-07 3.2E-07\n"))
    ratio, reference, states = chan_bench.prediction(tmp_path, "h", "n", 125)
    assert ratio == pytest.approx(2.3 / 6.4)
    assert reference == pytest.approx(6.4e-7)
    assert states == (0.359375, 0.361)


def test_prediction_without_both_states_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chan_bench, "run_deck", fake_prediction("125 0.36 2.3E-07 6.4E-07 0.78 3.2E-07\n"))
    with pytest.raises(codes.MeasureError, match="missing"):
        chan_bench.prediction(tmp_path, "h", "n", 125)


def test_prediction_at_another_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chan_bench, "run_deck", fake_prediction("27 0.54 2.7E-07 5.0E-07 1 2.5E-07\n"))
    with pytest.raises(codes.MeasureError):
        chan_bench.prediction(tmp_path, "h", "n", -40)


def test_main_needs_the_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert chan_bench.main(["chan"]) == 2
    assert chan_bench.main(["nothing"]) == 2
