import re
from types import SimpleNamespace

import pytest

from serviceage.config import load_cells, load_corners
from serviceage.liberty.header import read_header
from serviceage.netlist import write_netlists
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.deck import (MAX_STEP, STAGE_WINDOW, PathDeckError, path_deck,
                                   read_delays)
from serviceage.studies.paths.spef import read_spef
from serviceage.studies.paths.spef_writer import write_spef
from serviceage.studies.paths.verilog import read_verilog
from serviceage.spice.decks import ENABLE_START, RAMP_START
from serviceage.spice.runner import run_decks

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    data, cells, _ = load_cells()
    corner = load_corners()[CORNER]
    build = tmp_path_factory.mktemp("build")
    write_netlists(list(cells.values()), [corner], build)
    paths = load_paths()
    spefs = {name: write_spef(path, path.tech_lef, build / f"{name}.spef", cells)
             for name, path in paths.items()}
    return SimpleNamespace(cells=cells, corner=corner, build=build, paths=paths, spefs=spefs,
                           header=read_header(data["kit_header"]))


def deck_of(kit, name, path=None, spef=None):
    path = path or kit.paths[name]
    module = read_verilog(path.verilog, kit.cells)
    netlists = {cell: kit.build / CORNER / f"{cell}.spice" for cell in kit.cells}
    return path_deck(path, module, spef or read_spef(kit.spefs[name]), kit.corner, kit.header,
                     netlists)


# DECK TEXT

def test_the_chain_ties_its_side_inputs_and_builds_every_segment(kit):
    made = deck_of(kit, "chain")
    text = made.deck.text
    assert "xu3 n2 vpwr vgnd vnb vpb vpwr u3_y sa_nand2_1" in text.replace("u3_a", "n2")
    assert re.search(r"^xu4 vgnd vgnd u4_c vgnd vnb vpb vpwr u4_y sa_nor3_1$", text, re.M)
    assert re.search(r"^xu6 vgnd vpwr u6_s vgnd vnb vpb vpwr u6_x sa_mux2_1$", text, re.M)
    assert re.search(r"^xu7 vpwr vgnd u7_s vgnd vnb vpb vpwr u7_x sa_mux2_1$", text, re.M)
    segments = sum(wire.segments for wire in kit.paths["chain"].wires)
    assert len(re.findall(r"^r\d+ ", text, re.M)) == segments
    assert len(re.findall(r"^c\d+ ", text, re.M)) == segments + len(kit.paths["chain"].wires)
    assert "cload out 0 5e-15" in text
    assert "szpull" not in text


def test_the_window_counts_stages_at_a_fixed_step(kit):
    made = deck_of(kit, "chain")
    full = 0.1e-9 / 0.6
    stop = RAMP_START + full + 9 * STAGE_WINDOW
    assert made.deck.text.count(f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}") == 2
    assert {edge: plan.output_edge for edge, plan in made.edges.items()} == {
        "rise": "rise", "fall": "fall"}


def test_the_ring_inverts_and_measures_every_pin(kit):
    made = deck_of(kit, "ring")
    assert made.edges["rise"].output_edge == "fall"
    # every inverter's input and output pin, and the output port
    assert len(made.edges["rise"].nodes) == 11 * 2 + 1
    assert "u1:A" in [node.label for node in made.edges["rise"].nodes]
    for name in made.deck.measures:
        assert f"meas tran {name} " in made.deck.text


def test_the_enable_path_holds_z_and_releases_it_before_the_edge(kit):
    made = deck_of(kit, "enable")
    text = made.deck.text
    assert list(made.edges) == ["fall"] and made.edges["fall"].output_edge == "rise"
    assert "szpull u1_z zpull zctl 0 serviceage_pull" in text
    # A is tied high, so Z is pulled to 0 before it rises
    assert "alter @vzpull[pwl] = [ 0 0 1 0 ]" in text
    assert f"meas tran e0_z find v(u1_z) at={ENABLE_START:.6g}" in text
    assert made.edges["fall"].level == ("e0_z", 0.0)
    assert f"td={ENABLE_START:.6g}" in text


@pytest.mark.parametrize("level, passes", [(0.0199 * 1.8, True), (0.0201 * 1.8, False)])
def test_z_must_start_within_2_percent_of_its_pulled_rail(kit, level, passes):
    made = deck_of(kit, "enable")
    values = {name: 1e-9 for name in made.deck.measures}
    values["e0_z"] = level
    if passes:
        assert read_delays(made, values, 1.8, kit.header)["fall"]["ngspice_ns"] == 1.0
    else:
        with pytest.raises(PathDeckError, match="more than 2 percent of VDD from 0 V"):
            read_delays(made, values, 1.8, kit.header)


# REFUSALS

def test_a_rising_enable_is_not_a_timed_path(kit):
    path = kit.paths["enable"]
    rising = SimpleNamespace(**{**vars(path), "edges": ["rise"]})
    with pytest.raises(PathDeckError, match="a disable is not a timed path"):
        deck_of(kit, "enable", path=rising)


def test_a_spef_that_wires_other_pins_is_refused(kit, tmp_path):
    text = kit.spefs["ring"].read_text().replace("u3:A", "u4:A")
    moved = tmp_path / "ring.spef"
    moved.write_text(text)
    with pytest.raises(PathDeckError, match="net n2: the SPEF connects"):
        deck_of(kit, "ring", spef=read_spef(moved))


def test_a_spef_of_another_design_is_refused(kit):
    with pytest.raises(PathDeckError, match="design ring, not chain"):
        deck_of(kit, "chain", spef=read_spef(kit.spefs["ring"]))


def test_a_missing_netlist_is_refused(kit):
    path = kit.paths["enable"]
    module = read_verilog(path.verilog, kit.cells)
    with pytest.raises(PathDeckError, match="no netlist of sa_inv_1"):
        path_deck(path, module, read_spef(kit.spefs["enable"]), kit.corner, kit.header,
                  {"sa_ebufn_1": kit.build / CORNER / "sa_ebufn_1.spice"})


# NGSPICE

@pytest.mark.slow
def test_the_enable_deck_runs(kit, record_property):
    made = deck_of(kit, "enable")
    values = run_decks([made.deck], build_dir=kit.build, jobs=1)[0]
    found = read_delays(made, values, kit.corner.vdd, kit.header)["fall"]
    nodes = {node["node"]: node for node in found["nodes"]}
    assert found["ngspice_ns"] == nodes["out"]["arrival_ns"]
    assert 0 < nodes["u1:Z"]["arrival_ns"] < nodes["u2:A"]["arrival_ns"] < found["ngspice_ns"]
    record_property("enable path at tt_025C_1v80, en_b fall to out rise:",
                    f"{found['ngspice_ns']:.4f} ns")
