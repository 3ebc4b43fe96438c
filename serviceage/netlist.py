from pathlib import Path


def write_netlists(cells, corners, build_dir):
    """The netlist of each cell at each corner; fresh corners take the cell as it is."""
    written = []
    for corner in corners:
        for cell in cells:
            path = Path(build_dir) / corner.name / f"{cell.name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = (f"* {cell.name} at {corner.name}, fresh devices, written by serviceage netlist\n"
                    + cell.netlist.read_text())
            if not path.is_file() or path.read_text() != text:
                path.write_text(text)
            written.append(path)
    return written
