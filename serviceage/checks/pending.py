import re
from pathlib import Path

from serviceage.config import ROOT
from serviceage.errors import ServiceageError

PENDING = ROOT / "signoff" / "pending"
CONSULTING = {"input-cap", "three-state-level", "three-state-disable", "derate-sense",
              "derate-magnitude"}
FIGURE = re.compile(r"^([+-]?\d+(?:\.\d+)?) %")
MOVED_POINTS = 0.2                    # a listed figure may move this much and stay open


class PendingError(ServiceageError, ValueError):
    pass


def listed(check, path=PENDING):
    """Items of one of our checks that signoff/pending holds open, with their stated figures."""
    return {item: (figure, reason)
            for item, (_, figure, reason) in listed_lines(check, path).items()}


def listed_lines(check, path=PENDING):
    """{item: (line number, figure, reason)} of one of our checks' rows in signoff/pending.

    Our rows read `check:CHECK:ITEM  FIGURE % reason`. A row of a check that does not read the
    list, one with no figure or no reason, is refused: an accuracy gate never stands on the
    list, and a row that nothing reads would hide nothing and still look open.
    """
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    rows = {}
    seen = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":", 2)
        if parts[0] != "check":
            continue
        where = f"{path}:{number}: row {key}"
        if len(parts) != 3 or not parts[2]:
            raise PendingError(f"{where} has no check or no item")
        if parts[1] not in CONSULTING:
            raise PendingError(f"{where} names {parts[1]}, which does not read the list; only "
                               f"{', '.join(sorted(CONSULTING))} may stand on it")
        figure = FIGURE.match(reason.strip())
        if not figure or not reason.strip()[figure.end():].strip():
            raise PendingError(f"{where} must state its measured figure in percent and a reason")
        if key in seen:
            raise PendingError(f"{where} repeats the row of line {seen[key]}")
        seen[key] = number
        if parts[1] == check:
            rows[parts[2]] = (number, float(figure.group(1)), reason.strip())
    return rows


def verdicts(results, check, path=PENDING, scope=None):
    """PASS, OPEN or FAIL for each (item, passed, figure), and the rows that are stale.

    A failed item that the list holds is OPEN while its figure stays within MOVED_POINTS of the
    listed one; past that it fails, so the list cannot hide a figure that has moved. A listed
    item that passes, or that the run did not judge, is stale and fails the run. `scope` tells
    which listed items a run can judge at all, for a build that holds only some of the cells.
    """
    rows = listed(check, path)
    if scope is not None:
        rows = {item: row for item, row in rows.items() if scope(item)}
    judged = {}
    for item, passed, figure in results:
        if passed:
            judged[item] = "PASS"
        elif item in rows and abs(figure - rows[item][0]) <= MOVED_POINTS + 1e-9:
            judged[item] = "OPEN"
        else:
            judged[item] = "FAIL"
    stale = sorted(item for item in rows if judged.get(item) not in ("OPEN", "FAIL"))
    return judged, stale
