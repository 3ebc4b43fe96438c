import pytest

from serviceage.bti.gate_sources import GateSourceError, gate_source_netlist, write_netlist
from serviceage.config import load_cells, load_devices


@pytest.fixture(scope="module")
def project():
    _, cells, _ = load_cells()
    return cells, load_devices().polarity


def test_gate_sources_of_the_inverter(project):
    cells, polarity = project
    text = gate_source_netlist(cells["sa_inv_1"], {"XMN0": 0.012, "XMP0": 0.0353}, polarity,
                               "a test")
    assert "VXMN0 A xmn0_gate dc 0.012" in text
    assert "VXMP0 xmp0_gate A dc 0.0353" in text
    assert "XMN0 Y xmn0_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "XMP0 Y xmp0_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in text


@pytest.mark.parametrize("shifts", [{"XMN0": 0.012}, {"XMN0": 0.012, "XMP0": 0.0353, "XMP1": 0.0}])
def test_gate_sources_need_every_instance_and_no_other(project, shifts):
    cells, polarity = project
    with pytest.raises(GateSourceError, match="the shifts name"):
        gate_source_netlist(cells["sa_inv_1"], shifts, polarity, "a test")


def test_equal_netlists_share_one_file(project, tmp_path):
    cells, polarity = project
    text = gate_source_netlist(cells["sa_inv_1"], {"XMN0": 0.0, "XMP0": 0.0}, polarity, "zero")
    first = write_netlist(tmp_path, cells["sa_inv_1"], text)
    assert write_netlist(tmp_path, cells["sa_inv_1"], text) == first
    other = write_netlist(tmp_path, cells["sa_inv_1"], text.replace("zero", "other"))
    assert other != first and len(list(tmp_path.iterdir())) == 2
