from pathlib import Path

from serviceage.config import ROOT
from serviceage.errors import ServiceageError

PENDING = ROOT / "signoff" / "pending"


class PendingError(ServiceageError, ValueError):
    pass


def listed(check, path=PENDING):
    """Items of one of our checks that signoff/pending holds open, with their reasons.

    Our rows have the key check:CHECK:ITEM. A row without a reason is refused, because the
    list must say why each item is open.
    """
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":", 2)
        if len(parts) != 3 or parts[0] != "check" or parts[1] != check:
            continue
        if not reason.strip() or not parts[2]:
            raise PendingError(f"{path}:{number}: row {key} has no item or no reason")
        rows[parts[2]] = reason.strip()
    return rows


def verdicts(results, check, path=PENDING):
    """PASS, FAIL or OPEN for each (item, passed) pair, and the rows under which nothing failed.

    A failed item that the list holds is OPEN and does not fail the run. A listed item that
    passes, or that the run did not judge, is stale and fails it, so the list cannot hide a
    figure that has moved.
    """
    rows = listed(check, path)
    judged = {}
    for item, passed in results:
        if passed:
            judged[item] = "PASS"
        else:
            judged[item] = "OPEN" if item in rows else "FAIL"
    stale = sorted(item for item in rows if judged.get(item) != "OPEN")
    return judged, stale
