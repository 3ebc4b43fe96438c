import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from serviceage.errors import ServiceageError

TRANSITION_TABLES = ["rise_transition", "fall_transition"]
SLEW_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
OUTPUT_DIRECTIONS = ("output", "inout")
PARSED = {}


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


def text(value):
    return str(value).strip('"')


def array(group, key, where):
    # liberty-parser's get_array stops quietly at the first bad number, so the
    # strings are split here.
    try:
        strings = group.get(key)
        if not isinstance(strings, list):
            raise ValueError(f"expected a list of strings, found {strings!r}")
        rows = [[float(number) for number in text(row).replace("\\\n", "").split(",")]
                for row in strings]
    except (AssertionError, TypeError, ValueError) as error:
        raise SlewAxisError(f"{where}: cannot read {key}: {error}") from error
    if not rows or len({len(row) for row in rows}) != 1:
        raise SlewAxisError(f"{where}: {key} has rows of unequal length")
    return np.array(rows)


def table_axes(table, templates, where):
    name = text(table.args[0]) if table.args else ""
    if name not in templates:
        raise SlewAxisError(f"{where}: no lu_table_template {name!r}")
    template = templates[name]
    variables = (text(template.get("variable_1")), text(template.get("variable_2")))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise SlewAxisError(f"{where}: template {name!r} has variables {variables}, "
                            "expected input_net_transition by total_output_net_capacitance")
    axes = []
    for key in ("index_1", "index_2"):
        source = table if key in table else template
        if key not in source:
            raise SlewAxisError(f"{where}: no {key} in the table or its template {name!r}")
        index = array(source, key, where).ravel()
        if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
            raise SlewAxisError(f"{where}: {key} is not a rising list of numbers")
        axes.append(index)
    return axes


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SlewAxisError(f"{path} does not exist")
    # one parse of each library text per process, keyed by its digest; the checks only read it
    text = path.read_text()
    key = (str(path), hashlib.sha256(text.encode()).hexdigest())
    if key not in PARSED:
        try:
            PARSED[key] = parse_liberty(text)
        except Exception as error:
            raise SlewAxisError(f"{path}: cannot parse: {error}") from error
    return PARSED[key]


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
    except SlewAxisError as error:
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
