from pathlib import Path

from serviceage.files import write_if_changed


def write_netlists(cells, corners, build_dir):
    """The netlist of each cell at each corner; fresh corners take the cell as it is."""
    written = []
    for corner in corners:
        for cell in cells:
            text = (f"* {cell.name} at {corner.name}, fresh devices, written by serviceage netlist\n"
                    + cell.netlist.read_text())
            written.append(write_if_changed(Path(build_dir) / corner.name / f"{cell.name}.spice",
                                            text))
    return written
