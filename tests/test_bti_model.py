import math
from pathlib import Path

import pytest

from serviceage.bti.model import (Model, ModelError, check_anchor, load_model,
                                  load_workloads)
from serviceage.config import Corner, load_corners

MODEL = Model(exponent=0.2, recovery_slope=0.1, recovery_reference_s=1.0, lifetime_years=5.0,
              anchor_vdd=1.2, voltage_exponent=3.0)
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
                    "lifetime_years = 5.0\nanchor_vdd = 1.2\nvoltage_exponent = 3.0\n")
    with pytest.raises(ModelError, match="between 0 and 1"):
        load_model(path)
    for value in ("-0.5", "0.0"):
        path.write_text("exponent = 0.16\nrecovery_slope = 0.1\nrecovery_reference_s = 1e-6\n"
                        f"lifetime_years = 5.0\nanchor_vdd = 1.2\nvoltage_exponent = {value}\n")
        with pytest.raises(ModelError, match="voltage_exponent .* must be positive"):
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


CASES = Path(__file__).parent / "cases" / "bti"


@pytest.mark.parametrize("name, words", [
    ("workloads_extra_field.csv", r"workloads_extra_field.csv:4: the row does not have 3 fields "
                                  r"\(it has 4\)"),
    ("workloads_short_row.csv", r"workloads_short_row.csv:3: the row does not have 3 fields "
                                r"\(it has 2\)"),
    ("workloads_text_shift.csv", r"workloads_text_shift.csv:4: cannot read the row"),
])
def test_workload_row_of_another_shape_names_its_line(name, words):
    with pytest.raises(ModelError, match=words):
        load_workloads(CASES / name)


HEADER = "workload_pct,aggressive_mV,complementary_mV\n"


# a shift just below zero, nan and infinite ones, a percent just outside 1 to 100, and a
# workload given twice, of which the last used to win
@pytest.mark.parametrize("rows, words", [
    ("98,35.3,12\n95,-0.001,15.1\n", "workloads.csv:3: aggressive_mV -0.001 is not a shift of 0 mV"),
    ("98,35.3,-12\n", "workloads.csv:2: complementary_mV -12 is not a shift of 0 mV or more"),
    ("98,nan,12\n", "workloads.csv:2: aggressive_mV nan is not a shift"),
    ("98,35.3,inf\n", "workloads.csv:2: complementary_mV inf is not a shift"),
    ("0,35.3,12\n", "workloads.csv:2: workload_pct 0 must lie between 1 and 100"),
    ("101,35.3,12\n", "workloads.csv:2: workload_pct 101 must lie between 1 and 100"),
    ("98,35.3,12\n95,34.8,15.1\n98,30,10\n", "workloads.csv:4: workload 98 repeats the row of "
                                              "line 2"),
])
def test_a_workload_row_past_a_limit_names_its_line(tmp_path, rows, words):
    path = tmp_path / "workloads.csv"
    path.write_text(HEADER + rows)
    with pytest.raises(ModelError, match=words):
        load_workloads(path)


def test_workload_rows_at_the_limits_are_taken(tmp_path):
    path = tmp_path / "workloads.csv"
    path.write_text(HEADER + "100,0,0\n1,35.3,12\n")
    workloads = load_workloads(path)
    assert list(workloads) == ["w100", "w1"] and workloads["w100"].aggressive_v == 0.0


# MODEL FILE

def model_variant(tmp_path, old, new):
    text = (CASES / "model_good.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "bti.toml"
    path.write_text(text.replace(old, new))
    return path


def test_case_model_reads():
    assert load_model(CASES / "model_good.toml") == load_model()


@pytest.mark.parametrize("old, new, words", [
    ("anchor_vdd = 1.2\n", "", r"bti.toml: the file lacks anchor_vdd"),
    ("exponent = 0.16\n", "exponent = 0.16\nexponent_2 = 0.2\n",
     r"bti.toml: the file has unknown key exponent_2"),
    ("exponent = 0.16", "exponent = \"0.16\"", r"bti.toml: exponent must be a number, not '0.16'"),
    ("lifetime_years = 5.0", "lifetime_years = true", r"lifetime_years must be a number, not True"),
    ("exponent = 0.16", "exponent = 0.16 0.2", r"bti.toml:1:\d+: "),
])
def test_bad_model_key_is_named_in_one_line(tmp_path, old, new, words):
    with pytest.raises(ModelError, match=words) as error:
        load_model(model_variant(tmp_path, old, new))
    assert "\n" not in str(error.value) and "TypeError" not in str(error.value)
    assert "__init__" not in str(error.value)


def test_missing_model_file_is_named(tmp_path):
    with pytest.raises(ModelError, match="absent.toml: no such file"):
        load_model(tmp_path / "absent.toml")


def test_project_model_fits_the_aged_corners():
    check_anchor(load_model(), load_corners().values())


def aged_at(vdd):
    return Corner(name=f"aged_{vdd:g}", process="tt", vdd=vdd, temp=25, axes="1v20",
                  workload="w98")


@pytest.mark.parametrize("old, new, corners, words", [
    ("lifetime_years = 5.0", "lifetime_years = 10.0", [], "lifetime_years is 10, but the aged"),
    ("lifetime_years = 5.0", "lifetime_years = 4.99", [], "lifetime_years is 4.99, but the aged"),
    ("anchor_vdd = 1.2", "anchor_vdd = 1.8", [], "anchor_vdd is 1.8 V, but the Table I shifts"),
    ("anchor_vdd = 1.2", "anchor_vdd = 1.2", [aged_at(1.2), aged_at(1.8)],
     "aged corner aged_1.8 runs at 1.8 V"),
    ("anchor_vdd = 1.2", "anchor_vdd = 1.2", [aged_at(1.8), aged_at(1.2)],
     "aged corner aged_1.8 runs at 1.8 V"),
])
def test_model_off_the_aged_corners_fails(tmp_path, old, new, corners, words):
    path = model_variant(tmp_path, old, new)
    with pytest.raises(ModelError, match=words):
        check_anchor(load_model(path), corners)


def test_fresh_corner_at_another_supply_is_not_judged():
    fresh = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, axes="1v80")
    check_anchor(load_model(CASES / "model_good.toml"), [fresh, aged_at(1.2)])


def test_stress_stage_stops_on_the_model_before_any_deck(tmp_path, monkeypatch):
    import serviceage.bti.model as model
    import serviceage.bti.stress as stress
    import serviceage.cli as cli
    path = model_variant(tmp_path, "lifetime_years = 5.0", "lifetime_years = 10.0")
    real = model.load_model
    monkeypatch.setattr(model, "load_model", lambda: real(path))
    monkeypatch.setattr(stress, "run_decks", lambda *args, **kwargs: pytest.fail("a deck ran"))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    with pytest.raises(SystemExit) as stop:
        cli.main(["stress", "--cell", "sa_inv_1"])
    message = str(stop.value.code)
    assert "\n" not in message
    assert message.startswith(f"serviceage stress: {path}: lifetime_years is 10")
