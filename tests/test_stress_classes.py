import shutil
from pathlib import Path

import pytest

from serviceage.bti.hand_classes import HandClassError
from serviceage.bti.stress import read_stress
from serviceage.bti.table_i import TableIError, read_table_i
from serviceage.checks.stress_classes import (StressClassError, hand_shifts, judge,
                                              read_hand_classes, run)
from serviceage.config import load_corners

CASES = Path(__file__).parent / "cases" / "stress_classes"
W98 = "tt_025C_1v20_5y_w98_in0"
W98_IN1 = "tt_025C_1v20_5y_w98_in1"


@pytest.fixture(scope="module")
def reference():
    return read_hand_classes(), read_table_i(Path(__file__).parent / "cases/bti/table_i.txt")


def verdict(reference, cell, case, corner=W98):
    hand, table_i = reference
    return judge(load_corners()[corner], cell, read_stress(CASES / case), hand[cell], table_i)


def test_the_sg13g2_hand_table_names_every_instance_of_its_three_cells():
    # the kit's own table, whose cells have the kit's instances (sa_ebufn_2 with its keepers)
    from serviceage import config
    from serviceage.bti.hand_classes import hand_classes_path
    from serviceage.bti.stress import instances
    config.use_kit("sg13g2")
    try:
        path = hand_classes_path()
        hand = read_hand_classes(level=0)
        _, cells, _ = config.load_cells()
        devices = config.load_devices()
        found = {name: sorted(item.name for item in instances(cells[name].netlist, name, devices))
                 for name in hand}
    finally:
        config.use_kit("sky130")
    assert path.relative_to(config.ROOT).as_posix() == "tests/cases/sg13g2/hand_classes.csv"
    assert sorted(hand) == ["sa_ebufn_2", "sa_inv_1", "sa_nand2_1"]
    assert {name: sorted(classes) for name, classes in hand.items()} == found
    assert hand["sa_ebufn_2"]["XMNK"] == hand["sa_ebufn_2"]["XMPK"] == "complementary"
    with pytest.raises(HandClassError, match="holds no instance with every input at 1"):
        read_hand_classes(path, 1)


def test_the_hand_table_holds_three_cells(reference):
    hand, _ = reference
    assert sorted(hand) == ["sa_ebufn_1", "sa_inv_1", "sa_nand2_1"]
    assert hand["sa_inv_1"] == {"XMN0": "complementary", "XMP0": "aggressive"}
    assert sum(kind == "aggressive" for kind in hand["sa_ebufn_1"].values()) == 5


@pytest.mark.parametrize("cell, case", [("sa_inv_1", "inv_w98.csv"),
                                        ("sa_nand2_1", "nand2_w98.csv")])
def test_a_right_stress_file_passes(reference, cell, case):
    assert verdict(reference, cell, case).passed


@pytest.mark.parametrize("cell, case, words", [
    ("sa_inv_1", "inv_values_swapped.csv", "XMN0 carries 35.3 mV, the Table I shift of the 98 percent row is 12 mV"),
    ("sa_inv_1", "inv_classes_swapped.csv", "XMN0 is aggressive, the hand table says complementary"),
    ("sa_inv_1", "inv_w95.csv", "XMP0 carries 34.8 mV, the Table I shift of the 98 percent row is 35.3 mV"),
    ("sa_nand2_1", "nand2_misclassified.csv", "XMPB is complementary, the hand table says"),
    ("sa_nand2_1", "nand2_missing.csv", "XMPB is missing from the stress file"),
])
def test_a_wrong_stress_file_fails(reference, cell, case, words):
    found = verdict(reference, cell, case)
    assert not found.passed and words in found.describe()


def test_the_row_of_the_corner_is_used(reference):
    # the 95 percent shifts pass at the w95 corner and fail at w98
    assert verdict(reference, "sa_inv_1", "inv_w95.csv", "tt_025C_1v20_5y_w95_in0").passed
    assert not verdict(reference, "sa_inv_1", "inv_w98.csv", "tt_025C_1v20_5y_w95_in0").passed


def test_an_extra_instance_fails(reference):
    hand, table_i = reference
    rows = read_stress(CASES / "nand2_w98.csv")
    found = judge(load_corners()[W98], "sa_inv_1", rows, hand["sa_inv_1"], table_i)
    assert "XMNA is not in the hand table" in found.describe()


def test_hand_shifts_follow_table_i(reference):
    hand, table_i = reference
    shifts = hand_shifts(load_corners()["tt_025C_1v20_5y_w75_in0"], hand["sa_inv_1"], table_i)
    assert shifts == {"XMN0": pytest.approx(0.0228), "XMP0": pytest.approx(0.0326)}


def test_every_input_high_stresses_the_other_network():
    low, high = read_hand_classes(level=0), read_hand_classes(level=1)
    assert sorted(high) == sorted(low)
    assert high["sa_inv_1"] == {"XMN0": "aggressive", "XMP0": "complementary"}
    assert high["sa_nand2_1"] == {"XMNA": "aggressive", "XMNB": "aggressive",
                                  "XMPA": "complementary", "XMPB": "complementary"}
    # sa_ebufn_1 disabled: the inverters of A and TE_B, the rail devices of !A and the
    # keepers flip, and the enable devices next to Z are both unstressed
    flipped = {name for name in low["sa_ebufn_1"] if low["sa_ebufn_1"][name] != high["sa_ebufn_1"][name]}
    assert flipped == {"XMNA", "XMPA", "XMNE", "XMPE", "XMNB", "XMPB", "XMPD", "XMND", "XMNT",
                       "XMNK", "XMPK"}
    assert high["sa_ebufn_1"]["XMPT"] == high["sa_ebufn_1"]["XMNT"] == "complementary"
    # the keepers hold nz and pz only while Z is released, so they age only then
    assert high["sa_ebufn_1"]["XMNK"] == high["sa_ebufn_1"]["XMPK"] == "aggressive"
    assert low["sa_ebufn_1"]["XMNK"] == low["sa_ebufn_1"]["XMPK"] == "complementary"


def test_the_corner_picks_its_level(reference):
    _, table_i = reference
    high = read_hand_classes(level=1)
    rows = read_stress(CASES / "inv_w98_in1.csv")
    assert judge(load_corners()[W98_IN1], "sa_inv_1", rows, high["sa_inv_1"], table_i).passed
    hand, _ = reference
    found = judge(load_corners()[W98], "sa_inv_1", rows, hand["sa_inv_1"], table_i)
    assert "XMN0 is aggressive, the hand table says complementary" in found.describe()


def test_run_judges_each_corner_by_its_level(tmp_path):
    corners = [load_corners()[W98], load_corners()[W98_IN1]]
    tree = stress_tree(tmp_path, [(W98, "sa_inv_1", "inv_w98.csv"),
                                  (W98_IN1, "sa_inv_1", "inv_w98_in1.csv")])
    found = run(corners, lambda corner: ["sa_inv_1"], tree, only={"sa_inv_1"})
    assert [(row.corner, row.passed) for row in found] == [(W98, True), (W98_IN1, True)]
    # the in0 file at the in1 corner fails
    tree = stress_tree(tmp_path / "swapped", [(W98, "sa_inv_1", "inv_w98.csv"),
                                              (W98_IN1, "sa_inv_1", "inv_w98.csv")])
    found = run(corners, lambda corner: ["sa_inv_1"], tree, only={"sa_inv_1"})
    assert [(row.corner, row.passed) for row in found] == [(W98, True), (W98_IN1, False)]


def test_run_needs_the_level_in_the_hand_table(tmp_path):
    corners = [load_corners()[W98_IN1]]
    tree = stress_tree(tmp_path, [(W98_IN1, "sa_inv_1", "inv_w98_in1.csv")])
    with pytest.raises(HandClassError, match="holds no instance with every input at 1"):
        run(corners, lambda corner: ["sa_inv_1"], tree, hand_path=CASES / "hand_level_0_only.csv")


def test_one_instance_may_stand_at_both_levels():
    assert read_hand_classes(CASES / "hand_both_levels.csv", 1) == {
        "sa_inv_1": {"XMN0": "aggressive", "XMP0": "complementary"}}


@pytest.mark.parametrize("case, words", [
    ("hand_bad_class.csv", "class 'stressed'"), ("hand_twice.csv", "listed twice at level 0"),
    ("hand_columns.csv", "columns are"), ("hand_empty.csv", "holds no instance"),
    ("hand_bad_level.csv", "level '2' is not 0 or 1"), ("absent.csv", "no such file"),
])
def test_a_garbled_hand_table_fails(case, words):
    with pytest.raises(HandClassError, match=words):
        read_hand_classes(CASES / case)


def test_a_cut_table_i_fails(tmp_path):
    text = (Path(__file__).parent / "cases/bti/table_i.txt").read_text()
    cut = tmp_path / "table_i.txt"
    cut.write_text(text[:text.index("75%")])
    with pytest.raises(TableIError, match="found 4 workload rows"):
        read_table_i(cut)


def stress_tree(tmp_path, files):
    for corner, cell, case in files:
        folder = tmp_path / corner
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / f"{cell}.csv")
    return tmp_path


def test_run_needs_every_hand_cell_built(tmp_path):
    corners = [load_corners()[W98]]
    tree = stress_tree(tmp_path, [(W98, "sa_inv_1", "inv_w98.csv")])
    with pytest.raises(StressClassError,
                       match="no aged corner with every input at 0 builds sa_ebufn_1, sa_nand2_1"):
        run(corners, lambda corner: ["sa_inv_1"], tree)


def test_run_fails_on_a_missing_stress_file(tmp_path):
    corners = [load_corners()[W98]]
    tree = stress_tree(tmp_path, [(W98, "sa_inv_1", "inv_w98.csv")])
    with pytest.raises(Exception, match="no such file"):
        run(corners, lambda corner: ["sa_inv_1", "sa_nand2_1", "sa_ebufn_1"], tree)


@pytest.mark.parametrize("offset, passed", [(0.5e-6, True), (2e-6, False)])
def test_a_shift_just_inside_and_past_the_tolerance(reference, tmp_path, offset, passed):
    hand, table_i = reference
    rows = read_stress(CASES / "inv_w98.csv")
    rows[1] = {**rows[1], "shift_mV": rows[1]["shift_mV"] + offset}
    assert judge(load_corners()[W98], "sa_inv_1", rows, hand["sa_inv_1"], table_i).passed is passed


def test_run_can_judge_one_hand_cell(tmp_path):
    corners = [load_corners()[W98]]
    tree = stress_tree(tmp_path, [(W98, "sa_inv_1", "inv_w98.csv")])
    found = run(corners, lambda corner: ["sa_inv_1"], tree, only={"sa_inv_1"})
    assert [(row.cell, row.passed) for row in found] == [("sa_inv_1", True)]
    with pytest.raises(StressClassError, match="holds none of sa_nor3_1 at level 0"):
        run(corners, lambda corner: ["sa_nor3_1"], tree, only={"sa_nor3_1"})


# DVFS CORNERS

CYCLE_S3 = "tt_025C_1v80_dvfs_cycle_s3"


def cycle_s3_rows(aggressive=7.10882, complementary=2.4166):
    return [{"instance": "XMN0", "device": "sky130_fd_pr__nfet_01v8", "class": "complementary",
             "shift_mV": complementary},
            {"instance": "XMP0", "device": "sky130_fd_pr__pfet_01v8_hvt", "class": "aggressive",
             "shift_mV": aggressive}]


@pytest.mark.parametrize("offset, passed", [(0.009, True), (-0.009, True), (0.011, False),
                                            (-0.011, False)])
def test_a_dvfs_corner_is_held_to_its_hand_worked_shifts(reference, offset, passed):
    from serviceage.bti.hand_classes import read_hand_points
    hand, table_i = reference
    found = judge(load_corners()[CYCLE_S3], "sa_inv_1", cycle_s3_rows(7.1088 + offset),
                  hand["sa_inv_1"], table_i, read_hand_points())
    assert found.passed is passed
    if not passed:
        assert "the hand-worked shift of cycle step 3 is 7.1088 mV" in found.describe()


def test_a_dvfs_corner_with_the_table_i_shifts_fails(reference):
    from serviceage.bti.hand_classes import read_hand_points
    hand, table_i = reference
    found = judge(load_corners()[CYCLE_S3], "sa_inv_1", cycle_s3_rows(35.3, 12.0),
                  hand["sa_inv_1"], table_i, read_hand_points())
    assert not found.passed


def test_a_dvfs_corner_without_hand_points_fails(reference):
    hand, table_i = reference
    with pytest.raises(StressClassError, match="no hand-worked shifts of cycle step 3"):
        judge(load_corners()[CYCLE_S3], "sa_inv_1", cycle_s3_rows(), hand["sa_inv_1"], table_i)


@pytest.mark.parametrize("text, words", [
    ("profile,step,kind,aggressive_mV,complementary_mV\ncycle,x,best,1,1\n", "not a number"),
    ("profile,step,kind,aggressive_mV,complementary_mV\ncycle,3,best,1,1\ncycle,3,best,1,1\n",
     "listed twice"),
    ("profile,step,kind,aggressive_mV,complementary_mV\n", "holds no point"),
])
def test_a_garbled_hand_points_file_fails(tmp_path, text, words):
    from serviceage.bti.hand_classes import read_hand_points
    (tmp_path / "points.csv").write_text(text)
    with pytest.raises(HandClassError, match=words):
        read_hand_points(tmp_path / "points.csv")
