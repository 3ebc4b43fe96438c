import re
from pathlib import Path

import pytest

from serviceage.config import load_cells
from serviceage.studies.paths.config import load_paths
from serviceage.studies.paths.spef import SpefError, read_spef
from serviceage.studies.paths.spef_writer import write_spef
from serviceage.studies.paths.verilog import VerilogError, read_verilog

CASES = Path(__file__).parent / "cases" / "paths"


@pytest.fixture(scope="module")
def cells():
    return load_cells()[1]


# SPEF

def test_two_nets_are_read_with_their_nodes():
    spef = read_spef(CASES / "two_nets.spef")
    assert spef.design == "pair"
    assert spef.ports == {"in": "I", "out": "O"}
    n1 = spef.nets["n1"]
    assert n1.connections == [("I", "u1:Y", "O"), ("I", "u2:A", "I")]
    assert n1.caps == {"u1:Y": 0.001, "n1:1": 0.002, "u2:A": 0.001}
    assert n1.resistors == [("u1:Y", "n1:1", 100.0), ("n1:1", "u2:A", 100.0)]
    assert spef.nets["out"].resistance == 50.0
    assert spef.nets["out"].capacitance == pytest.approx(0.003)


def test_units_and_a_name_map_are_applied(tmp_path):
    text = (CASES / "two_nets.spef").read_text()
    text = text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("*PORTS", "*NAME_MAP\n*1 n1\n*2 u2\n\n*PORTS")
    text = text.replace("*D_NET n1 0.004", "*D_NET *1 0.004").replace("2 n1:1 u2:A 100",
                                                                       "2 *1:1 *2:A 100")
    path = tmp_path / "mapped.spef"
    path.write_text(text)
    n1 = read_spef(path).nets["n1"]
    assert n1.resistors[1] == ("n1:1", "u2:A", 100e3)
    assert n1.capacitance == pytest.approx(4e-6)


@pytest.mark.parametrize("old, new, words", [
    ("2 n1:1 u2:A 100", "2 n1:1 u2:A 1OO", "'1OO' is not a number"),
    ("2 n1:1 u2:A 100", "2 n1:1 u2:A", "a *RES entry is INDEX NODE NODE VALUE"),
    ("2 n1:1 0.002", "2 n1:1 0.002 0.001 7", "a *CAP entry"),
    ("2 n1:1 0.002", "x n1:1 0.002", "the *CAP index 'x'"),
    ("*I u2:A I", "*I u2A I", "*I u2A is not INSTANCE:PIN"),
    ("*I u2:A I", "*I u2:A X", "a *CONN entry"),
    ("2 n1:1 0.002", "2 n9:1 0.002", "node n9:1 is neither"),
    ("*D_NET n1 0.004", "*D_NET n1 0.005", "gives 0.005 pF in all"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 SECOND", "*T_UNIT must be"),
    ("*T_UNIT 1 NS\n", "", "the header lacks *T_UNIT"),
    ("2 n1:1 u2:A 100\n*END", "2 n1:1 u2:A 100", "*D_NET before the *END of n1"),
    ("2 n1:1 0.002", "2 n1:1 u2:A 0.002", "coupling capacitance"),
    ("1 u1:Y n1:1 100", "1 u1:Y n1:2 100", "leaves"),
    ("*CONN\n*I u2:Y", "*CAP\n*CONN\n*I u2:Y", "*CONN out of order"),
    ("*PORTS", "*PORTS\nin I\n*SOMETHING", "a port entry is NAME I|O|B, not '*SOMETHING'"),
    ("*CAP\n1 u2:Y", "*CAP\n*SOMETHING\n1 u2:Y", "a *CAP entry is INDEX NODE"),
])
def test_a_garbled_line_fails_with_its_place(tmp_path, old, new, words):
    text = (CASES / "two_nets.spef").read_text()
    assert old in text
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpefError, match=f"garbled.spef:.*{re.escape(words)}"):
        read_spef(path)


def test_a_file_cut_short_fails(tmp_path):
    text = (CASES / "two_nets.spef").read_text()
    path = tmp_path / "short.spef"
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(SpefError, match="ends inside [*]D_NET out"):
        read_spef(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="no such file"):
        read_spef(tmp_path / "none.spef")


def test_the_long_met1_wire_against_the_lef_by_hand(tmp_path, cells):
    # The nominal tech LEF gives met1 WIDTH 0.14 um, RESISTANCE RPERSQ 0.125 ohm,
    # CAPACITANCE CPERSQDIST 25.7784e-6 pF/um2 and EDGECAPACITANCE 40.567e-6 pF/um.
    # Net n8 of the chain is 1000 um of met1:
    #   R = 0.125 * 1000 / 0.14                        = 892.857 ohm
    #   C = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1000 = 0.0847430 pF
    path = load_paths()["chain"]
    wire = [wire for wire in path.wires if wire.net == "n8"][0]
    assert (wire.layer, wire.length_um) == ("met1", 1000.0)
    spef = read_spef(write_spef(path, path.tech_lef, tmp_path / "chain.spef", cells))
    n8 = spef.nets["n8"]
    assert n8.resistance == pytest.approx(892.857, rel=1e-5)
    assert n8.capacitance == pytest.approx(0.0847430, rel=1e-5)
    assert len(n8.resistors) == wire.segments
    assert n8.caps["u8:Y"] == pytest.approx(0.0847430 / wire.segments / 2, rel=1e-5)


# VERILOG

def test_the_chain_is_read_with_its_ties(cells):
    module = read_verilog(load_paths()["chain"].verilog, cells)
    assert module.name == "chain" and module.inputs == ["in"] and module.outputs == ["out"]
    assert [item.cell.name for item in module.instances] == [
        "sa_inv_1", "sa_buf_1", "sa_nand2_1", "sa_nor3_1", "sa_a22oi_1", "sa_mux2_1",
        "sa_mux2_1", "sa_inv_4", "sa_ebufn_1"]
    u6 = module.instances[5]
    assert u6.pins == {"A0": 0, "A1": 1, "S": "n5", "X": "n6"}
    assert module.driver("n6") == (u6, "X")
    assert module.loads("n6") == [(module.instances[6], "S")]
    assert module.driver("in") == (None, "in") and module.loads("out") == [(None, "out")]


@pytest.mark.parametrize("case, words", [
    ("unknown_cell.v", "unknown cell sa_inv_9"),
    ("unread_net.v", "net n2 dangles: nothing reads it"),
    ("undriven_net.v", "net n2 dangles: nothing drives it"),
    ("unknown_pin.v", r"u2 \(sa_inv_1\): unknown pin B"),
    ("loose_pin.v", r"u2 \(sa_nand2_1\): pin B not connected"),
    ("two_drivers.v", "net n1 has 2 drivers"),
])
def test_a_bad_netlist_is_refused(cells, case, words):
    assert read_verilog(CASES / "pair.v", cells).name == "pair"
    with pytest.raises(VerilogError, match=f"{case}: .*{words}"):
        read_verilog(CASES / case, cells)
