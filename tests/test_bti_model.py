import math

import pytest

from serviceage.bti.model import Model, ModelError, load_model, load_workloads

MODEL = Model(exponent=0.2, recovery_slope=0.1, recovery_reference_s=1.0, lifetime_years=5.0,
              anchor_vdd=1.2)
FIVE_YEARS = 5 * 365.25 * 24 * 3600          # 157,788,000 s


def test_anchor_reaches_the_table_value_at_five_years():
    prefactor = MODEL.prefactor(0.0353)
    # by hand: 0.0353 / 157788000 ** 0.2 = 0.0353 / 43.6129
    assert prefactor == pytest.approx(0.0353 / 43.6129, rel=1e-5)
    assert MODEL.stress(prefactor, FIVE_YEARS) == pytest.approx(0.0353)


def test_power_law_by_hand():
    # 2 mV * 1000 ** 0.2 = 2 mV * 3.98107
    assert MODEL.stress(0.002, 1000.0) == pytest.approx(0.00796214, rel=1e-5)
    assert MODEL.stress(0.002, 0.0) == 0.0


def test_recovery_by_hand():
    # 99 s after the stress: 1 - 0.1 * log10(100) = 0.8
    assert MODEL.recovery(0.010, 99.0) == pytest.approx(0.008)
    assert MODEL.recovery(0.010, 0.0) == pytest.approx(0.010)


def test_long_recovery_clips_at_zero():
    # ten decades would leave 1 - 0.1 * 10 = 0; eleven would go negative
    assert MODEL.remaining(1e10 - 1) == pytest.approx(0.0, abs=1e-12)
    assert MODEL.remaining(1e11) == 0.0
    assert MODEL.recovery(0.010, 1e12) == 0.0


def test_superposition_term_by_term():
    high, low = 0.004, 0.001
    steps = [(100.0, high), (1000.0, low), (50.0, high)]

    # first step alone
    assert MODEL.profile(steps, 60.0) == pytest.approx(high * 60 ** 0.2)

    # step down: the first step's shift recovering plus a fresh low-level component
    first_end = high * 100 ** 0.2
    at = 100.0 + 9.0
    recovering = first_end * (1 - 0.1 * math.log10(1 + 9.0))
    fresh = low * 9.0 ** 0.2
    assert MODEL.profile(steps, at) == pytest.approx(recovering + fresh)

    # step up: the low-level component goes on at the high level from its equivalent time
    # (low * 1000 ** 0.2 = high * t_eq ** 0.2), while the first shift keeps recovering
    equivalent = (low / high) ** 5 * 1000.0
    at = 1100.0 + 20.0
    expected = (first_end * (1 - 0.1 * math.log10(1 + 1020.0))
                + high * (equivalent + 20.0) ** 0.2)
    assert MODEL.profile(steps, at) == pytest.approx(expected)


def test_a_level_split_in_two_steps_changes_nothing():
    year = 365.25 * 24 * 3600
    prefactor = MODEL.prefactor(0.0353)
    assert MODEL.profile([(year, prefactor), (year, prefactor)], 2 * year) == pytest.approx(
        MODEL.stress(prefactor, 2 * year))
    low = prefactor / 3
    split = [(100.0, prefactor), (50.0, low), (50.0, low)]
    whole = [(100.0, prefactor), (100.0, low)]
    assert MODEL.profile(split, 180.0) == pytest.approx(MODEL.profile(whole, 180.0))


def test_profile_errors():
    with pytest.raises(ModelError, match="after the profile"):
        MODEL.profile([(10.0, 0.001)], 11.0)
    with pytest.raises(ModelError, match="not positive"):
        MODEL.profile([(0.0, 0.001)], 0.0)
    with pytest.raises(ModelError, match="negative"):
        MODEL.stress(0.001, -1.0)


def test_project_model_and_workloads():
    model = load_model()
    assert model.lifetime_years == 5.0
    workloads = load_workloads()
    assert list(workloads) == ["w98", "w95", "w90", "w85", "w75"]
    assert workloads["w98"].aggressive_v == pytest.approx(0.0353)
    assert workloads["w75"].complementary_v == pytest.approx(0.0228)


def test_bad_model_file_fails(tmp_path):
    path = tmp_path / "bti.toml"
    path.write_text("exponent = 1.5\nrecovery_slope = 0.1\nrecovery_reference_s = 1e-6\n"
                    "lifetime_years = 5.0\nanchor_vdd = 1.2\n")
    with pytest.raises(ModelError, match="between 0 and 1"):
        load_model(path)
    path.write_text("exponent = 0.2\n")
    with pytest.raises(ModelError):
        load_model(path)


@pytest.mark.parametrize("text, words", [
    ("workload_pct,aggressive_mV\n98,35.3\n", "columns"),
    ("workload_pct,aggressive_mV,complementary_mV\n98,35.3,abc\n", "cannot read"),
    ("workload_pct,aggressive_mV,complementary_mV\n", "no workload"),
])
def test_bad_workloads_fail(tmp_path, text, words):
    path = tmp_path / "workloads.csv"
    path.write_text(text)
    with pytest.raises(ModelError, match=words):
        load_workloads(path)
    with pytest.raises(ModelError, match="does not exist"):
        load_workloads(tmp_path / "absent.csv")
