from pathlib import Path

import pytest

from serviceage.checks import enable_history
from serviceage.checks.enable_history import (BOUND_PCT, BOUND_PS, HISTORIES, EnableHistoryError,
                                              Judged, Point)
from serviceage.config import Cell, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.liberty.reader import LibertyReadError
from serviceage.spice.decks import ENABLE_START, HOLD_TIME, PULL_RELEASE, RAMP_START

CASES = Path(__file__).parent / "cases" / "enable_history"
EBUFN = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
             function="A", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
EITHER = Cell(name="sa_or", counterpart="none", inputs=["A", "B", "TE_B"], output="Z",
              function="A|B", loads_pf=[0.001, 0.01], netlist=None, three_state="TE_B")
DERATE = 0.5


def point(table_ps, histories_ps, quantity="delay", place="first interval"):
    return Point(place=place, slew_ns=0.255, load_pf=0.00125, quantity=quantity,
                 table_ns=table_ps / 1000,
                 histories=tuple(value / 1000 for value in histories_ps))


# BOUND AND THE SLOWEST HISTORY

@pytest.mark.parametrize("table_ps, simulated_ps, passed", [
    (500 * (1 + BOUND_PCT / 100 * 1.01), 500, False),
    (500 * (1 + BOUND_PCT / 100 * 0.99), 500, True),
    (500 * (1 - BOUND_PCT / 100 * 1.01), 500, False),
    (500 * (1 - BOUND_PCT / 100 * 0.99), 500, True),
    (20 + BOUND_PS * 1.01, 20, False),          # 5 percent of 20 ps is 1 ps, so 2 ps holds
    (20 + BOUND_PS * 0.99, 20, True),
    (20 - BOUND_PS * 1.01, 20, False),
    (20 - BOUND_PS * 0.99, 20, True),
])
def test_point_just_inside_and_past_the_bound(table_ps, simulated_ps, passed):
    assert point(table_ps, (simulated_ps,) * 3).passed is passed


@pytest.mark.parametrize("histories", [(291.5, 265.7, 317.0), (317.0, 265.7, 291.5),
                                       (265.7, 317.0, 291.5)])
def test_the_slowest_history_is_judged_in_any_order(histories):
    # the figures of sa_ebufn_1's cell_rise at tt_025C_1v20_5y_w98_in1 before its keepers
    # (settled, documented, other level): the table agrees with the characteriser's own
    # history and is 15.7 percent short of the slowest
    found = point(267.1, histories)
    assert found.simulated_ns == pytest.approx(0.317)
    assert found.error_ps == pytest.approx(267.1 - 317.0)
    assert found.error_pct == pytest.approx((267.1 - 317.0) / 317.0 * 100)
    assert not found.passed


def test_a_zero_time_gives_an_infinite_percentage_not_a_crash():
    assert point(2.0, (0.0,) * 3).error_pct == float("inf")
    assert point(0.0, (0.0,) * 3).error_pct == 0.0


def test_worst_point_in_both_orders():
    # 4 ps of 2 ps allowed is further past its bound than 30 ps of 25 ps
    small, large = point(24.0, (20.0,) * 3), point(530.0, (500.0,) * 3, place="last interval")
    for points in ((small, large), (large, small)):
        row = Judged(corner="tt_025C_1v20", cell="sa_ebufn_1", table="cell_rise", points=points)
        assert row.worst is small and not row.passed
        assert row.item == "sa_ebufn_1/cell_rise/tt_025C_1v20"


# POINTS AND WRITTEN TABLES

def test_check_points_by_hand():
    slews, loads = [0.01, 0.5, 1.0, 2.0], [0.0005, 0.002, 0.01, 0.08]
    assert enable_history.check_points(slews, loads) == [
        ("first interval", 0.255, 0.00125), ("between points", 0.75, 0.00125),
        ("last interval", 1.5, 0.045)]
    for short_slews, short_loads in ((slews[:3], loads), (slews, loads[:1])):
        with pytest.raises(EnableHistoryError, match="too small"):
            enable_history.check_points(short_slews, short_loads)


def test_written_tables_off_the_grid_by_hand():
    # every check point lies in the middle of a cell of the table, where the bilinear value is
    # the mean of its four corners; the tables' corners all differ
    tables = enable_history.written_enable(CASES / "enable.lib", "sa_ebufn_1")
    points = enable_history.check_points(*tables["cell_rise"][:2])
    times = {"delay": [(0.1,) * 3] * 3, "transition": [(0.1,) * 3] * 3}
    row = enable_history.judge("tt_025C_1v20", "sa_ebufn_1", 1, tables, points, times)
    assert [found.table_ns for found in row.points] == pytest.approx(
        [0.1155, 0.14125, 0.2565, 0.03525, 0.06075, 0.2675])
    fall = enable_history.judge("tt_025C_1v20", "sa_ebufn_1", 0, tables, points, times)
    assert fall.table == "cell_fall"
    assert fall.points[2].table_ns == pytest.approx((0.168 + 0.238 + 0.229 + 0.301) / 4)


@pytest.mark.parametrize("name, cell, words", [
    ("enable_no_rise_transition.lib", "sa_ebufn_1", "rise_transition is not written"),
    ("enable_garbled.lib", "sa_ebufn_1", "cannot read values"),
    ("enable_twice.lib", "sa_ebufn_1", "written twice"),
    ("enable.lib", "sa_other", "has no cell sa_other"),
    ("missing.lib", "sa_ebufn_1", "does not exist"),
])
def test_missing_or_garbled_library_fails(name, cell, words):
    with pytest.raises((EnableHistoryError, LibertyReadError), match=words):
        enable_history.written_enable(CASES / name, cell)


# DECKS

def history_deck(level, expected=(0.3, 0.1)):
    data, cells, _ = load_cells()
    corner = load_corners()["tt_025C_1v20"]
    points = [("first interval", 0.255, 0.00125)]
    return enable_history.history_deck(cells["sa_ebufn_1"], corner, "/nonexistent/cell.spice",
                                       read_header(data["kit_header"]), level, points,
                                       [expected])


@pytest.mark.parametrize("transition_ns, step", [(0.099, "1e-12"), (0.101, "1.01e-12"),
                                                 (0.5, "5e-12")])
def test_the_step_is_a_hundredth_of_the_transition_or_1_ps(transition_ns, step):
    assert history_deck(1, (0.3, transition_ns)).text.count(f"tran {step} ") == 3


@pytest.mark.parametrize("delay_ns, transition_ns, window", [
    (0.3, 0.1, 3 * (0.3 + 0.3)),         # three times the delay and three transitions
    (0.05, 0.05, 1.0),                   # at least 1 ns
])
def test_the_run_lasts_past_the_ramp(delay_ns, transition_ns, window):
    header = read_header(load_cells()[0]["kit_header"])
    full = 0.255 * header.derate / (header.slew_high - header.slew_low)
    stop = ENABLE_START + (full + window) * 1e-9
    text = history_deck(1, (delay_ns, transition_ns)).text
    assert text.count(f" {stop:.6g} 0 ") == 3


def test_each_history_leaves_the_cell_as_it_says():
    deck = history_deck(1)
    text = deck.text
    off = ENABLE_START - PULL_RELEASE
    # settled: TE_B high and Z held at 0 from the operating point until the pull lets go
    assert f"alter @vte_b[pwl] = [ 0 1.2 {ENABLE_START:.6g} 1.2 " in text
    assert f"alter @vzctl[pwl] = [ 0 1 {off:.6g} 1 {off + 1e-12:.6g} 0 1 0 ]" in text
    # documented and other level: the cell drives Z, disables itself, and the pull holds Z
    assert text.count(f"alter @vte_b[pwl] = [ 0 0 {RAMP_START:.6g} 0 ") == 2
    on = RAMP_START + 20e-12
    assert text.count(f"alter @vzctl[pwl] = [ 0 0 {on:.6g} 0 {on + 1e-12:.6g} 1 "
                      f"{on + HOLD_TIME:.6g} 1 ") == 2
    # other level: A starts low and rises OTHER_DELAY after the disable edge
    change = RAMP_START + 10e-12 + enable_history.OTHER_DELAY
    assert f"alter @va[pwl] = [ 0 0 {change:.6g} 0 {change + 10e-12:.6g} 1.2 1 1.2 ]" in text
    assert text.count("alter @va[pwl] = [ 0 1.2 1 1.2 ]") == 2
    assert text.count("alter @vzpull[pwl] = [ 0 0 1 0 ]") == 3
    assert text.count("tran 1e-12 ") == 3
    assert "targ v(z) val=0.6 rise=1 td=" in text
    td = f"td={ENABLE_START:.6g}"
    assert text.count(f"trig v(te_b) val=0.6 fall=1 {td} targ v(z) val=0.6 rise=1 {td}") == 3
    assert text.count(f"find v(z) at={ENABLE_START:.6g}") == 3
    assert text.count(f"trig v(z) val=0.24 rise=1 {td} targ v(z) val=0.96 rise=1 {td}") == 3
    assert sorted(deck.measures) == sorted(f"e0_{history}_0_{kind}" for history in range(3)
                                           for kind in "dsz")


def test_the_enable_to_zero_mirrors_it():
    text = history_deck(0).text
    assert text.count("alter @vzpull[pwl] = [ 0 1.2 1 1.2 ]") == 3
    assert "alter @va[pwl] = [ 0 1.2 " in text            # other level: A was high
    assert text.count("alter @va[pwl] = [ 0 0 1 0 ]") == 2
    assert "targ v(z) val=0.6 fall=1 td=" in text


# TIMES FROM THE MEASURES

POINTS = [("first interval", 0.255, 0.00125)]


def values_of(delays, spans, z=0.0, states=1):
    values = {}
    for history in range(3):
        for state in range(states):
            name = f"e0_{history}_{state}"
            values[f"{name}_z"] = z
            values[f"{name}_d"] = delays[history][state]
            values[f"{name}_s"] = spans[history][state]
    return values


def test_history_times_by_hand():
    corner = load_corners()["tt_025C_1v20"]
    values = values_of([[2.9e-10], [2.6e-10], [3.1e-10]], [[6e-11], [5e-11], [7e-11]])
    found = enable_history.history_times(EBUFN, corner, 1, POINTS, values, DERATE)
    assert found["delay"] == [pytest.approx((0.29, 0.26, 0.31))]
    assert found["transition"] == [pytest.approx((0.12, 0.1, 0.14))]    # over the derate


@pytest.mark.parametrize("first, second", [(1.1e-10, 1.4e-10), (1.4e-10, 1.1e-10)])
def test_history_times_take_the_greatest_state_in_both_orders(first, second):
    corner = load_corners()["tt_025C_1v20"]
    assert enable_history.enabling_states(EITHER, 1) == [{"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                        {"A": 1, "B": 1}]
    delays = [[first, 1.2e-10, second]] * 3
    spans = [[second, 2e-11, first]] * 3
    found = enable_history.history_times(EITHER, corner, 1, POINTS, values_of(delays, spans,
                                                                              states=3), DERATE)
    assert found["delay"][0] == pytest.approx((0.14,) * 3)
    assert found["transition"][0] == pytest.approx((0.28,) * 3)


@pytest.mark.parametrize("z, passed", [(1.2 * 0.0199, True), (1.2 * 0.0201, False),
                                       (-1.2 * 0.0201, False)])
def test_z_must_start_at_the_rail_it_leaves(z, passed):
    corner = load_corners()["tt_025C_1v20"]
    values = values_of([[3e-10]] * 3, [[6e-11]] * 3, z=z)
    if passed:
        enable_history.history_times(EBUFN, corner, 1, POINTS, values, DERATE)
    else:
        with pytest.raises(EnableHistoryError, match="Z starts at"):
            enable_history.history_times(EBUFN, corner, 1, POINTS, values, DERATE)


@pytest.mark.parametrize("delay, span", [(float("nan"), 6e-11), (3e-10, 0.0), (3e-10, -1e-11),
                                         (3e-10, float("inf"))])
def test_garbled_times_fail(delay, span):
    corner = load_corners()["tt_025C_1v20"]
    values = values_of([[3e-10], [delay], [3e-10]], [[6e-11], [span], [6e-11]])
    with pytest.raises(EnableHistoryError, match="documented"):
        enable_history.history_times(EBUFN, corner, 1, POINTS, values, DERATE)


def test_missing_measure_fails():
    corner = load_corners()["tt_025C_1v20"]
    values = values_of([[3e-10]] * 3, [[6e-11]] * 3)
    del values["e0_2_0_d"]
    with pytest.raises(KeyError):
        enable_history.history_times(EBUFN, corner, 1, POINTS, values, DERATE)


# REPORT

def test_report_counts_misses_in_both_orders(tmp_path, capsys):
    good = Judged(corner="tt_025C_1v20", cell="sa_ebufn_1", table="cell_fall",
                  points=(point(100.0, (99.0, 100.0, 98.0)),))
    bad = Judged(corner="tt_025C_1v20", cell="sa_ebufn_1", table="cell_rise",
                 points=(point(267.1, (291.5, 265.7, 317.0)),))
    for rows in ((good, bad), (bad, good)):
        assert enable_history.report(rows) == 1
    printed = capsys.readouterr().out
    assert "FAIL enable-history sa_ebufn_1/cell_rise/tt_025C_1v20" in printed
    assert "PASS enable-history sa_ebufn_1/cell_fall/tt_025C_1v20" in printed
    assert "settled 291.50, documented 265.70, other level 317.00 ps" in printed
    written = enable_history.write_points(tmp_path, [good, bad])
    lines = written[0].read_text().splitlines()
    assert lines[0].split(",")[7:10] == [f"{history.replace(' ', '_')}_ns"
                                         for history in HISTORIES]
    assert lines[2].split(",")[10] == "0.317"


# THE BUILD

@pytest.mark.slow
@pytest.mark.parametrize("corner_name", ["tt_025C_1v20", "tt_025C_1v20_5y_w98_in0"])
def test_sa_ebufn_1_enables_alike_after_every_history(corner_name, tmp_path, record_property):
    # the written enable tables of a fresh and an aged 1.2 V corner of the build, against the
    # slowest history at each off-grid point
    from serviceage.config import ROOT
    from serviceage.netlist import current_netlist
    data, cells, _ = load_cells()
    corner = load_corners()[corner_name]
    build = ROOT / "build"
    library = build / "lib" / f"serviceage__{corner_name}.lib"
    assert library.is_file(), f"{library} is missing; `make libs` writes it"
    target = enable_history.Target(cell=cells["sa_ebufn_1"], corner=corner, library=library,
                                   netlist=current_netlist(cells["sa_ebufn_1"], corner, build))
    judged = enable_history.run([target], read_header(data["kit_header"]), build_dir=tmp_path)
    for row in judged:
        record_property(row.item, row.worst.describe())
    assert [row.item for row in judged if not row.passed] == []
