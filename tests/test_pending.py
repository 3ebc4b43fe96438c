import pytest

from serviceage.checks.pending import PendingError, listed, listed_lines

ROW = "check:input-cap:sa_nand2_1/B/fall_capacitance/tt_025C_1v20   -2.1 % a planted case\n"


def test_rows_carry_their_line_numbers(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\n\n" + ROW)
    assert listed_lines("input-cap", path) == {
        "sa_nand2_1/B/fall_capacitance/tt_025C_1v20": (3, -2.1, "-2.1 % a planted case")}
    assert listed("input-cap", path) == {
        "sa_nand2_1/B/fall_capacitance/tt_025C_1v20": (-2.1, "-2.1 % a planted case")}


def test_a_repeated_row_is_refused_with_both_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text(ROW + "# between\n" + ROW.replace("-2.1 %", "-2.4 %"))
    with pytest.raises(PendingError, match=r"pending:3: row check:input-cap:sa_nand2_1/B/"
                                           r"fall_capacitance/tt_025C_1v20 repeats the row of "
                                           r"line 1"):
        listed("derate-sense", path)


def test_the_same_item_under_two_checks_is_taken(tmp_path):
    path = tmp_path / "pending"
    path.write_text(ROW + ROW.replace("input-cap", "three-state-level"))
    assert len(listed("input-cap", path)) == len(listed("three-state-level", path)) == 1


def test_the_project_s_rows_are_not_repeated():
    for check in ("input-cap", "three-state-level", "three-state-disable", "derate-sense",
                  "derate-magnitude"):
        listed_lines(check)
