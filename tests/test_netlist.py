import dataclasses
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from serviceage.bti.stress import read_stress, write_stress
from serviceage.characterise import characterise
from serviceage.config import ROOT, Axes, load_cells, load_corners, load_devices
from serviceage.liberty.header import read_header
from serviceage.netlist import NetlistError, check_cell, current_netlist, write_netlists

CASES = Path(__file__).parent / "cases"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v20_5y_w98_in0"


@pytest.fixture
def project(tmp_path):
    """sa_inv_1 from a copy of its cell file, with a build folder of its own."""
    data, cells, _ = load_cells()
    source = tmp_path / "cells" / "sa_inv_1.spice"
    source.parent.mkdir()
    shutil.copy(ROOT / "cells" / "sky130" / "sa_inv_1.spice", source)
    cell = dataclasses.replace(cells["sa_inv_1"], netlist=source)
    corners = load_corners()
    build = tmp_path / "build"
    stress = build / "stress" / AGED / "sa_inv_1.csv"
    write_stress(stress, corners[AGED], cell, read_stress(CASES / "stress" / "good.csv"))
    return SimpleNamespace(cell=cell, fresh=corners[FRESH], aged=corners[AGED], build=build,
                           stress=stress, devices=load_devices(), data=data)


def netlists(project):
    return write_netlists([project.cell], [project.fresh, project.aged], project.build,
                          devices=project.devices)


def change_cell(project):
    with open(project.cell.netlist, "a") as handle:
        handle.write("* a changed cell\n")


def test_netlists_from_the_current_files_pass(project):
    fresh, aged = netlists(project)
    assert current_netlist(project.cell, project.fresh, project.build) == fresh
    assert current_netlist(project.cell, project.aged, project.build) == aged


def test_netlist_text_changes_by_comment_lines_only(project):
    fresh, aged = netlists(project)
    body = project.cell.netlist.read_text().splitlines()
    lines = fresh.read_text().splitlines()
    assert [line for line in lines if not line.startswith("*")] == \
        [line for line in body if not line.startswith("*")]
    assert "* cell sha256 " in lines[1] and lines[1].endswith(f"({project.cell.netlist})")
    assert sum(line.startswith(("* cell sha256", "* stress sha256"))
               for line in aged.read_text().splitlines()[:4]) == 2


def test_changed_cell_file_stops_a_fresh_corner(project):
    fresh, _ = netlists(project)
    change_cell(project)
    with pytest.raises(NetlistError, match=f"{fresh} was written from another "
                                           f".*sa_inv_1.spice; run `serviceage netlist` again"):
        current_netlist(project.cell, project.fresh, project.build)


def test_changed_cell_file_stops_an_aged_corner_at_its_stress_file(project):
    netlists(project)
    change_cell(project)
    words = (f"{project.stress} was made from another .*sa_inv_1.spice; run `serviceage stress` "
             "again")
    with pytest.raises(NetlistError, match=words):
        current_netlist(project.cell, project.aged, project.build)
    # nor will the netlist stage take that stress file
    with pytest.raises(NetlistError, match=words):
        netlists(project)

    # a stress file made again lets the netlist stage write current netlists
    write_stress(project.stress, project.aged, project.cell,
                 read_stress(CASES / "stress" / "good.csv"))
    _, aged = netlists(project)
    assert current_netlist(project.cell, project.aged, project.build) == aged


def test_changed_stress_file_stops_an_aged_corner(project):
    _, aged = netlists(project)
    rows = read_stress(CASES / "stress" / "good.csv")
    write_stress(project.stress, project.aged, project.cell,
                 [dict(rows[0], shift_mV=20.0), rows[1]])
    with pytest.raises(NetlistError, match=f"{aged} was written from another {project.stress}; "
                                           "run `serviceage netlist` again"):
        current_netlist(project.cell, project.aged, project.build)


@pytest.mark.parametrize("corner", [FRESH, AGED])
def test_netlist_without_digests_stops(project, corner):
    netlists(project)
    path = project.build / corner / "sa_inv_1.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if " sha256 " not in line) + "\n")
    with pytest.raises(NetlistError, match=f"{path} records no digest of .*; run `serviceage "
                                           "netlist` again"):
        current_netlist(project.cell, load_corners()[corner], project.build)


def test_stress_file_without_digest_is_refused(project):
    shutil.copy(CASES / "stress" / "good.csv", project.stress)
    with pytest.raises(NetlistError, match=f"{project.stress} records no digest of "
                                           ".*sa_inv_1.spice; run `serviceage stress` again"):
        netlists(project)


def test_missing_files_are_named(project):
    with pytest.raises(NetlistError, match="no such file; `serviceage netlist` writes it"):
        current_netlist(project.cell, project.fresh, project.build)
    netlists(project)
    project.stress.unlink()
    with pytest.raises(NetlistError, match=f"{project.stress}: no such file; `serviceage stress`"):
        current_netlist(project.cell, project.aged, project.build)


# CELL FILES AGAINST THE CONFIGURATION

def edit_cell(project, old, new):
    text = project.cell.netlist.read_text()
    assert old in text
    project.cell.netlist.write_text(text.replace(old, new))


def test_the_kit_s_cells_pass_the_cell_check():
    devices = load_devices()
    for cell in load_cells()[1].values():
        check_cell(cell, devices)


@pytest.mark.parametrize("old, new, words", [
    (" Y\n", " Z\n", r"\(Y is missing, Z is not a pin\)"),
    (" Y\n", " y\n", r"\(Y is missing, y is not a pin\)"),
    (" Y\n", "\n", r"VPWR, where .* \(Y is missing\)"),
    (" Y\n", " Y A\n", r"\(A is repeated\)"),
    (" Y\n", " Y EN\n", r"\(EN is not a pin\)"),
    (" VPB ", " VPB2 ", r"\(VPB is missing, VPB2 is not a pin\)"),
])
def test_ports_off_the_config_s_pins_are_refused(project, old, new, words):
    edit_cell(project, old, new)
    with pytest.raises(NetlistError, match=r"sa_inv_1.spice:2: .subckt sa_inv_1 has ports .*"
                                           + words):
        netlists(project)


@pytest.mark.parametrize("old, new, words", [
    ("w=0.65", "w=0.66", "XMN0 has W/L 0.66/0.15 um, which config/sky130/devices.toml does not "
                         "sweep for sky130_fd_pr__nfet_01v8"),
    ("w=0.65", "w=0.64", "XMN0 has W/L 0.64/0.15 um"),
    ("w=1.0 l=0.15", "w=1.0 l=0.16", "XMP0 has W/L 1/0.16 um"),
    ("pfet_01v8_hvt", "pfet_01v8_lvt", r"XMP0 has W/L 1/0.15 um, .*pfet_01v8_lvt \(0.42/0.35"),
    ("pfet_01v8_hvt", "pfet_01v8_mvt", "XMP0 is a sky130_fd_pr__pfet_01v8_mvt, which "
                                       "config/sky130/devices.toml does not sweep"),
])
def test_a_size_or_device_that_is_not_swept_is_refused(project, old, new, words):
    edit_cell(project, old, new)
    with pytest.raises(NetlistError, match=r"sa_inv_1.spice:\d: " + words):
        netlists(project)


def test_a_bad_cell_stops_the_stage_before_any_netlist_is_written(project):
    _, cells, _ = load_cells()
    edit_cell(project, "w=0.65", "w=0.66")
    with pytest.raises(NetlistError, match="XMN0 has W/L 0.66/0.15"):
        write_netlists([cells["sa_buf_1"], project.cell], [project.fresh], project.build,
                       devices=project.devices)
    assert not (project.build / FRESH).exists()


# STAGES

def small_axes():
    return {"1v80": Axes([0.05, 0.5], slew_points=2, load_points=2)}


def test_changed_cell_file_stops_characterise_in_one_line(project, monkeypatch):
    import serviceage.cli as cli
    import serviceage.spice.runner as runner
    netlists(project)
    change_cell(project)
    _, cells, axes = load_cells()
    monkeypatch.setattr(cli, "load_cells",
                        lambda: (project.data, {**cells, "sa_inv_1": project.cell}, axes))
    monkeypatch.setattr(cli, "BUILD", project.build)
    monkeypatch.setattr(runner, "Parallel", lambda *args, **kwargs: pytest.fail("a deck ran"))
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--cell", "sa_inv_1", "--corner", FRESH])
    netlist = project.build / FRESH / "sa_inv_1.spice"
    assert stop.value.code == (f"serviceage characterise: {netlist} was written from another "
                               f"{project.cell.netlist}; run `serviceage netlist` again")


@pytest.mark.slow
def test_unchanged_cell_file_characterises(project):
    netlists(project)
    header = read_header(project.data["kit_header"])
    cell = dataclasses.replace(project.cell, loads_pf=[0.0005, 0.05])
    written = characterise([(cell, project.fresh)], small_axes(), header, project.build,
                           project.build / "tables", build_dir=project.build, jobs=1)
    tables = json.loads(written[0].read_text())
    assert len(tables["slews_ns"]) == len(tables["loads_pf"]) == 2
    assert all(value > 0 for row in tables["arcs"][0]["cell_rise"] for value in row)


def test_changed_cell_file_stops_grid_study_and_input_cap(project):
    from serviceage.checks import input_cap
    from serviceage.studies.grid import grid_study
    netlists(project)
    change_cell(project)
    header = read_header(project.data["kit_header"])
    with pytest.raises(NetlistError, match="run `serviceage netlist` again"):
        grid_study([project.cell], project.fresh, small_axes(), header, project.build,
                   project.build / "tables", project.build / "grid", build_dir=project.build)
    with pytest.raises(NetlistError, match="run `serviceage netlist` again"):
        input_cap.run([project.cell], project.fresh, None, project.build, build_dir=project.build)
