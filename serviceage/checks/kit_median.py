import csv
import math
import statistics
from pathlib import Path

from serviceage.errors import ServiceageError

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
LIMIT_PCT = 25.0
SMALLEST_KIT_PS = 1e-15


class KitMedianError(ServiceageError, ValueError):
    pass


def entries(path):
    """Cell, table and signed error against the kit in percent, one per table entry."""
    path = Path(path)
    if not path.is_file():
        raise KitMedianError(f"{path} does not exist")

    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise KitMedianError(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise KitMedianError(f"{path} has no column {', '.join(missing)}")

        found = []
        for row in reader:
            where = f"{path} line {reader.line_num}"
            if None in row or None in row.values():
                raise KitMedianError(f"{where}: expected {len(reader.fieldnames)} fields")
            cell = row["cell"].strip()
            if not cell:
                raise KitMedianError(f"{where}: no cell name")
            try:
                own = float(row["own_ps"])
                kit = float(row["kit_ps"])
            except ValueError as error:
                raise KitMedianError(f"{where}: {error}") from error
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise KitMedianError(f"{where}: own_ps {own} and kit_ps {kit} must be finite")
            table = row["table"].strip()
            if not table:
                raise KitMedianError(f"{where}: no table name")
            # signoff's own measure, under which a kit delay at or below zero still counts
            found.append((cell, table, (own - kit) / max(abs(kit), SMALLEST_KIT_PS) * 100))

    if not found:
        raise KitMedianError(f"{path} has no entries")
    return found


def errors(path):
    """Cell and unsigned error in percent, the figure signoff takes its median of."""
    return [(cell, abs(signed)) for cell, _, signed in entries(path)]


def table_medians(path):
    """Signed median error of each cell's tables of each kind, so the fast or slow edge shows."""
    by_table = {}
    for cell, table, signed in entries(path):
        by_table.setdefault(cell, {}).setdefault(table, []).append(signed)
    return {cell: {table: statistics.median(values) for table, values in sorted(tables.items())}
            for cell, tables in sorted(by_table.items())}


def cell_medians(entries):
    by_cell = {}
    for cell, error in entries:
        by_cell.setdefault(cell, []).append(error)
    return {cell: (statistics.median(values), len(values))
            for cell, values in sorted(by_cell.items())}


def medians(path):
    """Each cell's median error in percent and its number of entries."""
    return cell_medians(errors(path))


def pooled(path):
    """Median error in percent over all entries of all cells, the figure signoff gates."""
    return statistics.median(error for _, error in errors(path))


def failing(cells, limit_pct):
    if limit_pct > LIMIT_PCT:
        raise ValueError(f"the kit median limit is {LIMIT_PCT} percent; {limit_pct} is looser")
    found = [(cell, median) for cell, (median, _) in cells.items() if median > limit_pct]
    return sorted(found, key=lambda item: (-item[1], item[0]))


def check(path, limit_pct=LIMIT_PCT):
    """Cells whose median error is past the limit, with their medians, worst first."""
    return failing(medians(path), limit_pct)


def report(path):
    found = errors(path)
    cells = cell_medians(found)
    failures = dict(failing(cells, LIMIT_PCT))
    for cell, (median, count) in cells.items():
        verdict = "FAIL" if cell in failures else "PASS"
        print(f"{verdict} kit median {path}: {cell} {median:.2f} % over {count} entries "
              f"(limit {LIMIT_PCT:g} %)")
    overall = statistics.median(error for _, error in found)
    print(f"kit median {path}: pooled {overall:.2f} % over {len(found)} entries "
          f"of {len(cells)} cells")
    for cell, tables in table_medians(path).items():
        signed = ", ".join(f"{table} {median:+.2f} %" for table, median in tables.items())
        print(f"kit median {path}: {cell} signed, by table: {signed}")
    return len(failures)
