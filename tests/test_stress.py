from pathlib import Path

import pytest

from serviceage.bti.model import Workload
from serviceage.bti.stress import StressError, classify, instances, op_deck, read_stress
from serviceage.config import Corner, load_cells, load_devices
from serviceage.netlist import NetlistError, aged_text

CASES = Path(__file__).parent / "cases" / "stress"
W98 = Workload(98, 0.0353, 0.012)
AGED = Corner(name="tt_025C_1v20_5y_w98_in0", process="tt", vdd=1.2, temp=25, axes="1v20",
              workload="w98", stress_level=0)


@pytest.fixture(scope="module")
def project():
    _, cells, _ = load_cells()
    return cells, load_devices()


def classes(rows):
    return {row["instance"]: (row["class"], row["shift_mV"]) for row in rows}


def test_inverter_and_nand_by_hand(project):
    cells, devices = project
    # every input low: Y high, so the pfets see -VDD and the nfets nothing
    inv = classify(cells["sa_inv_1"], instances(cells["sa_inv_1"].netlist, "sa_inv_1"),
                   {"a": 0.0, "y": 1.2, "vgnd": 0.0, "vpwr": 1.2}, 1.2, devices.polarity, W98)
    assert classes(inv) == {"XMN0": ("complementary", 12.0), "XMP0": ("aggressive", 35.3)}
    nand = classify(cells["sa_nand2_1"], instances(cells["sa_nand2_1"].netlist, "sa_nand2_1"),
                    {"a": 0.0, "b": 0.0, "y": 1.2, "nmid": 0.05, "vgnd": 0.0, "vpwr": 1.2},
                    1.2, devices.polarity, W98)
    assert classes(nand) == {"XMNA": ("complementary", 12.0), "XMNB": ("complementary", 12.0),
                             "XMPA": ("aggressive", 35.3), "XMPB": ("aggressive", 35.3)}
    assert [row["Vgs_V"] for row in nand][:2] == [pytest.approx(-0.05), 0.0]


# an nfet with its output low and a pfet with its output high, each with the gate just past,
# at and just short of VDD / 2 from the channel's end
@pytest.mark.parametrize("instance, output, gate, expected", [
    ("XMN0", 0.0, 0.6001, "aggressive"), ("XMN0", 0.0, 0.6, "complementary"),
    ("XMN0", 0.0, 0.5999, "complementary"), ("XMP0", 1.2, 0.5999, "aggressive"),
    ("XMP0", 1.2, 0.6, "complementary"), ("XMP0", 1.2, 0.6001, "complementary"),
])
def test_gate_just_past_half_the_supply(project, instance, output, gate, expected):
    cells, devices = project
    rows = classify(cells["sa_inv_1"], instances(cells["sa_inv_1"].netlist, "sa_inv_1"),
                    {"a": gate, "y": output, "vgnd": 0.0, "vpwr": 1.2}, 1.2, devices.polarity,
                    W98)
    assert classes(rows)[instance][0] == expected


@pytest.mark.parametrize("voltages, words", [
    ({"a": 0.0, "vgnd": 0.0, "vpwr": 1.2}, "gives no voltage"),
    ({"a": 0.0, "y": float("nan"), "vgnd": 0.0, "vpwr": 1.2}, "not finite"),
    ({"a": "garbled", "y": 1.2, "vgnd": 0.0, "vpwr": 1.2}, "gives no voltage"),
])
def test_missing_or_garbled_operating_point_fails(project, voltages, words):
    cells, devices = project
    with pytest.raises(StressError, match=words):
        classify(cells["sa_inv_1"], instances(cells["sa_inv_1"].netlist, "sa_inv_1"), voltages,
                 1.2, devices.polarity, W98)


@pytest.mark.slow
def test_operating_point_of_the_inverter(project, tmp_path):
    from serviceage.spice.runner import run_decks
    cells, devices = project
    deck, nodes = op_deck(cells["sa_inv_1"], AGED, 0)
    values = run_decks([deck], build_dir=tmp_path, jobs=1)[0]
    voltages = {node: values[f"n{index}"] for index, node in enumerate(nodes)}
    assert voltages["a"] == pytest.approx(0.0) and voltages["y"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("name, words", [("diffusion.spice", "gives ad, l, w"),
                                         ("resistor.spice", "R1 is not a transistor")])
def test_netlist_the_wrapper_cannot_carry_fails(name, words):
    with pytest.raises(StressError, match=words):
        instances(CASES / name, "sa_inv_1")


def test_stress_rows_read():
    rows = read_stress(CASES / "good.csv")
    assert [row["shift_mV"] for row in rows] == [12.0, 35.3]


@pytest.mark.parametrize("name, words", [
    ("bad_class.csv", "class 'stressed'"), ("text_vgs.csv", "not a number"),
    ("short_row.csv", "does not have 7 fields"), ("wrong_columns.csv", "columns are"),
    ("no_rows.csv", "holds no instance"), ("absent.csv", "no such file"),
])
def test_garbled_stress_rows_fail(name, words):
    with pytest.raises(StressError, match=words):
        read_stress(CASES / name)


def test_aged_netlist_carries_each_shift(project):
    cells, devices = project
    text = aged_text(cells["sa_inv_1"], AGED, read_stress(CASES / "good.csv"), devices,
                     CASES / "good.csv")
    assert "* tests/cases/stress/good.csv\n" in text
    assert "XMN0 Y A VGND VNB sa_bti_nfet_01v8 w=0.65 l=0.15 dvt=0.012" in text
    assert "XMP0 Y A VPWR VPB sa_bti_pfet_01v8_hvt w=1 l=0.15 dvt=0.0353" in text
    assert ".subckt sa_bti_pfet_01v8_hvt d g s b" in text
    assert ".subckt sa_bti_nfet_01v8_lvt" not in text


def test_aged_netlist_refuses_rows_of_another_cell(project):
    cells, devices = project
    rows = read_stress(CASES / "good.csv")
    with pytest.raises(NetlistError, match="the stress rows name"):
        aged_text(cells["sa_nand2_1"], AGED, rows, devices, CASES / "good.csv")
    swapped = [dict(rows[0], W_um=0.42), rows[1]]
    with pytest.raises(NetlistError, match="another device or size"):
        aged_text(cells["sa_inv_1"], AGED, swapped, devices, CASES / "good.csv")


@pytest.mark.parametrize("old, new, words", [
    ("0.15,0,complementary,12", "0.15,0,complementary,-0.1", "good.csv:3: shift_mV -0.1 is negative"),
    ("0.15,0,complementary,12", "0.15,0,complementary,nan", "good.csv:3: a field is nan or infinite"),
    ("1,0.15,-1.2", "inf,0.15,-1.2", "good.csv:4: a field is nan or infinite"),
])
def test_a_stress_row_with_a_negative_or_nan_figure_fails(tmp_path, old, new, words):
    path = tmp_path / "good.csv"
    text = (CASES / "good.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(StressError, match=words):
        read_stress(path)


def test_a_stress_row_with_no_shift_is_taken(tmp_path):
    path = tmp_path / "good.csv"
    path.write_text((CASES / "good.csv").read_text().replace("complementary,12", "complementary,0"))
    assert read_stress(path)[0]["shift_mV"] == 0.0
