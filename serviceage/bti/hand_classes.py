from serviceage.bti.table_i import read_table_i
from serviceage import config
from serviceage.config import DEFAULT_KIT, ROOT
from serviceage.errors import ServiceageError
from serviceage.files import csv_rows

HAND_CLASSES = ROOT / "tests" / "cases" / "bti" / "hand_classes.csv"     # sky130's
TABLE_I = ROOT / "tests" / "cases" / "bti" / "table_i.txt"
HAND_POINTS = ROOT / "tests" / "cases" / "dvfs" / "hand_points.csv"
CLASSES = ("aggressive", "complementary")


class HandClassError(ServiceageError, ValueError):
    pass


def hand_classes_path():
    """The hand class table of the kit of this run: tests/cases/bti/hand_classes.csv for
    sky130, tests/cases/KIT/hand_classes.csv for another kit, whose cells differ."""
    if config.KIT == DEFAULT_KIT:
        return HAND_CLASSES
    return ROOT / "tests" / "cases" / config.KIT / "hand_classes.csv"


def read_hand_classes(path=None, level=0):
    """{cell: {instance: class}} of the table written by hand, for the corners whose inputs
    are all held at `level` while the devices age; by default the kit's table."""
    path = path or hand_classes_path()
    levels = {}
    for number, row in csv_rows(path, ["level", "cell", "instance", "class"], HandClassError):
        if row["level"] not in ("0", "1"):
            raise HandClassError(f"{path}:{number}: level {row['level']!r} is not 0 or 1")
        if row["class"] not in CLASSES:
            raise HandClassError(f"{path}:{number}: class {row['class']!r} is not "
                                   f"{' or '.join(CLASSES)}")
        cell = levels.setdefault(int(row["level"]), {}).setdefault(row["cell"], {})
        if row["instance"] in cell:
            raise HandClassError(f"{path}:{number}: {row['cell']} {row['instance']} is "
                                   f"listed twice at level {row['level']}")
        cell[row["instance"]] = row["class"]
    if not levels:
        raise HandClassError(f"{path} holds no instance")
    if level not in levels:
        raise HandClassError(f"{path} holds no instance with every input at {level}")
    return levels[level]


def row_of(corner, table_i):
    """The workload percent of an aged corner and its Table I shifts in mV by class."""
    percent = int(corner.workload.lstrip("w"))
    if percent not in table_i:
        raise HandClassError(f"{corner.name}: Table I has no {percent} percent row")
    aggressive, complementary = table_i[percent]
    return percent, {"aggressive": aggressive, "complementary": complementary}


def hand_shifts(corner, hand, table_i):
    """{instance: shift in V} of one cell from its hand classes and the corner's Table I row."""
    _, shifts = row_of(corner, table_i)
    return {instance: shifts[kind] / 1000 for instance, kind in hand.items()}


def read_hand_points(path=HAND_POINTS):
    """{(profile, step): {class: mV}} of the DVFS guard-band points worked out by hand."""
    found = {}
    for number, row in csv_rows(path, ["profile", "step", "kind", "aggressive_mV",
                                       "complementary_mV"], HandClassError):
        try:
            key = (row["profile"], int(row["step"]))
            shifts = {"aggressive": float(row["aggressive_mV"]),
                      "complementary": float(row["complementary_mV"])}
        except ValueError:
            raise HandClassError(f"{path}:{number}: a step or shift is not a number") from None
        if key in found:
            raise HandClassError(f"{path}:{number}: {key[0]} step {key[1]} is listed twice")
        found[key] = shifts
    if not found:
        raise HandClassError(f"{path} holds no point")
    return found
