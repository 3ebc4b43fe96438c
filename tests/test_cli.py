import pytest

import serviceage.cli as cli
from serviceage.config import ConfigError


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
                            "synth", "paths", "ring"]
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
    ("check:three-state-disable:sa_ebufn_2/cell_fall/tt_025C_1v80", "the cell sa_ebufn_2"),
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
    assert message.startswith("serviceage libs: kit 'nokit' has no folder config/nokit or cells/nokit")
    assert "\n" not in message and "sky130" in message


def test_the_default_kit_reads_its_own_folder(monkeypatch):
    from serviceage import config
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    cli.main(["libs"])
    assert config.KIT == "sky130"
    assert config.kit_file("cells.toml") == config.ROOT / "config" / "sky130" / "cells.toml"
    assert cli.load_cells()[1]["sa_inv_1"].netlist == config.ROOT / "cells/sky130/sa_inv_1.spice"
