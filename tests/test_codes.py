import pytest

from thuslope import codes

PERIOD = 400e-9
VDD = 1.8


def square(time, period):
    return [VDD if (moment % period) < period / 2 else 0.0 for moment in time]


def waveforms(events, end, step):
    """Waveforms of conversions given as (charge windows, done time, code)."""
    time = [index * step for index in range(int(end / step) + 1)]
    data = {"time": time, "vsupply": [VDD] * len(time), "clk": square(time, PERIOD)}
    data["sel_charge"] = [VDD if any(a <= t < b for charges, _, _ in events for a, b in charges) else 0.0 for t in time]
    data["done"] = [VDD if any(done <= t < done + PERIOD for _, done, _ in events) else 0.0 for t in time]
    held = []
    for t in time:
        latest = [code for _, done, code in events if done <= t]
        held.append(latest[-1] if latest else 0)
    for bit in range(codes.CODE_BITS):
        data[f"code{bit}"] = [VDD if (code & (1 << bit)) else 0.0 for code in held]
    data["out"] = [0.6] * len(time)
    data["overrange"] = [0.0] * len(time)
    return data


def make_run(charges, counts, step=50e-9, preload=0, back_to_back=False):
    """Synthetic waveforms: each conversion charges for its clocks, discharges for its count, then strobes done."""
    events, moment = [], 10 * PERIOD
    for charge, count in zip(charges, counts):
        events.append(([(moment, moment + charge * PERIOD)], moment + (charge + 2 + count) * PERIOD, preload - count))
        moment += (charge + count + (2 if back_to_back else 6)) * PERIOD
    return waveforms(events, moment + 10 * PERIOD, step)


def chan(data, ratio=0.53, **keywords):
    return codes.chan_figures(data, ratio, 0.5e-6, **keywords)


def test_signed_decode():
    assert codes.signed([0] * 11 + [1]) == -2048
    assert codes.signed([1] * 12) == -1
    assert codes.signed([1, 0, 1] + [0] * 9) == 5


def test_chan_known_answer():
    data = make_run([128, 32, 96], [68, 17, 51])
    figures = chan(data)
    assert figures["count_k128"] == 68
    assert figures["k128_error_lsb"] == pytest.approx(68 - 128 * 0.53)
    assert figures["k32_error_lsb"] == pytest.approx(17 - 68 / 4)
    assert figures["k96_error_lsb"] == pytest.approx(51 - 0.75 * 68)
    assert figures["clock_period_ns"] == pytest.approx(400, rel=1e-3)


def test_chan_catches_factor_and_sign():
    # a count twice as large, and a ratio of the wrong sign convention, both show
    data = make_run([128, 32, 96], [136, 17, 51])
    assert abs(chan(data)["k128_error_lsb"]) > 60
    data = make_run([128, 32, 96], [68, 17, 51])
    data["code5"], data["code6"] = data["code6"], data["code5"]
    assert chan(data)["count_k128"] != 68


def test_chan_reads_k_from_charge_length_in_any_order():
    forward = chan(make_run([128, 32, 96], [68, 17, 51]))
    backward = chan(make_run([96, 32, 128], [51, 18, 68]))
    assert forward["count_k128"] == backward["count_k128"] == 68
    assert forward["count_k32"] == 17 and backward["count_k32"] == 18


def test_back_to_back_charge_starts_at_done():
    # the next charge starts on the edge of the previous done, as the sequencer does
    data = make_run([128, 32, 96], [68, 17, 51], back_to_back=True)
    found, _ = codes.conversions(data)
    assert [conversion["charge_clocks"] for conversion in found] == [128, 32, 96]


def test_code_is_sampled_during_done_not_before():
    data = make_run([128, 32, 96], [68, 17, 51])
    found, _ = codes.conversions(data)
    assert [conversion["code"] for conversion in found] == [-68, -17, -51]


def test_testmode_code():
    data = make_run([128], [64], preload=128)
    assert codes.testmode_figures(data)["code"] == 64


def test_overrange_conversion_fails():
    data = make_run([128, 32, 96], [68, 17, 51])
    data["overrange"] = [VDD] * len(data["time"])
    with pytest.raises(codes.MeasureError):
        chan(data)


def test_missing_conversion_fails():
    with pytest.raises(codes.MeasureError):
        chan(make_run([128, 32], [68, 17]))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(codes.MeasureError):
        codes.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "chan.txt"
    garbled.write_text("time clk\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time clk\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(short)
    twice = tmp_path / "twice.txt"
    twice.write_text("time clk time\n0 0 0\n1e-9 1 1e-9\n2e-9 0 2e-9\n")
    assert codes.read_table(twice) == {"time": [0, 1e-9, 2e-9], "clk": [0, 1, 0]}
    twice.write_text("time clk time\n0 0 0\n1e-9 1 1e-9\n2e-9 0 3e-9\n")
    with pytest.raises(codes.MeasureError):
        codes.read_table(twice)


def test_missing_column_fails():
    data = make_run([128, 32, 96], [68, 17, 51])
    del data["done"]
    with pytest.raises(codes.MeasureError):
        codes.conversions(data)


def test_main_fails_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["testmode"]) == 1
    assert "Error" in capsys.readouterr().err
    assert codes.main(["chan"]) == 2


# PREDICTION
def test_prediction_known_answer(tmp_path):
    path = tmp_path / "ratio.dat"
    path.write_text("# temp_c ratio ictat_a iref_a rt itest_a\n27 0.5 2.7E-07 5.4E-07 1 2.7E-07\n")
    temperature, ratio, reference = codes.read_prediction(path)
    assert temperature == 27
    assert ratio == pytest.approx(0.5)
    assert reference == pytest.approx(5.4e-7)
    # the currents are read in their own columns, not the printed ratio
    path.write_text("-40 0.9 1.35E-07 5.4E-07 1 2.7E-07\n")
    assert codes.read_prediction(path)[:2] == (-40, pytest.approx(0.25))


def test_prediction_fails_on_missing_garbled_or_dead(tmp_path):
    path = tmp_path / "ratio.dat"
    with pytest.raises(codes.MeasureError):
        codes.read_prediction(path)
    for text in ("27 0.5 x 5.4E-07 1 2.7E-07\n", "27 0.5\n", "27 0.5 2.7E-07 0 1 2.7E-07\n",
                 "27 0.5 -2.7E-07 5.4E-07 1 2.7E-07\n", "-40 0.6 2.7E-07 4.5E-07 1 2.1E-07\n27 0.5 2.7E-07 5.4E-07 1 2.7E-07\n",
                 "# header only\n", " 0.541165 2.71123E-07 5.00999E-07  2.50428E-07\n"):
        path.write_text(text)
        with pytest.raises(codes.MeasureError):
            codes.read_prediction(path)


def test_long_conversion_and_both_residues():
    # T1 = 1024 at k = 128; out 2 LSB above vcm when the charge starts and 1 LSB below at done
    data = make_run([1024], [543])
    charge_start = codes.crossings(data["time"], data["sel_charge"], VDD / 2)[0]
    data["out"] = [0.61 if moment < charge_start + 5 * PERIOD else 0.595 for moment in data["time"]]
    figures = chan(data, sequence=(128,), t1=1024)
    assert figures["count_k128"] == 543
    assert figures["prediction_k128"] == pytest.approx(1024 * 0.53)
    assert figures["k128_error_lsb"] == pytest.approx(543 - 1024 * 0.53)
    assert figures["residue_start_k128_lsb"] == pytest.approx(2, abs=1e-6)
    assert figures["residue_end_k128_lsb"] == pytest.approx(-1, abs=1e-6)


def test_long_conversion_is_not_read_at_t1_128():
    with pytest.raises(codes.MeasureError):
        chan(make_run([1024], [543]), sequence=(128,))


# DEM CONVERSIONS
def make_dem_run(halves, counts, step=50e-9):
    """Dem conversions: two charges of the given halves each, a settle wait between, then done."""
    events, moment = [], 10 * PERIOD
    for (first, second), count in zip(halves, counts):
        charges = [(moment, moment + first * PERIOD)]
        moment += (first + 20) * PERIOD
        charges.append((moment, moment + second * PERIOD))
        done = moment + (second + 2 + count) * PERIOD
        events.append((charges, done, -count))
        moment = done + 6 * PERIOD
    return waveforms(events, moment + 10 * PERIOD, step)


def test_dem_known_answer_sums_both_charges():
    data = make_dem_run([(64, 64), (39, 38)], [70, 42])
    found, _ = codes.conversions(data, split=True)
    assert [conversion["charge_clocks"] for conversion in found] == [128, 77]
    # without split only the second charge counts
    found, _ = codes.conversions(data)
    assert [conversion["charge_clocks"] for conversion in found] == [64, 38]
    figures = codes.dem_figures(data, (0.54, 0.55), 0.5e-6)
    assert figures["count_k128"] == 70
    assert figures["k128_error_lsb"] == pytest.approx(70 - 128 * 0.545)
    assert figures["k77_error_lsb"] == pytest.approx(42 - 77 * 0.545)
    # a factor of two in the count or the ratio shows
    assert abs(codes.dem_figures(data, (1.08, 1.10), 0.5e-6)["k128_error_lsb"]) > 60


def test_dem_leaves_out_a_search_charge_before_the_first_conversion():
    data = make_dem_run([(64, 64), (39, 38)], [70, 42])
    # a search charge of 11 clocks ahead of the first conversion
    for index, moment in enumerate(data["time"]):
        if 2 * PERIOD <= moment < 8 * PERIOD:
            data["sel_charge"][index] = VDD
    found, _ = codes.conversions(data, split=True)
    assert [conversion["charge_clocks"] for conversion in found] == [128, 77]


def test_dem_needs_two_charges():
    data = make_dem_run([(64, 64)], [70])
    for index, moment in enumerate(data["time"]):
        if moment < 80 * PERIOD:
            data["sel_charge"][index] = 0.0
    with pytest.raises(codes.MeasureError, match="two charges"):
        codes.conversions(data, split=True)


def test_dem_reads_k_in_either_order():
    forward = codes.dem_figures(make_dem_run([(64, 64), (39, 38)], [70, 42]), (0.54, 0.54), 0.5e-6)
    backward = codes.dem_figures(make_dem_run([(38, 39), (64, 64)], [42, 70]), (0.54, 0.54), 0.5e-6)
    assert forward["count_k128"] == backward["count_k128"] == 70
    assert forward["count_k77"] == backward["count_k77"] == 42


def test_dem_missing_conversion_fails():
    with pytest.raises(codes.MeasureError, match="k = \\[77\\]"):
        codes.dem_figures(make_dem_run([(64, 64), (32, 32)], [70, 35]), (0.54, 0.54), 0.5e-6)


def test_dem_prediction_known_answer_and_garbled(tmp_path):
    path = tmp_path / "ratio_dem.dat"
    path.write_text("# temp_c ratio_0 ratio_1 ictat_1_a iref_1_a itest_1_a\n27 0.541 0.539 2.7e-07 5e-07 2.5e-07\n")
    assert codes.read_dem_prediction(path) == (27.0, (0.541, 0.539))
    for text in ("", "27 0.541 0.539 1 1\n", "27 0.541 -0.5 1 1 1\n", "27 x 0.5 1 1 1\n", "27 0.5 0.5 1 1 1\n28 0.5 0.5 1 1 1\n"):
        path.write_text(text)
        with pytest.raises(codes.MeasureError):
            codes.read_dem_prediction(path)
    with pytest.raises(codes.MeasureError, match="missing"):
        codes.read_dem_prediction(tmp_path / "none.dat")
