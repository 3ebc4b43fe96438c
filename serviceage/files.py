import csv
import hashlib
import io
import json
import os
import re
from pathlib import Path

from serviceage.config import ROOT
from serviceage.errors import ServiceageError

TABLE_KEYS = ["cell", "corner", "slews_ns", "loads_pf", "pins", "arcs"]
DIGEST_LINE = re.compile(r"^[*#] (\w+) sha256 ([0-9a-f]{64})\b")


class TableFileError(ServiceageError, ValueError):
    pass


# WRITING

def write_atomic(path, text):
    """Write text to a temporary file beside path and rename it over path.

    A check can read a library while a stage rewrites it, so a reader must see either the
    old file or the new one, never a part of it.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def write_corner_csvs(out_dir, rows, columns, lines_of):
    """OUT_DIR/CORNER.csv for each corner of `rows` (objects with a .corner), the header
    `columns` and then lines_of(row)'s lines of each row in order; the paths written."""
    by_corner = {}
    for row in rows:
        by_corner.setdefault(row.corner, []).append(row)
    written = []
    for corner, corner_rows in sorted(by_corner.items()):
        out = io.StringIO()
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(columns)
        for row in corner_rows:
            writer.writerows(lines_of(row))
        written.append(write_if_changed(Path(out_dir) / f"{corner}.csv", out.getvalue()))
    return written


def write_if_changed(path, text):
    """Write text unless the file already holds it, so its time stamp moves only on a change."""
    path = Path(path)
    if not path.is_file() or path.read_text() != text:
        write_atomic(path, text)
    return path


# SOURCE DIGESTS

def sha256_of(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def shown(path):
    """A file of the project by its path in the project (cells/sa_inv_1.spice), else as given."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return path.relative_to(ROOT)
    return path


def digest_line(mark, role, source):
    """A comment line that records the digest of a file that a build file was made from."""
    return f"{mark} {role} sha256 {sha256_of(source)} ({shown(source)})"


def recorded_digests(path):
    """{role: digest} of the digest lines among the comment lines that open a file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(("*", "#")):
            break
        match = DIGEST_LINE.match(line)
        if match:
            found.setdefault(match.group(1), match.group(2))
    return found


# READING

def read_tables(path):
    """A cell's characterised tables; a missing, garbled or incomplete file raises with its place."""
    path = Path(path)
    if not path.is_file():
        raise TableFileError(f"{path}: no such file")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableFileError(f"{path}:{error.lineno}:{error.colno}: {error.msg}") from None
    if not isinstance(tables, dict):
        raise TableFileError(f"{path}: holds no table object")
    missing = [key for key in TABLE_KEYS if key not in tables]
    if missing:
        raise TableFileError(f"{path}: lacks {', '.join(missing)}")
    return tables


def csv_rows(path, columns, error, hint=""):
    """(line number, row) of a CSV whose header is exactly `columns`, after any # lines. A
    missing file, another header or a short row raises `error` with the file and the line,
    counted as an editor counts them, comment and header lines included."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file{hint}")
    kept = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if not line.startswith("#")]
    reader = csv.DictReader(line for _, line in kept)
    if reader.fieldnames != columns:
        raise error(f"{path}: columns are {reader.fieldnames}, expected {columns}")
    rows = []
    for row in reader:
        # line_num counts the lines handed to the reader, the # lines left out
        number = kept[reader.line_num - 1][0]
        if None in row or None in row.values():
            count = sum(value is not None for key, value in row.items() if key is not None)
            count += len(row.get(None, []))
            raise error(f"{path}:{number}: the row does not have {len(columns)} fields "
                        f"(it has {count})")
        rows.append((number, row))
    return rows


def measured_disable(path, cell_name, slew_ns):
    """cell_rise and cell_fall of the cell's three_state_disable arc at the slew and the first
    load, from its characterised tables: the written Liberty leaves out a table that misses."""
    tables = read_tables(path)
    if tables.get("cell") != cell_name:
        raise TableFileError(f"{path} holds {tables.get('cell')}, not {cell_name}")
    for arc in tables["arcs"]:
        if arc.get("timing_type") != "three_state_disable":
            continue
        matches = [index for index, slew in enumerate(tables["slews_ns"])
                   if abs(slew - slew_ns) <= 1e-9]
        if not matches:
            raise TableFileError(f"{path}: slew {slew_ns} ns is not on the slew axis")
        found = {}
        for table in ("cell_rise", "cell_fall"):
            if table not in arc:
                raise TableFileError(f"{path}: {cell_name} has no {table} in its "
                                      "three_state_disable arc")
            try:
                found[table] = float(arc[table][matches[0]][0])
            except (TypeError, ValueError, IndexError):
                raise TableFileError(f"{path}: cannot read {table} of {cell_name} at "
                                      f"{slew_ns} ns") from None
        return found
    raise TableFileError(f"{path}: {cell_name} has no three_state_disable arc")
