import argparse
import re
import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from serviceage.characterise import assemble, grid, plan_series
from serviceage.config import corner_axes, expand, load_cells, load_corners
from serviceage.files import write_if_changed
from serviceage.studies.grid import bilinear
from serviceage.liberty.header import read_header
from serviceage.spice.decks import arc_deck
from serviceage.spice.runner import run_decks

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
# Drain and source diffusion assumed for every device: a strip this long beside the gate,
# as wide as the device. An estimate of a contacted hd diffusion, not read from a layout.
DIFFUSION_UM = 0.26


def with_diffusion(netlist_text):
    """The cell with ad, as, pd and ps on every device line that gives w and l."""
    lines = []
    for line in netlist_text.splitlines():
        match = re.search(r"\bw=([0-9.]+)\s+l=[0-9.]+", line)
        if match and line.upper().startswith("XM"):
            width = float(match.group(1))
            area = width * DIFFUSION_UM
            perimeter = 2 * (width + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_tables(liberty_path, cell_name, output):
    """The kit's tables of one cell's first arc into its output, for the comparison only."""
    text = Path(expand(liberty_path)).read_text()
    start = text.index(f'cell ("{cell_name}")')
    end = text.find('cell ("', start + 10)
    library = parse_liberty(text[:text.index("cell (")] + text[start:end] + "}\n")
    cell = library.get_groups("cell")[0]
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == output)
    timing = pin.get_groups("timing")[0]
    found = {}
    for table in TABLES:
        group = timing.get_groups(table)[0]
        found[table] = (group.get_array("index_1")[0], group.get_array("index_2")[0],
                        group.get_array("values"))
    return found


def signed_medians(arc, kit, slews, loads):
    medians = {}
    for table, (kit_slews, kit_loads, values) in kit.items():
        errors = []
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if slew <= kit_slews[-1] and load <= kit_loads[-1]:
                    reference = bilinear(kit_slews, kit_loads, values, slew, load)
                    errors.append((arc[table][i][j] - reference) / abs(reference) * 100)
        medians[table] = statistics.median(errors)
    return medians


def main():
    parser = argparse.ArgumentParser(
        description="A single-input cell with and without diffusion areas against its hd counterpart")
    parser.add_argument("cell", nargs="?", default="sa_inv_1")
    parser.add_argument("--corner", default="tt_025C_1v80")
    args = parser.parse_args()

    data, cells, axes = load_cells()
    corner = load_corners()[args.corner]
    header = read_header(data["kit_header"])
    cell = cells[args.cell]
    if len(cell.inputs) != 1:
        raise SystemExit(f"{cell.name} has {len(cell.inputs)} inputs; the study compares one arc")
    slews, loads = grid(cell, corner_axes(axes, corner))
    series_list = plan_series(cell, slews, loads)
    kit = kit_tables(data["kit_header"], cell.counterpart, cell.output)

    folder = Path("build") / "diffusion_study"
    plain = write_if_changed(folder / f"{cell.name}_plain.spice", cell.netlist.read_text())
    diffused = write_if_changed(folder / f"{cell.name}_diffusion.spice",
                                with_diffusion(cell.netlist.read_text()))
    decks = []
    for netlist in (plain, diffused):
        deck = arc_deck(cell, corner, series_list, header, netlist)
        deck.name += f"_{netlist.stem}"
        decks.append(deck)
    results = run_decks(decks, build_dir="build")

    print(f"{cell.name} against {cell.counterpart} at {corner.name}, signed median over the "
          f"grid points inside the kit's axes")
    print("| netlist | " + " | ".join(TABLES) + " |")
    print("|---" * (len(TABLES) + 1) + "|")
    for label, values in zip(("no diffusion", f"diffusion {DIFFUSION_UM} um"), results):
        arc = assemble(cell, corner, series_list, values, header)["arcs"][0]
        medians = signed_medians(arc, kit, slews, loads)
        print(f"| {label} | " + " | ".join(f"{medians[table]:+.1f} %" for table in TABLES) + " |")


if __name__ == "__main__":
    main()
