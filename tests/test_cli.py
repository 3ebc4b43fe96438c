import dataclasses
import functools
import re
from types import SimpleNamespace
from pathlib import Path

import pytest

import serviceage.cli as cli
from serviceage.config import ROOT, ConfigError

CASES = Path(__file__).parent / "cases"
SAMPLE = ["sa_inv_1", "sa_inv_4", "sa_buf_1", "sa_nand2_1", "sa_nor3_1", "sa_ebufn_1"]
W95 = "tt_025C_1v20_5y_w95_in0"
W95_IN1 = "tt_025C_1v20_5y_w95_in1"


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, so that no test writes into the project's build."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def one_line(stop):
    message = str(stop.value.code)
    assert "\n" not in message and "Traceback" not in message
    return message


def recording_stages(monkeypatch, failing=None):
    ran = []

    def stage(name):
        def handler(args):
            ran.append(name)
            if name == failing:
                raise ConfigError("config/sky130/cells.toml:3:1: a planted error")
        return handler

    stages = [(name, stage(name), values) for name, _, values in cli.LIBS_STAGES]
    monkeypatch.setattr(cli, "LIBS_STAGES", stages)
    return ran


def test_libs_runs_every_stage_in_order_and_times_each(monkeypatch, capsys):
    ran = recording_stages(monkeypatch)
    cli.main(["libs"])
    assert cli.AGED_SAMPLE is None
    names = [name for name, _, _ in cli.LIBS_STAGES]
    assert ran == names == ["sweep", "vt", "shift-proof", "stress", "stress-classes", "netlist",
                            "characterise", "liberty", "derate", "derate-sense",
                            "derate-magnitude", "slew-axis", "input-cap", "three-state",
                            "enable-history",
                            "synth", "paths", "ring", "dvfs"]
    printed = [line.split(":")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == [f"stage {name}" for name in names]


def test_libs_stops_at_a_failing_stage_and_names_it(monkeypatch):
    ran = recording_stages(monkeypatch, failing="characterise")
    with pytest.raises(SystemExit) as stop:
        cli.main(["libs"])
    assert ran[-1] == "characterise" and "liberty" not in ran
    assert str(stop.value.code) == ("serviceage libs: stage characterise: "
                                    "config/sky130/cells.toml:3:1: a planted error")


def test_aged_sample_is_read_from_the_cells_file_and_cleared(monkeypatch):
    seen = []
    stages = [("characterise", lambda args: seen.append(cli.AGED_SAMPLE), {})]
    monkeypatch.setattr(cli, "LIBS_STAGES", stages)
    cli.main(["libs", "--aged-sample"])
    assert seen == [["sa_inv_1", "sa_inv_4", "sa_buf_1", "sa_nand2_1", "sa_nor3_1", "sa_ebufn_1"]]
    assert cli.AGED_SAMPLE is None


def test_the_sample_builds_every_cell_at_its_full_corners(monkeypatch):
    _, cells, _ = cli.load_cells()
    corners = cli.load_corners()
    seen = {}

    def stage(args):
        for name in ("tt_025C_1v20", "tt_025C_1v20_5y_w98_in0", "tt_025C_1v20_5y_w95_in0"):
            seen[name] = [cell.name for cell in cli.at_corner(list(cells.values()), corners[name])]

    monkeypatch.setattr(cli, "LIBS_STAGES", [("characterise", stage, {})])
    cli.main(["libs", "--aged-sample"])
    assert seen["tt_025C_1v20"] == seen["tt_025C_1v20_5y_w98_in0"] == list(cells)
    assert "sa_a22oi_1" not in seen["tt_025C_1v20_5y_w95_in0"]
    assert "sa_mux2_1" not in seen["tt_025C_1v20_5y_w95_in0"]
    assert cli.AGED_FULL == ()


def test_the_sample_leaves_out_the_corners_it_does_not_list(monkeypatch, capsys):
    _, cells, _ = cli.load_cells()
    corners = cli.load_corners()
    seen = {}

    def stage(args):
        for name in ("tt_025C_1v20_5y_w98_in1", "tt_025C_1v20_5y_w95_in1"):
            seen[name] = [cell.name for cell in cli.at_corner(list(cells.values()), corners[name])]
        seen["built"] = [corner.name for corner in cli.built_corners(
            [corners["tt_025C_1v20"], corners["tt_025C_1v20_5y_w95_in1"]], "liberty")]

    monkeypatch.setattr(cli, "LIBS_STAGES", [("liberty", stage, {})])
    cli.main(["libs", "--aged-sample"])
    assert seen["tt_025C_1v20_5y_w98_in1"] == list(cells)
    assert seen["tt_025C_1v20_5y_w95_in1"] == []
    assert seen["built"] == ["tt_025C_1v20"]
    assert ("liberty: tt_025C_1v20_5y_w95_in1 is left to the full build"
            in capsys.readouterr().out)
    assert cli.AGED_CORNERS == ()


def test_the_full_build_leaves_out_no_corner():
    corners = list(cli.load_corners().values())
    assert cli.built_corners(corners, "liberty") == corners


@pytest.mark.parametrize("key, value, words", [
    ("full_corners", ["tt_025C_1v20"], "full_corners of config/sky130/cells.toml must name aged"),
    ("full_corners", ["tt_025C_1v20_5y_w95_in1"], "full_corners of config/sky130/cells.toml must name aged"),
    ("corners", ["tt_025C_1v80"], "corners of config/sky130/cells.toml must name aged corners"),
    ("corners", [], "corners of config/sky130/cells.toml must name aged corners"),
    ("corners", "tt_025C_1v20_5y_w98_in0", "corners of config/sky130/cells.toml must name aged corners"),
])
def test_a_sample_corner_that_is_not_aged_or_not_built_is_refused(monkeypatch, key, value, words):
    data, cells, axes = cli.load_cells()
    data = dict(data, aged_sample=dict(data["aged_sample"], **{key: value}))
    monkeypatch.setattr(cli, "load_cells", lambda: (data, cells, axes))
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    with pytest.raises(SystemExit, match=words):
        cli.main(["libs", "--aged-sample"])
    assert cli.AGED_SAMPLE is None


# ROWS THAT LEAVE PARTS OUT

def pending_file(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}   -50.0 % a planted case for the test\n" for row in rows))
    return path


def test_disable_rows_leave_out_their_corner_only(tmp_path):
    corners = cli.load_corners()
    pending = pending_file(tmp_path,
                           "check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v80",
                           "check:three-state-disable:sa_ebufn_1/cell_rise/tt_025C_1v20")
    assert cli.disable_left_out(corners["tt_025C_1v80"], pending) == {
        "sa_ebufn_1": {("three_state_disable", "cell_fall")}}
    assert cli.disable_left_out(corners["tt_025C_1v20"], pending) == {
        "sa_ebufn_1": {("three_state_disable", "cell_rise")}}
    assert cli.disable_left_out(corners["tt_025C_1v20_5y_w98_in0"], pending) == {}


def test_a_row_of_the_other_kit_is_read_and_leaves_this_kit_whole(tmp_path):
    # one pending list serves both kits, so sky130's stages read an sg13g2 row without a word
    corners = cli.load_corners()
    pending = pending_file(tmp_path,
                           "check:three-state-disable:sa_ebufn_2/cell_rise/typ_1p20V_25C")
    assert cli.disable_left_out(corners["tt_025C_1v20"], pending) == {}
    assert cli.listed_items("three-state-disable", ("cell", "table", "corner"), pending) == [
        {"cell": "sa_ebufn_2", "table": "cell_rise", "corner": "typ_1p20V_25C"}]


@pytest.mark.parametrize("check", ["derate-sense", "derate-magnitude"])
def test_derate_rows_leave_out_their_corner_only(tmp_path, check):
    corners = cli.load_corners()
    pending = pending_file(
        tmp_path, f"check:{check}:sa_inv_1/A/negative_unate/cell_fall/tt_025C_1v20_5y_w98_in0")
    assert cli.derate_left_out(corners["tt_025C_1v20_5y_w98_in0"], pending) == {
        ("sa_inv_1", "A", "negative_unate", "cell_fall")}
    assert cli.derate_left_out(corners["tt_025C_1v20_5y_w95_in0"], pending) == set()


@pytest.mark.parametrize("row, words", [
    ("check:three-state-disable:sa_ebufn_1/cell_fall", "is not CELL/TABLE/CORNER"),
    ("check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v80/x", "is not CELL/TABLE/CORNER"),
    ("check:three-state-disable:sa_ebufn_1/fall_transition/tt_025C_1v80", "the table fall_transition"),
    ("check:three-state-disable:sa_ebufn_9/cell_fall/tt_025C_1v80", "the cell sa_ebufn_9"),
    ("check:three-state-disable:sa_ebufn_2/cell_fall/tt_025C_1v80",
     "names the cell sa_ebufn_2 at a corner of sky130, which has no such cell"),
    ("check:three-state-disable:sa_ebufn_1/cell_fall/typ_1p20V_25C",
     "names the cell sa_ebufn_1 at a corner of sg13g2, which has no such cell"),
    ("check:three-state-disable:sa_ebufn_1/cell_fall/nokit_025C_1v80", "the corner nokit_025C_1v80"),
])
def test_a_garbled_disable_row_is_refused(tmp_path, row, words):
    with pytest.raises(cli.ServiceageError, match=words):
        cli.disable_left_out(cli.load_corners()["tt_025C_1v80"], pending_file(tmp_path, row))


def test_a_listed_disable_table_leaves_its_derate_out(tmp_path):
    corners = cli.load_corners()
    pending = pending_file(
        tmp_path, "check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v20_5y_w98_in0")
    assert cli.derate_left_out(corners["tt_025C_1v20_5y_w98_in0"], pending) == {
        ("sa_ebufn_1", "TE_B", "positive_unate", "cell_fall")}
    assert cli.derate_left_out(corners["tt_025C_1v20_5y_w95_in0"], pending) == set()


@pytest.mark.parametrize("check", ["derate-sense", "derate-magnitude"])
def test_a_garbled_derate_row_is_refused(tmp_path, check):
    pending = pending_file(tmp_path, f"check:{check}:sa_inv_1/A/unate/cell_fall/"
                           "tt_025C_1v20_5y_w98_in0")
    with pytest.raises(cli.ServiceageError, match="the sense unate"):
        cli.derate_left_out(cli.load_corners()["tt_025C_1v20_5y_w98_in0"], pending)


def test_left_out_comments_name_only_the_library_s_cells():
    _, cells, _ = cli.load_cells()
    left_out = {"sa_ebufn_1": {("three_state_disable", "cell_fall")}}
    assert cli.left_out_comments(left_out, [cells["sa_inv_1"]]) == []
    assert cli.left_out_comments(left_out, [cells["sa_inv_1"], cells["sa_ebufn_1"]]) == [
        "Left out while signoff/pending lists their check as missed: sa_ebufn_1 "
        "three_state_disable cell_fall with its transition."]


def test_check_stages_run_with_the_values_the_chain_gives(monkeypatch):
    # the chain passes no --cell or --corner; the checks must not need them
    from serviceage.checks import derate_sense
    monkeypatch.setattr(derate_sense, "judge", lambda *args: [])
    values = dict(name_values for name_values in
                  [(name, values) for name, _, values in cli.LIBS_STAGES])["derate-sense"]
    with pytest.raises(SystemExit, match="found no aged corner to judge"):
        cli.command_check(cli.argparse.Namespace(**values))


def test_the_report_refuses_a_garbled_sample_as_the_chain_does(monkeypatch):
    data, cells, axes = cli.load_cells()
    data = dict(data, aged_sample=dict(data["aged_sample"], full_corners="w98"))
    monkeypatch.setattr(cli, "load_cells", lambda: (data, cells, axes))
    with pytest.raises(SystemExit, match="report --aged-sample: .aged_sample. full_corners"):
        cli.main(["report", "--aged-sample"])


# KITS

def test_a_kit_without_its_folders_stops_in_one_line(monkeypatch):
    ran = recording_stages(monkeypatch)
    with pytest.raises(SystemExit) as stop:
        cli.main(["--kit", "nokit", "libs"])
    assert ran == []
    message = str(stop.value.code)
    assert message.startswith("serviceage libs: kit 'nokit' has no folder config/nokit; the kits "
                              "are sg13g2, sky130")
    assert "\n" not in message


def test_the_default_kit_reads_its_own_folder(monkeypatch):
    from serviceage import config
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    cli.main(["libs"])
    assert config.KIT == "sky130"
    assert config.kit_file("cells.toml") == config.ROOT / "config" / "sky130" / "cells.toml"
    assert cli.load_cells()[1]["sa_inv_1"].netlist == config.ROOT / "cells/sky130/sa_inv_1.spice"


# SAMPLE RECORD

def record_sample(monkeypatch):
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    cli.main(["libs", "--aged-sample"])


def test_the_sample_is_recorded_and_a_full_build_removes_the_record(monkeypatch, build):
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    cli.main(["libs", "--aged-sample"])
    record = cli.read_toml(build / "sample.toml")
    assert record["kit"] == "sky130" and record["cells"] == SAMPLE
    assert "tt_025C_1v20_5y_w98_in1" in record["full_corners"] and W95_IN1 not in record["corners"]
    cli.main(["libs"])
    assert not (build / "sample.toml").exists()


def test_characterise_alone_builds_the_recorded_sample(monkeypatch, build):
    from serviceage import characterise
    record_sample(monkeypatch)
    pairs = []
    monkeypatch.setattr(characterise, "characterise",
                        lambda chosen, *args, **kwargs: pairs.extend(chosen) or [])
    cli.main(["characterise"])
    built = {}
    for cell, corner in pairs:
        built.setdefault(corner.name, []).append(cell.name)
    assert sorted(built[W95]) == sorted(SAMPLE)
    assert len(built["tt_025C_1v20_5y_w98_in0"]) == 8 and W95_IN1 not in built
    assert cli.AGED_SAMPLE is None


def test_paths_alone_leaves_out_the_corners_of_the_recorded_sample(monkeypatch, build, capsys):
    from serviceage.studies.paths import gate
    record_sample(monkeypatch)
    timed = []
    monkeypatch.setattr(gate, "run", lambda corners, *args, **kwargs: timed.extend(corners) or [])
    monkeypatch.setattr(gate, "report", lambda rows: 0)
    monkeypatch.setattr(gate, "ways", lambda *args: [])
    cli.main(["paths"])
    names = [corner.name for corner in timed]
    assert "tt_025C_1v20_5y_w98_in1" in names and W95 not in names and W95_IN1 not in names
    assert f"timed paths: {W95} is left to the full build" in capsys.readouterr().out


def test_derate_alone_leaves_out_the_corners_of_the_recorded_sample(monkeypatch, build, capsys):
    from serviceage import derate
    record_sample(monkeypatch)
    seen = {}

    def write_derates(corner, fresh, cells, *args, **kwargs):
        seen[corner.name] = [cell.name for cell in cells]
        return "csv", "tcl", [], {}

    monkeypatch.setattr(derate, "write_derates", write_derates)
    monkeypatch.setattr(cli, "derate_left_out", lambda corner: set())
    cli.main(["derate"])
    assert sorted(seen[W95]) == sorted(SAMPLE) and W95_IN1 not in seen
    assert f"derate: {W95_IN1} is left to the full build" in capsys.readouterr().out


def test_without_a_record_a_stage_builds_every_corner(monkeypatch):
    from serviceage import characterise
    pairs = []
    monkeypatch.setattr(characterise, "characterise",
                        lambda chosen, *args, **kwargs: pairs.extend(chosen) or [])
    cli.main(["characterise", "--corner", W95_IN1])
    assert len(pairs) == 8


@pytest.mark.parametrize("old, new, words", [
    ('"sa_ebufn_1"]', '"sa_mux2_1"]', "records another sample than .aged_sample. of "
                                      "config/sky130/cells.toml; run `serviceage libs "
                                      "--aged-sample` again"),
    ('kit = "sky130"', 'kit = "nokit"', "records a sample of the kit 'nokit', not 'sky130'; "
                                        "pass --kit nokit"),
    ("cells = [", "cells = [[", r"sample.toml:\d+:\d+: "),
    ('kit = "sky130"\n', "", "the file lacks kit"),
])
def test_a_record_that_differs_or_is_garbled_stops_a_stage(monkeypatch, build, old, new, words):
    record_sample(monkeypatch)
    path = build / "sample.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    ran = recording_stages(monkeypatch)
    monkeypatch.setattr(cli, "command_paths", lambda args: ran.append("paths"))
    with pytest.raises(SystemExit) as stop:
        cli.main(["paths"])
    assert ran == []
    message = one_line(stop)
    assert message.startswith("serviceage paths: ")
    assert re.search(words, message), message


def report_parts(monkeypatch):
    from serviceage import report
    seen = {}

    def gather(build, corners, cells, three_state, timed, summary, *args, profiles=(),
               model=None):
        seen.update(corners=[corner.name for corner in corners], timed=timed, summary=summary,
                    profiles=profiles)
        return SimpleNamespace()

    def gather_kit(build, corners, cells, three_state, summary, *args):
        seen.setdefault("others", []).append((build, [corner.name for corner in corners],
                                              summary))

    monkeypatch.setattr(report, "gather", gather)
    monkeypatch.setattr(report, "gather_kit", gather_kit)
    monkeypatch.setattr(report, "add_kit", lambda parts, other: parts)
    monkeypatch.setattr(report, "write", lambda *args: "report.md")
    monkeypatch.setattr(report, "revision", lambda: "abc")
    return seen


def test_the_report_reads_the_record_with_or_without_its_flag(monkeypatch, build):
    record_sample(monkeypatch)
    cli.main(["--kit", "sg13g2", "libs", "--aged-sample"])
    seen = report_parts(monkeypatch)
    cli.main(["report"])
    alone = {**seen, "others": list(seen["others"])}
    seen["others"].clear()
    cli.main(["report", "--aged-sample"])
    assert alone == seen
    assert seen["summary"] == build / "signoff" / "serviceage-sample" / "report.json"
    # sg13g2's sample: the fresh corner and w98 alone, judged by its own signoff run
    assert seen["others"] == [(build / "sg13g2", ["typ_1p20V_25C", "typ_1p20V_25C_5y_w98_in0"],
                               build / "signoff" / "serviceage_sg13g2-sample" / "report.json")]
    assert W95_IN1 not in seen["corners"] and W95 in seen["corners"] and W95 not in seen["timed"]


def test_the_report_of_sg13g2_reads_sky130_as_its_further_kit(monkeypatch, build):
    seen = report_parts(monkeypatch)
    cli.main(["--kit", "sg13g2", "report"])
    assert seen["summary"] == build / "signoff" / "serviceage_sg13g2-full" / "report.json"
    assert seen["corners"][0] == "typ_1p20V_25C"
    assert seen["others"] == [(build, [corner for corner in cli.load_corners()],
                               build / "signoff" / "serviceage-full" / "report.json")]


def test_the_report_s_flag_needs_every_kit_s_sample(monkeypatch, build):
    record_sample(monkeypatch)
    report_parts(monkeypatch)
    with pytest.raises(SystemExit) as stop:
        cli.main(["report", "--aged-sample"])
    assert "sg13g2/sample.toml is missing, so this build is the full one" in one_line(stop)


def test_the_report_s_flag_on_a_full_build_is_refused(monkeypatch):
    seen = report_parts(monkeypatch)
    with pytest.raises(SystemExit) as stop:
        cli.main(["report", "--aged-sample"])
    assert one_line(stop).startswith("serviceage report --aged-sample: ")
    assert "sample.toml is missing, so this build is the full one" in str(stop.value.code)
    assert seen == {}
    cli.main(["report"])
    assert seen["summary"].parent.name == "serviceage-full" and W95_IN1 in seen["corners"]


# THE PROJECT'S ROOT

@pytest.mark.parametrize("folder", ["elsewhere", "config"])
def test_a_command_away_from_the_project_s_root_stops(monkeypatch, tmp_path, folder):
    ran = recording_stages(monkeypatch)
    place = tmp_path if folder == "elsewhere" else ROOT / folder
    monkeypatch.chdir(place)
    with pytest.raises(SystemExit) as stop:
        cli.main(["libs"])
    assert ran == []
    assert one_line(stop) == (
        f"serviceage libs: the current folder {place.resolve()} is not the root of the project "
        f"{ROOT}, whose config/ and cells/ this package reads; run it from {ROOT}, or install "
        "the copy's own package (pip install -e .)")


def test_a_command_at_the_project_s_root_runs(monkeypatch):
    ran = recording_stages(monkeypatch)
    cli.main(["libs"])
    assert ran[0] == "sweep"


# JOBS AND CTRL-C

@pytest.mark.parametrize("command", ["sweep", "stress", "characterise", "paths", "ring"])
@pytest.mark.parametrize("jobs", ["0", "-3"])
def test_jobs_below_one_are_refused(monkeypatch, command, jobs):
    for name in ("command_sweep", "command_stress", "command_characterise", "command_paths",
                 "command_ring"):
        monkeypatch.setattr(cli, name, lambda args: pytest.fail("the stage ran"))
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--jobs", jobs])
    assert one_line(stop) == f"serviceage {command}: --jobs {jobs} must be 1 or more"


def test_one_job_is_taken(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "command_ring", lambda args: seen.append(args.jobs))
    cli.main(["ring", "--jobs", "1"])
    assert seen == [1]


def test_ctrl_c_stops_with_one_line_and_130(monkeypatch, capsys):
    def interrupted(args):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "LIBS_STAGES", [("characterise", interrupted, {})])
    with pytest.raises(SystemExit) as stop:
        cli.main(["libs"])
    assert stop.value.code == 130
    assert capsys.readouterr().err == "serviceage libs: stopped by Ctrl-C\n"
    assert cli.AGED_SAMPLE is None


# PENDING ROWS

def test_a_pending_row_naming_an_unknown_corner_gives_its_line(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open rows\n\n"
                       "check:three-state-disable:sa_ebufn_1/cell_fall/tt_025C_1v80   -50.0 % a case\n"
                       "check:three-state-disable:sa_ebufn_1/cell_rise/nokit_025C_1v80   -50.0 % a case\n")
    with pytest.raises(cli.ServiceageError) as error:
        cli.disable_left_out(cli.load_corners()["tt_025C_1v80"], pending)
    assert str(error.value) == (f"{pending}:4: row check:three-state-disable:sa_ebufn_1/cell_rise/"
                                "nokit_025C_1v80 names the corner nokit_025C_1v80, which does "
                                "not exist")


# WORKLOADS AND CELL FILES

@pytest.mark.parametrize("name, words", [
    ("workloads_negative_shift.csv", "workloads_negative_shift.csv:4: aggressive_mV -34.8 is not "
                                     "a shift of 0 mV or more"),
    ("workloads_nan_shift.csv", "workloads_nan_shift.csv:5: complementary_mV nan is not a shift "
                                "of 0 mV or more"),
    ("workloads_repeated_row.csv", "workloads_repeated_row.csv:6: workload 95 repeats the row of "
                                   "line 4"),
])
def test_a_bad_workload_row_stops_stress_with_its_line(monkeypatch, name, words):
    from serviceage.bti import model, stress
    monkeypatch.setattr(model, "load_workloads",
                        functools.partial(model.load_workloads, CASES / "bti" / name))
    monkeypatch.setattr(stress, "stress_all", lambda *args, **kwargs: pytest.fail("stress ran"))
    with pytest.raises(SystemExit) as stop:
        cli.main(["stress"])
    message = one_line(stop)
    assert message.startswith("serviceage stress: ") and message.endswith(words)


@pytest.mark.parametrize("old, new, words", [
    ("w=0.65", "w=0.66", "sa_inv_1.spice:3: XMN0 has W/L 0.66/0.15 um, which "
                         "config/sky130/devices.toml does not sweep for sky130_fd_pr__nfet_01v8 "
                         "(0.42/0.15, 0.52/0.15, 0.65/0.15, 1/0.15)"),
    ("VPWR Y", "VPWR Z", "sa_inv_1.spice:2: .subckt sa_inv_1 has ports A VGND VNB VPB VPWR Z, "
                         "where [cell.sa_inv_1] of config/sky130/cells.toml and the power pins "
                         "give A Y VGND VNB VPB VPWR (Y is missing, Z is not a pin)"),
])
def test_a_cell_file_off_its_config_stops_netlist(monkeypatch, tmp_path, old, new, words):
    data, cells, axes = cli.load_cells()
    netlist = tmp_path / "sa_inv_1.spice"
    text = cells["sa_inv_1"].netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    cells = dict(cells, sa_inv_1=dataclasses.replace(cells["sa_inv_1"], netlist=netlist))
    monkeypatch.setattr(cli, "load_cells", lambda: (data, cells, axes))
    with pytest.raises(SystemExit) as stop:
        cli.main(["netlist", "--cell", "sa_inv_1", "--corner", "tt_025C_1v80"])
    message = one_line(stop)
    assert message.startswith(f"serviceage netlist: {tmp_path}/") and message.endswith(words)
