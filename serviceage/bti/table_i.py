import re
from pathlib import Path

from serviceage.errors import ServiceageError

TABLE_TITLE = "TABLE I. THRESHOLD VOLTAGE DRIFTING"
ROW = re.compile(r"^\s*(\d+)%\s+([0-9.]+)\s*mV\s+([0-9.]+)\s*mV\s*$")
EXPECTED_ROWS = 5


class TableIError(ServiceageError, ValueError):
    pass


def extract(text, source="the document"):
    """(workload percent, aggressive mV, complementary mV) of each row of Table I, read from
    the text of the reference on BTI in 3D-stacked DRAM."""
    start = text.find(TABLE_TITLE)
    if start < 0:
        raise TableIError(f"{source} has no '{TABLE_TITLE}'")
    rows = []
    for line in text[start:].splitlines():
        match = ROW.match(line)
        if match:
            rows.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if len(rows) != EXPECTED_ROWS:
        raise TableIError(f"{source}: found {len(rows)} workload rows after '{TABLE_TITLE}', "
                          f"expected {EXPECTED_ROWS}")
    return rows


def read_table_i(path):
    path = Path(path)
    if not path.is_file():
        raise TableIError(f"{path}: no such file")
    return {percent: (aggressive, complementary)
            for percent, aggressive, complementary in extract(path.read_text(), str(path))}
