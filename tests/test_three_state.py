from pathlib import Path

import pytest

from serviceage.checks import three_state
from serviceage.checks.three_state import (DISABLE_BOUND_PCT, LEVEL_SHARE, Disable,
                                           ThreeStateError)
from serviceage.config import Cell

CASES = Path(__file__).parent / "cases" / "three_state"


def row(start=1, level_v=1.78, table_ns=0.1, move_ns=0.35, drift_ns=0.25, corner="tt_025C_1v80"):
    return Disable(corner=corner, cell="sa_ebufn_1", start=start, slew_ns=0.75, pull_ohms=9e5,
                   level_v=level_v, vdd=1.8, move_ns=move_ns, drift_ns=drift_ns,
                   table_ns=table_ns)


# LEVEL

@pytest.mark.parametrize("start, level_v, passed", [
    (1, 1.8 * (1 - LEVEL_SHARE * 0.99), True), (1, 1.8 * (1 - LEVEL_SHARE * 1.01), False),
    (0, 1.8 * LEVEL_SHARE * 0.99, True), (0, 1.8 * LEVEL_SHARE * 1.01, False),
    (1, 1.8 * (1 + LEVEL_SHARE * 1.01), False),
])
def test_level_just_inside_and_past_two_percent(start, level_v, passed):
    assert row(start=start, level_v=level_v).level_passed is passed


# DISABLE

def test_second_simulation_by_hand():
    # 0.35 ns to move against the pull, 0.25 ns after an ideal switch-off: 0.1 ns
    found = row(table_ns=0.11)
    assert found.second_ns == pytest.approx(0.1)
    assert found.error_pct == pytest.approx(10.0)
    assert found.table_name == "cell_fall" and row(start=0).table_name == "cell_rise"


@pytest.mark.parametrize("scale, passed", [
    (1 + DISABLE_BOUND_PCT / 100 * 0.99, True), (1 + DISABLE_BOUND_PCT / 100 * 1.01, False),
    (1 - DISABLE_BOUND_PCT / 100 * 0.99, True), (1 - DISABLE_BOUND_PCT / 100 * 1.01, False),
    (2.0, False), (0.5, False),
])
def test_disable_just_inside_and_past_the_bound(scale, passed):
    assert row(table_ns=0.1 * scale).disable_passed is passed


def test_second_simulation_that_is_not_positive_fails():
    assert not row(move_ns=0.25, drift_ns=0.25, table_ns=0.0).disable_passed
    assert not row(move_ns=0.2, drift_ns=0.25, table_ns=-0.05).disable_passed


def test_report_counts_levels_and_disables_in_both_orders(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    good = row(start=0, level_v=0.02, table_ns=0.1)
    bad = row(start=1, table_ns=0.2, level_v=1.70)
    for rows in ([good, bad], [bad, good]):
        assert three_state.report(rows, pending) == 2
    out = capsys.readouterr().out
    assert "FAIL three-state-level tt_025C_1v80 sa_ebufn_1 enabled at 1" in out
    assert "FAIL three-state-disable tt_025C_1v80 sa_ebufn_1 cell_fall" in out
    assert "PASS three-state-disable tt_025C_1v80 sa_ebufn_1 cell_rise" in out


def test_listed_disable_is_open_until_it_moves(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v80   "
                       "+100.0 % against the second simulation, a planted case\n")
    assert three_state.report([row(table_ns=0.2)], pending) == 0
    assert three_state.report([row(table_ns=0.21)], pending) == 1
    assert three_state.report([row(table_ns=0.1)], pending) == 1      # passes, so stale
    out = capsys.readouterr().out
    assert "OPEN three-state-disable" in out and "which did not fail" in out


# CHARACTERISED FIGURES

def test_measured_disable_reads_the_first_load():
    assert three_state.measured_disable(CASES / "good.json", "sa_ebufn_1", 0.75) == {
        "cell_rise": 0.084, "cell_fall": 0.144}


@pytest.mark.parametrize("name, cell, words", [
    ("good.json", "sa_inv_1", "holds sa_ebufn_1, not sa_inv_1"),
    ("other_cell.json", "sa_ebufn_1", "holds sa_inv_1, not sa_ebufn_1"),
    ("no_disable.json", "sa_ebufn_1", "has no three_state_disable arc"),
    ("no_cell_fall.json", "sa_ebufn_1", "has no cell_fall"),
    ("other_slews.json", "sa_ebufn_1", "slew 0.75 ns is not on the slew axis"),
    ("text_value.json", "sa_ebufn_1", "cannot read cell_rise"),
    ("short_row.json", "sa_ebufn_1", "cannot read cell_fall"),
    ("garbled.json", "sa_ebufn_1", "garbled.json:"),
    ("absent.json", "sa_ebufn_1", "no such file"),
])
def test_unreadable_disable_fails(name, cell, words):
    with pytest.raises(Exception, match=words):
        three_state.measured_disable(CASES / name, cell, 0.75)


# WRITTEN FIGURES

def test_written_disable_reads_the_first_load():
    assert three_state.written_disable(CASES / "good.lib", "sa_ebufn_1", 0.75) == {
        "cell_rise": 0.084, "cell_fall": 0.144}


def test_written_disable_holds_only_the_tables_written():
    assert three_state.written_disable(CASES / "no_cell_fall.lib", "sa_ebufn_1", 0.75) == {
        "cell_rise": 0.084}
    assert three_state.written_disable(CASES / "no_disable.lib", "sa_ebufn_1", 0.75) == {}


@pytest.mark.parametrize("name, cell, words", [
    ("good.lib", "sa_inv_1", "has no cell sa_inv_1"),
    ("other_slews.lib", "sa_ebufn_1", "slew 0.75 ns is not a row"),
    ("text_value.lib", "sa_ebufn_1", "cannot read the table"),
    ("garbled.lib", "sa_ebufn_1", "cannot parse"),
    ("absent.lib", "sa_ebufn_1", "does not exist"),
])
def test_unreadable_written_disable_fails(name, cell, words):
    with pytest.raises(Exception, match=words):
        three_state.written_disable(CASES / name, cell, 0.75)


MEASURED = {"cell_rise": 0.084, "cell_fall": 0.144}


@pytest.mark.parametrize("written, left_out", [
    ({"cell_rise": 0.084, "cell_fall": 0.144}, set()),
    ({"cell_rise": 0.084}, {"cell_fall"}),
    ({"cell_fall": 0.144}, {"cell_rise"}),
    ({}, {"cell_rise", "cell_fall"}),
    ({"cell_rise": 0.084 * (1 + three_state.WRITTEN_TOLERANCE * 0.5), "cell_fall": 0.144}, set()),
])
def test_written_tables_that_agree(written, left_out):
    three_state.compare_written(written, MEASURED, left_out, "case")


@pytest.mark.parametrize("written, left_out, words", [
    ({"cell_rise": 0.084, "cell_fall": 0.144}, {"cell_fall"}, "cell_fall is listed"),
    ({"cell_rise": 0.084}, set(), "cell_fall is not listed but is not written"),
    ({"cell_fall": 0.144}, set(), "cell_rise is not listed but is not written"),
    ({"cell_rise": 0.084 * (1 + three_state.WRITTEN_TOLERANCE * 2), "cell_fall": 0.144}, set(),
     "cell_rise is written as"),
    ({"cell_rise": 0.144, "cell_fall": 0.084}, set(), "cell_rise is written as"),
])
def test_written_tables_that_disagree_fail(written, left_out, words):
    with pytest.raises(ThreeStateError, match=words):
        three_state.compare_written(written, MEASURED, left_out, "case")


def test_side_for_each_start():
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    assert three_state.side_for(cell, 1) == {"A": 1}
    assert three_state.side_for(cell, 0) == {"A": 0}
    stuck = Cell(name="sa_stuck", counterpart="none", inputs=["A", "TE_B"], output="Z",
                 function="A&!A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    with pytest.raises(ThreeStateError, match="no input levels enable Z to 1"):
        three_state.side_for(stuck, 1)
