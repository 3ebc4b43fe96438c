import csv
import re
from dataclasses import dataclass
from pathlib import Path

from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.config import library_name

LIMIT_PERCENT = 10.0
COLUMNS = ["path", "input_edge", "output_edge", "sta_ns", "sdf_ns", "ngspice_ns", "error_pct",
           "verdict"]
NODE_COLUMNS = ["input_edge", "node", "net", "edge", "arrival_ns", "slew_ns"]


class PathGateError(ServiceageError, ValueError):
    pass


@dataclass
class Row:
    corner: str
    path: str
    input_edge: str
    output_edge: str
    sta_ns: float
    sdf_ns: float
    ngspice_ns: float

    @property
    def error_pct(self):
        return error_pct(self.sta_ns, self.ngspice_ns)

    @property
    def passed(self):
        return abs(self.error_pct) <= LIMIT_PERCENT

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"{verdict} timed path {self.corner} {self.path} {self.input_edge} -> "
                f"{self.output_edge}: STA {self.sta_ns:.4f} ns (SDF {self.sdf_ns:.4f} ns), "
                f"ngspice {self.ngspice_ns:.4f} ns, {self.error_pct:+.2f} % "
                f"(limit {LIMIT_PERCENT:g} %)")


def error_pct(sta_ns, ngspice_ns):
    if not ngspice_ns > 0:
        raise PathGateError(f"an ngspice delay of {ngspice_ns!r} ns cannot be compared")
    return (sta_ns - ngspice_ns) / ngspice_ns * 100


def worst(rows):
    if not rows:
        raise PathGateError("no timed path to judge")
    return max(rows, key=lambda row: abs(row.error_pct))


def merge(corner, path, sta, ngspice):
    """One row an input edge; STA and ngspice must time the path's edges to the same output
    edge."""
    rows = []
    for edge in path.edges:
        if edge not in sta or edge not in ngspice:
            raise PathGateError(f"path {path.name} at {corner}: {edge} of {path.input} is not "
                                f"timed by {'OpenSTA' if edge not in sta else 'ngspice'}")
        if sta[edge]["output_edge"] != ngspice[edge]["output_edge"]:
            raise PathGateError(f"path {path.name} at {corner}: a {edge} of {path.input} gives "
                                f"{path.output} {sta[edge]['output_edge']} in OpenSTA and "
                                f"{ngspice[edge]['output_edge']} in ngspice")
        rows.append(Row(corner=corner, path=path.name, input_edge=edge,
                        output_edge=ngspice[edge]["output_edge"],
                        sta_ns=sta[edge]["arrival_ns"], sdf_ns=sta[edge]["sdf_arrival_ns"],
                        ngspice_ns=ngspice[edge]["ngspice_ns"]))
    extra = sorted(set(sta) - set(path.edges))
    if extra:
        raise PathGateError(f"path {path.name} at {corner}: OpenSTA timed {', '.join(extra)}, "
                            "which the path does not list")
    return rows


def csv_text(rows, columns, values):
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(str(value) for value in values(row)))
    return "\n".join(lines) + "\n"


def write_rows(path, rows):
    return write_if_changed(Path(path), csv_text(rows, COLUMNS, lambda row: [
        row.path, row.input_edge, row.output_edge, f"{row.sta_ns:.6f}", f"{row.sdf_ns:.6f}",
        f"{row.ngspice_ns:.6f}", f"{row.error_pct:.3f}", "pass" if row.passed else "fail"]))


def write_nodes(path, ngspice):
    rows = [(edge, node) for edge, found in ngspice.items()
            for node in sorted(found["nodes"], key=lambda node: node["arrival_ns"])]
    return write_if_changed(Path(path), csv_text(rows, NODE_COLUMNS, lambda row: [
        row[0], row[1]["node"], row[1]["net"], row[1]["edge"], f"{row[1]['arrival_ns']:.6f}",
        f"{row[1]['slew_ns']:.6f}"]))


def read_rows(path, corner):
    """Rows of a written CORNER.csv, for the report."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise PathGateError(f"{path}: the columns are {reader.fieldnames}, not {COLUMNS}")
        return [Row(corner=corner, path=row["path"], input_edge=row["input_edge"],
                    output_edge=row["output_edge"], sta_ns=float(row["sta_ns"]),
                    sdf_ns=float(row["sdf_ns"]), ngspice_ns=float(row["ngspice_ns"]))
                for row in reader]


def report(rows):
    """Print one line a path, edge and corner, then the worst; the count of misses."""
    for row in rows:
        print(row.line())
    far = worst(rows)
    misses = sum(not row.passed for row in rows)
    print(f"timed paths: {len(rows) - misses} of {len(rows)} within {LIMIT_PERCENT:g} percent; "
          f"worst {far.corner} {far.path} {far.input_edge}: {far.error_pct:+.2f} %")
    return misses


# RUN

def run(corners, paths, cells, header, build_dir, jobs=None, time_path=None, write_spef=None):
    """Every path at every corner through OpenSTA and ngspice; the rows of all of them."""
    from serviceage.netlist import current_netlist
    from serviceage.studies.paths.deck import path_deck, read_delays
    from serviceage.studies.paths.lef import read_layers
    from serviceage.studies.paths.spef import read_spef
    from serviceage.studies.paths.verilog import read_verilog
    from serviceage.spice.runner import run_decks
    if time_path is None:
        from serviceage.studies.paths.sta import time_path
    if write_spef is None:
        from serviceage.studies.paths.spef_writer import write_spef
    if not corners or not paths:
        raise PathGateError("no corner or no path to time")
    build_dir = Path(build_dir)
    out = build_dir / "paths"

    # SPEF AND NETLISTS
    layers = {}
    wired = {}
    for path in paths:
        if path.tech_lef not in layers:
            layers[path.tech_lef] = read_layers(path.tech_lef, path.layers)
        spef = write_spef(path, layers[path.tech_lef], out / f"{path.name}.spef", cells)
        wired[path.name] = (read_verilog(path.verilog, cells), spef, read_spef(spef))

    # NGSPICE
    decks = []
    for corner in corners:
        for path in paths:
            module, _, spef = wired[path.name]
            netlists = {item.cell.name: current_netlist(item.cell, corner, build_dir)
                        for item in module.instances}
            decks.append((corner, path, path_deck(path, module, spef, corner, header,
                                                  netlists)))
    results = run_decks([deck.deck for _, _, deck in decks], build_dir=build_dir, jobs=jobs)

    # OPENSTA
    rows = []
    for (corner, path, deck), values in zip(decks, results):
        ngspice = read_delays(deck, values, corner.vdd, header)
        write_nodes(out / corner.name / f"{path.name}.nodes.csv", ngspice)
        library = build_dir / "lib" / f"{library_name(corner.name)}.lib"
        if not library.is_file():
            raise PathGateError(f"{library}: no such file; `serviceage liberty` writes it")
        sta = time_path(corner, path, library.resolve(), Path(wired[path.name][1]).resolve(),
                        (out / corner.name).resolve(), cache_dir=build_dir / "cache")
        rows += merge(corner.name, path, sta, ngspice)
    for corner in corners:
        write_rows(out / f"{corner.name}.csv", [row for row in rows if row.corner == corner.name])
    return rows


# THREE WAYS OF TIMING AN AGED PATH

WAY_COLUMNS = ["path", "input_edge", "ngspice_ns", "aged_ns", "aged_error_pct", "derate_ns",
               "derate_error_pct", "flat_ns", "flat_error_pct", "flat_derate"]


@dataclass
class Ways:
    corner: str
    path: str
    input_edge: str
    ngspice_ns: float
    aged_ns: float              # the aged Liberty of the corner, the gated way
    derate_ns: float            # the fresh Liberty with the corner's derate Tcl
    flat_ns: float              # the fresh Liberty with one flat late derate on every cell
    flat_derate: float

    def errors(self):
        return [error_pct(value, self.ngspice_ns)
                for value in (self.aged_ns, self.derate_ns, self.flat_ns)]

    def line(self):
        aged, derate, flat = self.errors()
        return (f"WAYS {self.corner} {self.path} {self.input_edge}: ngspice "
                f"{self.ngspice_ns:.4f} ns; aged Liberty {self.aged_ns:.4f} ns ({aged:+.2f} %), "
                f"fresh Liberty with derates {self.derate_ns:.4f} ns ({derate:+.2f} %), fresh "
                f"Liberty with a flat {self.flat_derate:.4f} {self.flat_ns:.4f} ns "
                f"({flat:+.2f} %); reported, not gated")


DERATE_LINE = re.compile(r"^set_timing_derate -late -cell_delay -(rise|fall) ([0-9.]+) \[")


def flat_derate(derate_tcl):
    """The greatest derate that a corner's Tcl writes: the smallest flat figure that covers
    every cell as the derate file times it. Every line of the file must be read."""
    derate_tcl = Path(derate_tcl)
    if not derate_tcl.is_file():
        raise PathGateError(f"{derate_tcl}: no such file; `serviceage derate` writes it")
    found = []
    for number, line in enumerate(derate_tcl.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise PathGateError(f"{derate_tcl}:{number}: cannot read the line")
        found.append(float(match.group(2)))
    if not found:
        raise PathGateError(f"{derate_tcl} writes no derate")
    return max(found)


def ways(rows, aged_corners, fresh_of, paths, build_dir, time_path=None):
    """Each aged path timed again with the fresh Liberty and the corner's derate Tcl, and with
    the fresh Liberty and one flat derate, beside the aged Liberty's arrival of `rows`."""
    if time_path is None:
        from serviceage.studies.paths.sta import time_path
    build_dir = Path(build_dir)
    out = build_dir / "paths"
    found = []
    for corner in aged_corners:
        fresh = build_dir / "lib" / f"{library_name(fresh_of(corner).name)}.lib"
        tcl = build_dir / "derate" / f"{corner.name}.tcl"
        flat = flat_derate(tcl)
        for path in paths:
            spef = (out / f"{path.name}.spef").resolve()
            derated = time_path(corner, path, fresh.resolve(), spef,
                                (out / corner.name / "derate").resolve(), derate_tcl=tcl,
                                cache_dir=build_dir / "cache")
            flattened = time_path(corner, path, fresh.resolve(), spef,
                                  (out / corner.name / "flat").resolve(), flat_derate=flat,
                                  cache_dir=build_dir / "cache")
            for row in rows:
                if row.corner != corner.name or row.path != path.name:
                    continue
                found.append(Ways(corner=corner.name, path=path.name, input_edge=row.input_edge,
                                  ngspice_ns=row.ngspice_ns, aged_ns=row.sta_ns,
                                  derate_ns=derated[row.input_edge]["arrival_ns"],
                                  flat_ns=flattened[row.input_edge]["arrival_ns"],
                                  flat_derate=flat))
        write_if_changed(out / f"ways_{corner.name}.csv", csv_text(
            [item for item in found if item.corner == corner.name], WAY_COLUMNS, lambda item: [
                item.path, item.input_edge, f"{item.ngspice_ns:.6f}", f"{item.aged_ns:.6f}",
                *[f"{value:.3f}" for value in item.errors()[:1]], f"{item.derate_ns:.6f}",
                f"{item.errors()[1]:.3f}", f"{item.flat_ns:.6f}", f"{item.errors()[2]:.3f}",
                f"{item.flat_derate:.6f}"]))
    return found
