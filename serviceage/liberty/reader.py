import hashlib
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from serviceage.errors import ServiceageError

# of a disable arc, cell_rise leaves 0 and cell_fall 1
DISABLE_TABLES = ("cell_rise", "cell_fall")
DISABLE_TRANSITIONS = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
PARSED = {}


class LibertyReadError(ServiceageError, ValueError):
    pass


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
        raise LibertyReadError(f"{where}: cannot read {key}: {error}") from error
    if not rows or len({len(row) for row in rows}) != 1:
        raise LibertyReadError(f"{where}: {key} has rows of unequal length")
    return np.array(rows)


def table_axes(table, templates, where):
    name = text(table.args[0]) if table.args else ""
    if name not in templates:
        raise LibertyReadError(f"{where}: no lu_table_template {name!r}")
    template = templates[name]
    variables = (text(template.get("variable_1")), text(template.get("variable_2")))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyReadError(f"{where}: template {name!r} has variables {variables}, "
                               "expected input_net_transition by total_output_net_capacitance")
    axes = []
    for key in ("index_1", "index_2"):
        source = table if key in table else template
        if key not in source:
            raise LibertyReadError(f"{where}: no {key} in the table or its template {name!r}")
        index = array(source, key, where).ravel()
        if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
            raise LibertyReadError(f"{where}: {key} is not a rising list of numbers")
        axes.append(index)
    return axes


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path} does not exist")
    # one parse of each library text per process, keyed by its digest; the checks only read it
    text = path.read_text()
    key = (str(path), hashlib.sha256(text.encode()).hexdigest())
    if key not in PARSED:
        try:
            PARSED[key] = parse_liberty(text)
        except Exception as error:
            raise LibertyReadError(f"{path}: cannot parse: {error}") from error
    return PARSED[key]



# TABLES

def bilinear(slews, loads, values, slew, load):
    """A table's value between its entries, as OpenSTA interpolates; a point off the table's
    axes is refused."""
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    values = np.asarray(values, float)
    if values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise LibertyReadError(f"a table of {values.shape} values on {len(slews)} slews by "
                               f"{len(loads)} loads cannot be interpolated")
    if not slews[0] <= slew <= slews[-1] or not loads[0] <= load <= loads[-1]:
        raise LibertyReadError(f"slew {slew:g} ns, load {load:g} pF lies off the table's axes")
    row = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    column = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    return float((1 - across) * (1 - down) * values[row, column]
                 + across * (1 - down) * values[row + 1, column]
                 + (1 - across) * down * values[row, column + 1]
                 + across * down * values[row + 1, column + 1])


def written_tables(path, cell_name, timing_type="three_state_disable"):
    """{table: (slews, loads, values)} of the cell's arc of one timing_type in a Liberty file,
    delays and transitions, with only the tables that it holds. A cell with two arcs of that
    type is refused: the caller could not tell which one it was given."""
    library = read_library(path)
    templates = {text(template.args[0]) if template.args else "": template
                 for template in library.get_groups("lu_table_template")}
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) != cell_name:
            continue
        found = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if text(timing.get("timing_type") or "combinational") != timing_type:
                    continue
                for table in (*DISABLE_TABLES, *DISABLE_TRANSITIONS.values()):
                    where = f"{path}: {cell_name} {timing_type} {table}"
                    for group in timing.get_groups(table):
                        if table in found:
                            raise LibertyReadError(f"{where} is written twice")
                        slews, loads = table_axes(group, templates, where)
                        values = array(group, "values", where)
                        found[table] = checked_grid(slews, loads, values, where)
        return found
    raise LibertyReadError(f"{path} has no cell {cell_name}")


def checked_grid(slews, loads, values, where):
    if values.shape != (len(slews), len(loads)):
        raise LibertyReadError(f"{where}: values are {values.shape}, the index is {len(slews)} "
                               f"by {len(loads)}")
    if not np.all(np.isfinite(values)):
        raise LibertyReadError(f"{where}: values that are not numbers")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise LibertyReadError(f"{where}: an index that does not rise")
    return slews, loads, values
