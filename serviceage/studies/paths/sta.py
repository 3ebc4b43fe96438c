import os
import re
import subprocess
from pathlib import Path

from serviceage.config import ROOT, load_cells
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed
from serviceage.studies.cache import CacheError, Key, cached_run
from serviceage.studies.paths.verilog import read_verilog

SCRIPT = ROOT / "sta/paths.tcl"
TIMEOUT_S = 300
CACHE_VERSION = 1               # raise when what is kept of a run changes
AGREEMENT_NS = 0.001            # SDF arrival against the SPEF arrival
EDGE_MARKS = {"^": "rise", "v": "fall"}

# REPORT LINES
MARKER = re.compile(r"^path (rise|fall)$")
START = re.compile(r"^Startpoint: (\S+) \((input port|output port)\)$")
END = re.compile(r"^Endpoint: (\S+) \((input port|output port)\)$")
FIXED = {"Path Group: unconstrained", "Path Type: max", "Delay Time Description",
         "(Path is unconstrained)"}
RULE = re.compile(r"^-+$")
EXTERNAL = re.compile(r"^(-?\d+\.\d+) (-?\d+\.\d+) ([\^v]) input external delay$")
STAGE = re.compile(r"^(-?\d+\.\d+) (-?\d+\.\d+) ([\^v]) (\S+) \((\S+)\)$")
ARRIVAL = re.compile(r"^(-?\d+\.\d+) data arrival time$")
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)


class StaError(ServiceageError, RuntimeError):
    pass


def time_path(corner, path, library, spef, out_dir, derate_tcl=None, flat_derate=None,
              cells=None, cache_dir=None):
    """{input edge: {"output_edge", "arrival_ns", "sdf_arrival_ns"}} of one path at one corner,
    timed with the SPEF and again with the SDF that the first run writes to out_dir/NAME.sdf.
    With cache_dir, each OpenSTA run is kept there under the key of everything it reads."""
    corner = getattr(corner, "name", corner)
    where = f"path {path.name} at {corner}"
    if cells is None:
        _, cells, _ = load_cells()
    for role, file in (("library", library), ("SPEF", spef), ("derate Tcl", derate_tcl)):
        if file is not None and not Path(file).is_file():
            raise StaError(f"{where}: the {role} {file} is missing")
    through, through_edge = enable_through(path, cells, where)

    # OpenSTA runs in out_dir, so every file is named by its absolute path
    library, spef = Path(library).resolve(), Path(spef).resolve()
    derate_tcl = Path(derate_tcl).resolve() if derate_tcl is not None else None
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    sdf = out_dir / f"{path.name}.sdf"
    settings = dict(DESIGN=path.name, INPUT=path.input, OUTPUT=path.output,
                    SLEW_NS=repr(path.slew_ns),
                    LOAD_PF=repr(path.load_pf), EDGES=" ".join(path.edges), THROUGH=through,
                    THROUGH_EDGE=through_edge,
                    TIES=" ".join(f"{port} {level}" for port, level in path.ties.items()),
                    FLAT_DERATE="" if flat_derate is None else repr(float(flat_derate)))
    files = {"script": SCRIPT, "library": library, "verilog": Path(path.verilog).resolve()}
    if derate_tcl is not None:
        files["derate Tcl"] = derate_tcl
    environment = dict(settings, LIBERTY=str(library), VERILOG=str(files["verilog"]),
                       DERATE_TCL=str(derate_tcl or ""))

    # SPEF RUN
    # OpenSTA writes its SDF to a file of its own, and the SDF with the enables rewritten
    # replaces NAME.sdf in one rename, so that an interrupted run never leaves OpenSTA's
    # SDF under the name that the SDF run and a reader take.
    def spef_run():
        sdf.unlink(missing_ok=True)
        written = out_dir / f".{path.name}.sdf.{os.getpid()}.sta"
        written.unlink(missing_ok=True)
        try:
            output = run_sta(dict(environment, SPEF=str(spef), SDF="", WRITE_SDF=str(written)),
                             out_dir / f"{path.name}.spef.log", where)
            timed = read_report(output, path, f"{where} (SPEF run)")
            if not written.is_file():
                raise StaError(f"{where}: OpenSTA wrote no SDF {written}")
            return {"report": timed, "sdf": expand_enables(written.read_text(), cells)}
        finally:
            written.unlink(missing_ok=True)

    key = Key(f"sta spef {CACHE_VERSION}", ["sta"], {**files, "SPEF": spef}, settings)
    timed = keyed(cache_dir, key, ["report", "sdf"], where, spef_run)
    write_if_changed(sdf, timed["sdf"])

    # SDF RUN
    def sdf_run():
        output = run_sta(dict(environment, SPEF="", SDF=str(sdf), WRITE_SDF=""),
                         out_dir / f"{path.name}.sdf.log", where)
        return {"report": read_report(output, path, f"{where} (SDF run)")}

    key = Key(f"sta sdf {CACHE_VERSION}", ["sta"], {**files, "SDF": sdf}, settings)
    again = keyed(cache_dir, key, ["report"], where, sdf_run)
    return compare(timed["report"], again["report"], where)


def keyed(cache_dir, key, fields, where, run):
    try:
        return cached_run(cache_dir, key, fields, run)
    except CacheError as error:
        raise StaError(f"{where}: {error}") from None


def enable_through(path, cells, where):
    """The output pin and edge that an enable path must pass, or two empty strings.

    A data input tied to 1, by a constant or a tie port, makes Z rise on the enable, and one
    tied to 0 makes it fall."""
    netlist = read_verilog(path.verilog, cells)
    for instance, pin in netlist.loads(path.input):
        if instance is None or pin != instance.cell.three_state:
            continue
        data = [other for other in instance.cell.inputs if other != pin]
        ties = [path.ties.get(instance.pins[other], instance.pins[other]) for other in data]
        if len(data) != 1 or not isinstance(ties[0], int):
            raise StaError(f"{where}: {instance.name}.{data[0]} must be tied for its enable "
                           "to be timed")
        if path.edges != ["fall"]:
            raise StaError(f"{where}: only the falling edge of {path.input} enables "
                           f"{instance.name}, so edges must be [\"fall\"]; a disable is not a "
                           "timed path")
        return f"{instance.name}/{instance.cell.output}", "rise" if ties[0] else "fall"
    return "", ""


def run_sta(settings, log, where):
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                                   env=dict(os.environ, **settings), cwd=log.parent)
    except FileNotFoundError:
        raise StaError(f"{where}: OpenSTA (sta) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{where}: OpenSTA did not end within {TIMEOUT_S} s") from None
    output = completed.stdout + completed.stderr
    log.write_text(output)
    complaints = [line.strip() for line in output.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise StaError(f"{where}: OpenSTA says {complaints[0]!r} ({log})")
    if completed.returncode != 0:
        raise StaError(f"{where}: OpenSTA stopped with exit code {completed.returncode} ({log})")
    return output


def read_report(output, path, where):
    """{input edge: (output edge, arrival in ns)}; every line must be one that report_checks
    prints, every path must run from the input to the output, and every edge must be timed."""
    found = {}
    edge = None
    stages = []
    for number, line in enumerate(output.splitlines(), 1):
        words = " ".join(line.split())
        match = MARKER.match(words)
        if match:
            edge = match.group(1)
            if edge in found:
                raise StaError(f"{where}: line {number} times {edge} twice")
            stages = []
            continue
        if not words or words in FIXED or RULE.match(words):
            continue
        if words == "No paths found." and edge is not None:
            raise StaError(f"{where}: OpenSTA finds no path from {path.input} {edge} to "
                           f"{path.output}")
        if edge is None:
            raise StaError(f"{where}: line {number} comes before any path: {line.strip()!r}")
        match = START.match(words) or END.match(words)
        if match:
            wanted = path.input if words.startswith("Start") else path.output
            if match.group(1) != wanted:
                raise StaError(f"{where}: the {edge} path has {words!r}, not {wanted}")
            continue
        match = EXTERNAL.match(words)
        if match:
            if EDGE_MARKS[match.group(3)] != edge or float(match.group(2)) != 0.0:
                raise StaError(f"{where}: the {edge} path starts with {words!r}")
            continue
        match = STAGE.match(words)
        if match:
            stages.append((match.group(4), EDGE_MARKS[match.group(3)], float(match.group(2))))
            continue
        match = ARRIVAL.match(words)
        if match:
            if not stages or stages[-1][0] != path.output:
                raise StaError(f"{where}: the {edge} path does not end at {path.output}")
            if stages[0][:2] != (path.input, edge):
                raise StaError(f"{where}: the {edge} path does not start with {path.input} {edge}")
            arrival = float(match.group(1))
            if abs(arrival - stages[-1][2]) > 5e-7:
                raise StaError(f"{where}: the {edge} path arrives at {arrival} ns, its last "
                               f"stage at {stages[-1][2]} ns")
            found[edge] = (stages[-1][1], arrival)
            continue
        raise StaError(f"{where}: cannot read line {number}: {line.strip()!r}")
    missing = [edge for edge in path.edges if edge not in found]
    if missing:
        raise StaError(f"{where}: no timed path for {path.input} {', '.join(missing)}")
    extra = [edge for edge in found if edge not in path.edges]
    if extra:
        raise StaError(f"{where}: a path for {path.input} {', '.join(extra)}, which is not timed")
    return found


def compare(timed, again, where):
    result = {}
    for edge, (output_edge, arrival) in timed.items():
        sdf_edge, sdf_arrival = again[edge]
        if sdf_edge != output_edge:
            raise StaError(f"{where}: {edge} input reaches the output as {output_edge} with the "
                           f"SPEF and as {sdf_edge} with the SDF")
        if abs(sdf_arrival - arrival) > AGREEMENT_NS:
            raise StaError(f"{where}: {edge} input arrives at {arrival:.6f} ns with the SPEF and "
                           f"{sdf_arrival:.6f} ns with the SDF, more than 1 ps apart")
        result[edge] = {"output_edge": output_edge, "arrival_ns": arrival,
                        "sdf_arrival_ns": sdf_arrival}
    return result


# THREE-STATE ENABLES
IOPATH = re.compile(r"^(\s*\(IOPATH (\S+) (\S+) )(.*)\)$")
TRIPLE = re.compile(r"\([^()]*\)")


def expand_enables(text, cells):
    """The SDF with each enable IOPATH written as the six values 01 10 0Z Z1 1Z Z0.

    write_sdf gives an enable its Z rise and Z fall as two values, but read_sdf looks for an
    enable's delays at the places of Z1 and Z0 and leaves the arc unannotated, so OpenSTA
    would time the SDF run's enable from the Liberty without the wires."""
    three_state = {cell.name: (cell.three_state, cell.output) for cell in cells.values()
                   if cell.three_state}
    lines = text.splitlines()
    celltype = None
    for index, line in enumerate(lines):
        match = re.match(r'^\s*\(CELLTYPE "(\S+)"\)$', line)
        if match:
            celltype = match.group(1)
            continue
        match = IOPATH.match(line)
        if not match or three_state.get(celltype) != (match.group(2), match.group(3)):
            continue
        triples = TRIPLE.findall(match.group(4))
        if " ".join(triples) != match.group(4).strip() or len(triples) not in (1, 2):
            raise StaError(f"cannot read the enable delays of {line.strip()!r}")
        rise, fall = (triples * 2)[:2]
        lines[index] = f"{match.group(1)}() () () {rise} () {fall})"
    return "\n".join(lines) + "\n"
