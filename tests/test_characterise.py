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


# THREE-STATE CELL

def ebufn():
    return Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=LOADS, netlist=None, three_state="TE_B")


def three_state_measures(series_list, current=5e-6, start_error=0.0, z_caps=(1.2e-15, 1.5e-15)):
    values = {}
    for index, series in enumerate(series_list):
        kind = series.get("kind", "combinational")
        for i in range(len(series["slews_ns"])):
            for j in range(len(series["loads_pf"])):
                name = f"m{index}_{i}_{j}"
                if kind in ("combinational", "enable", "disable"):
                    base = {"combinational": 100e-12, "enable": 150e-12, "disable": 60e-12}[kind]
                    values[f"{name}_d"] = base + 10e-12 * i + 20e-12 * j
                    values[f"{name}_s"] = 40e-12 + 5e-12 * i + 7e-12 * j
                if kind == "enable":
                    rail = 0.0 if series["out_edge"] == "rise" else CORNER.vdd
                    values[f"{name}_z"] = rail + start_error
                if kind == "disable":
                    values[f"{name}_i"] = current if series["out_edge"] == "fall" else -current
                if series["charge_point"] == (i, j):
                    charge = 2e-15
                    if kind == "output_cap":
                        charge = z_caps[series["side"]["A"]] * CORNER.vdd
                    values[f"{name}_q"] = -charge if series["edge"] == "rise" else charge
    return values


def test_three_state_plan():
    series_list = plan_series(ebufn(), SLEWS, LOADS)
    kinds = [(series["pin"], series.get("kind", "combinational"), series["out_edge"])
             for series in series_list]
    assert ("TE_B", "enable", "rise") in kinds and ("TE_B", "enable", "fall") in kinds
    assert ("TE_B", "disable", "fall") in kinds and ("TE_B", "disable", "rise") in kinds
    assert [series["side"] for series in series_list if series["pin"] == "A"] == [{"TE_B": 0}] * 2
    disable = [series for series in series_list if series.get("kind") == "disable"]
    assert all(series["loads_pf"] == LOADS[:1] for series in disable)
    outputs = [series for series in series_list if series.get("kind") == "output_cap"]
    assert sorted((series["side"]["A"], series["edge"]) for series in outputs) == [
        (0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")]
    assert all(series["side"]["TE_B"] == 1 for series in outputs)


@pytest.mark.parametrize("z_caps, greater", [((1.2e-15, 1.5e-15), 1), ((1.5e-15, 1.2e-15), 0)])
def test_three_state_tables(z_caps, greater):
    cell = ebufn()
    series_list = plan_series(cell, SLEWS, LOADS)
    tables = assemble(cell, CORNER, series_list, three_state_measures(series_list, z_caps=z_caps),
                      HEADER)
    types = {arc["timing_type"]: arc for arc in tables["arcs"]}
    assert sorted(types) == ["combinational", "three_state_disable", "three_state_enable"]
    disable = types["three_state_disable"]
    assert disable["timing_sense"] == "positive_unate"
    assert types["three_state_enable"]["timing_sense"] == "negative_unate"
    # run at the first load only and written across the row; the transition is the fall time
    # of the stage's current
    assert disable["cell_fall"] == [[0.06, 0.06], [0.07, 0.07]]
    assert disable["fall_transition"] == [[0.04, 0.04], [0.045, 0.045]]
    assert tables["pins"]["Z"]["rise_capacitance"] == pytest.approx(z_caps[greater] * 1e12)


def test_disable_on_leakage_fails():
    cell = ebufn()
    series_list = plan_series(cell, SLEWS, LOADS)
    with pytest.raises(SimulationError, match="carries 5e-08 A before the edge, below the 1e-07"):
        assemble(cell, CORNER, series_list, three_state_measures(series_list, current=5e-8), HEADER)


@pytest.mark.parametrize("error, fails", [(0.035, False), (0.037, True), (-0.037, True)])
def test_enable_must_start_at_the_other_rail(error, fails):
    # 2 percent of 1.8 V is 36 mV
    cell = ebufn()
    series_list = plan_series(cell, SLEWS, LOADS)
    values = three_state_measures(series_list, start_error=error)
    if fails:
        with pytest.raises(SimulationError, match="Z starts at"):
            assemble(cell, CORNER, series_list, values, HEADER)
    else:
        assemble(cell, CORNER, series_list, values, HEADER)


def test_enable_pin_has_no_side_states():
    from serviceage.config import ConfigError, side_states
    with pytest.raises(ConfigError, match="three-state arcs"):
        side_states(ebufn(), "TE_B")
