import argparse
import os
from pathlib import Path

from liberty.parser import parse_liberty

from serviceage.liberty.reader import DISABLE_TABLES as TABLES
from serviceage.liberty.reader import array, bilinear, table_axes, text, written_tables

KIT_CELL = "sky130_fd_sc_hd__ebufn_1"
CELL = "sa_ebufn_1"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def cell_text(library_text, name):
    """The library's header and one cell group, closed, so the 13 MB kit file is not parsed
    whole."""
    opening = f'cell ("{name}")'
    start = library_text.find(opening)
    first = library_text.find("cell (")
    if start < 0 or first < 0:
        raise SystemExit(f"no cell {name} in the kit library")
    depth = 0
    for position in range(library_text.index("{", start), len(library_text)):
        if library_text[position] == "{":
            depth += 1
        elif library_text[position] == "}":
            depth -= 1
            if depth == 0:
                return library_text[:first] + library_text[start:position + 1] + "\n}\n"
    raise SystemExit(f"the group of cell {name} is not closed")


def kit_tables(path):
    """{table: (slews, loads, values)} of the kit cell's three_state_disable arc."""
    library = parse_liberty(cell_text(Path(path).read_text(), KIT_CELL))
    templates = {text(template.args[0]): template
                 for template in library.get_groups("lu_table_template")}
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if text(timing.get("timing_type")) != "three_state_disable":
                    continue
                for table in TABLES:
                    for group in timing.get_groups(table):
                        where = f"{path}: {KIT_CELL} {table}"
                        found[table] = (*table_axes(group, templates, where),
                                        array(group, "values", where))
    missing = [table for table in TABLES if table not in found]
    if missing:
        raise SystemExit(f"{path}: {KIT_CELL} has no three_state_disable {', '.join(missing)}")
    return found


def span(values):
    low, high = min(values) * 1000, max(values) * 1000
    return f"{low:.1f}" if abs(high - low) < 0.05 else f"{low:.1f} to {high:.1f}"


def main():
    parser = argparse.ArgumentParser(
        description=f"Our {CELL} disable tables beside {KIT_CELL}'s at the kit's index points, "
                    "as a Markdown table in ps")
    parser.add_argument("--library", default="build/lib/serviceage__tt_025C_1v80.lib")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      KIT_LIBRARY))
    args = parser.parse_args()
    ours = written_tables(args.library, CELL)
    missing = [table for table in TABLES if table not in ours]
    if missing:
        raise SystemExit(f"{args.library}: {CELL} has no three_state_disable "
                         f"{', '.join(missing)}")
    kit = kit_tables(args.kit)

    # the kit's points inside our axes
    slews, loads = kit["cell_rise"][0], kit["cell_rise"][1]
    for table in TABLES:
        if list(kit[table][0]) != list(slews) or list(kit[table][1]) != list(loads):
            raise SystemExit(f"{args.kit}: {KIT_CELL}'s disable tables have different indexes")
    our_slews, our_loads = ours["cell_rise"][0], ours["cell_rise"][1]
    rows = [index for index, slew in enumerate(slews) if our_slews[0] <= slew <= our_slews[-1]]
    columns = [index for index, load in enumerate(loads)
               if our_loads[0] <= load <= our_loads[-1]]
    if not rows or not columns:
        raise SystemExit("none of the kit's points lies inside our axes")

    print("| slew | kit cell_rise (from 0) | ours | kit cell_fall (from 1) | ours |")
    print("|---|---|---|---|---|")
    for row in rows:
        cells = []
        for table in TABLES:
            kit_values = [kit[table][2][row][column] for column in columns]
            our_values = [bilinear(*ours[table], slews[row], loads[column]) for column in columns]
            cells += [span(kit_values), span(our_values)]
        print(f"| {slews[row]:.4g} ns | " + " | ".join(cells) + " |")
    off = [f"slew {slew:.5g} ns" for index, slew in enumerate(slews) if index not in rows]
    off += [f"load {load:.5g} pF" for index, load in enumerate(loads) if index not in columns]
    print()
    print(f"Each entry spans the kit's loads "
          f"{', '.join(f'{loads[column]:.5g}' for column in columns)} pF. Kit points off our "
          f"axes: {', '.join(off) or 'none'}.")


if __name__ == "__main__":
    main()
