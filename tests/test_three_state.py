from pathlib import Path

import pytest

from serviceage.checks import three_state
from serviceage.checks.three_state import (BOUND_PCT, BOUND_PS, LEVEL_SHARE, Disable, Held,
                                           Point, ThreeStateError)
from serviceage.config import Cell, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.liberty.reader import LibertyReadError
from serviceage.spice import pull_move
from serviceage.spice.pull_move import PullMoveError
from serviceage.spice.runner import SimulationError, parse_output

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

def point(table_ps, simulated_ps, place="grid point", quantity="delay"):
    return Point(place=place, slew_ns=0.75, load_pf=0.004, table_ns=table_ps / 1000,
                 simulated_ns=simulated_ps / 1000, quantity=quantity)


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


@pytest.mark.parametrize("delay_ps, transition_ps, worst", [
    (24.0, 23.0, "delay"),          # 4 ps of 2 ps allowed against 3 ps of 2 ps
    (23.0, 24.0, "transition"),
])
def test_worst_over_delay_and_transition_in_both_orders(delay_ps, transition_ps, worst):
    delay = point(delay_ps, 20.0, "between points")
    transition = point(transition_ps, 20.0, "last interval", quantity="transition")
    inside = point(30.0, 30.0, quantity="transition")
    for points in ((delay, transition, inside), (inside, transition, delay)):
        held = Held(corner="tt_025C_1v80", cell="sa_ebufn_1", table="cell_fall",
                    source="written", points=points)
        assert held.worst.quantity == worst
        assert held.error_pct == pytest.approx(20.0)
        assert not held.passed
    # a delay that passes does not hide a transition that misses
    late = (point(100.0, 100.0), point(20.0 + BOUND_PS * 1.01, 20.0, quantity="transition"))
    held = Held(corner="c", cell="x", table="cell_rise", source="written", points=late)
    assert not held.passed and held.worst.quantity == "transition"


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
    with pytest.raises(LibertyReadError, match="off the table's axes"):
        three_state.bilinear(*TABLE, slew, load)


def test_bilinear_refuses_a_table_of_another_size():
    with pytest.raises(LibertyReadError, match="cannot be interpolated"):
        three_state.bilinear([1.0, 2.0], [10.0, 20.0, 40.0], [[1, 2], [3, 4]], 1.5, 15.0)


# HELD-CURRENT CHECK: TABLES

# the check's points on held.lib, and the values of its good tables there by hand
POINTS = [("grid point", 1.0, 0.01), ("between points", 0.75, 0.006),
          ("last interval", 1.5, 0.045)]
SIMULATED = {"cell_rise": {"delay": [0.103, 0.09225, 0.0905],
                           "transition": [0.034, 0.028, 0.0445]},
             "cell_fall": {"delay": [0.149, 0.1305, 0.14525],
                           "transition": [0.090, 0.076, 0.11525]}}


def judged(name, left_out=frozenset(), simulated=SIMULATED, characterised="held.json"):
    tables = three_state.tables_to_judge(CASES / name, CASES / characterised, "sa_ebufn_1",
                                         left_out)
    found = {}
    for table, (source, grids) in tables.items():
        points = three_state.check_points(*grids["delay"][:2])
        assert points == POINTS
        found[table] = three_state.judge("tt_025C_1v80", "sa_ebufn_1", table, source, grids,
                                         points, simulated[table])
    return found


def test_good_tables_pass():
    found = judged("held.lib")
    assert all(held.passed and held.source == "written" for held in found.values())
    for held in found.values():
        assert [point.quantity for point in held.points] == ["delay"] * 3 + ["transition"] * 3
        assert max(abs(point.error_ps) for point in held.points) == pytest.approx(0.0, abs=1e-9)


def with_transition(table, index, simulated_ns):
    simulated = {name: {quantity: list(values) for quantity, values in entry.items()}
                 for name, entry in SIMULATED.items()}
    simulated[table]["transition"][index] = simulated_ns
    return simulated


@pytest.mark.parametrize("table, index, simulated_ns, passed", [
    # fall_transition at the grid point is 90 ps, so 5 percent of the simulated time rules
    ("cell_fall", 0, 0.090 / (1 + BOUND_PCT / 100 * 1.01), False),
    ("cell_fall", 0, 0.090 / (1 + BOUND_PCT / 100 * 0.99), True),
    ("cell_fall", 2, 0.11525 / (1 - BOUND_PCT / 100 * 1.01), False),
    ("cell_fall", 2, 0.11525 / (1 - BOUND_PCT / 100 * 0.99), True),
    # rise_transition at the grid point is 34 ps, so 2 ps rules
    ("cell_rise", 0, 0.034 - BOUND_PS * 1.01 / 1000, False),
    ("cell_rise", 0, 0.034 - BOUND_PS * 0.99 / 1000, True),
    ("cell_rise", 1, 0.028 + BOUND_PS * 1.01 / 1000, False),
    ("cell_rise", 1, 0.028 + BOUND_PS * 0.99 / 1000, True),
])
def test_transition_just_inside_and_past_the_bound(table, index, simulated_ns, passed):
    found = judged("held.lib", simulated=with_transition(table, index, simulated_ns))
    assert found[table].passed is passed
    assert found[table].worst.quantity == "transition"
    assert found[table].worst.place == POINTS[index][0]
    other = "cell_rise" if table == "cell_fall" else "cell_fall"
    assert found[other].passed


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
    assert found["cell_fall"].worst.quantity == "delay"


def test_doubled_transition_fails():
    found = judged("held_transition_doubled.lib")
    assert found["cell_rise"].passed
    assert not found["cell_fall"].passed
    assert found["cell_fall"].worst.quantity == "transition"
    assert found["cell_fall"].error_pct == pytest.approx(100.0)
    assert all(point.passed for point in found["cell_fall"].points if point.quantity == "delay")


def test_left_out_table_is_judged_as_characterised():
    found = judged("held_no_cell_fall.lib", frozenset({"cell_fall"}))
    assert found["cell_fall"].source == "characterised, left out"
    assert found["cell_fall"].passed and found["cell_rise"].source == "written"
    assert len(found["cell_fall"].points) == 6
    missed = judged("held_no_cell_fall.lib", frozenset({"cell_fall"}),
                    with_transition("cell_fall", 1, 0.038))
    assert not missed["cell_fall"].passed
    assert missed["cell_fall"].worst.quantity == "transition"
    with pytest.raises(ThreeStateError, match="fall_transition is missing"):
        judged("held_no_cell_fall.lib", frozenset({"cell_fall"}),
               characterised="held_no_fall_transition.json")


@pytest.mark.parametrize("name, left_out, words", [
    ("held_no_cell_fall.lib", frozenset(), "cell_fall is not listed but is not written"),
    ("held.lib", frozenset({"cell_fall"}), "cell_fall is listed as missing its check but "
                                           "cell_fall is written"),
    ("held_stray_fall_transition.lib", frozenset({"cell_fall"}),
     "cell_fall is listed as missing its check but fall_transition is written"),
    ("held_stray_fall_transition.lib", frozenset(), "cell_fall is not listed but is not written"),
    ("held_no_fall_transition.lib", frozenset(),
     "fall_transition is not listed but is not written"),
    ("held_garbled.lib", frozenset(), "cannot read values"),
    ("held_transition_garbled.lib", frozenset(), "fall_transition: cannot read values"),
    ("garbled.lib", frozenset(), "cannot parse"),
    ("absent.lib", frozenset(), "does not exist"),
    ("no_template.lib", frozenset(), "no lu_table_template"),
])
def test_missing_or_garbled_table_fails(name, left_out, words):
    with pytest.raises(Exception, match=words):
        judged(name, left_out)


@pytest.mark.parametrize("name, words", [
    ("held_short_row.json", "cannot read the table"),
    ("no_disable.json", "has no three_state_disable arc"),
    ("garbled.json", "garbled.json:"),
    ("absent.json", "no such file"),
    ("held_no_fall_transition.json", "fall_transition is missing"),
])
def test_unreadable_characterised_table_fails(name, words):
    with pytest.raises(Exception, match=words):
        table = "fall_transition" if "transition" in name else "cell_fall"
        three_state.characterised_table(CASES / name, "sa_ebufn_1", table)


@pytest.mark.parametrize("delays, transitions", [([1.0, 2.0], [1.0, 2.0, 3.0]),
                                                 ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_judge_needs_a_time_for_each_point(delays, transitions):
    slews, loads, _ = TABLE
    grids = {"delay": TABLE, "transition": TABLE}
    with pytest.raises(ValueError):
        three_state.judge("c", "x", "cell_fall", "written", grids,
                          three_state.check_points(slews, loads),
                          {"delay": delays, "transition": transitions})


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
        assert "let high = 0.9 * h0_1_i\n" in deck.text
        assert ("meas tran h0_1_s trig i(vzhold) val=$&high cross=LAST targ i(vzhold) "
                "val=$&low cross=LAST\n") in deck.text
        assert sorted(deck.measures) == [f"h0_{index}_{kind}" for index in range(3)
                                         for kind in "dis"]


def test_each_kit_holds_z_at_its_own_share_off_the_rail():
    # sky130 holds Z 2 percent off its rail, sg13g2 5 percent: at 1.2 V 0.024 and 0.06 V off
    from serviceage import config
    from serviceage.spice.decks import pull_lines
    levels = {}
    for kit in ("sky130", "sg13g2"):
        config.use_kit(kit)
        try:
            data, cells, _ = load_cells()
            corner = next(corner for corner in load_corners().values()
                          if corner.vdd == 1.2 and not corner.aged)
            cell = next(cell for cell in cells.values() if cell.three_state)
            header = read_header(data["kit_header"])
            for table in ("cell_fall", "cell_rise"):
                deck = three_state.held_deck(cell, corner, "/nonexistent/cell.spice", header,
                                             table, POINTS)
                found = next(line for line in deck.text.splitlines()
                             if line.startswith("vzhold z 0 "))
                pulled = pull_lines({"kind": "disable",
                                     "out_edge": "fall" if table == "cell_fall" else "rise"},
                                    1.2)
                levels[kit, table] = (float(found.split()[-1]), pulled)
        finally:
            config.use_kit("sky130")
    assert {key: value[0] for key, value in levels.items()} == pytest.approx({
        ("sky130", "cell_fall"): 1.176, ("sky130", "cell_rise"): 0.024,
        ("sg13g2", "cell_fall"): 1.14, ("sg13g2", "cell_rise"): 0.06})
    for (kit, table), (hold, pulled) in levels.items():
        assert pulled[0] == f"alter @vzpull[pwl] = [ 0 {hold:g} 1 {hold:g} ]"


def test_held_current_without_a_ninety_percent_crossing_fails():
    # what ngspice-45 prints when the held current never crosses 90 percent of itself
    data, cells, _ = load_cells()
    deck = three_state.held_deck(cells["sa_ebufn_1"], load_corners()["tt_025C_1v80"],
                                 "/nonexistent/sa_ebufn_1.spice", read_header(data["kit_header"]),
                                 "cell_fall", POINTS)
    output = "\n".join(
        [f"{name} = 1.0e-10" for name in deck.measures if not name.endswith("_s")]
        + ["Error: measure  h0_0_s  trig(TRIG) : out of interval",
           " meas tran h0_0_s trig i(vzhold) val=-9.0e-06 cross=last targ i(vzhold) "
           "val=-1.0e-06 cross=last failed!",
           "serviceage deck done"])
    with pytest.raises(SimulationError, match="h0_0_s"):
        parse_output(deck, output)


DERATE = 0.5


def test_held_times_take_the_greatest_state_and_refuse_leakage():
    corner = load_corners()["tt_025C_1v80"]
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    values = {"h0_0_i": 4e-6, "h0_0_d": 1.2e-10, "h0_0_s": 2e-11,
              "h0_1_i": 4e-6, "h0_1_d": 1.3e-10, "h0_1_s": 3e-11}
    found = three_state.held_times(cell, corner, "cell_fall", POINTS[:2], values, DERATE)
    assert found["delay"] == pytest.approx([0.12, 0.13])
    assert found["transition"] == pytest.approx([0.04, 0.06])    # over the derate
    values["h0_1_i"] = 0.9e-7
    with pytest.raises(ThreeStateError, match="below the 1e-07 A"):
        three_state.held_times(cell, corner, "cell_fall", POINTS[:2], values, DERATE)
    either = Cell(name="sa_or", counterpart="none", inputs=["A", "B", "TE_B"], output="Z",
                  function="A|B", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    assert three_state.enabling_states(either, 1) == [{"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                     {"A": 1, "B": 1}]
    for first, second in ((1.1e-10, 1.4e-10), (1.4e-10, 1.1e-10)):
        values = {f"h{state}_0_i": 4e-6 for state in range(3)}
        values.update({"h0_0_d": first, "h1_0_d": 1.2e-10, "h2_0_d": second})
        values.update({f"h{state}_0_s": 2e-11 for state in range(3)})
        found = three_state.held_times(either, corner, "cell_fall", POINTS[:1], values, DERATE)
        assert found["delay"] == pytest.approx([0.14])


def test_held_times_take_the_greatest_transition_in_both_orders():
    corner = load_corners()["tt_025C_1v80"]
    either = Cell(name="sa_or", counterpart="none", inputs=["A", "B", "TE_B"], output="Z",
                  function="A|B", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    # the slowest state (h1) is not the widest, so each greatest is taken on its own
    for first, second in ((2.1e-11, 3.3e-11), (3.3e-11, 2.1e-11)):
        values = {f"h{state}_0_i": 4e-6 for state in range(3)}
        values.update({"h0_0_d": 1.1e-10, "h1_0_d": 1.4e-10, "h2_0_d": 1.2e-10})
        values.update({"h0_0_s": first, "h1_0_s": 2.5e-11, "h2_0_s": second})
        found = three_state.held_times(either, corner, "cell_fall", POINTS[:1], values, DERATE)
        assert found["delay"] == pytest.approx([0.14])
        assert found["transition"] == pytest.approx([0.066])


@pytest.mark.parametrize("fall", [None, 0.0, -2e-11, float("nan"), float("inf")])
def test_held_times_refuse_a_current_without_a_fall(fall):
    corner = load_corners()["tt_025C_1v80"]
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    values = {"h0_0_i": 4e-6, "h0_0_d": 1.2e-10}
    if fall is not None:
        values["h0_0_s"] = fall
    with pytest.raises(ThreeStateError, match="no 90 to 10 percent fall"):
        three_state.held_times(cell, corner, "cell_fall", POINTS[:1], values, DERATE)


# REPORT

def held_row(table="cell_fall", table_ps=149.0, corner="tt_025C_1v80", transition_ps=90.0):
    return Held(corner=corner, cell="sa_ebufn_1", table=table, source="written",
                points=(point(table_ps, 149.0), point(130.5, 130.5, "between points"),
                        point(transition_ps, 90.0, quantity="transition")))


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
    assert "    delay grid point 0.75 ns, 0.004 pF: table 160.00 ps" in out
    assert "    transition grid point 0.75 ns, 0.004 pF: table 90.00 ps" in out


def test_report_fails_a_disable_on_its_transition(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    assert three_state.report([], [held_row(transition_ps=99.0)], pending) == 1
    out = capsys.readouterr().out
    assert "FAIL three-state-disable tt_025C_1v80 sa_ebufn_1 cell_fall" in out
    assert "worst transition grid point" in out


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
    ("text_value.lib", "sa_ebufn_1", "cannot read values"),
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
    assert pull_move.side_for(cell, 1) == {"A": 1}
    assert pull_move.side_for(cell, 0) == {"A": 0}
    stuck = Cell(name="sa_stuck", counterpart="none", inputs=["A", "TE_B"], output="Z",
                 function="A&!A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
    with pytest.raises(PullMoveError, match="no input levels enable Z to 1"):
        pull_move.side_for(stuck, 1)
