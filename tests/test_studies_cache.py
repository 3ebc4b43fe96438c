import json
import os
import shutil

import pytest

from serviceage.config import ROOT
from serviceage.studies import cache
from serviceage.studies.cache import CacheError, Key, cached_run, place, tool_version


def fake_tool(folder, name, body):
    """A shell script on PATH in place of a tool, put in with a rename as a package
    manager does."""
    folder.mkdir(exist_ok=True)
    written = folder / f".{name}.new"
    written.write_text(f"#!/bin/sh\n{body}\n")
    written.chmod(0o755)
    os.replace(written, folder / name)


# TOOL VERSIONS

def test_the_version_line_of_each_tool_is_read():
    assert tool_version("yosys").startswith("Yosys ")
    assert tool_version("iverilog").startswith("Icarus Verilog version ")
    assert tool_version("vvp").startswith("Icarus Verilog runtime version ")
    assert tool_version("sta")[0].isdigit()


def test_a_missing_tool_fails_though_its_line_was_read(tmp_path, monkeypatch):
    tool_version("sta")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CacheError, match="sta is not on PATH"):
        tool_version("sta")


@pytest.mark.parametrize("body, words", [
    ("echo 'sta: unknown option'", "gave 'sta: unknown option'"),
    ("true", "gave nothing"),
    ("echo 3.1.0; exit 1", "with exit code 1"),
])
def test_an_answer_without_a_version_line_fails(tmp_path, monkeypatch, body, words):
    fake_tool(tmp_path / "bin", "sta", body)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(CacheError, match=words):
        tool_version("sta")


def test_a_replaced_tool_is_asked_again(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    fake_tool(tmp_path / "bin", "sta", "echo 3.1.0")
    assert tool_version("sta") == "3.1.0"
    fake_tool(tmp_path / "bin", "sta", "echo 3.2.0")
    assert tool_version("sta") == "3.2.0"


def test_a_version_query_that_does_not_end_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "sta", f"exec {shutil.which('sleep')} 5")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(cache, "VERSION_TIMEOUT_S", 1)
    with pytest.raises(CacheError, match="did not end within 1 s"):
        tool_version("sta")


# KEYS

def test_a_file_of_the_project_is_placed_in_it(tmp_path):
    assert place(ROOT / "sta" / "paths.tcl") == "<project>/sta/paths.tcl"
    assert place(ROOT / "build" / ".." / "sta" / "paths.tcl") == "<project>/sta/paths.tcl"
    assert place(tmp_path / "x.lib") == str(tmp_path / "x.lib")

    # a sibling folder whose name begins with the root's is not in the project
    sibling = ROOT.parent / f"{ROOT.name}2" / "x.lib"
    assert place(sibling) == str(sibling)


def test_a_copied_checkout_keys_alike(tmp_path):
    for checkout in ("main", "copy"):
        (tmp_path / checkout / "lib").mkdir(parents=True)
        (tmp_path / checkout / "lib" / "a.lib").write_text("library (a) {}\n")
    keys = [Key("test", ["sta"], {"library": tmp_path / checkout / "lib" / "a.lib"})
            .digest(root=tmp_path / checkout) for checkout in ("main", "copy")]
    assert keys[0] == keys[1]

    # outside the project the absolute path counts
    outside = Key("test", ["sta"], {"library": tmp_path / "copy" / "lib" / "a.lib"})
    assert outside.digest(root=tmp_path / "main") != keys[0]


def test_every_part_of_a_key_counts(tmp_path, monkeypatch):
    library = tmp_path / "a.lib"
    library.write_bytes(b"library (a) {}\n")
    base = Key("test", ["sta"], {"library": library}, {"edges": "rise fall"})
    before = base.digest()
    assert Key("other", ["sta"], {"library": library}, {"edges": "rise fall"}).digest() != before
    assert Key("test", ["sta"], {"lib": library}, {"edges": "rise fall"}).digest() != before
    assert Key("test", ["sta"], {"library": library}, {"edges": "rise"}).digest() != before
    assert Key("test", ["sta", "yosys"], {"library": library},
               {"edges": "rise fall"}).digest() != before

    # one byte of the file
    library.write_bytes(b"library (b) {}\n")
    assert base.digest() != before
    library.write_bytes(b"library (a) {}\n")
    assert base.digest() == before

    # the tool's version line
    fake_tool(tmp_path / "bin", "sta", "echo 9.9.9")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert base.digest() != before


def test_a_missing_file_fails_the_key(tmp_path):
    with pytest.raises(CacheError, match="the SPEF .*absent.spef does not exist"):
        Key("test", [], {"SPEF": tmp_path / "absent.spef"}).digest()


# KEPT RESULTS

class Counted:
    def __init__(self, result):
        self.result = result
        self.calls = 0

    def __call__(self):
        self.calls += 1
        if isinstance(self.result, Exception):
            raise self.result
        return self.result


@pytest.fixture
def key(tmp_path):
    (tmp_path / "input.txt").write_text("input\n")
    return Key("test", [], {"input": tmp_path / "input.txt"})


def test_a_kept_result_comes_back_as_a_fresh_one(tmp_path, key):
    run = Counted({"report": {"rise": ("fall", 1.25)}})
    fresh = cached_run(tmp_path / "cache", key, ["report"], run)
    kept = cached_run(tmp_path / "cache", key, ["report"], run)
    assert run.calls == 1
    assert fresh == kept == {"report": {"rise": ["fall", 1.25]}}
    entry = json.loads((tmp_path / "cache" / f"{key.digest()}.json").read_text())
    assert entry["kind"] == "test"


def test_without_a_folder_every_call_runs(tmp_path, key):
    run = Counted({"value": 1})
    for _ in range(2):
        assert cached_run(None, key, ["value"], run) == {"value": 1}
    assert run.calls == 2


def test_a_run_that_raises_is_not_kept(tmp_path, key):
    run = Counted(RuntimeError("the tool stopped"))
    for _ in range(2):
        with pytest.raises(RuntimeError):
            cached_run(tmp_path / "cache", key, ["value"], run)
    assert run.calls == 2
    assert not (tmp_path / "cache").exists()


def test_a_result_that_its_judge_rejects_is_not_kept(tmp_path, key):
    def judge(result):
        if result["value"] > 1:
            raise ValueError("value past 1")
        return result["value"]

    run = Counted({"value": 2})
    for _ in range(2):
        with pytest.raises(ValueError, match="past 1"):
            cached_run(tmp_path / "cache", key, ["value"], run, judge)
    assert run.calls == 2
    assert not (tmp_path / "cache").exists()


def test_a_kept_result_is_judged_on_every_use(tmp_path, key):
    run = Counted({"value": 1})
    assert cached_run(tmp_path / "cache", key, ["value"], run, lambda found: found["value"]) == 1

    def stricter(result):
        raise ValueError(f"value {result['value']} is past 0")

    with pytest.raises(ValueError, match="value 1 is past 0"):
        cached_run(tmp_path / "cache", key, ["value"], run, stricter)
    assert run.calls == 1


def test_a_fresh_result_without_a_field_fails(tmp_path, key):
    with pytest.raises(CacheError, match="a test run gave no sdf"):
        cached_run(tmp_path / "cache", key, ["report", "sdf"], Counted({"report": {}}))
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("text", ['{"kind": "test", "result": {"val', '{"kind": "test"}',
                                  '{"kind": "test", "result": {"other": 1}}',
                                  '{"kind": "test", "result": [1]}', "[]"])
def test_a_cut_short_or_incomplete_entry_is_run_again(tmp_path, key, text):
    run = Counted({"value": 1})
    cached_run(tmp_path / "cache", key, ["value"], run)
    entry = tmp_path / "cache" / f"{key.digest()}.json"
    entry.write_text(text)
    assert cached_run(tmp_path / "cache", key, ["value"], run) == {"value": 1}
    assert run.calls == 2
    assert json.loads(entry.read_text())["result"] == {"value": 1}


def test_a_moved_input_outside_the_project_is_run_again(tmp_path, key):
    run = Counted({"value": 1})
    cached_run(tmp_path / "cache", key, ["value"], run)
    shutil.move(tmp_path / "input.txt", tmp_path / "moved.txt")
    moved = Key("test", [], {"input": tmp_path / "moved.txt"})
    cached_run(tmp_path / "cache", moved, ["value"], run)
    assert run.calls == 2


def test_an_input_rewritten_during_the_run_is_not_kept(tmp_path, key):
    def rewriting():
        (tmp_path / "input.txt").write_text("rewritten\n")
        return {"value": 1}

    assert cached_run(tmp_path / "cache", key, ["value"], rewriting) == {"value": 1}
    assert not list((tmp_path / "cache").glob("*.json"))
