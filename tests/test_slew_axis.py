from pathlib import Path

import pytest

from serviceage.checks import slew_axis
from serviceage.errors import ServiceageError

CASES = Path(__file__).parent / "cases" / "slew_axis"


def test_transition_at_last_slew_index_passes(capsys):
    assert slew_axis.check(CASES / "at_limit.lib") == []
    assert slew_axis.report(CASES / "at_limit.lib") == 0
    assert "worst margin 0 ns" in capsys.readouterr().out


def test_transition_just_above_last_slew_index_fails(capsys):
    findings = slew_axis.check(CASES / "above_limit.lib")

    assert len(findings) == 1
    finding = findings[0]
    assert (finding.cell, finding.pin, finding.table) == ("inv", "Y", "rise_transition")
    assert finding.worst == pytest.approx(1.5001)
    assert finding.limit == pytest.approx(1.5)
    assert slew_axis.report(CASES / "above_limit.lib") == 1
    assert capsys.readouterr().out.startswith("FAIL")


def test_delay_past_the_axis_is_not_a_transition():
    # cell_rise reaches 1.9 ns in this library, the transitions 1.2 ns.
    assert slew_axis.check(CASES / "pass.lib") == []


@pytest.mark.parametrize("name, slew, load", [("worst_first_entry", 0.01, 0.001),
                                              ("worst_last_entry", 1.5, 0.1)])
def test_worst_entry_anywhere_in_the_table(name, slew, load):
    [finding] = slew_axis.check(CASES / f"{name}.lib")

    assert finding.worst == pytest.approx(1.7)
    assert (finding.slew, finding.load) == pytest.approx((slew, load))


def test_every_failing_table_is_listed():
    findings = slew_axis.check(CASES / "both_tables_above.lib")

    assert [(finding.table, finding.worst) for finding in findings] == [
        ("rise_transition", pytest.approx(1.6)), ("fall_transition", pytest.approx(1.8))]
    assert slew_axis.report(CASES / "both_tables_above.lib") == 2


@pytest.mark.parametrize("name, table", [("pass", "rise_transition"),
                                         ("pass_fall_worse", "fall_transition")])
def test_pass_line_names_the_closest_table(capsys, name, table):
    assert slew_axis.report(CASES / f"{name}.lib") == 0

    line = capsys.readouterr().out
    assert line.startswith("PASS")
    assert "worst margin 0.3 ns" in line
    assert f"{table}: 1.2 ns" in line


def test_loads_beyond_max_capacitance_are_ignored():
    # 5 ns at the 0.1 pF column, max_capacitance 0.01 pF
    assert slew_axis.check(CASES / "beyond_max_capacitance.lib") == []


def test_max_capacitance_between_loads():
    # Row 1.5 ns runs 1.0 ns at 0.01 pF to 5 ns at 0.1 pF, so the value at
    # max_capacitance is 1.0 + 4 * 0.0009 / 0.09 = 1.04 ns at 0.0109 pF and
    # 1.0 + 4 * 0.04 / 0.09 = 2.78 ns at 0.05 pF.
    assert slew_axis.check(CASES / "between_loads_pass.lib") == []

    [finding] = slew_axis.check(CASES / "between_loads_fail.lib")
    assert finding.worst == pytest.approx(1.0 + 4 * 0.04 / 0.09)
    assert finding.load == pytest.approx(0.05)


@pytest.mark.parametrize("name, message", [
    ("missing", "does not exist"),
    ("garbled", "cannot parse"),
    ("bad_number", "cannot read values"),
    ("no_transition", "no rise_transition or fall_transition"),
    ("no_max_capacitance", "no max_capacitance"),
    ("index_mismatch", "last slew index differs"),
])
def test_unreadable_library_fails(capsys, name, message):
    path = CASES / f"{name}.lib"

    with pytest.raises(ServiceageError, match=message):
        slew_axis.check(path)
    assert slew_axis.report(path) == 1
    assert capsys.readouterr().out.startswith("FAIL")
