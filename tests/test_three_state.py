from pathlib import Path

import pytest

from serviceage.checks import three_state
from serviceage.checks.three_state import (BOUND_PCT, BOUND_PS, LEVEL_SHARE, Disable, Held,
                                           Point, ThreeStateError)
from serviceage.config import Cell, load_cells, load_corners
from serviceage.liberty.header import read_header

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


# PULL-MOVE STUDY

def test_study_by_hand():
    # 0.35 ns to move against the pull, 0.25 ns after an ideal switch-off: 0.1 ns
    found = row(table_ns=0.11)
    assert found.second_ns == pytest.approx(0.1)
    assert found.error_pct == pytest.approx(10.0)
    assert found.table_name == "cell_fall" and row(start=0).table_name == "cell_rise"
    assert "-52.0 % (not gated)" in row(table_ns=0.048).describe_study()


# HELD-CURRENT CHECK: POINTS AND BOUND

def point(table_ps, simulated_ps, place="grid point"):
    return Point(place=place, slew_ns=0.75, load_pf=0.004, table_ns=table_ps / 1000,
                 simulated_ns=simulated_ps / 1000)


@pytest.mark.parametrize("table_ps, simulated_ps, passed", [
    (500 * (1 + BOUND_PCT / 100 * 1.01), 500, False),      # 25.25 ps past 5 percent
    (500 * (1 + BOUND_PCT / 100 * 0.99), 500, True),
    (500 * (1 - BOUND_PCT / 100 * 1.01), 500, False),
    (500 * (1 - BOUND_PCT / 100 * 0.99), 500, True),
    (20 + BOUND_PS * 1.01, 20, False),                      # 5 percent is 1 ps, so 2 ps holds
    (20 + BOUND_PS * 0.99, 20, True),
    (20 - BOUND_PS * 1.01, 20, False),
    (20 - BOUND_PS * 0.99, 20, True),
    (-30 + BOUND_PS * 1.01, -30, False),                   # a negative time, 5 percent of its size
    (-30 - BOUND_PS * 0.99, -30, True),
])
def test_point_just_inside_and_past_the_bound(table_ps, simulated_ps, passed):
    assert point(table_ps, simulated_ps).passed is passed


def test_point_errors_by_hand():
    found = point(105.0, 100.0)
    assert found.error_ps == pytest.approx(5.0)
    assert found.error_pct == pytest.approx(5.0)
    assert found.allowed_ps == pytest.approx(5.0)
    assert point(-55.0, -50.0).error_pct == pytest.approx(-10.0)


def test_worst_point_in_both_orders():
    # 4 ps of 2 ps allowed is further past its bound than 30 ps of 25 ps
    small, large = point(24.0, 20.0, "between points"), point(530.0, 500.0, "last interval")
    inside = point(100.0, 100.0)
    for points in ((inside, small, large), (large, inside, small), (small, large, inside)):
        held = Held(corner="tt_025C_1v80", cell="sa_ebufn_1", table="cell_fall",
                    source="written", points=points)
        assert held.worst is small
        assert held.error_pct == pytest.approx(20.0)
        assert not held.passed
    passing = (point(101.0, 100.0), point(99.0, 100.0, "last interval"))
    assert Held(corner="c", cell="x", table="cell_rise", source="written", points=passing).passed


def test_check_points_by_hand():
    slews, loads = [0.01, 0.5, 1, 2], [0.0005, 0.002, 0.01, 0.08]
    assert three_state.check_points(slews, loads) == [
        ("grid point", 1, 0.01), ("between points", 0.75, 0.006),
        ("last interval", 1.5, 0.045)]
    assert three_state.check_points([1, 2, 3], [4, 5, 6])[1] == ("between points", 1.5, 4.5)
    with pytest.raises(ThreeStateError, match="too small"):
        three_state.check_points([1, 2], [4, 5, 6])


# HELD-CURRENT CHECK: INTERPOLATION

TABLE = ([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 8.0, 13.0]])


@pytest.mark.parametrize("slew, load, value", [
    (1.0, 10.0, 1.0), (2.0, 20.0, 7.0), (4.0, 40.0, 13.0), (4.0, 10.0, 6.0),
    (1.5, 15.0, 3.25),              # between points in both axes, first interval
    (1.25, 17.5, 2.8125),           # unequal fractions of each interval
    (3.0, 30.0, 8.25),              # last interval of both axes
    (3.5, 25.0, 8.5625),
    (2.0, 30.0, 6.0),               # on a slew, between loads
])
def test_bilinear_by_hand(slew, load, value):
    assert three_state.bilinear(*TABLE, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.5, 10.0), (5.0, 20.0), (2.0, 5.0), (2.0, 50.0)])
def test_bilinear_refuses_a_point_off_the_axes(slew, load):
    with pytest.raises(ThreeStateError, match="off the table's axes"):
        three_state.bilinear(*TABLE, slew, load)


def test_bilinear_refuses_a_table_of_another_size():
    with pytest.raises(ThreeStateError, match="cannot be interpolated"):
        three_state.bilinear([1.0, 2.0], [10.0, 20.0, 40.0], [[1, 2], [3, 4]], 1.5, 15.0)


# HELD-CURRENT CHECK: TABLES

# the check's points on held.lib, and the values of its good tables there by hand
POINTS = [("grid point", 1.0, 0.01), ("between points", 0.75, 0.006),
          ("last interval", 1.5, 0.045)]
SIMULATED = {"cell_rise": [0.103, 0.09225, 0.0905], "cell_fall": [0.149, 0.1305, 0.14525]}


def judged(name, left_out=frozenset()):
    tables = three_state.tables_to_judge(CASES / name, CASES / "held.json", "sa_ebufn_1",
                                         left_out)
    found = {}
    for table, (source, slews, loads, values) in tables.items():
        points = three_state.check_points(slews, loads)
        assert points == POINTS
        found[table] = three_state.judge("tt_025C_1v80", "sa_ebufn_1", table, source, slews,
                                         loads, values, points, SIMULATED[table])
    return found


def test_good_tables_pass():
    found = judged("held.lib")
    assert all(held.passed and held.source == "written" for held in found.values())
    assert found["cell_fall"].worst.error_ps == pytest.approx(0.0, abs=1e-9)


def test_swapped_disables_fail():
    found = judged("held_swapped.lib")
    assert not found["cell_rise"].passed and not found["cell_fall"].passed
    # 0.149 ns written where 0.103 ns is simulated
    assert found["cell_rise"].points[0].error_pct == pytest.approx(44.66, abs=0.01)


def test_doubled_table_fails():
    found = judged("held_doubled.lib")
    assert found["cell_rise"].passed
    assert not found["cell_fall"].passed
    assert found["cell_fall"].error_pct == pytest.approx(100.0)


def test_left_out_table_is_judged_as_characterised():
    found = judged("held_no_cell_fall.lib", frozenset({"cell_fall"}))
    assert found["cell_fall"].source == "characterised, left out"
    assert found["cell_fall"].passed and found["cell_rise"].source == "written"


@pytest.mark.parametrize("name, left_out, words", [
    ("held_no_cell_fall.lib", frozenset(), "cell_fall is not listed but is not written"),
    ("held.lib", frozenset({"cell_fall"}), "cell_fall is listed as missing its check but is "
                                           "written"),
    ("held_garbled.lib", frozenset(), "cannot read values"),
    ("garbled.lib", frozenset(), "cannot parse"),
    ("absent.lib", frozenset(), "does not exist"),
    ("good.lib", frozenset(), "no lu_table_template"),
])
def test_missing_or_garbled_table_fails(name, left_out, words):
    with pytest.raises(Exception, match=words):
        judged(name, left_out)


@pytest.mark.parametrize("name, words", [
    ("held_short_row.json", "cannot read the table"),
    ("no_disable.json", "has no three_state_disable arc"),
    ("garbled.json", "garbled.json:"),
    ("absent.json", "no such file"),
])
def test_unreadable_characterised_table_fails(name, words):
    with pytest.raises(Exception, match=words):
        three_state.characterised_table(CASES / name, "sa_ebufn_1", "cell_fall")


def test_judge_needs_a_time_for_each_point():
    slews, loads, values = TABLE
    with pytest.raises(ValueError):
        three_state.judge("c", "x", "cell_fall", "written", slews, loads, values,
                          three_state.check_points(slews, loads), [1.0, 2.0])


# HELD-CURRENT CHECK: DECK

def test_held_deck_holds_z_off_the_enabled_rail():
    data, cells, _ = load_cells()
    corner = load_corners()["tt_025C_1v80"]
    header = read_header(data["kit_header"])
    cell = cells["sa_ebufn_1"]
    for table, level, hold in (("cell_fall", 1.8, 1.764), ("cell_rise", 0.0, 0.036)):
        deck = three_state.held_deck(cell, corner, "/nonexistent/sa_ebufn_1.spice", header,
                                     table, POINTS)
        assert f"vzhold z 0 {hold:g}\n" in deck.text
        assert f"alter @va[pwl] = [ 0 {level:g} 1 {level:g} ]" in deck.text
        assert deck.text.count("tran 1e-12 ") == 3
        assert "targ i(vzhold) val=$&low cross=LAST" in deck.text
        assert "trig v(te_b) val=0.9 rise=1" in deck.text
        assert sorted(deck.measures) == [f"h0_{index}_{kind}" for index in range(3)
                                         for kind in "di"]


def test_held_times_take_the_greatest_state_and_refuse_leakage():
    corner = load_corners()["tt_025C_1v80"]
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    values = {"h0_0_i": 4e-6, "h0_0_d": 1.2e-10, "h0_1_i": 4e-6, "h0_1_d": 1.3e-10}
    assert three_state.held_times(cell, corner, "cell_fall", POINTS[:2], values) == \
        pytest.approx([0.12, 0.13])
    values["h0_1_i"] = 0.9e-7
    with pytest.raises(ThreeStateError, match="below the 1e-07 A"):
        three_state.held_times(cell, corner, "cell_fall", POINTS[:2], values)
    either = Cell(name="sa_or", counterpart="none", inputs=["A", "B", "TE_B"], output="Z",
                  function="A|B", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    assert three_state.enabling_states(either, 1) == [{"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                     {"A": 1, "B": 1}]
    for first, second in ((1.1e-10, 1.4e-10), (1.4e-10, 1.1e-10)):
        values = {f"h{state}_0_i": 4e-6 for state in range(3)}
        values.update({"h0_0_d": first, "h1_0_d": 1.2e-10, "h2_0_d": second})
        assert three_state.held_times(either, corner, "cell_fall", POINTS[:1], values) == \
            pytest.approx([0.14])


# REPORT

def held_row(table="cell_fall", table_ps=149.0, corner="tt_025C_1v80"):
    return Held(corner=corner, cell="sa_ebufn_1", table=table, source="written",
                points=(point(table_ps, 149.0), point(130.5, 130.5, "between points")))


def test_report_counts_levels_and_disables_in_both_orders(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    good = row(start=0, level_v=0.02, table_ns=0.1)
    bad = row(start=1, table_ns=0.2, level_v=1.70)
    passing, missing = held_row("cell_rise"), held_row(table_ps=160.0)
    for levels, held in (([good, bad], [passing, missing]), ([bad, good], [missing, passing])):
        assert three_state.report(levels, held, pending) == 2
    out = capsys.readouterr().out
    assert "FAIL three-state-level tt_025C_1v80 sa_ebufn_1 enabled at 1" in out
    assert "PASS three-state-level tt_025C_1v80 sa_ebufn_1 enabled at 0" in out
    assert "FAIL three-state-disable tt_025C_1v80 sa_ebufn_1 cell_fall" in out
    assert "PASS three-state-disable tt_025C_1v80 sa_ebufn_1 cell_rise" in out
    assert "STUDY three-state pull move tt_025C_1v80 sa_ebufn_1 cell_fall" in out


def test_study_gates_nothing(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    far = row(start=1, table_ns=0.01)            # -90 percent against the pull move
    assert three_state.report([far], [held_row()], pending) == 0


def test_listed_disable_is_open_until_it_moves(tmp_path, capsys):
    pending = tmp_path / "pending"
    # 160 ps written where 149 ps is simulated: +7.38 percent
    pending.write_text("check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v80   "
                       "+7.38 % against the check's own run, a planted case\n")
    assert three_state.report([], [held_row(table_ps=160.0)], pending) == 0
    assert three_state.report([], [held_row(table_ps=161.0)], pending) == 1
    assert three_state.report([], [held_row(table_ps=150.0)], pending) == 1   # passes: stale
    assert three_state.report([], [held_row(corner="tt_025C_1v20")], pending) == 1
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
