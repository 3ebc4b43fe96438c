import shutil
from pathlib import Path

import pytest

from serviceage.config import ROOT, ConfigError, expand, load_cells
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.lef import LefError, read_layers
from serviceage.studies.paths.spef import read_spef
from serviceage.studies.paths.spef_writer import SpefWriteError, write_spef

PATHS = load_paths()
TECH_LEF = Path(expand(PATHS["chain"].tech_lef))


@pytest.fixture(scope="module")
def cells():
    return load_cells()[1]


def spef_of(name, folder, cells, path=None):
    return read_spef(write_spef(path or PATHS[name], TECH_LEF, folder / f"{name}.spef", cells))


# LEF LAYERS

def test_layers_as_the_tech_lef_states_them():
    layers = read_layers(TECH_LEF)
    assert (layers["met1"].width_um, layers["met1"].ohm_per_square,
            layers["met1"].area_pf_per_um2, layers["met1"].edge_pf_per_um) == (
                0.14, 0.125, 25.7784e-6, 40.567e-6)
    assert (layers["met2"].width_um, layers["met2"].ohm_per_square,
            layers["met2"].area_pf_per_um2, layers["met2"].edge_pf_per_um) == (
                0.14, 0.125, 16.9423e-6, 37.759e-6)


@pytest.mark.parametrize("old, new, message", [
    ("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE FEMTOFARADS 1 ;",
     "UNITS must state CAPACITANCE PICOFARADS or leave it out, not FEMTOFARADS"),
    ("RESISTANCE OHMS 1 ;", "RESISTANCE KOHMS 1 ;",
     "UNITS must state RESISTANCE OHMS or leave it out, not KOHMS"),
    ("EDGECAPACITANCE 40.567E-6 ;", "", "LAYER met1 lacks EDGECAPACITANCE"),
    ("CAPACITANCE CPERSQDIST 16.9423E-6 ;", "CAPACITANCE CPERSQDIST 16.9x23E-6 ;",
     "is '16.9x23E-6', not a number"),
    ("END met2\n", "END metal2\n", "LAYER met2 has no END met2"),
    ("met2\n", "metal2\n", "no routing layer met2"),
    ("END PROPERTYDEFINITIONS", "", "PROPERTYDEFINITIONS has no END PROPERTYDEFINITIONS"),
])
def test_a_lef_without_units_or_values_is_refused(tmp_path, old, new, message):
    text = TECH_LEF.read_text()
    assert old in text
    broken = tmp_path / "broken.tlef"
    broken.write_text(text.replace(old, new))
    with pytest.raises(LefError, match=message):
        read_layers(broken)


def test_a_lef_that_leaves_out_its_units_is_read_in_the_lefs_own(tmp_path):
    # sg13g2's tech LEF states no CAPACITANCE or RESISTANCE unit; the values are then in
    # picofarads and ohms, so the same file without the two lines reads the same
    text = TECH_LEF.read_text()
    bare = tmp_path / "bare.tlef"
    bare.write_text(text.replace("CAPACITANCE PICOFARADS 1 ;", "")
                    .replace("RESISTANCE OHMS 1 ;", ""))
    assert read_layers(bare) == read_layers(TECH_LEF)


def test_the_metal1_of_sg13g2_by_hand():
    # sg13g2_tech.lef, LAYER Metal1: WIDTH 0.16, RESISTANCE RPERSQ 0.135,
    # CAPACITANCE CPERSQDIST 3.49E-05, EDGECAPACITANCE 3.16E-05. A 100 um wire is
    # 0.135 * 100 / 0.16 = 84.375 ohm and (3.49e-5 * 0.16 + 2 * 3.16e-5) * 100 = 6.8784 fF.
    lef = expand("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    layer = read_layers(lef, ("Metal1", "Metal2"))["Metal1"]
    assert layer.resistance(100) == pytest.approx(84.375, rel=1e-12)
    assert layer.capacitance(100) == pytest.approx(6.8784e-3, rel=1e-12)


def test_a_missing_lef_is_refused(tmp_path):
    with pytest.raises(LefError, match="No such file"):
        read_layers(tmp_path / "none.tlef")


# LADDERS

def test_the_1000_um_met1_wire_by_hand(tmp_path, cells):
    # n8 of the chain, 1000 um of met1 in 10 segments. From the tech LEF: width 0.14 um,
    # 0.125 ohm per square, 25.7784e-6 pF/um2 of area and 40.567e-6 pF/um of each edge.
    #   R = 0.125 * 1000 / 0.14 = 892.857 ohm
    #   C = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1000 = 0.0847430 pF
    net = spef_of("chain", tmp_path, cells).nets["n8"]
    assert net.resistance == pytest.approx(892.857, rel=1e-5)
    assert net.capacitance == pytest.approx(0.0847430, rel=1e-5)
    assert net.total_pf == pytest.approx(0.0847430, rel=1e-5)
    assert len(net.resistors) == 10
    assert net.caps["u8:Y"] == pytest.approx(0.0847430 / 20, rel=1e-5)
    assert net.caps["n8:5"] == pytest.approx(0.0847430 / 10, rel=1e-5)
    assert net.caps["u9:A"] == pytest.approx(0.0847430 / 20, rel=1e-5)


def test_a_met2_wire_by_hand(tmp_path, cells):
    # n2, 200 um of met2 in 4 segments: 0.125 * 200 / 0.14 = 178.571 ohm and
    # (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 200 = 0.0155780 pF
    net = spef_of("chain", tmp_path, cells).nets["n2"]
    assert net.resistance == pytest.approx(178.571, rel=1e-5)
    assert net.capacitance == pytest.approx(0.0155780, rel=1e-5)


def test_the_ladder_runs_from_driver_to_load(tmp_path, cells):
    net = spef_of("chain", tmp_path, cells).nets["out"]
    assert net.connections == [("I", "u9:Z", "O"), ("P", "out", "O")]
    chain = [(first, second) for first, second, _ in net.resistors]
    assert chain == [("u9:Z", "out:1"), ("out:1", "out:2"), ("out:2", "out:3"), ("out:3", "out")]


@pytest.mark.parametrize("name", sorted(PATHS))
def test_every_wire_of_every_path_is_written(tmp_path, cells, name):
    spef = spef_of(name, tmp_path, cells)
    assert spef.design == name
    assert sorted(spef.nets) == sorted(wire.net for wire in PATHS[name].wires)


def test_the_chain_has_a_1000_um_met1_wire_and_both_layers():
    wires = PATHS["chain"].wires
    assert any(wire.layer == "met1" and wire.length_um == 1000 for wire in wires)
    assert {wire.layer for wire in wires} == {"met1", "met2"}
    assert min(wire.length_um for wire in wires) >= 20
    assert max(wire.length_um for wire in wires) <= 1000


# REFUSALS

def with_wires(name, wires):
    path = PATHS[name]
    return type(path)(**{**path.__dict__, "wires": wires})


def test_a_net_between_cells_without_a_wire_is_refused(tmp_path, cells):
    path = with_wires("chain", [wire for wire in PATHS["chain"].wires if wire.net != "n4"])
    with pytest.raises(SpefWriteError, match="net n4 runs between two cells and has no wire"):
        write_spef(path, TECH_LEF, tmp_path / "chain.spef", cells)


def test_a_wire_on_a_net_the_verilog_lacks_is_refused(tmp_path, cells):
    extra = type(PATHS["ring"].wires[0])(net="n11", layer="met1", length_um=20.0, segments=2)
    path = with_wires("ring", PATHS["ring"].wires + [extra])
    with pytest.raises(SpefWriteError, match="wire on net n11"):
        write_spef(path, TECH_LEF, tmp_path / "ring.spef", cells)


def test_a_module_of_another_name_is_refused(tmp_path, cells):
    verilog = tmp_path / "ring.v"
    text = (ROOT / "sta/paths/ring.v").read_text()
    verilog.write_text(text.replace("module ring", "module loop"))
    path = type(PATHS["ring"])(**{**PATHS["ring"].__dict__, "verilog": verilog})
    with pytest.raises(SpefWriteError, match="holds module loop, not ring"):
        write_spef(path, TECH_LEF, tmp_path / "ring.spef", cells)


@pytest.mark.parametrize("old, new, message", [
    ('layer = "met2"', 'layer = "met3"', "layer must be one of met1, met2"),
    ("segments = 4", "segments = 0", "at least one segment"),
    ("length_um = 200.0", 'length_um = "200"', "length_um must be a number"),
    ('edges = ["fall"]', 'edges = ["fall", "fall"]', "edges must list rise, fall or both"),
    ('net = "n2"', 'net = "n1"', "repeats net n1"),
    ('tech_lef =', 'layers = ["met1", "met1"]\ntech_lef =', "layers must list the routing layers"),
    ('tech_lef =', 'layers = []\ntech_lef =', "layers must list the routing layers"),
])
def test_a_bad_path_table_is_refused(tmp_path, old, new, message):
    config = tmp_path / "paths.toml"
    text = (ROOT / "config/sky130/paths.toml").read_text()
    assert old in text
    config.write_text(text.replace(old, new, 1))
    with pytest.raises(ConfigError, match=message):
        load_paths(config)


def test_the_writer_leaves_an_unchanged_file_alone(tmp_path, cells):
    first = write_spef(PATHS["ring"], TECH_LEF, tmp_path / "ring.spef", cells)
    stamp = first.stat().st_mtime_ns
    shutil.copy(first, tmp_path / "copy.spef")
    write_spef(PATHS["ring"], read_layers(TECH_LEF), first, cells)
    assert first.stat().st_mtime_ns == stamp
    assert first.read_text() == (tmp_path / "copy.spef").read_text()
