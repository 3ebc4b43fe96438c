from pathlib import Path

import pytest

from serviceage.config import (Cell, ConfigError, corner_axes, evaluate, expand, geometric,
                               load_cells, load_corners, load_devices, load_fits, side_states)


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
    assert cells["sa_buf_1"].ports() == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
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
    ("corners_text_vdd.toml", r"\[\[corner\]\] number 1 \(tt_025C_1v80\) vdd must be a number"),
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
           "sky130_fd_sc_hd__tt_025C_1v80.lib (kit_header of config/sky130/cells.toml)" in message


def test_expand_names_every_unset_variable(monkeypatch):
    monkeypatch.delenv("NO_SUCH_ROOT", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(ConfigError, match="NO_SUCH_ROOT is not set, so"):
        expand("$PDK_ROOT/${NO_SUCH_ROOT}/x.lib")
    assert expand("$PDK_ROOT/x.lib") == "/opt/pdk/x.lib"


# QUOTED NUMBERS

def test_quoted_vdd_stops_in_one_line(monkeypatch):
    path = CASES / "corners_quoted_vdd.toml"
    with pytest.raises(ConfigError, match=r"corners_quoted_vdd.toml: \[\[corner\]\] number 1 "
                                          r"\(tt_025C_1v80\) vdd must be a number, not '1.8'"):
        load_corners(path)

    import serviceage.cli as cli
    monkeypatch.setattr(cli, "load_corners", lambda: load_corners(path))
    with pytest.raises(SystemExit) as stop:
        cli.main(["netlist"])
    message = str(stop.value.code)
    assert "\n" not in message and "vdd must be a number, not '1.8'" in message


def variant(tmp_path, case, old, new):
    """A copy of a case file with one line changed."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("temp = 25\naxes = \"1v20\"\nworkload", "temp = \"25\"\naxes = \"1v20\"\nworkload",
     r"number 2 \(tt_025C_1v20_5y_w98_in0\) temp must be a number, not '25'"),
    ("stress_level = 0", "stress_level = \"0\"",
     r"number 2 \(tt_025C_1v20_5y_w98_in0\) stress_level must be a whole number, not '0'"),
    ("stress_level = 0", "stress_level = false",
     r"number 2 \(tt_025C_1v20_5y_w98_in0\) stress_level must be a whole number, not False"),
    ("stress_level = 0", "stress_level = 0.5", r"stress_level must be a whole number, not 0.5"),
    ("vdd = 1.2\ntemp = 25\naxes = \"1v20\"\n\n", "vdd = true\ntemp = 25\naxes = \"1v20\"\n\n",
     r"number 1 \(tt_025C_1v20\) vdd must be a number, not True"),
    ("name = \"tt_025C_1v20\"\n", "name = 120\n", r"number 1 name must be a string, not 120"),
])
def test_corner_field_of_another_type_fails(tmp_path, old, new, words):
    assert load_corners(CASES / "corners_aged.toml")["tt_025C_1v20_5y_w98_in0"].stress_level == 0
    with pytest.raises(ConfigError, match=words):
        load_corners(variant(tmp_path, "corners_aged.toml", old, new))


@pytest.mark.parametrize("old, new, words", [
    ("max_transients_per_deck = 5000", "max_transients_per_deck = \"5000\"",
     r"max_transients_per_deck must be a whole number, not '5000'"),
    ("max_transients_per_deck = 5000", "max_transients_per_deck = true",
     r"max_transients_per_deck must be a whole number, not True"),
    ("slews_ns = [0.01, 0.1, 1.0]", "slews_ns = [0.01, 1.0]\nslew_points = \"7\"",
     r"\[axes.1v80\] slew_points must be a whole number, not '7'"),
    ("slews_ns = [0.01, 0.1, 1.0]", "slews_ns = [0.01, 1.0]\nload_points = 7.0",
     r"\[axes.1v80\] load_points must be a whole number, not 7.0"),
    ("slews_ns = [0.01, 0.1, 1.0]", "slews_ns = [0.01, \"0.1\", 1.0]",
     r"\[axes.1v80\] slews_ns must be a list of numbers"),
    ("loads_pf = [0.0005, 0.005, 0.05]", "loads_pf = [0.0005, 0.005, 0.05]\ncompared = \"no\"",
     r"\[cell.sa_inv_1\] compared must be true or false, not 'no'"),
])
def test_cells_field_of_another_type_fails(tmp_path, old, new, words):
    with pytest.raises(ConfigError, match=words):
        load_cells(variant(tmp_path, "cells_good.toml", old, new))


@pytest.mark.parametrize("old, new, words", [
    ("\nvdd = 1.8", "\nvdd = \"1.8\"", r"devices_good.toml: vdd must be a number, not '1.8'"),
    ("rated_vdd = 1.8", "rated_vdd = \"1.8\"", r"devices_good.toml: rated_vdd must be a number"),
    ("temperatures = [25, 80, 110]", "temperatures = [25, \"80\", 110]",
     r"temperatures must be a list of numbers"),
    ("step = 0.005", "step = \"0.005\"", r"\[idvg\] step must be a number, not '0.005'"),
    ("vds = [0.05, 1.2, 1.8]", "vds = [0.05, 1.2, \"1.8\"]",
     r"\[idvg\] vds must be a list of numbers"),
    ("step = 0.01", "step = \"0.01\"", r"\[idvd\] step must be a number, not '0.01'"),
    ("vgs = [0.6, 0.9, 1.2, 1.5, 1.8]", "vgs = [0.6, 0.9, 1.2, 1.5, true]",
     r"\[idvd\] vgs must be a list of numbers"),
    ("pfet_01v8 = [[0.42, 0.15], [1.0, 0.15]]", "pfet_01v8 = [[0.42, \"0.15\"], [1.0, 0.15]]",
     r"\[sizes\] sky130_fd_pr__pfet_01v8 must be a list of numbers"),
    ("pfet_01v8 = [[0.42, 0.15], [1.0, 0.15]]", "pfet_01v8 = [[0.42, 0.15, 1.0]]",
     r"\[sizes\] sky130_fd_pr__pfet_01v8 holds \[0.42, 0.15, 1.0\], which is not a \[W, L\] pair"),
])
def test_devices_field_of_another_type_fails(tmp_path, old, new, words):
    assert load_devices(CASES / "devices_good.toml").vdd == 1.8
    with pytest.raises(ConfigError, match=words):
        load_devices(variant(tmp_path, "devices_good.toml", old, new))


@pytest.mark.parametrize("old, new, words", [
    ("margin = 0.2", "margin = \"0.2\"", r"\[fits\] margin must be a number, not '0.2'"),
    ("max_evaluations = 2000", "max_evaluations = 2000.5",
     r"\[fits\] max_evaluations must be a whole number, not 2000.5"),
    ("line_rms_mV = 3.0", "line_rms_mV = \"3.0\"", r"\[fits\] line_rms_mV must be a number"),
    ("temperature = 25", "temperature = \"25\"", r"\[fits\] temperature must be a number"),
    ("line_rms_mV = 3.0", "line_rms_mV = 3.0\nline_rms_mv_limit = 4.0",
     r"\[fits\] has unknown key line_rms_mv_limit"),
])
def test_fit_setting_of_another_type_fails(tmp_path, old, new, words):
    assert load_fits(CASES / "devices_good.toml").max_evaluations == 2000
    with pytest.raises(ConfigError, match=words):
        load_fits(variant(tmp_path, "devices_good.toml", old, new))


# KEYS OF A KIT'S CELLS

def test_the_kit_keys_of_each_kit():
    from serviceage import config
    assert config.power_pins({}) == config.SKY130_POWER
    assert config.library_name("tt_025C_1v80", {}) == "serviceage__tt_025C_1v80"
    assert config.disable_hold_share({}) == 0.02
    sg13g2 = config.read_toml(config.ROOT / "config/sg13g2/cells.toml")
    assert config.power_pins(sg13g2) == (("VDD", 1), ("VSS", 0))
    assert config.library_name("typ_1p20V_25C", sg13g2) == "serviceage_sg13g2__typ_1p20V_25C"
    assert config.disable_hold_share(sg13g2) == 0.05
    assert config.supply_lines("1.2", config.power_pins(sg13g2)) == "vvdd vdd 0 1.2\nvvss vss 0 0"


@pytest.mark.parametrize("share", [0, 0.5, -0.01, "0.05", True])
def test_a_hold_share_at_or_past_its_limits_is_refused(share):
    from serviceage import config
    with pytest.raises(ConfigError, match="disable_hold_share must be a number above 0 and below 0.5"):
        config.disable_hold_share({"disable_hold_share": share})


def test_a_hold_share_just_inside_its_limits_is_read():
    from serviceage import config
    assert config.disable_hold_share({"disable_hold_share": 0.0001}) == 0.0001
    assert config.disable_hold_share({"disable_hold_share": 0.4999}) == 0.4999


@pytest.mark.parametrize("pins", [[], [["VDD", 2]], [["VDD"]], ["VDD"], [["VDD", True]], "VDD"])
def test_garbled_power_pins_are_refused(pins):
    from serviceage import config
    with pytest.raises(ConfigError, match=r"power_pins must list \[pin, 0 or 1\] pairs"):
        config.power_pins({"power_pins": pins})


@pytest.mark.parametrize("pins", [[["VDD", 1], ["VDD", 0]], [["VDD", 1], ["VCC", 1]],
                                  [["VSS", 0]], [["VDD", 1], ["VSS", 0], ["VSS", 0]]])
def test_power_pins_without_a_rail_or_named_twice_are_refused(pins):
    from serviceage import config
    with pytest.raises(ConfigError, match="power_pins must name each pin once, with at least "
                                          "one ground pin"):
        config.power_pins({"power_pins": pins})


@pytest.mark.parametrize("name", ["", "service age", 7, "9lib", "lib-x"])
def test_a_library_name_that_is_no_name_is_refused(name):
    from serviceage import config
    with pytest.raises(ConfigError, match="library_name must be a name of letters, digits and "
                                          "underscores"):
        config.library_name("typ_1p20V_25C", {"library_name": name})
