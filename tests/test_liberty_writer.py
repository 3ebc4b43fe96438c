import dataclasses
import json

import pytest
from liberty.parser import parse_liberty

from serviceage.config import expand, load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.files import TableFileError
from serviceage.liberty.writer import LibertyError, lef_sizes, write_counterpart_netlist, write_library

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.01, 0.18]


def table(offset):
    return [[offset + 0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def write_tables(folder, corner, slews=SLEWS):
    arc = {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate",
           "cell_rise": table(1), "rise_transition": table(2), "cell_fall": table(3),
           "fall_transition": table(4)}
    tables = {"cell": "sa_inv_1", "corner": corner, "slews_ns": slews, "loads_pf": LOADS,
              "arcs": [arc],
              "pins": {"A": {"capacitance": 0.002, "rise_capacitance": 0.0021,
                             "fall_capacitance": 0.0019}}}
    path = folder / corner / "sa_inv_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(tables))


@pytest.fixture
def project():
    data, cells, _ = load_cells()
    return data, cells, load_corners(), read_header(data["kit_header"])


def test_kit_area_by_hand(project):
    data, _, _, _ = project
    # SIZE 1.380 BY 2.720 in the kit's LEF
    assert lef_sizes(data["kit_lef"], ["sky130_fd_sc_hd__inv_1"])["sky130_fd_sc_hd__inv_1"] == \
        pytest.approx(1.38 * 2.72)


def test_missing_kit_lef_names_the_config_key(tmp_path):
    with pytest.raises(LibertyError, match=r"LEF .*absent.lef \(kit_lef of config/sky130/cells.toml\) "
                                           r"does not exist"):
        lef_sizes(tmp_path / "absent.lef", ["sky130_fd_sc_hd__inv_1"])


def test_library_round_trip(project, tmp_path):
    data, cells, corners, header = project
    corner = corners["tt_025C_1v80"]
    write_tables(tmp_path, corner.name)
    path = write_library(tmp_path / "out.lib", "serviceage__tt_025C_1v80", corner, header,
                         [cells["sa_inv_1"]], tmp_path, data["kit_lef"])
    library = parse_liberty(path.read_text())
    assert library["nom_voltage"] == 1.8
    cell = library.get_group("cell", "sa_inv_1")
    assert cell["area"] == pytest.approx(3.7536)
    output = cell.get_group("pin", "Y")
    assert output["max_capacitance"] == pytest.approx(0.18)
    timing = output.get_groups("timing")[0]
    assert timing["timing_sense"] == "negative_unate"
    fall = timing.get_group("cell_fall").get_array("values")
    assert fall[2][1] == pytest.approx(3.21)
    assert fall[0][2] == pytest.approx(3.02)
    assert cell.get_group("pin", "A")["rise_capacitance"] == pytest.approx(0.0021)


def test_an_sg13g2_library_takes_its_kit_header_pins_and_area(tmp_path):
    # sg13g2_stdcell's header states 1uA and 1pW, where hd's states 1mA and 1nW; the cells
    # have one supply pin, VDD, and one ground pin, VSS; sg13g2_inv_1 is 1.44 by 3.78 um
    from serviceage import config
    config.use_kit("sg13g2")
    try:
        data, cells, _ = load_cells()
        corner = load_corners()["typ_1p20V_25C"]
        write_tables(tmp_path, corner.name)
        path = write_library(tmp_path / "out.lib", config.library_name(corner.name), corner,
                             read_header(data["kit_header"]), [cells["sa_inv_1"]], tmp_path,
                             data["kit_lef"])
    finally:
        config.use_kit("sky130")
    text = path.read_text()
    library = parse_liberty(text)
    assert str(library.args[0]).strip('"') == "serviceage_sg13g2__typ_1p20V_25C"
    assert (library["current_unit"], library["leakage_power_unit"]) == ("1uA", "1pW")
    assert "the sg13g2 PSP models" in text and "sg13g2_stdcell counterpart" in text
    assert 'voltage_map ("VDD", 1.2);' in text and 'voltage_map ("VSS", 0);' in text
    cell = library.get_group("cell", "sa_inv_1")
    assert cell["area"] == pytest.approx(1.44 * 3.78)
    assert sorted(str(group.args[0]).strip('"') for group in cell.get_groups("pg_pin")) == [
        "VDD", "VSS"]
    pin = cell.get_group("pin", "Y")
    assert (pin["related_power_pin"], pin["related_ground_pin"]) == ("VDD", "VSS")


def test_power_pins_of_neither_form_are_refused():
    from serviceage.liberty.writer import pg_lines
    assert len(pg_lines((("VDD", 1), ("VSS", 0)))) == 2
    with pytest.raises(LibertyError, match="are neither sky130's four nor one supply and one "
                                           "ground"):
        pg_lines((("VDD", 1), ("VDDA", 1), ("VSS", 0)))


def test_counterpart_names(project, tmp_path):
    data, cells, corners, header = project
    corner = corners["tt_025C_1v80"]
    write_tables(tmp_path, corner.name)
    path = write_library(tmp_path / "out.lib", "counterparts__tt_025C_1v80", corner, header,
                         [cells["sa_inv_1"]], tmp_path, data["kit_lef"],
                         rename={"sa_inv_1": "sky130_fd_sc_hd__inv_1"})
    library = parse_liberty(path.read_text())
    assert library.get_group("cell", "sky130_fd_sc_hd__inv_1") is not None
    netlist = tmp_path / "sa_inv_1.spice"
    netlist.write_text(cells["sa_inv_1"].netlist.read_text())
    text = write_counterpart_netlist(tmp_path / "kit.spice", cells["sa_inv_1"], netlist).read_text()
    assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in text
    assert "X0 A VGND VNB VPB VPWR Y sa_inv_1" in text


def test_missing_tables_fail(project, tmp_path):
    data, cells, corners, header = project
    with pytest.raises(TableFileError, match="sa_inv_1.json: no such file"):
        write_library(tmp_path / "out.lib", "x", corners["tt_025C_1v80"], header,
                      [cells["sa_inv_1"]], tmp_path, data["kit_lef"])


@pytest.mark.parametrize("text, words", [
    ('{"cell": "sa_inv_1",\n "corner": }', r"sa_inv_1.json:2:12: Expecting value"),
    ('{"cell": "sa_inv_1"}', "sa_inv_1.json: lacks corner, slews_ns, loads_pf, pins, arcs"),
    ("[1, 2]", "holds no table object"),
])
def test_garbled_tables_fail_naming_file_and_place(project, tmp_path, text, words):
    data, cells, corners, header = project
    path = tmp_path / "tt_025C_1v80" / "sa_inv_1.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(TableFileError, match=words):
        write_library(tmp_path / "out.lib", "x", corners["tt_025C_1v80"], header,
                      [cells["sa_inv_1"]], tmp_path, data["kit_lef"])


def test_unknown_macro_fails(project):
    data, _, _, _ = project
    with pytest.raises(LibertyError, match="nokit"):
        lef_sizes(data["kit_lef"], ["nokit__inv_1"])


def test_an_unknown_counterpart_names_its_row_of_the_cells_file(project, tmp_path):
    data, cells, corners, header = project
    write_tables(tmp_path, "tt_025C_1v80")
    cell = dataclasses.replace(cells["sa_inv_1"], counterpart="nokit__inv_1")
    with pytest.raises(LibertyError) as error:
        write_library(tmp_path / "out.lib", "x", corners["tt_025C_1v80"], header, [cell],
                      tmp_path, data["kit_lef"])
    assert str(error.value) == ("config/sky130/cells.toml: [cell.sa_inv_1] counterpart "
                                f"nokit__inv_1 is no MACRO of the kit's LEF "
                                f"{expand(data['kit_lef'])}")
    assert not (tmp_path / "out.lib").exists()


def ebufn_library(project, tmp_path, left_out=None):
    data, cells, corners, header = project
    corner = corners["tt_025C_1v80"]
    arcs = []
    for pin, sense, kind in [("A", "positive_unate", "combinational"),
                             ("TE_B", "negative_unate", "three_state_enable"),
                             ("TE_B", "positive_unate", "three_state_disable")]:
        arcs.append({"related_pin": pin, "output": "Z", "timing_sense": sense,
                     "timing_type": kind, "cell_rise": table(1), "rise_transition": table(2),
                     "cell_fall": table(3), "fall_transition": table(4)})
    caps = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}
    tables = {"cell": "sa_ebufn_1", "corner": corner.name, "slews_ns": SLEWS, "loads_pf": LOADS,
              "arcs": arcs, "pins": {"A": caps, "TE_B": caps,
                                     "Z": {"capacitance": 0.0015, "rise_capacitance": 0.0016,
                                           "fall_capacitance": 0.0014}}}
    path = tmp_path / corner.name / "sa_ebufn_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(tables))
    written = write_library(tmp_path / "out.lib", "x", corner, header, [cells["sa_ebufn_1"]],
                            tmp_path, data["kit_lef"], left_out=left_out)
    library = parse_liberty(written.read_text())
    return library.get_group("cell", "sa_ebufn_1").get_group("pin", "Z")


def test_three_state_output(project, tmp_path):
    output = ebufn_library(project, tmp_path)
    assert str(output["three_state"]).strip('"') == "TE_B"
    assert output["fall_capacitance"] == pytest.approx(0.0014)
    types = [str(timing["timing_type"]).strip('"') for timing in output.get_groups("timing")]
    assert types == ["combinational", "three_state_enable", "three_state_disable"]


@pytest.mark.parametrize("edge, kept", [("fall", ["cell_rise", "rise_transition"]),
                                         ("rise", ["cell_fall", "fall_transition"])])
def test_a_listed_disable_table_is_left_out_with_its_transition(project, tmp_path, edge, kept):
    output = ebufn_library(project, tmp_path,
                           {"sa_ebufn_1": {("three_state_disable", f"cell_{edge}")}})
    timings = {str(timing["timing_type"]).strip('"'): timing
               for timing in output.get_groups("timing")}
    assert sorted(group.group_name for group in timings["three_state_disable"].groups) == kept
    assert len(timings["three_state_enable"].groups) == 4
    assert len(timings["combinational"].groups) == 4


def test_a_listed_table_of_another_cell_leaves_the_arc_in(project, tmp_path):
    output = ebufn_library(project, tmp_path,
                           {"sa_inv_1": {("three_state_disable", "cell_fall")}})
    timings = {str(timing["timing_type"]).strip('"'): timing
               for timing in output.get_groups("timing")}
    assert len(timings["three_state_disable"].groups) == 4


def test_both_listed_disable_tables_leave_out_the_arc(project, tmp_path):
    output = ebufn_library(project, tmp_path, {"sa_ebufn_1": {
        ("three_state_disable", "cell_fall"), ("three_state_disable", "cell_rise")}})
    types = [str(timing["timing_type"]).strip('"') for timing in output.get_groups("timing")]
    assert types == ["combinational", "three_state_enable"]


# TEMPLATES

def test_every_table_size_has_its_own_template(project, tmp_path):
    data, cells, corners, header = project
    corner = corners["tt_025C_1v80"]
    write_tables(tmp_path, corner.name)
    longer = LOADS + [0.5]
    arc = {"related_pin": "A", "output": "Y", "timing_sense": "negative_unate"}
    for name, offset in [("cell_rise", 1), ("rise_transition", 2), ("cell_fall", 3),
                         ("fall_transition", 4)]:
        arc[name] = [row + [row[-1] + 0.5] for row in table(offset)]
    path = tmp_path / corner.name / "sa_inv_4.json"
    path.write_text(json.dumps({"cell": "sa_inv_4", "corner": corner.name, "slews_ns": SLEWS,
                                "loads_pf": longer, "arcs": [arc],
                                "pins": {"A": {"capacitance": 0.008, "rise_capacitance": 0.0081,
                                               "fall_capacitance": 0.0079}}}))
    written = write_library(tmp_path / "out.lib", "x", corner, header,
                            [cells["sa_inv_1"], cells["sa_inv_4"]], tmp_path,
                            data["kit_lef"])
    library = parse_liberty(written.read_text())
    templates = {str(group.args[0]).strip('"'): group
                 for group in library.get_groups("lu_table_template")}
    assert list(templates) == ["delay_template_3x3", "delay_template_3x4"]
    assert templates["delay_template_3x4"].get_array("index_2")[0][-1] == pytest.approx(0.5)
    for name, size in [("sa_inv_1", "3x3"), ("sa_inv_4", "3x4")]:
        timing = library.get_group("cell", name).get_group("pin", "Y").get_groups("timing")[0]
        assert [str(group.args[0]).strip('"') for group in timing.groups] == \
            [f"delay_template_{size}"] * 4
    assert library["default_max_transition"] == pytest.approx(1.5)


def mux_library(project, tmp_path, positive_sides):
    data, cells, corners, header = project
    corner = corners["tt_025C_1v80"]

    def arc(pin, sense, sides):
        states = {f"state {index}": {edge: {"side": side} for edge in ("rise", "fall")}
                  for index, side in enumerate(sides)}
        return {"related_pin": pin, "output": "X", "timing_sense": sense, "states": states,
                "cell_rise": table(1), "rise_transition": table(2), "cell_fall": table(3),
                "fall_transition": table(4)}

    arcs = [arc("A0", "positive_unate", [{"A1": 0, "S": 0}]),
            arc("S", "positive_unate", positive_sides),
            arc("S", "negative_unate", [{"A0": 1, "A1": 0}])]
    caps = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}
    tables = {"cell": "sa_mux2_1", "corner": corner.name, "slews_ns": SLEWS, "loads_pf": LOADS,
              "arcs": arcs, "pins": {"A0": caps, "A1": caps, "S": caps}}
    path = tmp_path / corner.name / "sa_mux2_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(tables))
    return write_library(tmp_path / "out.lib", "x", corner, header, [cells["sa_mux2_1"]],
                         tmp_path, data["kit_lef"])


def test_the_two_halves_of_a_select_carry_their_sdf_conditions(project, tmp_path):
    written = mux_library(project, tmp_path, [{"A0": 0, "A1": 1}])
    output = parse_liberty(written.read_text()).get_group("cell", "sa_mux2_1").get_group("pin", "X")
    conditions = {(str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"')):
                  timing["sdf_cond"] for timing in output.get_groups("timing")}
    assert str(conditions[("S", "positive_unate")]).strip('"') == "A0==1'b0 && A1==1'b1"
    assert str(conditions[("S", "negative_unate")]).strip('"') == "A0==1'b1 && A1==1'b0"
    # an arc of a pin written once needs no condition
    assert conditions[("A0", "positive_unate")] is None


def test_a_half_of_two_side_states_has_no_single_condition(project, tmp_path):
    with pytest.raises(LibertyError, match="sensitised by 2 side states"):
        mux_library(project, tmp_path, [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 1}])
