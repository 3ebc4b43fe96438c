from pathlib import Path

import pytest

from serviceage.checks.derate_magnitude import (BOUND_PCT, DerateMagnitudeError, Magnitude,
                                                index_of, series_of)
from serviceage.checks.derate_sense import Sense, driving_network, network_polarity
from serviceage.config import load_cells, load_devices
from serviceage.derate import (SLEW_SHARE, DerateError, cell_derates, cell_rows, greatest,
                               input_edge, judge, read_derate_csv, tcl_text)

CASES = Path(__file__).parent / "cases" / "derate"


def row(table="cell_rise", derate=1.1, pin="A", timing_type="combinational",
        sense="negative_unate", cell="sa_inv_1", used=1):
    return {"cell": cell, "related_pin": pin, "timing_type": timing_type, "timing_sense": sense,
            "table": table, "state": "no side", "slew_ns": 0.1, "load_pf": 0.001,
            "fresh_ns": 0.1, "aged_ns": 0.1 * derate, "derate": derate, "used": used,
            "reason": ""}


# RATIOS

@pytest.mark.parametrize("fresh, used", [(SLEW_SHARE * 2.0 * 1.001, 1),
                                         (SLEW_SHARE * 2.0 * 0.999, 0), (0.0, 0), (-0.063, 0)])
def test_ratio_needs_a_positive_delay_of_a_share_of_the_slew(fresh, used):
    judged = judge({"fresh_ns": fresh, "aged_ns": 1.0, "slew_ns": 2.0,
                    "timing_type": "combinational"}, SLEW_SHARE)
    assert judged["used"] == used
    assert (judged["reason"] == "") == bool(used)


def test_disable_arcs_give_a_derate_like_any_other():
    judged = judge({"fresh_ns": 1.0, "aged_ns": 1.1, "slew_ns": 1.0,
                    "timing_type": "three_state_disable"}, SLEW_SHARE)
    assert judged["used"] == 1 and judged["derate"] == pytest.approx(1.1)


@pytest.mark.parametrize("order", [(1.05, 1.12, 1.08), (1.12, 1.08, 1.05), (1.08, 1.05, 1.12)])
def test_greatest_whatever_the_order(order):
    found = greatest([row(derate=value) for value in order] + [row(derate=1.3, used=0)])
    assert found[("sa_inv_1", "A", "combinational", "negative_unate", "cell_rise")]["derate"] == 1.12


@pytest.mark.parametrize("timing_type, sense, table, edge", [
    ("combinational", "negative_unate", "cell_rise", "fall"),
    ("combinational", "negative_unate", "cell_fall", "rise"),
    ("combinational", "positive_unate", "cell_rise", "rise"),
    ("three_state_enable", "negative_unate", "cell_rise", "fall"),
    ("three_state_enable", "negative_unate", "cell_fall", "fall"),
    ("three_state_disable", "positive_unate", "cell_rise", "rise"),
    ("three_state_disable", "positive_unate", "cell_fall", "rise"),
])
def test_input_edge_of_each_table(timing_type, sense, table, edge):
    assert input_edge(timing_type, sense, table) == edge


def test_non_unate_has_no_single_edge():
    with pytest.raises(DerateError, match="non_unate"):
        input_edge("combinational", "non_unate", "cell_rise")


@pytest.mark.parametrize("first, second", [(1.07, 1.11), (1.11, 1.07)])
def test_select_pin_takes_the_greater_of_its_two_arcs(first, second):
    # both the rise of the positive arc and the fall of the negative arc sit under S rising
    rows = [row(cell="sa_mux2_1", pin="S", sense="positive_unate", table="cell_rise",
                derate=first),
            row(cell="sa_mux2_1", pin="S", sense="negative_unate", table="cell_fall",
                derate=second)]
    assert cell_derates(greatest(rows))[("sa_mux2_1", "rise")]["derate"] == 1.11


def test_tcl_maps_output_edges_to_input_edges():
    derates = cell_derates(greatest([row(table="cell_rise", derate=1.19),
                                     row(table="cell_fall", derate=1.07)]))
    text = tcl_text("tt_025C_1v20_5y_w98_in0", "serviceage__tt_025C_1v20", derates,
                    ["sa_inv_1", "sa_nand2_1"], "build/derate/tt_025C_1v20_5y_w98_in0.csv")
    assert text.startswith("# Per-cell ageing derates of tt_025C_1v20_5y_w98_in0, written by "
                           "serviceage derate from build/derate/tt_025C_1v20_5y_w98_in0.csv.")
    # an inverter's rising output follows a falling input
    assert ("set_timing_derate -late -cell_delay -fall 1.190000 "
            "[get_lib_cells serviceage__tt_025C_1v20/sa_inv_1]") in text
    assert "-rise 1.070000" in text
    assert "# sa_nand2_1: no arc gives a derate under a rise of its inputs" in text


@pytest.mark.parametrize("first, second", [(1.05, 1.16), (1.16, 1.05)])
def test_an_edge_with_a_listed_miss_is_left_out_of_the_tcl(first, second):
    # sa_mux2_1's S rising holds two arcs; one of them misses the derate-sense check, so the
    # greater or the lesser of the two would be a derate the check has not passed
    rows = [row(cell="sa_mux2_1", pin="S", sense="positive_unate", table="cell_rise",
                derate=first),
            row(cell="sa_mux2_1", pin="S", sense="negative_unate", table="cell_fall",
                derate=second),
            row(cell="sa_mux2_1", pin="S", sense="positive_unate", table="cell_fall",
                derate=1.04)]
    missed = {("sa_mux2_1", "S", "negative_unate", "cell_fall")}
    derates = cell_derates(greatest(rows), missed)
    assert derates[("sa_mux2_1", "rise")]["left_out"] == ["sa_mux2_1/S/negative_unate/cell_fall"]
    assert derates[("sa_mux2_1", "rise")]["derate"] == max(first, second)
    assert derates[("sa_mux2_1", "fall")]["derate"] == 1.04
    text = tcl_text("tt_025C_1v20_5y_w98_in0", "serviceage__tt_025C_1v20", derates,
                    ["sa_mux2_1"], "build/derate/tt_025C_1v20_5y_w98_in0.csv")
    assert "-rise" not in text.replace("a rise of its inputs", "")
    assert ("# sa_mux2_1: the derate under a rise of its inputs is left out, because "
            "signoff/pending lists sa_mux2_1/S/negative_unate/cell_fall") in text
    assert (f"so this file times it fresh, while the greatest measured ratio is "
            f"{max(first, second):.6f}: time the cell with "
            "serviceage__tt_025C_1v20_5y_w98_in0") in text
    assert "-fall 1.040000 [get_lib_cells serviceage__tt_025C_1v20/sa_mux2_1]" in text


def test_a_listed_miss_of_another_cell_or_table_leaves_the_edge_in():
    rows = [row(table="cell_fall", derate=1.16), row(table="cell_rise", derate=1.12)]
    derates = cell_derates(greatest(rows), {("sa_nand2_1", "A", "negative_unate", "cell_fall")})
    assert derates[("sa_inv_1", "rise")]["derate"] == 1.16
    assert derates[("sa_inv_1", "fall")]["derate"] == 1.12
    # an inverter's rising output sits under a falling input
    derates = cell_derates(greatest(rows), {("sa_inv_1", "A", "negative_unate", "cell_rise")})
    assert derates[("sa_inv_1", "rise")]["derate"] == 1.16
    assert "left_out" in derates[("sa_inv_1", "fall")]


def test_aged_arcs_must_be_the_fresh_ones():
    arc = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
           "states": {"no side": {"rise": {"delay": [[0.1]]}, "fall": {"delay": [[0.1]]}}}}
    fresh = {"cell": "sa_inv_1", "corner": "fresh", "slews_ns": [0.1], "loads_pf": [0.001],
             "arcs": [arc]}
    short = {**arc, "states": {"no side": {"rise": {"delay": [[0.11]]}}}}
    with pytest.raises(DerateError, match="arcs, states and edges"):
        cell_rows(fresh, {**fresh, "corner": "aged", "arcs": [short]})
    assert len(cell_rows(fresh, {**fresh, "corner": "aged"})) == 2


def test_aged_axes_must_be_the_fresh_ones():
    fresh = {"cell": "sa_inv_1", "corner": "fresh", "slews_ns": [0.1], "loads_pf": [0.001],
             "arcs": []}
    with pytest.raises(DerateError, match="are not those of"):
        cell_rows(fresh, {**fresh, "corner": "aged", "loads_pf": [0.002]})


def test_derate_rows_read():
    rows = read_derate_csv(CASES / "good.csv")
    assert [row["used"] for row in rows] == [1, 1, 0]
    assert rows[0]["derate"] == pytest.approx(1.1)


@pytest.mark.parametrize("name, words", [
    ("wrong_columns.csv", "columns are"), ("short_row.csv", "does not have 13 fields"),
    ("text_value.csv", "not a number"), ("header_only.csv", "holds no row"),
    ("absent.csv", "no such file"),
    ("unknown_table.csv", "4: table 'cell_fal' is not one of"),
    ("unknown_sense.csv", "3: timing_sense 'non_unate' is not one of"),
])
def test_garbled_derate_rows_fail(name, words):
    with pytest.raises(DerateError, match=words):
        read_derate_csv(CASES / name)


# SENSE

def sense(derate, shifts=(35.3,)):
    return Sense(corner="w98", cell="sa_inv_1", arc="A-Y combinational negative_unate",
                 table="cell_rise", derate=derate,
                 network=tuple((f"XMP{index}", shift) for index, shift in enumerate(shifts)),
                 first_order=0.036, slew_ns=1.0, load_pf=0.0058, fresh_ns=0.2)


@pytest.mark.parametrize("derate, shifts, passed", [
    (1.0001, (35.3,), True), (0.9999, (35.3,), False), (1.0, (35.3,), False),
    (0.9999, (-35.3,), True), (1.0001, (-35.3,), False),
    # a derate far past the first order keeps its sign and passes; the band is gone
    (1.5, (35.3,), True),
    (1.1, (35.3, -12.0), False), (1.1, (-12.0, 35.3), False), (1.1, (0.0,), False),
])
def test_sense_is_the_sign_of_the_network_shift(derate, shifts, passed):
    assert sense(derate, shifts).passed is passed


def test_sense_reports_the_first_order_and_the_fresh_share():
    text = sense(1.072).describe()
    assert "derate minus 1 +0.0720 against shifts XMP0 +35.3 mV" in text
    assert "first order +0.0360 (2.00 times) at 1 ns and 5.8 fF" in text
    assert "fresh delay is 0.200 of the slew" in text


@pytest.fixture(scope="module")
def project():
    _, cells, _ = load_cells()
    return cells, load_devices().polarity


def test_driving_networks(project):
    cells, polarity = project
    names = lambda cell, pull: sorted(instance.name for instance in driving_network(
        cells[cell].netlist, cell, cells[cell].output, polarity, pull))
    assert names("sa_nand2_1", "pmos") == ["XMPA", "XMPB"]
    assert names("sa_nand2_1", "nmos") == ["XMNA", "XMNB"]
    assert names("sa_nor3_1", "pmos") == ["XMPA", "XMPB", "XMPC"]
    assert names("sa_mux2_1", "pmos") == ["XMPX"]
    assert network_polarity("three_state_disable", "cell_rise") == "nmos"
    assert network_polarity("combinational", "cell_rise") == "pmos"


# MAGNITUDE

def magnitude(derate, aged, fresh=1.0):
    return Magnitude(corner="w98", cell="sa_inv_1", pin="A",
                     arc="A-Y combinational negative_unate", table="cell_rise", state="no side",
                     slew_ns=1.0, load_pf=0.0058, derate=derate, fresh_ns=fresh, aged_ns=aged,
                     source="stress file")


@pytest.mark.parametrize("scale, passed", [(1 + BOUND_PCT / 100 * 0.99, True),
                                           (1 + BOUND_PCT / 100 * 1.01, False),
                                           (1 - BOUND_PCT / 100 * 0.99, True),
                                           (1 - BOUND_PCT / 100 * 1.01, False), (2.0, False),
                                           (0.5, False)])
def test_magnitude_just_inside_and_past_ten_percent(scale, passed):
    assert magnitude(1 + 0.06 * scale, aged=1.06).passed is passed


def test_magnitude_takes_its_own_fresh_run():
    # the same ratio from a fresh run of 0.5 ns passes, and a swapped pair fails
    assert magnitude(1.06, aged=0.53, fresh=0.5).passed
    assert not magnitude(1.06, aged=0.5, fresh=0.53).passed


def test_magnitude_with_no_change_fails():
    found = magnitude(1.06, aged=1.0)
    assert not found.passed and "no change" in found.describe()


def test_magnitude_item_and_text_name_the_arc():
    found = magnitude(1.06, aged=1.06)
    assert found.item == "sa_inv_1/A/negative_unate/cell_rise/w98"
    assert found.describe().startswith("w98 sa_inv_1 cell_rise of A-Y combinational")


def test_magnitude_point_is_found_by_value():
    assert index_of([0.5, 1.0, 2.0], 1.0, "slew") == 1
    with pytest.raises(DerateMagnitudeError, match="has no point at 1"):
        index_of([0.5, 1.01, 2.0], 1.0, "slew")


def test_series_of_a_derate_row(project):
    cells, _ = project
    found = series_of(cells["sa_ebufn_1"], row(cell="sa_ebufn_1", pin="TE_B",
                                               timing_type="three_state_enable",
                                               table="cell_fall") | {"state": "A=0"},
                      (1e-10, 2e-10))
    assert (found["kind"], found["edge"], found["out_edge"], found["guess"]) == (
        "enable", "fall", "fall", (1e-10, 2e-10))
    assert found["charge_point"] is None
    with pytest.raises(DerateMagnitudeError, match="0 series"):
        series_of(cells["sa_inv_1"], row() | {"state": "B=1"}, (1e-10, 2e-10))


def test_magnitude_without_a_positive_fresh_delay_fails():
    found = magnitude(1.06, aged=0.1, fresh=0.0)
    assert not found.passed and "no positive fresh delay" in found.describe()


def test_magnitude_report_keeps_hand_runs_off_the_list(tmp_path, capsys):
    from serviceage.checks.derate_magnitude import report
    miss = magnitude(1.06, aged=1.03)
    hand = Magnitude(**{**miss.__dict__, "source": "hand table"})
    pending = tmp_path / "pending"
    pending.write_text(f"check:derate-magnitude:{miss.item}  +100.00 % a listed miss\n")
    # the stress-file run stands open on its row; the same figure from the hand table fails
    assert report([miss], pending) == 0
    assert report([miss, hand], pending) == 1
    assert "OPEN derate magnitude" in capsys.readouterr().out
    # a listed row whose run passes is stale
    assert report([magnitude(1.06, aged=1.06)], pending) == 1


@pytest.mark.parametrize("first, second", [(1.12, 1.19), (1.19, 1.12)])
def test_hand_runs_take_the_greatest_derate_of_each_table(monkeypatch, tmp_path, first, second):
    import serviceage.checks.derate_magnitude as magnitude_check
    planned = []
    monkeypatch.setattr(magnitude_check, "read_derate_csv", lambda path: [
        row(derate=first) | {"state": "no side", "slew_ns": 0.1},
        row(derate=second, table="cell_rise") | {"slew_ns": 1.0},
        row(derate=1.05, table="cell_fall")])
    monkeypatch.setattr(magnitude_check, "read_tables", lambda path: {})
    monkeypatch.setattr(magnitude_check, "read_stress", lambda path: [
        {"instance": "XMN0", "shift_mV": 12.0}, {"instance": "XMP0", "shift_mV": 35.3}])

    def plan(cell, corner, rows, tables, shifts, polarity, header, out, source):
        planned.append((source, [(item["table"], item["derate"]) for item in rows], shifts))
        return [None] * len(rows), [None, None]

    monkeypatch.setattr(magnitude_check, "plan_cell", plan)
    monkeypatch.setattr(magnitude_check, "run_decks", lambda decks, **kwargs: [{}] * len(decks))
    monkeypatch.setattr(magnitude_check, "results", lambda *args: [])
    _, cells, _ = load_cells()
    from serviceage.config import load_corners
    corner = load_corners()["tt_025C_1v20_5y_w98_in0"]
    hand = {corner.name: {"sa_inv_1": {"XMN0": 0.012, "XMP0": 0.0353}}}
    magnitude_check.run([corner], lambda corner: ["sa_inv_1"], cells, tmp_path, tmp_path,
                        tmp_path, None, {}, tmp_path, hand=hand)
    assert planned[0][0] == "stress file" and len(planned[0][1]) == 2
    assert planned[0][2] == {"XMN0": pytest.approx(0.012), "XMP0": pytest.approx(0.0353)}
    assert planned[1] == ("hand table", [("cell_rise", max(first, second)),
                                         ("cell_fall", 1.05)],
                          hand[corner.name]["sa_inv_1"])


def test_magnitude_pairs_the_fresh_and_the_aged_deck(project):
    from serviceage.checks.derate_magnitude import results
    from serviceage.config import load_corners
    cells, _ = project
    corner = load_corners()["tt_025C_1v20_5y_w98_in0"]
    rows = [row(table="cell_rise", derate=1.1), row(table="cell_fall", derate=1.05)]
    found = results(cells["sa_inv_1"], corner, rows, [{}, {}],
                    {"m0_0_0_d": 1e-9, "m1_0_0_d": 2e-9}, {"m0_0_0_d": 1.1e-9, "m1_0_0_d": 2.1e-9},
                    "stress file")
    assert [item.simulated for item in found] == [pytest.approx(1.1), pytest.approx(1.05)]
    assert all(item.passed for item in found)
