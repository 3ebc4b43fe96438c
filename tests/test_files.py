from pathlib import Path

import pytest

import serviceage.files as files
from serviceage.bti.proof import write_proof
from serviceage.bti.stress import StressError, read_stress
from serviceage.derate import DerateError, read_derate_csv
from serviceage.files import csv_rows, recorded_digests, sha256_of, write_atomic, write_if_changed

CASES = Path(__file__).parent / "cases"


# ATOMIC WRITES

def fail_on_replace(monkeypatch):
    def replace(source, target):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(files.os, "replace", replace)


def fail_mid_write(monkeypatch):
    """The temporary file gets half its text, then the disk fills."""
    real = Path.write_text

    def write_text(self, text, *args, **kwargs):
        real(self, text[:len(text) // 2])
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(Path, "write_text", write_text)


@pytest.mark.parametrize("fail", [fail_on_replace, fail_mid_write])
@pytest.mark.parametrize("writer", [write_atomic, write_if_changed])
def test_failed_write_leaves_the_old_file_whole(tmp_path, monkeypatch, fail, writer):
    path = tmp_path / "lib" / "corner.lib"
    writer(path, "library (old) {\n}\n")
    fail(monkeypatch)
    with pytest.raises(OSError, match="No space left"):
        writer(path, "library (new) {\n" + "  cell (x) { }\n" * 100 + "}\n")
    monkeypatch.undo()
    assert path.read_text() == "library (old) {\n}\n"
    assert [item.name for item in path.parent.iterdir()] == ["corner.lib"]


def test_atomic_write_replaces_the_file_and_leaves_no_temporary(tmp_path):
    path = tmp_path / "derate" / "corner.tcl"
    write_atomic(path, "first\n")
    write_atomic(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in path.parent.iterdir()] == ["corner.tcl"]


def test_failed_library_write_leaves_the_old_library(tmp_path, monkeypatch):
    from serviceage.config import load_cells, load_corners
    from serviceage.liberty.header import read_header
    from serviceage.liberty.writer import write_library
    from test_liberty_writer import write_tables
    data, cells, _ = load_cells()
    corner = load_corners()["tt_025C_1v80"]
    write_tables(tmp_path, corner.name)
    path = tmp_path / "lib" / "out.lib"
    path.parent.mkdir()
    path.write_text("library (old) {\n}\n")

    fail_on_replace(monkeypatch)
    with pytest.raises(OSError):
        write_library(path, "x", corner, read_header(data["kit_header"]), [cells["sa_inv_1"]],
                      tmp_path, data["kit_lef"])
    assert path.read_text() == "library (old) {\n}\n"
    assert [item.name for item in path.parent.iterdir()] == ["out.lib"]


def test_failed_proof_write_leaves_the_old_table(tmp_path, monkeypatch):
    path = tmp_path / "shift_proof.csv"
    path.write_text("old\n")
    fail_on_replace(monkeypatch)
    with pytest.raises(OSError):
        write_proof(path, [])
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["shift_proof.csv"]


# LINE NUMBERS

def test_csv_rows_count_comment_and_header_lines(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# one\n# two\na,b\n1,2\n\n3,4\n")
    assert [number for number, _ in csv_rows(path, ["a", "b"], ValueError)] == [4, 6]
    path.write_text("# one\na,b\n1,2\n# three\n3\n")
    with pytest.raises(ValueError,
                       match=r"table.csv:5: the row does not have 2 fields \(it has 1\)"):
        csv_rows(path, ["a", "b"], ValueError)


@pytest.mark.parametrize("name, words", [
    ("text_vgs.csv", r"text_vgs.csv:4: a field is not a number"),
    ("short_row.csv", r"short_row.csv:3: the row does not have 7 fields \(it has 6\)"),
    ("bad_class.csv", r"bad_class.csv:4: class 'stressed'"),
])
def test_stress_error_names_the_file_line(name, words):
    with pytest.raises(StressError, match=words):
        read_stress(CASES / "stress" / name)


@pytest.mark.parametrize("name, words", [
    ("text_value.csv", r"text_value.csv:3: a field is not a number"),
    ("short_row.csv", r"short_row.csv:3: the row does not have 13 fields \(it has 12\)"),
])
def test_derate_error_names_the_file_line(name, words):
    with pytest.raises(DerateError, match=words):
        read_derate_csv(CASES / "derate" / name)


# SOURCE DIGESTS

def test_recorded_digests_are_read_from_the_opening_comments(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt x a\n.ends\n")
    digest = sha256_of(source)
    path = tmp_path / "made.spice"
    path.write_text(f"* title\n* cell sha256 {digest} (cell.spice)\n"
                    f"* stress sha256 {'0' * 64} (x.csv)\n.subckt y\n"
                    f"* cell sha256 {'1' * 64} (later.spice)\n")
    assert recorded_digests(path) == {"cell": digest, "stress": "0" * 64}
    path.write_text(f".subckt y\n* cell sha256 {digest} (cell.spice)\n")
    assert recorded_digests(path) == {}


def test_corner_csvs_take_each_corner_in_order(tmp_path):
    from types import SimpleNamespace
    from serviceage.files import write_corner_csvs
    rows = [SimpleNamespace(corner="tt_b", value=2), SimpleNamespace(corner="tt_a", value=1),
            SimpleNamespace(corner="tt_b", value=3)]
    written = write_corner_csvs(tmp_path, rows, ["value"], lambda row: [[row.value]])
    assert [path.name for path in written] == ["tt_a.csv", "tt_b.csv"]
    assert (tmp_path / "tt_b.csv").read_text() == "value\n2\n3\n"
    assert (tmp_path / "tt_a.csv").read_text() == "value\n1\n"
