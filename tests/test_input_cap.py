from pathlib import Path

import pytest

from serviceage.checks import input_cap
from serviceage.checks.input_cap import BOUND_PCT, InputCapError
from serviceage.checks.pending import PendingError, listed, verdicts
from serviceage.config import Cell, Corner

CASES = Path(__file__).parent / "cases" / "input_cap"
CORNER = "tt_025C_1v20"


def values_of(caps):
    return {f"c{index}": cap for index, cap in enumerate(caps)}


# SECOND SIMULATION

def test_swing_capacitance_by_hand():
    # 0.04 V in steps of 0.01 V; 1, 2, 3, 2, 1 fF integrate to 0.01 * (9 - 1) = 0.08 fF V,
    # which over the 0.04 V swing is 2 fF
    found = input_cap.swing_capacitance(values_of([1e-15, 2e-15, 3e-15, 2e-15, 1e-15]), 0.04)
    assert found == pytest.approx(0.002)


@pytest.mark.parametrize("caps, words", [
    ([1e-15, 2e-15, 3e-15, 2e-15], "no value 'c4'"),
    ([1e-15, 2e-15, float("nan"), 2e-15, 1e-15], "not a positive number"),
    ([1e-15, 2e-15, -3e-15, 2e-15, 1e-15], "not a positive number"),
])
def test_swing_capacitance_refuses_short_or_bad_runs(caps, words):
    with pytest.raises(InputCapError, match=words):
        input_cap.swing_capacitance(values_of(caps), 0.04)


def test_step_must_divide_the_supply():
    with pytest.raises(InputCapError, match="does not divide"):
        input_cap.levels(1.25, 0.1)


@pytest.mark.slow
def test_linear_capacitor_reads_its_value(tmp_path):
    cell = Cell(name="sa_cap", counterpart="none", inputs=["A"], output="Y", function="A",
                loads_pf=[0.001], netlist=CASES / "cap_cell.spice")
    corner = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, axes="1v80")
    deck = input_cap.cap_deck(cell, corner, "A", cell.netlist, 0.001, step=0.1)
    from serviceage.spice.runner import run_decks
    values = run_decks([deck], build_dir=tmp_path, jobs=1)[0]
    assert input_cap.swing_capacitance(values, 1.8, step=0.1) == pytest.approx(0.002, rel=1e-3)


# WRITTEN FIGURES

def test_written_caps_read():
    caps = input_cap.written_caps(CASES / "good.lib")
    assert caps[("sa_inv_1", "A", "rise_capacitance")] == 0.0021
    assert caps[("sa_inv_1", "A", "fall_capacitance")] == 0.0019
    assert ("sa_inv_1", "Y", "rise_capacitance") not in caps
    assert len(caps) == 6


@pytest.mark.parametrize("name, words", [
    ("missing_rise.lib", "sa_inv_1/A has no rise_capacitance"),
    ("text_cap.lib", "fall_capacitance is not a number"),
    ("zero_cap.lib", "fall_capacitance must be positive"),
    ("garbled.lib", "cannot parse"),
    ("absent.lib", "does not exist"),
])
def test_unreadable_library_fails(name, words):
    with pytest.raises(Exception, match=words):
        input_cap.written_caps(CASES / name)


def compare_case(rise, fall, reference=0.002, order=(("sa_inv_1", "A"), ("sa_nand2_1", "A"))):
    written = {("sa_inv_1", "A", "rise_capacitance"): rise,
               ("sa_inv_1", "A", "fall_capacitance"): fall,
               ("sa_nand2_1", "A", "rise_capacitance"): 0.002,
               ("sa_nand2_1", "A", "fall_capacitance"): 0.002}
    swing = {key: reference for key in order}
    return input_cap.compare(CORNER, written, swing)


@pytest.mark.parametrize("scale", [1 + BOUND_PCT / 100 * 0.995, 1 - BOUND_PCT / 100 * 0.995])
def test_just_inside_the_bound_passes(scale):
    rows = compare_case(0.002 * scale, 0.002)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("scale", [1 + BOUND_PCT / 100 * 1.005, 1 - BOUND_PCT / 100 * 1.005])
def test_just_past_the_bound_fails(scale):
    rows = compare_case(0.002, 0.002 * scale)
    assert [row.item for row in rows if not row.passed] == [
        f"sa_inv_1/A/fall_capacitance/{CORNER}"]


def test_factor_of_two_fails():
    rows = compare_case(0.004, 0.004)
    assert sum(not row.passed for row in rows) == 2


@pytest.mark.parametrize("order", [(("sa_inv_1", "A"), ("sa_nand2_1", "A")),
                                   (("sa_nand2_1", "A"), ("sa_inv_1", "A"))])
@pytest.mark.parametrize("rise, fall, first", [(0.00203, 0.00201, "rise_capacitance"),
                                               (0.00201, 0.00203, "fall_capacitance")])
def test_worst_comes_first_whatever_the_order(order, rise, fall, first):
    rows = compare_case(rise, fall, order=order)
    assert (rows[0].cell, rows[0].attribute) == ("sa_inv_1", first)
    assert rows[0].error_pct == pytest.approx(1.5)


def test_pin_without_a_written_figure_fails():
    with pytest.raises(InputCapError, match="sa_nor3_1/A has no written rise_capacitance"):
        input_cap.compare(CORNER, {}, {("sa_nor3_1", "A"): 0.002})


# PENDING ROWS

ITEM = "sa_nand2_1/B/fall_capacitance/tt_025C_1v20"


def test_listed_rows_of_one_check():
    assert listed("input-cap", CASES / "pending") == {
        ITEM: (-2.1, "-2.1 % against the small-signal figure")}
    assert listed("another", CASES / "pending") == {}


@pytest.mark.parametrize("name, words", [
    ("pending_no_reason", "must state its measured figure in percent and a reason"),
    ("pending_no_figure", "must state its measured figure"),
    ("pending_figure_only", "and a reason"),
    ("pending_gate", "names kit-median, which does not read the list"),
    ("absent", "does not exist"),
])
def test_unreadable_or_refused_pending_fails(name, words):
    with pytest.raises(PendingError, match=words):
        listed("input-cap", CASES / name)


def test_listed_failure_is_open_and_a_listed_pass_is_stale():
    judged, stale = verdicts([(ITEM, False, -2.1), ("other", False, 3.0)], "input-cap",
                             CASES / "pending")
    assert judged == {ITEM: "OPEN", "other": "FAIL"} and stale == []
    judged, stale = verdicts([(ITEM, True, -1.9)], "input-cap", CASES / "pending")
    assert judged == {ITEM: "PASS"} and stale == [ITEM]
    judged, stale = verdicts([], "input-cap", CASES / "pending")
    assert stale == [ITEM]


@pytest.mark.parametrize("figure, verdict", [(-2.3, "OPEN"), (-1.9, "OPEN"),
                                             (-2.31, "FAIL"), (-1.89, "FAIL"), (-50.0, "FAIL")])
def test_listed_figure_that_moves_fails(figure, verdict):
    judged, stale = verdicts([(ITEM, False, figure)], "input-cap", CASES / "pending")
    assert judged == {ITEM: verdict} and stale == []


def test_project_pending_rows_are_readable():
    rows = listed("input-cap")
    assert all(isinstance(figure, float) for figure, _ in rows.values())


def test_report_counts_failures_and_stale_rows(capsys):
    rows = compare_case(0.002, 0.003)
    assert input_cap.report(rows, CASES / "pending") == 2
    out = capsys.readouterr().out
    assert "FAIL input capacitance tt_025C_1v20 sa_inv_1/A fall_capacitance" in out
    assert "holds check:input-cap:sa_nand2_1/B/fall_capacitance/tt_025C_1v20" in out


def test_report_fails_a_listed_item_that_moved(capsys):
    rows = input_cap.compare("tt_025C_1v20", {
        ("sa_nand2_1", "B", "rise_capacitance"): 0.002,
        ("sa_nand2_1", "B", "fall_capacitance"): 0.002 * 0.97}, {("sa_nand2_1", "B"): 0.002})
    assert input_cap.report(rows, CASES / "pending") == 1
    assert "lists it at -2.10 %; it has moved past 0.2 points" in capsys.readouterr().out


def test_three_state_pins_are_charged_as_the_characteriser_charges_them():
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001], netlist=None, three_state="TE_B")
    assert input_cap.pin_conditions(cell, "A") == ({"TE_B": 0}, None)
    assert input_cap.pin_conditions(cell, "TE_B") == ({"A": 0}, 0)
    assert input_cap.pin_conditions(cell, "Z", level=1) == ({"A": 1, "TE_B": 1}, None)
