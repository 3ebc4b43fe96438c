import pytest

from serviceage.config import Cell, ConfigError, evaluate, geometric, load_cells, side_states


def make_cell(function, inputs):
    return Cell(name="case", counterpart="none", inputs=inputs, output="Y", function=function,
                loads_pf=[0.001, 0.1], netlist=None)


def test_evaluate():
    assert evaluate("!(A&B)", {"A": 1, "B": 1}) == 0
    assert evaluate("!(A&B)", {"A": 0, "B": 1}) == 1
    assert evaluate("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}) == 1


def test_evaluate_missing_pin_fails():
    with pytest.raises(ConfigError, match="B"):
        evaluate("!(A&B)", {"A": 1})


def test_nand_side_state():
    states = side_states(make_cell("!(A&B)", ["A", "B"]), "A")
    assert states == [({"B": 1}, "negative_unate")]


def test_mux_select_has_both_senses():
    cell = make_cell("(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    senses = sorted(sense for _, sense in side_states(cell, "S"))
    assert senses == ["negative_unate", "positive_unate"]


def test_pin_that_never_matters_fails():
    with pytest.raises(ConfigError, match="never moves"):
        side_states(make_cell("A", ["A", "B"]), "B")


def test_geometric_axis():
    axis = geometric(0.01, 10.0, 7)
    assert axis[0] == pytest.approx(0.01) and axis[-1] == pytest.approx(10.0)
    assert axis[1] / axis[0] == pytest.approx(10 ** 0.5)
    with pytest.raises(ConfigError):
        geometric(0.01, 0.001, 5)


def test_project_cells_load():
    _, cells, axes = load_cells()
    assert cells["sa_nand2_1"].ports() == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert axes["1v20"].slews()[-1] == pytest.approx(10.0)


def test_deck_point_limit():
    from serviceage.characterise import check_point_limit, plan_series
    from serviceage.config import Corner
    from serviceage.spice.runner import SimulationError
    _, cells, _ = load_cells()
    corner = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, axes="1v80")
    series_list = plan_series(cells["sa_nand2_1"], [0.01, 0.1, 1.0], [0.001, 0.01])
    # two inputs, one side state each, two edges: 4 series of 6 points
    assert check_point_limit(cells["sa_nand2_1"], corner, series_list, 24) == 24
    with pytest.raises(SimulationError, match="24 transients, more than the 23"):
        check_point_limit(cells["sa_nand2_1"], corner, series_list, 23)
