import fcntl
import json
import os
import shutil
import sys

import pytest

import serviceage.cli as cli
import serviceage.stages as stages
from serviceage.config import ROOT

NAMES = ["sweep", "vt", "characterise", "liberty", "paths"]


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture
def chain(monkeypatch):
    """Five stages that each write one file of the build from the one before it, and a list of
    the stages that ran."""
    ran = []
    failing = set()
    half = set()

    def stage(index, name):
        def handler(args):
            ran.append(name)
            if name in half:
                (cli.BUILD / name).mkdir(parents=True, exist_ok=True)
                (cli.BUILD / name / "out.txt").write_text("half written\n")
            if name in failing or name in half:
                raise SystemExit("a planted failure")
            before = cli.BUILD / NAMES[index - 1] / "out.txt" if index else None
            text = (before.read_text() if before else "") + f"{name} {args.jobs}\n"
            (cli.BUILD / name).mkdir(parents=True, exist_ok=True)
            (cli.BUILD / name / "out.txt").write_text(text)
        return handler

    def run(jobs=None, names=NAMES, command="libs"):
        ran.clear()
        cli.run_stages([(name, stage(index, name), {"jobs": jobs})
                        for index, name in enumerate(NAMES) if name in names], command)
        return list(ran)

    run.failing = failing
    run.half = half
    run.ran = ran
    return run


def test_an_unchanged_rerun_skips_every_stage(chain, capsys, build):
    assert chain() == NAMES
    capsys.readouterr()
    assert chain() == []
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"stage {name}: unchanged since it last ran, skipped "
                       f"({build / 'stages.json'})" for name in NAMES]


@pytest.mark.parametrize("change", ["edited", "same size", "removed", "added"])
def test_a_changed_file_of_the_build_runs_the_chain_again(chain, build, change):
    chain()
    if change == "edited":
        (build / "liberty" / "out.txt").write_text("edited by hand\n")
    elif change == "same size":
        path = build / "liberty" / "out.txt"
        text = path.read_text()
        path.write_text(text.upper())
        assert len(text.upper()) == len(text) and text.upper() != text
    elif change == "removed":
        (build / "vt" / "out.txt").unlink()
    else:
        (build / "liberty" / "stray.lib").write_text("library (stray) { }\n")
    assert chain() == NAMES
    assert chain() == []


@pytest.mark.parametrize("place", ["cache/1.json", "runs/worker-1/a.out", "signoff/x/report.json",
                                   "matplotlib/fontlist.json", "stages_devices.json", ".lock",
                                   "report/report.md", "report/arcs_tt.png", "sg13g2/lib/a.lib",
                                   ".stages.json.1.part"])
def test_files_that_no_stage_reads_back_leave_the_chain_skipped(chain, build, place):
    chain()
    (build / place).parent.mkdir(parents=True, exist_ok=True)
    (build / place).write_text("written after the chain\n")
    assert chain() == []


def test_figures_below_report_are_read_back(chain, build):
    chain()
    (build / "report" / "vt").mkdir(parents=True)
    (build / "report" / "vt" / "figure.png").write_text("a figure\n")
    assert chain() == NAMES


def test_a_changed_setting_runs_the_chain_again(chain):
    chain(jobs=None)
    assert chain(jobs=3) == NAMES
    assert chain(jobs=3) == []


def test_a_failed_stage_runs_again_after_those_before_it(chain, build):
    chain.failing.add("liberty")
    with pytest.raises(SystemExit, match="stage liberty: a planted failure"):
        chain()
    assert chain.ran == NAMES[:4]
    with pytest.raises(SystemExit):
        chain()
    assert chain.ran == ["liberty"]
    chain.failing.clear()
    assert chain() == ["liberty", "paths"]
    assert chain() == []


def test_a_stage_that_changed_the_build_and_failed_runs_the_chain_again(chain, build):
    chain()
    (build / "liberty" / "out.txt").write_text("edited by hand\n")
    chain.half.add("characterise")
    with pytest.raises(SystemExit):
        chain()
    assert chain.ran == NAMES[:3]
    chain.half.clear()
    assert chain() == NAMES


@pytest.mark.parametrize("text", ["", "{not json", "[]", '{"inputs": "x"}',
                                  '{"inputs": "x", "stages": ["sweep"], "files": {"a": [1]}}'])
def test_a_garbled_record_runs_every_stage(chain, build, text):
    chain()
    (build / "stages.json").write_text(text)
    assert chain() == NAMES
    assert json.loads((build / "stages.json").read_text())["stages"] == NAMES


def test_a_record_of_other_stages_skips_only_the_common_start(chain, build):
    chain()
    record = json.loads((build / "stages.json").read_text())
    record["stages"] = ["sweep", "vt", "netlist"]
    (build / "stages.json").write_text(json.dumps(record))
    assert chain() == NAMES[2:]


def test_a_changed_tool_or_package_runs_the_chain_again(chain, monkeypatch):
    chain()
    found = stages.environment()
    monkeypatch.setattr(stages, "environment",
                        lambda: dict(found, tools=dict(found["tools"], yosys="Yosys 0.1")))
    assert chain() == NAMES
    monkeypatch.setattr(stages, "environment",
                        lambda: dict(found, packages=found["packages"][1:]))
    assert chain() == NAMES


def test_a_build_copied_to_another_place_skips_every_stage(chain, build, tmp_path, monkeypatch):
    chain()
    copy = tmp_path / "elsewhere" / "build"
    shutil.copytree(build, copy)
    for path in copy.rglob("*"):
        os.utime(path, ns=(1, 1))
    monkeypatch.setattr(cli, "BUILD", copy)
    assert chain() == []


# PROJECT AND KIT DIGESTS

def small_project(root):
    for name, text in [("config/sky130/cells.toml", "a = 1\n"), ("cells/sky130/x.spice", "*\n"),
                       ("serviceage/x.py", "x = 1\n"), ("tests/cases/t.csv", "a\n"),
                       ("doc/results.md", "# results\n"), ("tests/test_x.py", "\n"),
                       ("pyproject.toml", "[project]\n")]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


@pytest.mark.parametrize("name, counts", [
    ("config/sky130/cells.toml", True), ("cells/sky130/x.spice", True),
    ("serviceage/x.py", True), ("tests/cases/t.csv", True), ("pyproject.toml", True),
    ("config/bti.toml", True), ("doc/results.md", False), ("tests/test_x.py", False),
    ("serviceage/__pycache__/x.cpython-311.pyc", False)])
def test_the_project_digest_holds_what_a_stage_reads(tmp_path, name, counts):
    root = small_project(tmp_path / "project")
    before = stages.project_digest(root)
    (root / name).parent.mkdir(parents=True, exist_ok=True)
    with open(root / name, "a") as handle:
        handle.write("changed\n")
    assert (stages.project_digest(root) != before) is counts


def test_the_project_digest_does_not_depend_on_the_project_place(tmp_path):
    first = small_project(tmp_path / "one")
    second = small_project(tmp_path / "two" / "deeper")
    assert stages.project_digest(first) == stages.project_digest(second)


def test_a_file_the_kit_configuration_names_counts_by_its_content(tmp_path, monkeypatch):
    root = small_project(tmp_path / "project")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "header.lib").write_text("library (a) { }\n")
    monkeypatch.setenv("SA_TEST_KIT", str(kit))
    (root / "config/sky130/cells.toml").write_text(
        'kit_header = "$SA_TEST_KIT/header.lib"\n[lef]\nfiles = ["$SA_TEST_KIT/cells.lef"]\n')
    before = stages.kit_digest(root)
    assert stages.kit_digest(root) == before
    (kit / "header.lib").write_text("library (b) { }\n")
    after = stages.kit_digest(root)
    assert after != before
    (kit / "cells.lef").write_text("VERSION 5.8 ;\n")
    assert stages.kit_digest(root) != after


def test_an_unset_variable_in_the_kit_configuration_stops_with_the_file(tmp_path, monkeypatch):
    root = small_project(tmp_path / "project")
    monkeypatch.delenv("SA_TEST_KIT", raising=False)
    (root / "config/sky130/cells.toml").write_text('kit_header = "$SA_TEST_KIT/header.lib"\n')
    with pytest.raises(stages.config.ConfigError, match="SA_TEST_KIT is not set.*cells.toml"):
        stages.kit_digest(root)


def test_a_change_between_two_stages_by_another_hand_stops_the_record(chain, build,
                                                                      monkeypatch):
    chain()
    (build / "vt" / "out.txt").write_text("changed\n")
    completed = stages.StageRecord.completed

    def meddled(record, name):
        completed(record, name)
        if name == "vt":
            (build / "sweep" / "out.txt").write_text("written by another command\n")

    monkeypatch.setattr(stages.StageRecord, "completed", meddled)
    assert chain() == NAMES
    assert json.loads((build / "stages.json").read_text())["stages"] == []
    monkeypatch.setattr(stages.StageRecord, "completed", completed)
    assert chain() == NAMES
    assert chain() == []


def test_the_record_of_the_device_stages_leaves_that_of_the_chain(chain, build):
    chain()
    assert chain(names=NAMES[:2], command="devices") == NAMES[:2]
    assert (build / "stages_devices.json").is_file()
    assert chain() == []
    assert chain(names=NAMES[:2], command="devices") == []


def test_a_sample_build_after_the_full_one_runs_every_stage(build, monkeypatch):
    ran = []
    libs = [(name, lambda args, name=name: ran.append(name), {}) for name in NAMES]
    monkeypatch.setattr(cli, "LIBS_STAGES", libs)
    cli.main(["libs"])
    cli.main(["libs"])
    assert ran == NAMES
    cli.main(["libs", "--aged-sample"])
    assert ran == NAMES * 2
    cli.main(["libs"])
    assert ran == NAMES * 3


@pytest.mark.parametrize("change", ["ngspice", "python", "PDK_ROOT"])
def test_a_changed_simulator_python_or_kit_root_runs_the_chain_again(chain, monkeypatch, change):
    chain()
    if change == "ngspice":
        import serviceage.spice.runner as runner
        monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-0 planted")
    elif change == "python":
        monkeypatch.setattr(sys, "version", sys.version + " planted")
    else:
        monkeypatch.setenv("PDK_ROOT", os.environ["PDK_ROOT"].rstrip("/") + "/")
    assert chain() == NAMES
    assert chain() == []


# LOCK

def held(build, mode):
    build.mkdir(parents=True, exist_ok=True)
    handle = open(build / stages.LOCK, "a")
    fcntl.flock(handle, mode | fcntl.LOCK_NB)
    return handle


@pytest.mark.parametrize("mode, argv, words", [
    (fcntl.LOCK_SH, ["libs"], "in use by another serviceage command"),
    (fcntl.LOCK_EX, ["libs"], "in use by another serviceage command"),
    (fcntl.LOCK_SH, ["devices"], "in use by another serviceage command"),
    (fcntl.LOCK_EX, ["check", "slew-axis"], "in use by serviceage libs or devices"),
])
def test_the_chain_holds_its_build_alone(build, monkeypatch, mode, argv, words):
    monkeypatch.setattr(cli, "LIBS_STAGES", [])
    handle = held(build, mode)
    try:
        with pytest.raises(SystemExit) as stop:
            cli.main(argv)
    finally:
        handle.close()
    message = str(stop.value.code)
    assert words in message and str(build) in message and "\n" not in message


def test_other_commands_share_the_build(build, monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "command_check", lambda args: seen.append(args.what))
    handle = held(build, fcntl.LOCK_SH)
    try:
        cli.main(["check", "slew-axis"])
    finally:
        handle.close()
    assert seen == ["slew-axis"]


# KIT FILES NAMED WITHOUT A VARIABLE

def test_a_kit_file_or_folder_named_from_the_root_counts(tmp_path):
    root = small_project(tmp_path / "project")
    kit = tmp_path / "kit"
    (kit / "models").mkdir(parents=True)
    (kit / "cells.lef").write_text("VERSION 5.8 ;\n")
    (kit / "models" / "a.lib").write_text("* a\n")
    (root / "config/sky130/cells.toml").write_text(
        f'kit_lef = "{kit / "cells.lef"}"\nmodels = "{kit / "models"}"\n')
    before = stages.kit_digest(root)
    (kit / "cells.lef").write_text("VERSION 5.7 ;\n")
    after = stages.kit_digest(root)
    assert after != before
    (kit / "models" / "b.lib").write_text("* b\n")
    assert stages.kit_digest(root) != after
