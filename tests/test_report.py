import shutil
from pathlib import Path

import pytest

from serviceage import cli, report
from serviceage.checks import three_state
from serviceage.checks.derate_sense import Sense
from serviceage.checks.kit_median import entries
from serviceage.config import load_cells, load_corners
from serviceage.report import ReportError

CASES = Path(__file__).parent / "cases" / "report"
BUILD = CASES / "tree"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def cells():
    return load_cells()[1]


def case_items(cells):
    _, items, skipped = report.signoff_items(CASES / "report.json", cells)
    return items, skipped


def sense(corner, cell, table, derate, first_order):
    return Sense(corner=corner, cell=cell, arc="A-Y combinational negative_unate", table=table,
                 derate=derate, network=(("XMP0", 35.3),), first_order=first_order,
                 slew_ns=0.1, load_pf=0.0005, fresh_ns=0.05)


# SIGNOFF ITEMS

@pytest.mark.parametrize("table_ps, low_ps, high_ps, error", [
    (105.0, 100.0, 100.0, 5.0),
    (95.0, 100.0, 110.0, -5.0),
    (104.0, 100.0, 110.0, 0.0),
    (115.5, 100.0, 110.0, 5.0),
])
def test_error_against_the_nearer_end_of_the_range(table_ps, low_ps, high_ps, error):
    assert report.range_error(table_ps, low_ps, high_ps, "case") == pytest.approx(error)


def test_items_by_class_with_their_errors(cells):
    items, skipped = case_items(cells)
    assert skipped == 1
    found = {item.name: (item.kind, item.error_pct) for item in items}
    assert found == {
        "sa_inv_1/tt_025C_1v80/delay/A-Y/rise": ("cell_rise", pytest.approx(5.0)),
        "sa_inv_1/tt_025C_1v80/delay/A-Y/fall": ("cell_fall", pytest.approx(-5.0)),
        "sa_inv_1/tt_025C_1v80/slew/A-Y/rise/between": ("rise_transition", 0.0),
        "sa_inv_1/tt_025C_1v80/slew/A-Y/fall": ("fall_transition", pytest.approx(2.0)),
        "sa_nand2_1/tt_025C_1v80/delay/B-Y/fall/between": ("cell_fall", 0.0),
        "sa_ebufn_1/tt_025C_1v80/delay/TE_B-Z~neg/rise": ("three_state_enable",
                                                           pytest.approx(-100 / 31)),
        "sa_ebufn_1/tt_025C_1v80/slew/TE_B-Z~neg/fall": ("three_state_enable",
                                                          pytest.approx(2.5)),
    }


def test_report_without_arcs_section_fails(cells):
    with pytest.raises(ReportError, match="has no arcs check"):
        report.signoff_items(CASES / "report_no_arcs.json", cells)


def test_an_item_at_a_bend_is_read(cells, tmp_path):
    # signoff names an item at a sharp bend of a table CELL/CORNER/KIND/ARC/EDGE/bendN
    text = (CASES / "report.json").read_text()
    name = '"sa_inv_1/tt_025C_1v80/delay/A-Y/rise"'
    assert name in text
    case = tmp_path / "report.json"
    case.write_text(text.replace(name, name[:-1] + '/bend2"', 1))
    items, _ = case_items_of(case, cells)
    assert [item.name for item in items].count("sa_inv_1/tt_025C_1v80/delay/A-Y/rise/bend2") == 1


def case_items_of(path, cells):
    _, items, skipped = report.signoff_items(path, cells)
    return items, skipped


def test_missing_report_json_fails(cells, tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        report.signoff_items(tmp_path / "report.json", cells)


@pytest.mark.parametrize("old, new, message", [
    ('"sa_inv_1/tt_025C_1v80/delay/A-Y/rise"', '"sa_inv_1/tt_025C_1v80/delay/A-Y"', "not CELL"),
    ('"table_ps": 105.0', '"table_ps": "105"', "is not a number"),
    ('"ngspice_ps": [100.0, 100.0]', '"ngspice_ps": []', "not a list of numbers"),
    ('TE_B-Z~neg/rise', 'TE_B-Z~pos/rise', "not an enable"),
    ('"sa_nand2_1/', '"nokit_nand2_1/', "no cell nokit_nand2_1"),
    ('"sa_inv_1/tt_025C_1v80/delay/A-Y/rise"', '"sa_inv_1/tt_025C_1v80/delay/A-Y/rise/bend"',
     r"not CELL/CORNER/delay/ARC/EDGE\[/between\|/bendN\]"),
    ('"sa_inv_1/tt_025C_1v80/delay/A-Y/rise"', '"sa_inv_1/tt_025C_1v80/delay/A-Y/rise/midway"',
     "not CELL/CORNER"),
    ('"verdict": "PASS",', '"verdict": "PASS"', r"report\.json:5:2: Expecting ','"),
])
def test_garbled_report_json_fails(cells, tmp_path, old, new, message):
    text = (CASES / "report.json").read_text()
    assert old in text
    (tmp_path / "report.json").write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError, match=message):
        report.signoff_items(tmp_path / "report.json", cells)


# THREE-STATE POINTS

def test_three_state_points_written_and_read_back(tmp_path):
    point = three_state.Point(place="grid point", slew_ns=0.75, load_pf=0.004,
                              table_ns=0.102, simulated_ns=0.1, quantity="delay")
    other = three_state.Point(place="last interval", slew_ns=1.875, load_pf=0.05,
                              table_ns=0.0396, simulated_ns=0.04, quantity="transition")
    held = [three_state.Held(corner=CORNER, cell="sa_ebufn_1", table=table, source="written",
                             points=(point, other)) for table in ("cell_rise", "cell_fall")]
    held.append(three_state.Held(corner="tt_025C_1v20", cell="sa_ebufn_1", table="cell_rise",
                                 source="written", points=(point,)))
    written = three_state.write_points(tmp_path, held)
    assert [path.name for path in written] == ["tt_025C_1v20.csv", f"{CORNER}.csv"]
    assert three_state.POINT_COLUMNS == report.THREE_STATE_COLUMNS

    items = report.three_state_items(tmp_path / f"{CORNER}.csv", CORNER)
    assert len(items) == 4
    assert [item.error_pct for item in items] == pytest.approx([2.0, -1.0, 2.0, -1.0])
    assert {item.kind for item in items} == {"three_state_disable"}


def test_garbled_three_state_line_fails():
    with pytest.raises(ReportError, match="three_state_garbled.csv:3"):
        report.three_state_items(CASES / "three_state_garbled.csv", CORNER)


def test_missing_three_state_file_fails(tmp_path):
    with pytest.raises(ReportError, match="`serviceage check three-state` writes it"):
        report.three_state_items(tmp_path / f"{CORNER}.csv", CORNER)


# HISTOGRAMS

def parts(cells, derates):
    items, skipped = case_items(cells)
    points = report.three_state_items(BUILD / "three_state" / f"{CORNER}.csv", CORNER)
    ring, hand = report.read_ring(BUILD / "ring" / "ring.csv", BUILD / "ring" / "hand.csv",
                                  ["tt_025C_1v20_5y_w98_in0"])
    paths, ways = report.read_paths(BUILD / "paths", [CORNER, "tt_025C_1v20_5y_w98_in0"],
                                    {"tt_025C_1v20_5y_w98_in0"})
    return report.Parts(
        signoff={"name": "serviceage-case", "verdict": "PASS", "path": "report.json"},
        items=items + points, skipped=skipped, points=len(points),
        kit=entries(BUILD / "signoff/counterparts/models/reference.tt_025C_1v80.csv"),
        proof=report.worst_proof(BUILD / "vt" / "shift_proof.csv"), derates=derates,
        ring=ring, hand=hand, paths=paths, ways=ways, corners=[CORNER],
        aged=[corner for corner in load_corners().values() if corner.aged])


def test_histogram_counts_equal_the_items_read(cells, tmp_path):
    found = parts(cells, [sense("tt_025C_1v20_5y_w98_in0", "sa_inv_1", "cell_rise", 1.08, 0.06),
                          sense("tt_025C_1v20_5y_w98_in0", "sa_inv_1", "cell_fall", 1.04, 0.02)])
    assert len(found.items) == 10
    errors = report.by_class(found.items, CORNER)
    assert {kind: len(values) for kind, values in errors.items()} == {
        "cell_rise": 1, "cell_fall": 2, "rise_transition": 1, "fall_transition": 1,
        "three_state_enable": 2, "three_state_disable": 3}
    assert report.arcs_figure(tmp_path / "arcs.png", CORNER, errors) == 10
    for values in errors.values():
        counts, _ = report.histogram(values)
        assert counts.sum() == len(values)

    out = report.write(found, tmp_path / "doc" / "report.md", tmp_path / "doc" / "report",
                       "serviceage report --doc doc/report.md", "working tree of 0000000")
    text = out.read_text()
    assert "The histograms hold 10 entries: 7 from signoff and 3 from the three-state check." \
        in text
    assert "| 2.86 / -3.23 (2) | 2.00 / -20.00 (3) |" in text
    assert "![tt_025C_1v80](report/arcs_tt_025C_1v80.png)" in text
    assert sorted(path.name for path in (tmp_path / "doc" / "report").iterdir()) == [
        "arcs_tt_025C_1v80.png", "derates.png", "kit.png"]


def other_kit(corner="typ_1p20V_25C"):
    # the case items again under an sg13g2 corner, and three kit entries of two cells
    items = [report.Item(corner=corner, cell=item.cell, kind=item.kind, name=item.name,
                         error_pct=item.error_pct * 2) for item in parts_items()]
    return report.KitPart(
        signoff={"name": "serviceage_sg13g2-case", "verdict": "PASS", "path": "sg.json"},
        items=items, skipped=1, points=3, corners=[corner],
        kit=[("sg13g2_inv_1", "cell_rise", 1.0), ("sg13g2_inv_1", "cell_fall", -3.0),
             ("sg13g2_nand2_1", "cell_rise", 6.0)],
        kit_library="sg13g2_stdcell", kit_corner=corner)


def parts_items():
    cells = load_cells()[1]
    items, _ = case_items(cells)
    return items + report.three_state_items(BUILD / "three_state" / f"{CORNER}.csv", CORNER)


def test_a_further_kit_joins_the_histograms_and_has_its_own_kit_table(cells, tmp_path):
    found = report.add_kit(parts(cells, [sense("tt_025C_1v20_5y_w98_in0", "sa_inv_1",
                                                "cell_rise", 1.08, 0.06)]), other_kit())
    assert found.corners == [CORNER, "typ_1p20V_25C"] and len(found.items) == 20
    assert (found.points, found.skipped) == (6, 1 + case_items(cells)[1])
    out = report.write(found, tmp_path / "doc" / "report.md", tmp_path / "doc" / "report",
                       "serviceage report", "working tree of 0000000")
    text = out.read_text()
    assert "report.json, serviceage-case, PASS; sg.json, serviceage_sg13g2-case, PASS" in text
    assert "The histograms hold 20 entries: 14 from signoff and 6 from the three-state check." \
        in text
    assert "### sky130_fd_sc_hd at tt_025C_1v80" in text
    assert "### sg13g2_stdcell at typ_1p20V_25C" in text
    # sg13g2_inv_1's median unsigned error of 1 and 3 percent is 2 percent
    assert "| sg13g2_inv_1 | 2 | 2.00 | +1.00 | -3.00 |  |  |" in text
    assert "The pooled median is 3.00 percent over 3 entries" in text
    assert sorted(path.name for path in (tmp_path / "doc" / "report").iterdir()) == [
        "arcs_tt_025C_1v80.png", "arcs_typ_1p20V_25C.png", "derates.png", "kit.png",
        "kit_sg13g2_stdcell.png"]


def test_a_corner_of_two_kits_is_refused(cells):
    with pytest.raises(ReportError, match="corners tt_025C_1v80 come from two kits"):
        report.add_kit(parts(cells, []), other_kit(CORNER))


def test_histogram_holds_equal_values():
    counts, _ = report.histogram([0.0, 0.0, 0.0])
    assert counts.sum() == 3


# WORST PICKS

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_proof_row_in_either_order(tmp_path, order):
    lines = (BUILD / "vt" / "shift_proof.csv").read_text().splitlines()
    (tmp_path / "proof.csv").write_text("\n".join([lines[0]] + [lines[i] for i in order]
                                                  + [lines[3]]) + "\n")
    worst = report.worst_proof(tmp_path / "proof.csv")
    assert [(row["method"], row["error_mV"], row["rows"]) for row in worst] == [
        ("constant_current", 0.002, 2), ("max_gm", -0.009, 1)]


@pytest.mark.parametrize("derates", [(1.08, 1.10), (1.10, 1.08)])
def test_greatest_derate_in_either_order(cells, tmp_path, derates):
    rows = [sense("tt_025C_1v20_5y_w98_in0", "sa_inv_1", "cell_rise", derate, 0.05)
            for derate in derates]
    text = "\n".join(report.derate_section(parts(cells, rows), "derates.png"))
    assert "| tt_025C_1v20_5y_w98_in0 | sa_inv_1 | cell_rise | A-Y | 1.1000 | 1.0500 | 2.00 |" \
        in text
    assert "derate minus 1 runs from 1.60 to 2.00 times the first order" in text


# IDLE STATE

IN0, IN1 = "tt_025C_1v20_5y_w98_in0", "tt_025C_1v20_5y_w98_in1"


@pytest.mark.parametrize("low, high, slower", [(1.10, 1.04, "inputs low"),
                                               (1.04, 1.10, "inputs high"),
                                               (1.07, 1.07, "equal")])
def test_the_slower_set_in_either_order(low, high, slower):
    corners = list(load_corners().values())
    rows = report.idle_rows([sense(IN0, "sa_inv_1", "cell_rise", low, 0.05),
                             sense(IN1, "sa_inv_1", "cell_rise", high, 0.02),
                             sense(IN0, "sa_inv_1", "cell_rise", 1.01, 0.01)], corners)
    assert rows == [{"cell": "sa_inv_1", "workload": "w98", "table": "cell_rise", "in0": low,
                     "in1": high, "slower": slower}]


def test_a_row_with_one_level_is_not_compared(cells):
    corners = list(load_corners().values())
    rows = [sense(IN0, "sa_inv_1", "cell_rise", 1.1, 0.05),
            sense("tt_025C_1v20_5y_w95_in1", "sa_inv_1", "cell_rise", 1.1, 0.05)]
    assert report.idle_rows(rows, corners) == []
    text = "\n".join(report.idle_section(parts(cells, rows), corners))
    assert "not compared here" in text


def test_idle_section_names_each_set(cells):
    corners = list(load_corners().values())
    rows = [sense(IN0, "sa_inv_1", "cell_fall", 1.02, 0.01),
            sense(IN1, "sa_inv_1", "cell_fall", 1.12, 0.06)]
    text = "\n".join(report.idle_section(parts(cells, rows), corners))
    assert "| sa_inv_1 | w98 | cell_fall | 1.0200 | 1.1200 | inputs high |" in text


def test_a_derate_of_an_unknown_corner_fails():
    with pytest.raises(ReportError, match="names the corner tt_025C_1v80, which is not an aged"):
        report.idle_rows([sense("tt_025C_1v80", "sa_inv_1", "cell_rise", 1.1, 0.05)],
                         list(load_corners().values()))


@pytest.mark.parametrize("errors", [(3.0, -4.0), (-4.0, 3.0)])
def test_worst_arc_error_in_either_order(cells, errors):
    found = parts(cells, [])
    found.items = [report.Item(corner=CORNER, cell="sa_inv_1", kind=kind, name=kind,
                               error_pct=error) for kind in report.CLASSES for error in errors]
    text = "\n".join(report.arcs_section(found, []))
    assert "| tt_025C_1v80 |" + " 3.50 / -4.00 (2) |" * 6 in text


# RING AND PATHS

def test_garbled_ring_line_fails():
    with pytest.raises(ReportError, match="ring_garbled.csv:3: alpha_dvt_over_headroom"):
        report.read_ring(CASES / "ring_garbled.csv", BUILD / "ring" / "hand.csv",
                         ["tt_025C_1v20_5y_w98_in0"])


def test_ring_needs_every_aged_corner_and_its_figures(tmp_path):
    with pytest.raises(ReportError, match="no row for tt_025C_1v20_5y_w75_in0"):
        report.read_ring(BUILD / "ring" / "ring.csv", BUILD / "ring" / "hand.csv",
                         ["tt_025C_1v20_5y_w98_in0", "tt_025C_1v20_5y_w75_in0"])
    with pytest.raises(ReportError, match="the aged corner tt_025C_1v20 has no alpha"):
        report.read_ring(BUILD / "ring" / "ring.csv", BUILD / "ring" / "hand.csv",
                         ["tt_025C_1v20", "tt_025C_1v20_5y_w98_in0"])


def test_missing_ways_file_fails(tmp_path):
    shutil.copytree(BUILD / "paths", tmp_path / "paths")
    (tmp_path / "paths" / "ways_tt_025C_1v20_5y_w98_in0.csv").unlink()
    with pytest.raises(ReportError, match="ways_tt_025C_1v20_5y_w98_in0.csv: no such file"):
        report.read_paths(tmp_path / "paths", ["tt_025C_1v20_5y_w98_in0"],
                          {"tt_025C_1v20_5y_w98_in0"})


def test_unknown_path_verdict_fails(tmp_path):
    shutil.copytree(BUILD / "paths", tmp_path / "paths")
    path = tmp_path / "paths" / f"{CORNER}.csv"
    path.write_text(path.read_text().replace(",pass\n", ",PASSED\n", 1))
    with pytest.raises(ReportError, match="verdict 'PASSED'"):
        report.read_paths(tmp_path / "paths", [CORNER], set())


# WHOLE COMMAND

def test_missing_ring_fails_the_report(cells, tmp_path):
    shutil.copytree(BUILD, tmp_path / "build")
    (tmp_path / "build" / "ring" / "ring.csv").unlink()
    with pytest.raises(ReportError, match="ring.csv: no such file"):
        report.gather(tmp_path / "build", [load_corners()[CORNER]], cells, [CORNER], [CORNER],
                      CASES / "report.json",
                      BUILD / "signoff/counterparts/models/reference.tt_025C_1v80.csv", {})


def test_command_fails_with_one_line_on_a_missing_corner(tmp_path, monkeypatch):
    shutil.copytree(BUILD, tmp_path / "build")
    (tmp_path / "build/signoff/serviceage-full").mkdir(parents=True)
    shutil.copy(CASES / "report.json", tmp_path / "build/signoff/serviceage-full/report.json")
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    with pytest.raises(SystemExit) as stop:
        cli.main(["report"])
    message = str(stop.value.code)
    assert message == (f"serviceage report: {tmp_path}/build/three_state/tt_025C_1v20.csv: no "
                       "such file; `serviceage check three-state` writes it")
    assert "\n" not in message


def test_corner_without_a_class_fails(cells, tmp_path):
    text = (CASES / "report.json").read_text()
    (tmp_path / "report.json").write_text(text.replace("TE_B-Z~neg", "A-Z"))
    reference = BUILD / "signoff/counterparts/models/reference.tt_025C_1v80.csv"
    found = report.gather(BUILD, [load_corners()[CORNER]], cells, [CORNER], [CORNER],
                          CASES / "report.json", reference, {})
    assert len(found.items) == 10 and found.derates == []
    with pytest.raises(ReportError, match=f"no three_state_enable item at {CORNER}"):
        report.gather(BUILD, [load_corners()[CORNER]], cells, [CORNER], [CORNER],
                      tmp_path / "report.json", reference, {})


# DVFS

DVFS = BUILD / "dvfs"


def test_the_dvfs_files_are_read(cells, tmp_path):
    found, hand = report.read_dvfs(DVFS, ["cycle", "field"])
    rows, curve = found["field"]
    assert [row["kind"] for row in rows] == ["first", "best", "worst", "best"]
    assert rows[0]["corner"] is None and rows[1]["corner"] is None
    assert rows[1]["point"] == "tt_025C_1v80_dvfs_field_s2"
    assert rows[2]["corner"] == "tt_025C_1v20_dvfs_field_s3"
    assert len(curve) == 160
    assert [row["profile"] for row in hand] == ["cycle"] * 3 + ["field"] * 3
    from serviceage.bti.model import load_model
    found_parts = parts(cells, []).__class__(**{**vars(parts(cells, [])), "dvfs": found,
                                                "dvfs_hand": hand, "model": load_model()})
    text = "\n".join(report.dvfs_section(found_parts, {"cycle": "cycle.png",
                                                        "field": "field.png"}))
    assert "| 4 | 2100 | 1.2 | worst | tt_025C_1v20_dvfs_cycle_s4 | 19.236 / 8.725 |" in text
    assert "reaches zero 10000 s after its release" in text
    assert "field step 4 sits 20.7 mV below the 35.3 mV that the first step built" in text
    assert "| field | 4 | tt_025C_1v80_dvfs_field_s4 | -1.539 | -1.539 | +0.01 | PASS |" in text
    report.dvfs_figure(tmp_path / "field.png", "field", rows, curve)
    assert (tmp_path / "field.png").stat().st_size > 0


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(",best,", ",first,", 1), "the kinds are"),
    (lambda text: text.replace("-0.037451", "nan", 1), "ring_df_over_f is nan"),
    (lambda text: "\n".join(text.splitlines()[:1]) + "\n", "holds no row"),
])
def test_a_garbled_dvfs_file_fails(tmp_path, edit, words):
    import shutil
    shutil.copytree(DVFS, tmp_path / "dvfs")
    path = tmp_path / "dvfs" / "field.csv"
    path.write_text(edit(path.read_text()))
    with pytest.raises(ReportError, match=words):
        report.read_dvfs(tmp_path / "dvfs", ["cycle", "field"])


def test_a_profile_without_its_ring_check_fails(tmp_path):
    import shutil
    shutil.copytree(DVFS, tmp_path / "dvfs")
    path = tmp_path / "dvfs" / "hand.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(ReportError, match="no ring check of field"):
        report.read_dvfs(tmp_path / "dvfs", ["cycle", "field"])
    with pytest.raises(ReportError, match="no such file"):
        report.read_dvfs(tmp_path / "absent", ["cycle"])


@pytest.mark.parametrize("order", [(1.05, 1.08), (1.08, 1.05)])
def test_guard_rows_take_the_greatest_derate_in_either_order(order):
    found, _ = report.read_dvfs(DVFS, ["cycle", "field"])
    aged = [corner for corner in load_corners().values() if corner.aged]
    derates = [sense(name, "sa_inv_1", "cell_rise", value, 0.05)
               for name in ("tt_025C_1v20_dvfs_field_s3", "tt_025C_1v80_dvfs_field_s4",
                            "tt_025C_1v20_5y_w98_in0") for value in order]
    rows = report.guard_rows(derates, aged, {"field": found["field"]})
    assert rows == [["field", "sa_inv_1", "cell_rise", "1.0800", "1.0800", "1.0800"]]
    # a profile whose corners are not all built gives no row
    assert report.guard_rows(derates[:2], aged, {"field": found["field"]}) == []
