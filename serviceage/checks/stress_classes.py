from dataclasses import dataclass
from pathlib import Path

from serviceage.bti.stress import read_stress
from serviceage.bti.hand_classes import (HAND_CLASSES, TABLE_I, hand_shifts, read_hand_classes,
                                         row_of)
from serviceage.bti.table_i import read_table_i
from serviceage.errors import ServiceageError

SHIFT_TOLERANCE_MV = 1e-6


class StressClassError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Classes:
    corner: str
    cell: str
    percent: int
    faults: tuple                # one line for each instance that differs from the hand table

    @property
    def passed(self):
        return not self.faults

    def describe(self):
        if self.passed:
            return (f"{self.corner} {self.cell}: every instance carries its hand class and the "
                    f"Table I shift of the {self.percent} percent row")
        return f"{self.corner} {self.cell}: " + "; ".join(self.faults)


def judge(corner, cell_name, rows, hand, table_i):
    """Compare a stress file's rows with the hand classes and the Table I row of the corner."""
    percent, shifts = row_of(corner, table_i)
    faults = []
    listed = {row["instance"]: row for row in rows}
    for instance in sorted(set(hand) - set(listed)):
        faults.append(f"{instance} is missing from the stress file")
    for instance in sorted(set(listed) - set(hand)):
        faults.append(f"{instance} is not in the hand table")
    for instance in sorted(set(hand) & set(listed)):
        row = listed[instance]
        if row["class"] != hand[instance]:
            faults.append(f"{instance} is {row['class']}, the hand table says {hand[instance]}")
        expected = shifts[hand[instance]]
        if abs(row["shift_mV"] - expected) > SHIFT_TOLERANCE_MV:
            faults.append(f"{instance} carries {row['shift_mV']:g} mV, Table I gives "
                          f"{expected:g} mV for a {hand[instance]} device at {percent} percent")
    return Classes(corner=corner.name, cell=cell_name, percent=percent, faults=tuple(faults))


def run(corners, built, stress_dir, hand_path=HAND_CLASSES, table_path=TABLE_I, only=None):
    """One verdict for each hand-classed cell at each aged corner; `built(corner)` names the
    cells built there. At each stressed input level among the corners, a hand-classed cell of
    that level that no aged corner builds fails the check; `only` narrows the hand cells to
    those asked for."""
    table_i = read_table_i(table_path)
    aged = [corner for corner in corners if corner.aged]
    found = []
    for level in sorted({corner.stress_level for corner in aged}) or [0]:
        hand = read_hand_classes(hand_path, level)
        if only is not None:
            hand = {cell: classes for cell, classes in hand.items() if cell in only}
            if not hand:
                raise StressClassError(f"the hand class table holds none of "
                                       f"{', '.join(sorted(only))} at level {level}")
        judged = set()
        for corner in [corner for corner in aged if corner.stress_level == level]:
            for cell_name in sorted(set(hand) & set(built(corner))):
                rows = read_stress(Path(stress_dir) / corner.name / f"{cell_name}.csv")
                found.append(judge(corner, cell_name, rows, hand[cell_name], table_i))
                judged.add(cell_name)
        if judged != set(hand):
            missing = sorted(set(hand) - judged)
            raise StressClassError(f"no aged corner with every input at {level} builds "
                                   f"{', '.join(missing)} of the hand class table")
    return found


def report(rows):
    failures = 0
    for row in rows:
        failures += not row.passed
        print(f"{'PASS' if row.passed else 'FAIL'} stress classes {row.describe()}")
    return failures
