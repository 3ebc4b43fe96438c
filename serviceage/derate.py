import csv
import io
from pathlib import Path

from serviceage.errors import ServiceageError
from serviceage.files import csv_rows, read_tables, shown, write_if_changed
from serviceage.config import library_name

# A ratio of delays is formed only where the fresh delay is positive and at least this share
# of the input slew. At slow ramps an edge can cross 50 percent at the output before the input
# does (sa_inv_1's cell_fall at 1.8 V is -0.063 ns at 1.5 ns and 0.5 fF), and a ratio of such
# delays says nothing of the ageing.
SLEW_SHARE = 0.1
COLUMNS = ["cell", "related_pin", "timing_type", "timing_sense", "table", "state", "slew_ns",
           "load_pf", "fresh_ns", "aged_ns", "derate", "used", "reason"]
EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
KNOWN = {"table": set(EDGES),
         "timing_type": {"combinational", "three_state_enable", "three_state_disable"},
         "timing_sense": {"positive_unate", "negative_unate"}, "used": {"0", "1"}}


class DerateError(ServiceageError, ValueError):
    pass


def arc_key(arc):
    return (arc["related_pin"], arc.get("timing_type", "combinational"), arc["timing_sense"])


def cell_rows(fresh, aged, share=SLEW_SHARE):
    """Every state and grid point of every delay table, with its ratio or why it has none."""
    if fresh["slews_ns"] != aged["slews_ns"] or fresh["loads_pf"] != aged["loads_pf"]:
        raise DerateError(f"{aged['cell']}: the aged axes at {aged['corner']} are not those of "
                          f"{fresh['corner']}")
    fresh_arcs = {arc_key(arc): arc for arc in fresh["arcs"]}
    shape = lambda tables: sorted((arc_key(arc), state, edge) for arc in tables["arcs"]
                                  for state, by_edge in arc["states"].items() for edge in by_edge)
    if shape(fresh) != shape(aged):
        raise DerateError(f"{aged['cell']}: the arcs, states and edges at {aged['corner']} are not "
                          f"those at {fresh['corner']}")
    rows = []
    for aged_arc in aged["arcs"]:
        key = arc_key(aged_arc)
        if key not in fresh_arcs:
            raise DerateError(f"{aged['cell']}: {key} has no fresh arc")
        fresh_arc = fresh_arcs[key]
        for table, edge in EDGES.items():
            for state, by_edge in aged_arc["states"].items():
                if edge not in by_edge:
                    continue
                if state not in fresh_arc["states"] or edge not in fresh_arc["states"][state]:
                    raise DerateError(f"{aged['cell']}: state {state} of {key} has no fresh {edge}")
                before = fresh_arc["states"][state][edge]["delay"]
                after = by_edge[edge]["delay"]
                for i, slew in enumerate(fresh["slews_ns"]):
                    for j, load in enumerate(fresh["loads_pf"]):
                        row = {"cell": aged["cell"], "related_pin": key[0], "timing_type": key[1],
                               "timing_sense": key[2], "table": table, "state": state,
                               "slew_ns": slew, "load_pf": load, "fresh_ns": before[i][j],
                               "aged_ns": after[i][j]}
                        rows.append(judge(row, share))
    return rows


def judge(row, share):
    fresh, slew = row["fresh_ns"], row["slew_ns"]
    if fresh <= 0:
        return {**row, "derate": "", "used": 0, "reason": f"fresh delay {fresh:.4g} ns is not positive"}
    if fresh < share * slew:
        return {**row, "derate": "", "used": 0,
                "reason": f"fresh delay {fresh:.4g} ns is below {share:g} of the {slew:g} ns slew"}
    return {**row, "derate": row["aged_ns"] / fresh, "used": 1, "reason": ""}


def greatest(rows):
    """The greatest used derate of each cell, arc and table, with the row that gives it."""
    found = {}
    for row in rows:
        if not row["used"]:
            continue
        key = (row["cell"], row["related_pin"], row["timing_type"], row["timing_sense"],
               row["table"])
        if key not in found or row["derate"] > found[key]["derate"]:
            found[key] = row
    return found


def input_edge(timing_type, sense, table):
    """The edge of the related pin that OpenSTA's -rise or -fall selects for an output table.

    OpenSTA picks a derate by the input edge. A three-state arc is mapped by its type: TE_B
    falling enables Z either way, and rising disables it.
    """
    if timing_type == "three_state_enable":
        return "fall"
    if timing_type == "three_state_disable":
        return "rise"
    out = EDGES[table]
    if sense == "positive_unate":
        return out
    if sense == "negative_unate":
        return "fall" if out == "rise" else "rise"
    raise DerateError(f"timing sense {sense} has no single input edge")


def cell_derates(found, left_out=()):
    """For each cell and input edge, the greatest derate over the arcs that edge selects.

    `left_out` holds (cell, pin, sense, table) of derates that miss their sense or magnitude
    check. The edge that such a derate falls under is marked with the items, and the Tcl
    writes no derate for it, because the others under that edge would leave the missed arc
    timed by a ratio that was not its own."""
    derates = {}
    gone = {}
    for (cell, pin, timing_type, sense, table), row in found.items():
        edge = input_edge(timing_type, sense, table)
        key = (cell, edge)
        if (cell, pin, sense, table) in left_out:
            gone.setdefault(key, []).append(f"{cell}/{pin}/{sense}/{table}")
        if key not in derates or row["derate"] > derates[key]["derate"]:
            derates[key] = row
    for key, items in gone.items():
        derates[key] = {**derates[key], "left_out": sorted(items)}
    return derates


def csv_text(corner, fresh_corner, rows):
    out = io.StringIO()
    out.write(f"# Written by serviceage derate: aged delays at {corner} over fresh delays at "
              f"{fresh_corner}, state by state; a ratio needs a fresh delay that is positive and "
              f"at least {SLEW_SHARE:g} of the input slew\n")
    writer = csv.DictWriter(out, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({**row, "derate": f"{row['derate']:.6f}" if row["used"] else ""})
    return out.getvalue()


def tcl_text(corner, fresh_library, derates, cells, csv_file):
    lines = [f"# Per-cell ageing derates of {corner}, written by serviceage derate from "
             f"{csv_file}.",
             f"# Each is the greatest aged over fresh delay of the arcs that the input edge "
             f"selects, for timing with {fresh_library}."]
    for cell in cells:
        for edge in ("rise", "fall"):
            row = derates.get((cell, edge))
            if row is None:
                lines.append(f"# {cell}: no arc gives a derate under a {edge} of its inputs")
                continue
            if "left_out" in row:
                lines.append(f"# {cell}: the derate under a {edge} of its inputs is left out, "
                             f"because signoff/pending lists {', '.join(row['left_out'])} as "
                             f"missing its check. OpenSTA applies no derate to "
                             f"this edge, so this file times it fresh, while the greatest "
                             f"measured ratio is {row['derate']:.6f}: time the cell with "
                             f"{library_name(corner)}")
                continue
            lines.append(f"set_timing_derate -late -cell_delay -{edge} {row['derate']:.6f} "
                         f"[get_lib_cells {fresh_library}/{cell}]")
    return "\n".join(lines) + "\n"


def write_derates(corner, fresh_corner, cells, tables_dir, out_dir, left_out=()):
    """derate/CORNER.csv and derate/CORNER.tcl of one aged corner; the CSV holds every point,
    the Tcl leaves out each edge that a `left_out` (cell, pin, sense, table) falls under."""
    rows = []
    names = []
    for cell in cells:
        fresh = read_tables(Path(tables_dir) / fresh_corner.name / f"{cell.name}.json")
        aged = read_tables(Path(tables_dir) / corner.name / f"{cell.name}.json")
        rows += cell_rows(fresh, aged)
        names.append(cell.name)
    derates = cell_derates(greatest(rows), left_out)
    csv_path = write_if_changed(Path(out_dir) / f"{corner.name}.csv",
                                csv_text(corner.name, fresh_corner.name, rows))
    tcl_path = write_if_changed(Path(out_dir) / f"{corner.name}.tcl",
                                tcl_text(corner.name, library_name(fresh_corner.name),
                                         derates, names, shown(csv_path)))
    return csv_path, tcl_path, rows, derates


def read_derate_csv(path):
    """Rows of a derate CSV; a missing or garbled one raises with its place."""
    rows = []
    for number, row in csv_rows(path, COLUMNS, DerateError, "; `serviceage derate` writes it"):
        try:
            parsed = {**row, "slew_ns": float(row["slew_ns"]), "load_pf": float(row["load_pf"]),
                      "fresh_ns": float(row["fresh_ns"]), "aged_ns": float(row["aged_ns"]),
                      "used": int(row["used"])}
            parsed["derate"] = float(row["derate"]) if parsed["used"] else ""
        except ValueError:
            raise DerateError(f"{path}:{number}: a field is not a number") from None
        for field, allowed in KNOWN.items():
            if row[field] not in allowed:
                raise DerateError(f"{path}:{number}: {field} {row[field]!r} is not one of "
                                  f"{', '.join(sorted(allowed))}")
        rows.append(parsed)
    if not rows:
        raise DerateError(f"{path} holds no row")
    return rows
