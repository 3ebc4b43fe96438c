import numpy as np
import pytest

from serviceage.studies.grid import SHARES, along, bilinear, midpoints, misses, worst

XS = [0.01, 0.1, 0.5, 2.0]
YS = [0.0005, 0.004, 0.03]


def plane(x, y):
    return 0.3 + 2.0 * x + 50.0 * y + 400.0 * x * y


def table():
    return np.array([[plane(x, y) for y in YS] for x in XS])


def test_corners_all_differ():
    values = table().ravel()
    assert len(set(values.round(12))) == values.size


@pytest.mark.parametrize("x, y", [
    (0.05, 0.002),          # off the grid in both axes
    (1.2, 0.02),            # last interval of both axes
    (2.0, 0.017),           # on the last slew, between loads
    (0.3, 0.0005),          # between slews, on the first load
])
def test_bilinear_is_exact_on_a_bilinear_surface(x, y):
    assert bilinear(XS, YS, table(), x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_bilinear_by_hand():
    # centre of the last cell: mean of its four corners
    corners = [plane(0.5, 0.004), plane(2.0, 0.004), plane(0.5, 0.03), plane(2.0, 0.03)]
    assert bilinear(XS, YS, table(), 1.25, 0.017) == pytest.approx(sum(corners) / 4)


def test_outside_the_table_fails():
    with pytest.raises(ValueError):
        bilinear(XS, YS, table(), 2.5, 0.01)
    with pytest.raises(ValueError):
        bilinear(XS, YS, table(), 0.5, 0.0001)


def arc_tables(slews, loads, offset):
    values = [[offset for _ in loads] for _ in slews]
    arc = {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate"}
    for name in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]:
        arc[name] = [row[:] for row in values]
    return {"slews_ns": slews, "loads_pf": loads, "arcs": [arc]}


@pytest.mark.parametrize("simulated, missed", [
    (0.01 + 0.0021, True),      # 2.1 ps off a 10 ps delay, where 2 ps is allowed
    (0.01 + 0.0019, False),
    (0.01 - 0.0021, True),
])
def test_bound_near_two_ps(simulated, missed):
    grid = arc_tables([0.01, 0.02], [0.001, 0.002], 0.01)
    mid = arc_tables([0.015], [0.0015], simulated)
    rows = misses(grid, mid)
    assert all(row["miss"] == missed for row in rows)


@pytest.mark.parametrize("simulated, missed", [
    (1.0 / 1.051, True),        # table 5.1 percent above the simulation
    (1.0 / 1.049, False),
])
def test_bound_of_five_percent(simulated, missed):
    grid = arc_tables([0.01, 0.02], [0.001, 0.002], 1.0)
    mid = arc_tables([0.015], [0.0015], simulated)
    assert all(row["miss"] == missed for row in misses(grid, mid))


def test_midpoints():
    assert midpoints([1.0, 2.0, 4.0]) == [1.5, 3.0]


def test_worst_in_both_orders():
    small = {"error_ps": -1.0, "allowed_ps": 2.0}
    large = {"error_ps": -3.0, "allowed_ps": 4.0}
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(ValueError):
        worst([])


def test_along_each_interval():
    assert along([1.0, 2.0, 4.0], 1 / 3) == pytest.approx([4 / 3, 8 / 3])
    assert along([1.0, 2.0, 4.0], 2 / 3) == pytest.approx([5 / 3, 10 / 3])
    assert along([1.0, 2.0, 4.0], 1 / 2) == midpoints([1.0, 2.0, 4.0])


def test_every_interval_is_judged_at_its_middle_and_thirds():
    assert sorted(SHARES) == sorted([(1 / 2, 1 / 2), (1 / 3, 1 / 3), (1 / 3, 2 / 3),
                                     (2 / 3, 1 / 3), (2 / 3, 2 / 3)])


def bent(x, y, base=1.0):
    # a load axis that bends near the start of its interval
    return base + x + 3.0 * y ** (1 / 3)


def bent_rows(shares, base=1.0):
    xs, ys = [0.5, 1.0], [0.0, 1.0]
    grid = arc_tables(xs, ys, 0.0)
    slews, loads = along(xs, shares[0]), along(ys, shares[1])
    mid = arc_tables(slews, loads, 0.0)
    for name in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]:
        grid["arcs"][0][name] = [[bent(x, y, base) for y in ys] for x in xs]
        mid["arcs"][0][name] = [[bent(x, y, base) for y in loads] for x in slews]
    return misses(grid, mid, shares)


def test_a_bend_near_the_start_errs_more_at_a_third_than_in_the_middle():
    # linear in the slew; in the load the table's chord is 3 * y against the curve's
    # 3 * y^(1/3), below it by 3 * (0.7937 - 0.5) = 0.8811 at y = 1/2 and by
    # 3 * (0.6934 - 0.3333) = 1.0803 at y = 1/3
    found = {}
    for shares in SHARES:
        rows = bent_rows(shares)
        assert {(row["slew_share"], row["load_share"]) for row in rows} == {
            (round(shares[0], 4), round(shares[1], 4))}
        found[shares] = worst(rows)["error_ps"] / 1000
    assert found[(1 / 2, 1 / 2)] == pytest.approx(-3 * (0.5 ** (1 / 3) - 0.5), rel=1e-9)
    assert found[(1 / 3, 1 / 3)] == pytest.approx(-3 * ((1 / 3) ** (1 / 3) - 1 / 3), rel=1e-9)
    assert abs(found[(1 / 3, 1 / 3)]) > abs(found[(1 / 2, 1 / 2)])


@pytest.mark.parametrize("order", [SHARES, SHARES[::-1]])
def test_the_middle_passes_where_a_third_misses(order):
    # with 16 ns added, the middle simulates 19.131 ns and errs by 0.8811 ns of 0.9566 ns
    # allowed, and a third simulates 18.747 ns and errs by 1.0803 ns of 0.9373 ns allowed
    missed = {shares: any(row["miss"] for row in bent_rows(shares, base=16.0))
              for shares in order}
    assert missed[(1 / 2, 1 / 2)] is False
    assert missed[(1 / 3, 1 / 3)] is True


def test_a_disable_table_is_judged_at_its_one_load():
    grid = arc_tables([0.01, 0.02], [0.001, 0.002, 0.004], 0.1)
    mid = arc_tables([0.015], [0.0015, 0.003], 0.1)
    for arc in (grid["arcs"][0], mid["arcs"][0]):
        arc["timing_type"] = "three_state_disable"
    rows = misses(grid, mid)
    assert {row["load_pf"] for row in rows} == {0.0015}
    assert len(rows) == 4


def test_arcs_that_do_not_pair_fail():
    grid = arc_tables([0.01, 0.02], [0.001, 0.002], 0.1)
    mid = arc_tables([0.015], [0.0015], 0.1)
    mid["arcs"][0]["related_pin"] = "B"
    with pytest.raises(ValueError, match="differ"):
        misses(grid, mid)
