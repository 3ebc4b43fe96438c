import csv
import json
from pathlib import Path

from serviceage.errors import ServiceageError

TABLE_KEYS = ["cell", "corner", "slews_ns", "loads_pf", "pins", "arcs"]


class TableFileError(ServiceageError, ValueError):
    pass


def write_if_changed(path, text):
    """Write text unless the file already holds it, so its time stamp moves only on a change."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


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
    """(row number, row) of a CSV whose header is exactly `columns`, after any # lines. A
    missing file, another header or a short row raises `error` with the file and the row."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file{hint}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise error(f"{path}: columns are {reader.fieldnames}, expected {columns}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise error(f"{path}: row {number} does not have {len(columns)} fields")
        rows.append((number, row))
    return rows
