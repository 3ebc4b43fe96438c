from dataclasses import dataclass

import numpy as np

from serviceage.errors import ServiceageError
from serviceage.liberty.reader import LibertyReadError, array, read_library, table_axes, text

TRANSITION_TABLES = ["rise_transition", "fall_transition"]
SLEW_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
OUTPUT_DIRECTIONS = ("output", "inout")


class SlewAxisError(ServiceageError, ValueError):
    pass


@dataclass(frozen=True)
class TableWorst:
    cell: str
    pin: str
    related_pin: str
    table: str
    worst: float
    slew: float
    load: float
    limit: float

    @property
    def margin(self):
        return self.limit - self.worst

    def describe(self):
        return (f"{self.cell}/{self.pin} from {self.related_pin} {self.table}: "
                f"{self.worst:.6g} ns at slew {self.slew:.6g} ns and load {self.load:.6g} pF, "
                f"last slew index {self.limit:.6g} ns")


def output_pins(cell, path):
    name = text(cell.args[0])
    for group in cell.groups:
        if group.group_name in ("bus", "bundle"):
            raise SlewAxisError(f"{path}: {name} has a {group.group_name} group, "
                                "which this check does not read")
    return [pin for pin in cell.get_groups("pin")
            if text(pin.get("direction")) in OUTPUT_DIRECTIONS]


def table_worst(values, slews, loads, max_capacitance):
    """Worst value at loads up to max_capacitance, with its slew and load."""
    columns = [(load, values[:, column]) for column, load in enumerate(loads)
               if load <= max_capacitance]

    # Between grid loads the table is linear in load, so the value at
    # max_capacitance itself counts when it falls off the grid.
    if max_capacitance not in loads and len(loads) > 1:
        segment = int(np.clip(np.searchsorted(loads, max_capacitance) - 1, 0, len(loads) - 2))
        low, high = loads[segment], loads[segment + 1]
        fraction = (max_capacitance - low) / (high - low)
        at_max = values[:, segment] + fraction * (values[:, segment + 1] - values[:, segment])
        columns.append((max_capacitance, at_max))
    if not columns:
        raise SlewAxisError(f"no load at or below max_capacitance {max_capacitance}")

    worst = None
    for load, column in columns:
        row = int(np.argmax(column))
        if worst is None or column[row] > worst[0]:
            worst = (float(column[row]), float(slews[row]), float(load))
    return worst


def transition_worsts(path):
    """The last slew index of the library and the worst entry of every transition table."""
    library = read_library(path)
    templates = {text(template.args[0]) if template.args else "": template
                 for template in library.get_groups("lu_table_template")}

    # Slew axis
    last_slews = {}
    for name, template in templates.items():
        if text(template.get("variable_1")) == "input_net_transition" and "index_1" in template:
            place = f"lu_table_template {name}"
            last_slews.setdefault(float(array(template, "index_1", f"{path}: {place}").ravel()[-1]),
                                  place)

    # Tables
    found = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        for pin in output_pins(cell, path):
            pin_name = text(pin.args[0])
            if "max_capacitance" not in pin:
                raise SlewAxisError(f"{path}: {cell_name}/{pin_name} has no max_capacitance")
            try:
                max_capacitance = float(pin.get("max_capacitance"))
            except (AssertionError, TypeError, ValueError) as error:
                raise SlewAxisError(f"{path}: {cell_name}/{pin_name} max_capacitance: "
                                    f"{error}") from error
            for timing in pin.get_groups("timing"):
                related = text(timing.get("related_pin"))
                for table in timing.groups:
                    if table.group_name not in SLEW_TABLES:
                        continue
                    place = f"{cell_name}/{pin_name} from {related} {table.group_name}"
                    where = f"{path}: {place}"
                    slews, loads = table_axes(table, templates, where)
                    last_slews.setdefault(float(slews[-1]), place)
                    if table.group_name not in TRANSITION_TABLES:
                        continue
                    values = array(table, "values", where)
                    if values.shape != (len(slews), len(loads)):
                        raise SlewAxisError(f"{where}: values are {values.shape[0]} by "
                                            f"{values.shape[1]}, index is {len(slews)} by {len(loads)}")
                    if not np.all(np.isfinite(values)):
                        raise SlewAxisError(f"{where}: values that are not numbers")
                    try:
                        worst = table_worst(values, slews, loads, max_capacitance)
                    except SlewAxisError as error:
                        raise SlewAxisError(f"{where}: {error}") from error
                    found.append((cell_name, pin_name, related, table.group_name) + worst)

    if not found:
        raise SlewAxisError(f"{path}: no rise_transition or fall_transition table")
    if len(last_slews) != 1:
        listed = ", ".join(f"{value:g} in {place}" for value, place in last_slews.items())
        raise SlewAxisError(f"{path}: the last slew index differs between tables: {listed}")
    limit = next(iter(last_slews))
    return limit, [TableWorst(*entry, limit) for entry in found]


def check(path):
    """Transition tables whose worst entry up to max_capacitance is past the last slew index."""
    _, worsts = transition_worsts(path)
    return [worst for worst in worsts if worst.worst > worst.limit]


def report(path):
    try:
        limit, worsts = transition_worsts(path)
    except (SlewAxisError, LibertyReadError) as error:
        print(f"FAIL slew axis {error}")
        return 1

    failures = [worst for worst in worsts if worst.worst > worst.limit]
    for failure in failures:
        print(f"FAIL slew axis {path}: {failure.describe()}, "
              f"over by {-failure.margin:.6g} ns")
    if not failures:
        closest = min(worsts, key=lambda worst: worst.margin)
        print(f"PASS slew axis {path}: {len(worsts)} transition tables within the last "
              f"slew index {limit:.6g} ns, worst margin {closest.margin:.6g} ns "
              f"({closest.describe()})")
    return len(failures)
