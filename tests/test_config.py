from pathlib import Path

import pytest

from serviceage.config import (Cell, ConfigError, corner_axes, evaluate, expand, geometric,
                               load_cells, load_corners, side_states)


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


# READING ERRORS

CASES = Path(__file__).parent / "cases" / "config"


def test_case_cells_read():
    _, cells, axes = load_cells(CASES / "cells_good.toml")
    assert cells["sa_inv_1"].loads_pf == [0.0005, 0.005, 0.05]
    assert axes["1v80"].slews() == [0.01, 0.1, 1.0]


@pytest.mark.parametrize("name, words", [
    ("cells_garbled.toml", r"cells_garbled.toml:4:9: Expected '='"),
    ("cells_no_function.toml", r"\[cell.sa_inv_1\] lacks function"),
    ("cells_falling_loads.toml", r"\[cell.sa_inv_1\] loads_pf must rise"),
    ("cells_text_load.toml", r"\[cell.sa_inv_1\] loads_pf must be a list of numbers"),
    ("cells_bad_function.toml", r"\[cell.sa_inv_1\] function '!\(A &' cannot be read"),
    ("cells_unknown_key.toml", r"\[cell.sa_inv_1\] has unknown key drive"),
    ("cells_no_axes.toml", r"the file lacks axes"),
    ("absent.toml", r"absent.toml: no such file"),
])
def test_bad_cells_file_fails(name, words):
    with pytest.raises(ConfigError, match=words):
        load_cells(CASES / name)


def test_case_corners_read():
    corners = load_corners(CASES / "corners_good.toml")
    assert corners["tt_025C_1v80"].vdd == 1.8


@pytest.mark.parametrize("name, words", [
    ("corners_text_vdd.toml", r"\[\[corner\]\] number 1: could not convert"),
    ("corners_repeated_key.toml", r"corners_repeated_key.toml:6:\d+: Cannot overwrite"),
    ("corners_repeated_corner.toml", r"\[\[corner\]\] number 2 repeats corner tt_025C_1v80"),
])
def test_bad_corners_file_fails(name, words):
    with pytest.raises(ConfigError, match=words):
        load_corners(CASES / name)


def test_corner_with_unknown_axes_fails():
    corners = load_corners(CASES / "corners_good.toml")
    with pytest.raises(ConfigError, match="uses axes 1v80, which"):
        corner_axes({"1v20": None}, corners["tt_025C_1v80"])


def test_command_line_names_garbled_file_in_one_line(monkeypatch, capsys):
    import serviceage.cli as cli
    monkeypatch.setattr(cli, "load_cells", lambda: load_cells(CASES / "cells_garbled.toml"))
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise"])
    message = str(stop.value.code)
    assert "\n" not in message
    assert message.startswith("serviceage characterise: ") and "cells_garbled.toml:4:9" in message


def test_unset_pdk_root_named_in_one_line(monkeypatch):
    import serviceage.cli as cli
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--cell", "sa_inv_1"])
    message = str(stop.value.code)
    assert "\n" not in message
    assert "PDK_ROOT is not set, so $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/" \
           "sky130_fd_sc_hd__tt_025C_1v80.lib (kit_header of config/cells.toml)" in message


def test_expand_names_every_unset_variable(monkeypatch):
    monkeypatch.delenv("NO_SUCH_ROOT", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(ConfigError, match="NO_SUCH_ROOT is not set, so"):
        expand("$PDK_ROOT/${NO_SUCH_ROOT}/x.lib")
    assert expand("$PDK_ROOT/x.lib") == "/opt/pdk/x.lib"
