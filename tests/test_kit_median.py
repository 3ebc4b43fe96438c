from pathlib import Path

import pytest

from serviceage.checks import kit_median
from serviceage.checks.kit_median import KitMedianError

CASES = Path(__file__).parent / "cases" / "kit_median"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
MUX = "sky130_fd_sc_hd__mux2_1"


def test_hand_medians():
    # inv_1: 11/10, 8/10 and 10.5/10 are 10, 20 and 5 percent, median 10.
    # nand2_1: 13/10, 10/8 and 14/10 are 30, 25 and 40 percent, median 30.
    # Pooled: 5, 10, 20, 25, 30, 40, median (20 + 25) / 2 = 22.5, which
    # passes while nand2_1 fails.
    path = CASES / "hand.csv"

    assert kit_median.medians(path) == {INV: (pytest.approx(10.0), 3),
                                        NAND: (pytest.approx(30.0), 3)}
    assert kit_median.pooled(path) == pytest.approx(22.5)
    assert kit_median.check(path) == [(NAND, pytest.approx(30.0))]


def test_hand_signed_medians_by_table():
    # inv_1: +10, -20 and +5 percent; nand2_1 cell_rise +30 and +40, cell_fall +25
    assert kit_median.table_medians(CASES / "hand.csv") == {
        INV: {"cell_fall": pytest.approx(-20.0), "cell_rise": pytest.approx(10.0),
              "rise_transition": pytest.approx(5.0)},
        NAND: {"cell_fall": pytest.approx(25.0), "cell_rise": pytest.approx(35.0)}}


def test_median_at_limit_passes():
    # 10, 25, 25 and 40 percent
    assert kit_median.medians(CASES / "at_limit.csv") == {INV: (25.0, 4)}
    assert kit_median.check(CASES / "at_limit.csv") == []


def test_median_just_above_limit_fails():
    # 10, 25, 25.02 and 40 percent
    assert kit_median.check(CASES / "just_above.csv") == [(INV, pytest.approx(25.01))]
    assert kit_median.report(CASES / "just_above.csv") == 1


@pytest.mark.parametrize("name", ["three_cells", "three_cells_reversed"])
def test_cell_order_in_the_file(capsys, name):
    # inv_1 26, 30, 34; nand2_1 40, 45; mux2_1 5, 10, 15 percent; pooled (26 + 30) / 2
    path = CASES / f"{name}.csv"

    assert kit_median.medians(path) == {INV: (pytest.approx(30.0), 3),
                                        MUX: (pytest.approx(10.0), 3),
                                        NAND: (pytest.approx(42.5), 2)}
    assert kit_median.check(path) == [(NAND, pytest.approx(42.5)), (INV, pytest.approx(30.0))]
    assert kit_median.report(path) == 2

    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[:3]] == ["FAIL", "PASS", "FAIL"]
    assert "pooled 28.00 % over 8 entries" in lines[3]
    # signed: inv_1 rise +26 and +30, fall -34; the reversed file lists the same entries
    assert lines[4].endswith("sky130_fd_sc_hd__inv_1 signed, by table: cell_fall -34.00 %, "
                             "cell_rise +28.00 %")


def test_limit_cannot_be_loosened():
    with pytest.raises(ValueError, match="looser"):
        kit_median.check(CASES / "three_cells.csv", limit_pct=30.0)
    assert kit_median.check(CASES / "three_cells.csv", limit_pct=5.0) == [
        (NAND, pytest.approx(42.5)), (INV, pytest.approx(30.0)), (MUX, pytest.approx(10.0))]


@pytest.mark.parametrize("name, message", [
    ("missing", "does not exist"),
    ("empty", "is empty"),
    ("header_only", "no entries"),
    ("missing_column", "no column kit_ps"),
    ("bad_number", "could not convert"),
    ("not_a_number", "finite"),
    ("short_row", "expected 7 fields"),
])
def test_unreadable_reference_fails(name, message):
    path = CASES / f"{name}.csv"

    for function in (kit_median.medians, kit_median.pooled, kit_median.check,
                     kit_median.report, kit_median.table_medians):
        with pytest.raises(KitMedianError, match=message):
            function(path)


def test_kit_values_at_or_below_zero_count_as_signoff_counts_them():
    # errors 10, 225, 25 and 40 percent: |125 - (-100)| / 100 is 225 percent
    medians = kit_median.medians(CASES / "negative_kit.csv")
    assert medians["sky130_fd_sc_hd__inv_1"] == (pytest.approx(32.5), 4)
    # a zero kit value is divided by 1e-15 ps, so that entry is far past any limit
    assert kit_median.check(CASES / "zero_kit.csv")
