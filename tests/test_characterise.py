import pytest

from serviceage.characterise import assemble, plan_series
from serviceage.config import Cell, Corner
from serviceage.liberty.header import Header
from serviceage.spice.runner import SimulationError

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, axes="1v80")
HEADER = Header({"slew_derate_from_library": 1.0})


def mux():
    return Cell(name="sa_mux2_1", counterpart="none", inputs=["A0", "A1", "S"], output="X",
                function="(A0&!S)|(A1&S)", loads_pf=LOADS, netlist=None)


def measures(series_list, delay, transition, charge=1e-15, fall_charge=None):
    """Measures of every series; delay and transition give seconds from (series, i, j)."""
    fall_charge = charge if fall_charge is None else fall_charge
    values = {}
    for index, series in enumerate(series_list):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                values[f"m{index}_{i}_{j}_d"] = delay(series, i, j)
                values[f"m{index}_{i}_{j}_s"] = transition(series, i, j)
                if series["charge_point"] == (i, j):
                    values[f"m{index}_{i}_{j}_q"] = (-charge if series["edge"] == "rise"
                                                     else fall_charge)
    return values


def select_arc(tables, sense):
    return next(arc for arc in tables["arcs"]
                if arc["related_pin"] == "S" and arc["timing_sense"] == sense)


@pytest.mark.parametrize("slow_state", ["A0=0 A1=1", "A0=1 A1=0"])
def test_each_table_takes_the_greatest_over_states(slow_state):
    # The positive_unate select arc has one state; the A0 arc has two (A1=0 S=0 and A1=1 S=0).
    # At (0, 1) one state is slower and the other has the wider transition, in both orders.
    cell = mux()
    series_list = plan_series(cell, SLEWS, LOADS)

    def delay(series, i, j):
        state = series["state"]
        base = 100e-12 + 10e-12 * i + 20e-12 * j
        if series["pin"] == "A0" and (i, j) == (0, 1):
            return base + (5e-12 if (state == "A1=0 S=0") == (slow_state == "A0=0 A1=1") else 0)
        return base

    def transition(series, i, j):
        state = series["state"]
        base = 50e-12 + 5e-12 * i + 7e-12 * j
        if series["pin"] == "A0" and (i, j) == (0, 1):
            return base + (0 if (state == "A1=0 S=0") == (slow_state == "A0=0 A1=1") else 9e-12)
        return base

    tables = assemble(cell, CORNER, series_list, measures(series_list, delay, transition), HEADER)
    arc = next(arc for arc in tables["arcs"] if arc["related_pin"] == "A0")
    assert arc["cell_rise"][0][1] == pytest.approx(0.125)
    assert arc["rise_transition"][0][1] == pytest.approx(0.066)
    assert arc["cell_rise"][1][1] == pytest.approx(0.130)
    slowest, widest = arc["slowest_rise"][0][1], arc["widest_rise"][0][1]
    assert slowest != widest
    assert slowest == ("A1=0 S=0" if slow_state == "A0=0 A1=1" else "A1=1 S=0")


def test_select_pin_gives_one_arc_of_each_sense():
    cell = mux()
    series_list = plan_series(cell, SLEWS, LOADS)
    tables = assemble(cell, CORNER, series_list,
                      measures(series_list, lambda s, i, j: 1e-10, lambda s, i, j: 5e-11), HEADER)
    assert list(select_arc(tables, "positive_unate")["states"]) == ["A0=0 A1=1"]
    assert list(select_arc(tables, "negative_unate")["states"]) == ["A0=1 A1=0"]


def test_input_charge_maps_each_edge_to_its_own_capacitance():
    # a rising input draws 2.2 fC and a falling one returns 1.8 fC over the 1.8 V swing
    cell = mux()
    series_list = plan_series(cell, SLEWS, LOADS)
    tables = assemble(cell, CORNER, series_list,
                      measures(series_list, lambda s, i, j: 1e-10, lambda s, i, j: 5e-11,
                               charge=2.2e-15, fall_charge=1.8e-15), HEADER)
    for pin in cell.inputs:
        caps = tables["pins"][pin]
        assert caps["rise_capacitance"] == pytest.approx(2.2e-15 / 1.8 * 1e12)
        assert caps["fall_capacitance"] == pytest.approx(1.8e-15 / 1.8 * 1e12)
        assert caps["capacitance"] == pytest.approx(2.0e-15 / 1.8 * 1e12)


def test_input_charge_of_the_wrong_sign_fails():
    cell = mux()
    series_list = plan_series(cell, SLEWS, LOADS)
    with pytest.raises(SimulationError, match="drew -1e-15 C on a"):
        assemble(cell, CORNER, series_list,
                 measures(series_list, lambda s, i, j: 1e-10, lambda s, i, j: 5e-11, charge=-1e-15),
                 HEADER)


def test_non_positive_transition_fails():
    cell = mux()
    series_list = plan_series(cell, SLEWS, LOADS)
    with pytest.raises(SimulationError, match="transition is not positive"):
        assemble(cell, CORNER, series_list,
                 measures(series_list, lambda s, i, j: 1e-10, lambda s, i, j: 0.0), HEADER)
