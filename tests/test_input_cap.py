from pathlib import Path

import pytest

from serviceage.checks import input_cap
from serviceage.checks.input_cap import BOUND_PCT, InputCapError
from serviceage.checks.pending import PendingError, listed, verdicts
from serviceage.config import Cell, Corner

CASES = Path(__file__).parent / "cases" / "input_cap"
CORNER = "tt_025C_1v20"


def measures(rise=-2.4e-15, fall=2.4e-15, settled=(-2.4e-15, 2.4e-15), currents=(0, 0, 0, 0)):
    """Measures of one charge deck at 1.2 V, where 2.4e-15 C over the swing is 2 fF."""
    return {"q_rise": rise, "q_fall": fall,
            "q_rise_settled": settled[0], "q_fall_settled": settled[1],
            "i_rise_start": currents[0], "i_rise_end": currents[1],
            "i_fall_start": currents[2], "i_fall_end": currents[3]}


# SECOND SIMULATION

def test_drawn_capacitance_by_hand():
    found = input_cap.drawn_capacitance(measures(rise=-2.16e-15, fall=2.4e-15), 1.2)
    assert found["rise_capacitance"] == pytest.approx((0.0018, 0.002))
    assert found["fall_capacitance"] == pytest.approx((0.002, 0.002))


def test_settled_charge_leaves_out_the_leakage():
    # 1 pA flows before a rising edge and 2 pA after it, about 2e-16 C over 100 us, which the
    # settled figure must not count
    middle = input_cap.RAMP_START_S + input_cap.RAMP_S / 2
    leak = -1e-12 * middle - 2e-12 * (input_cap.SETTLED_S - middle)
    found = input_cap.drawn_capacitance(
        measures(settled=(-2.4e-15 + leak, 2.4e-15), currents=(-1e-12, -2e-12, 0, 0)), 1.2)
    assert found["rise_capacitance"] == pytest.approx((0.002, 0.002))


@pytest.mark.parametrize("values, words", [
    ({name: value for name, value in measures().items() if name != "q_fall"},
     "no value q_fall"),
    ({**measures(), "i_rise_end": "garbled"}, "i_rise_end is not a number"),
    ({**measures(), "q_rise_settled": float("nan")}, "q_rise_settled is not a finite number"),
    (measures(rise=2.4e-15), "q_rise: the pin drew -2.4e-15 C on a rise edge"),
    (measures(fall=0.0), "q_fall: the pin drew 0 C on a fall edge"),
    # a leakage that outweighs the charge leaves a settled figure below zero
    (measures(currents=(0, 0, 0, 1e-10)), "q_fall_settled: the pin drew"),
])
def test_drawn_capacitance_refuses_short_or_bad_runs(values, words):
    with pytest.raises(InputCapError, match=words):
        input_cap.drawn_capacitance(values, 1.2)


def test_deck_swings_the_pin_both_ways_under_its_side_state():
    cell = Cell(name="sa_nand2_1", counterpart="none", inputs=["A", "B"], output="Y",
                function="!(A&B)", loads_pf=[0.0005], netlist=CASES / "two_inputs.spice")
    corner = Corner(name=CORNER, process="tt", vdd=1.2, temp=25, axes="1v20")
    deck = input_cap.cap_deck(cell, corner, "B", cell.netlist, 0.0005)
    assert "va a 0 1.2" in deck.text and "cload y 0 5e-16" in deck.text
    assert "alter @vb[pwl] = [ 0 0 2e-11 0 1.27e-09 1.2 0.0002 1.2 ]" in deck.text
    assert "alter @vb[pwl] = [ 0 1.2 2e-11 1.2 1.27e-09 0 0.0002 0 ]" in deck.text
    assert "meas tran q_fall integ i(vb) from=0 to=3.27e-09" in deck.text
    assert sorted(deck.measures) == sorted(measures())


@pytest.mark.slow
def test_linear_capacitor_reads_its_value(tmp_path):
    cell = Cell(name="sa_cap", counterpart="none", inputs=["A"], output="Y", function="A",
                loads_pf=[0.001], netlist=CASES / "cap_cell.spice")
    corner = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25, axes="1v80")
    deck = input_cap.cap_deck(cell, corner, "A", cell.netlist, 0.001)
    from serviceage.spice.runner import run_decks
    values = run_decks([deck], build_dir=tmp_path, jobs=1)[0]
    found = input_cap.drawn_capacitance(values, 1.8)
    for edge in input_cap.EDGES:
        assert found[edge] == pytest.approx((0.002, 0.002), rel=1e-3)


# WRITTEN FIGURES

def test_written_caps_read():
    caps = input_cap.written_caps(CASES / "good.lib")
    assert caps[("sa_inv_1", "A", "rise_capacitance")] == 0.0021
    assert caps[("sa_inv_1", "A", "fall_capacitance")] == 0.0019
    assert ("sa_inv_1", "Y", "rise_capacitance") not in caps
    assert len(caps) == 6


@pytest.mark.parametrize("name, words", [
    ("missing_rise.lib", "sa_inv_1/A has no rise_capacitance"),
    ("text_cap.lib", "fall_capacitance is not a number"),
    ("zero_cap.lib", "fall_capacitance must be positive"),
    ("garbled.lib", "cannot parse"),
    ("absent.lib", "does not exist"),
])
def test_unreadable_library_fails(name, words):
    with pytest.raises(Exception, match=words):
        input_cap.written_caps(CASES / name)


def compare_case(rise, fall, reference=0.002, order=(("sa_inv_1", "A"), ("sa_nand2_1", "A"))):
    written = {("sa_inv_1", "A", "rise_capacitance"): rise,
               ("sa_inv_1", "A", "fall_capacitance"): fall,
               ("sa_nand2_1", "A", "rise_capacitance"): 0.002,
               ("sa_nand2_1", "A", "fall_capacitance"): 0.002}
    charged = {(cell, pin, attribute): (reference, reference)
               for cell, pin in order for attribute in input_cap.EDGES}
    return input_cap.compare(CORNER, written, charged)


@pytest.mark.parametrize("scale", [1 + BOUND_PCT / 100 * 0.995, 1 - BOUND_PCT / 100 * 0.995])
def test_just_inside_the_bound_passes(scale):
    rows = compare_case(0.002 * scale, 0.002)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("scale", [1 + BOUND_PCT / 100 * 1.005, 1 - BOUND_PCT / 100 * 1.005])
def test_just_past_the_bound_fails(scale):
    rows = compare_case(0.002, 0.002 * scale)
    assert [row.item for row in rows if not row.passed] == [
        f"sa_inv_1/A/fall_capacitance/{CORNER}"]


def test_factor_of_two_fails():
    rows = compare_case(0.004, 0.004)
    assert sum(not row.passed for row in rows) == 2


def test_settled_figure_is_not_judged():
    written = {("sa_nand2_1", "B", "fall_capacitance"): 0.002}
    rows = input_cap.compare(CORNER, written,
                             {("sa_nand2_1", "B", "fall_capacitance"): (0.002, 0.003)})
    assert rows[0].passed
    assert "settled after 100 us 3.0000 fF, -33.33 %, not judged" in rows[0].describe()


# sa_a22oi_1's A2 fall at tt_025C_1v20 on the full build: the written figure, the small-signal
# charge at 1 kHz over the swing that the check used before, and the figures of the charge deck
A2_WRITTEN = 0.0017109
A2_AT_1KHZ = 0.0017512
A2_WINDOW = 0.0017115
A2_SETTLED = 0.0017444


def a2_row(reference, settled):
    return input_cap.compare(CORNER, {("sa_a22oi_1", "A2", "fall_capacitance"): A2_WRITTEN},
                             {("sa_a22oi_1", "A2", "fall_capacitance"): (reference, settled)})[0]


def test_a22oi_a2_fall_missed_the_small_signal_reference():
    row = a2_row(A2_AT_1KHZ, A2_AT_1KHZ)
    assert not row.passed and row.error_pct == pytest.approx(-2.30, abs=0.005)


def test_a22oi_a2_fall_meets_the_window():
    row = a2_row(A2_WINDOW, A2_SETTLED)
    assert row.passed and abs(row.error_pct) < 0.05
    assert "-1.92 %, not judged" in row.describe()


@pytest.mark.parametrize("order", [(("sa_inv_1", "A"), ("sa_nand2_1", "A")),
                                   (("sa_nand2_1", "A"), ("sa_inv_1", "A"))])
@pytest.mark.parametrize("rise, fall, first", [(0.00203, 0.00201, "rise_capacitance"),
                                               (0.00201, 0.00203, "fall_capacitance")])
def test_worst_comes_first_whatever_the_order(order, rise, fall, first):
    rows = compare_case(rise, fall, order=order)
    assert (rows[0].cell, rows[0].attribute) == ("sa_inv_1", first)
    assert rows[0].error_pct == pytest.approx(1.5)


def test_pin_without_a_written_figure_fails():
    with pytest.raises(InputCapError, match="sa_nor3_1/A has no written rise_capacitance"):
        input_cap.compare(CORNER, {}, {("sa_nor3_1", "A", "rise_capacitance"): (0.002, 0.002)})


def test_nothing_to_compare_fails():
    with pytest.raises(InputCapError, match="no pin was compared"):
        input_cap.compare(CORNER, {("sa_inv_1", "A", "rise_capacitance"): 0.002}, {})


# PENDING ROWS

ITEM = "sa_nand2_1/B/fall_capacitance/tt_025C_1v20"


def test_listed_rows_of_one_check():
    assert listed("input-cap", CASES / "pending") == {
        ITEM: (-2.1, "-2.1 % against the small-signal figure")}
    assert listed("another", CASES / "pending") == {}


@pytest.mark.parametrize("name, words", [
    ("pending_no_reason", "must state its measured figure in percent and a reason"),
    ("pending_no_figure", "must state its measured figure"),
    ("pending_figure_only", "and a reason"),
    ("pending_gate", "names kit-median, which does not read the list"),
    ("absent", "does not exist"),
])
def test_unreadable_or_refused_pending_fails(name, words):
    with pytest.raises(PendingError, match=words):
        listed("input-cap", CASES / name)


def test_listed_failure_is_open_and_a_listed_pass_is_stale():
    judged, stale = verdicts([(ITEM, False, -2.1), ("other", False, 3.0)], "input-cap",
                             CASES / "pending")
    assert judged == {ITEM: "OPEN", "other": "FAIL"} and stale == []
    judged, stale = verdicts([(ITEM, True, -1.9)], "input-cap", CASES / "pending")
    assert judged == {ITEM: "PASS"} and stale == [ITEM]
    judged, stale = verdicts([], "input-cap", CASES / "pending")
    assert stale == [ITEM]


@pytest.mark.parametrize("figure, verdict", [(-2.3, "OPEN"), (-1.9, "OPEN"),
                                             (-2.31, "FAIL"), (-1.89, "FAIL"), (-50.0, "FAIL")])
def test_listed_figure_that_moves_fails(figure, verdict):
    judged, stale = verdicts([(ITEM, False, figure)], "input-cap", CASES / "pending")
    assert judged == {ITEM: verdict} and stale == []


def test_project_pending_rows_are_readable():
    rows = listed("input-cap")
    assert all(isinstance(figure, float) for figure, _ in rows.values())


def test_report_counts_failures_and_stale_rows(capsys):
    rows = compare_case(0.002, 0.003)
    assert input_cap.report(rows, CASES / "pending") == 2
    out = capsys.readouterr().out
    assert "FAIL input capacitance tt_025C_1v20 sa_inv_1/A fall_capacitance" in out
    assert "holds check:input-cap:sa_nand2_1/B/fall_capacitance/tt_025C_1v20" in out


def test_report_fails_a_listed_item_that_moved(capsys):
    rows = input_cap.compare("tt_025C_1v20", {
        ("sa_nand2_1", "B", "rise_capacitance"): 0.002,
        ("sa_nand2_1", "B", "fall_capacitance"): 0.002 * 0.97},
        {("sa_nand2_1", "B", attribute): (0.002, 0.002) for attribute in input_cap.EDGES})
    assert input_cap.report(rows, CASES / "pending") == 1
    assert "lists it at -2.10 %; it has moved past 0.2 points" in capsys.readouterr().out


def test_three_state_pins_are_charged_as_the_characteriser_charges_them():
    cell = Cell(name="sa_ebufn_1", counterpart="none", inputs=["A", "TE_B"], output="Z",
                function="A", loads_pf=[0.001], netlist=None, three_state="TE_B")
    assert input_cap.pin_conditions(cell, "A") == ({"TE_B": 0}, None)
    assert input_cap.pin_conditions(cell, "TE_B") == ({"A": 0}, 0)
    assert input_cap.pin_conditions(cell, "Z", level=1) == ({"A": 1, "TE_B": 1}, None)
