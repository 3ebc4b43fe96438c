from dataclasses import dataclass
from pathlib import Path

from serviceage.bti.stress import read_stress
from serviceage.bti.hand_classes import (HAND_POINTS, TABLE_I, hand_shifts,
                                         read_hand_classes, read_hand_points, row_of)
from serviceage.bti.table_i import read_table_i
from serviceage.errors import ServiceageError

SHIFT_TOLERANCE_MV = 1e-6
# the hand-worked shifts of the DVFS points are written to 0.0001 mV and the stage's to six
# figures, and the hand test of the points holds the model to 0.01 mV
POINT_TOLERANCE_MV = 0.01


class StressClassError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class Classes:
    corner: str
    cell: str
    source: str                  # where the expected shifts come from
    faults: tuple                # one line for each instance that differs from the hand table

    @property
    def passed(self):
        return not self.faults

    def describe(self):
        if self.passed:
            return (f"{self.corner} {self.cell}: every instance carries its hand class and "
                    f"{self.source}")
        return f"{self.corner} {self.cell}: " + "; ".join(self.faults)


def expected_shifts(corner, table_i, points):
    """(shifts in mV by class, their source, tolerance) of an aged corner: the Table I row of a
    Table I corner, the hand-worked shifts of a DVFS corner's point."""
    if corner.profile:
        key = (corner.profile, corner.point)
        if points is None or key not in points:
            raise StressClassError(f"{corner.name}: no hand-worked shifts of {corner.profile} "
                                   f"step {corner.point}")
        return (points[key], f"the hand-worked shift of {corner.profile} step {corner.point}",
                POINT_TOLERANCE_MV)
    percent, shifts = row_of(corner, table_i)
    return shifts, f"the Table I shift of the {percent} percent row", SHIFT_TOLERANCE_MV


def judge(corner, cell_name, rows, hand, table_i, points=None):
    """Compare a stress file's rows with the hand classes and the expected shifts of the
    corner."""
    shifts, source, tolerance = expected_shifts(corner, table_i, points)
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
        if abs(row["shift_mV"] - expected) > tolerance:
            faults.append(f"{instance} carries {row['shift_mV']:g} mV, {source} is "
                          f"{expected:g} mV for a {hand[instance]} device")
    return Classes(corner=corner.name, cell=cell_name, source=source, faults=tuple(faults))


def run(corners, built, stress_dir, hand_path=None, table_path=TABLE_I, only=None,
        points_path=HAND_POINTS):
    """One verdict for each hand-classed cell at each aged corner; `built(corner)` names the
    cells built there. At each stressed input level among the corners, a hand-classed cell of
    that level that no aged corner builds fails the check; `only` narrows the hand cells to
    those asked for."""
    table_i = read_table_i(table_path)
    aged = [corner for corner in corners if corner.aged]
    points = read_hand_points(points_path) if any(corner.profile for corner in aged) else None
    from serviceage.bti.hand_classes import hand_classes_path
    from serviceage.files import shown
    hand_path = hand_path or hand_classes_path()
    found = []
    for level in sorted({corner.stress_level for corner in aged}) or [0]:
        hand = read_hand_classes(hand_path, level)
        if only is not None:
            hand = {cell: classes for cell, classes in hand.items() if cell in only}
            if not hand:
                raise StressClassError(f"the hand class table {shown(hand_path)} holds none of "
                                       f"{', '.join(sorted(only))} at level {level}")
        judged = set()
        for corner in [corner for corner in aged if corner.stress_level == level]:
            for cell_name in sorted(set(hand) & set(built(corner))):
                rows = read_stress(Path(stress_dir) / corner.name / f"{cell_name}.csv")
                found.append(judge(corner, cell_name, rows, hand[cell_name], table_i, points))
                judged.add(cell_name)
        if judged != set(hand):
            missing = sorted(set(hand) - judged)
            raise StressClassError(f"no aged corner with every input at {level} builds "
                                   f"{', '.join(missing)} of the hand class table "
                                   f"{shown(hand_path)}")
    return found


def report(rows):
    failures = 0
    for row in rows:
        failures += not row.passed
        print(f"{'PASS' if row.passed else 'FAIL'} stress classes {row.describe()}")
    return failures
