import pytest

from thuslope import model_bench as bench

IDEAL = {"I_CTAT": 0.27e-6, "I_TEST": 0.25e-6, "I_REF": 0.5e-6, "C_FB": 40e-12, "C_SUM": 0.1e-12, "GAIN": 1e6,
         "I_LEAK": 0.0, "Q_CTAT": 0.0, "Q_TEST": 0.0, "Q_REF": 0.0, "STEP_CTAT": 0.0, "STEP_TEST": 0.0, "STEP_REF": 0.0,
         "V_OS": 0.0, "T_CMP": 2.0, "OUT_START": 0.05}


def conversion(tmp_path, residue=None, **changes):
    image = bench.compile_model(tmp_path, "model", dict(IDEAL, **changes), 400.0, False)
    plusargs = [] if residue is None else [f"+residue={residue}"]
    return bench.model_conversion(bench.run_model(image, *plusargs))


def test_count_follows_the_ratio(tmp_path):
    # 128 * 0.54 = 69.12, after a search that leaves the same overshoot as the conversion's own end
    assert conversion(tmp_path)["count"] in (69, 70)
    assert conversion(tmp_path, I_CTAT=0.135e-6)["count"] in (34, 35)


def test_residue_moves_the_count(tmp_path):
    # one LSB at out is 0.5 uA * 400 ns / 40 pF = 5 mV, so 10 mV less residue costs two counts
    high = conversion(tmp_path, residue=0.0)["count"]
    low = conversion(tmp_path, residue=-0.010)["count"]
    assert high - low == 2


def test_offset_while_reference_flows_cancels(tmp_path):
    # the search and the conversion both end on a crossing made with I_REF in sum
    assert conversion(tmp_path, STEP_REF=0.02)["count"] == conversion(tmp_path)["count"]


def test_leakage_adds_counts(tmp_path):
    # 2 nA raising out for about 90 us on 40 pF is 4.5 mV, about one count
    assert conversion(tmp_path, residue=0.0, I_LEAK=2e-9)["count"] == conversion(tmp_path, residue=0.0)["count"] + 1


def test_sweep_slope(tmp_path):
    image = bench.compile_model(tmp_path, "fast", IDEAL, 50.0, True)
    points = bench.sweep_points(bench.run_model(image, "+sweep_low=0.4", "+sweep_high=0.6", "+points=5", "+conversions=8"))
    worst, slope = bench.inl([point[0] for point in points], [point[1] for point in points])
    assert slope == pytest.approx(1024, rel=2e-3)
    assert abs(worst) < 0.2


def test_dead_reference_fails(tmp_path):
    with pytest.raises(bench.ModelError):
        conversion(tmp_path, residue=0.0, I_REF=0.0)


# ROTATION
def test_dem_with_equal_states_counts_as_before(tmp_path):
    assert conversion(tmp_path, DEM=1)["count"] == conversion(tmp_path)["count"]


def test_dem_averages_the_ratio_of_both_states(tmp_path):
    # state 0 reads 2% high and state 1 2% low: 128 * 0.5508 = 70.5 alone, 128 * 0.54 = 69.1 rotated
    skewed = {"I_CTAT": 0.27e-6 * 1.02, "RATIO_1": 0.54 * 0.98}
    assert conversion(tmp_path, **skewed)["count"] in (70, 71)
    assert conversion(tmp_path, DEM=1, **skewed)["count"] in (69, 70)


def test_offset_of_state_one_cancels(tmp_path):
    # 20 mV is four LSB at out, taken by the first discharge and given back by the second
    assert conversion(tmp_path, DEM=1, V_INT_1=0.02)["count"] == conversion(tmp_path, DEM=1)["count"]


def test_sources_settle_after_a_swap(tmp_path):
    # state 1 at 0.9 of the ratio: (0.54 + 0.486) / 2 * 128 = 65.7 once settled, 69.1 while the sources never move
    assert conversion(tmp_path, DEM=1, RATIO_1=0.486, TAU_SWAP=1.0)["count"] in (65, 66)
    assert conversion(tmp_path, DEM=1, RATIO_1=0.486, TAU_SWAP=1e9)["count"] in (69, 70)
