import functools
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from serviceage.liberty.reader import text
from serviceage.config import ROOT, library_name
from serviceage.errors import ServiceageError
from serviceage.files import write_atomic, write_if_changed
from serviceage.studies.cache import CacheError, Key, cached_run

SYNTH = ROOT / "synth"
MAPPED_TOP = "adder_compare_mapped"
INPUT_BITS = 8                  # a, b, select and enable of synth/design.v
SIMULATION_LINE = re.compile(r"^SIMULATION (\d+) vectors (\d+) mismatches$", re.MULTILINE)
TIMEOUT_S = 600                 # s, each tool run of the small design takes seconds
CACHE_VERSION = 1               # raise when what is kept of a run changes
ERROR_LINE = re.compile(r"^(\S+:\d+: )?ERROR\b")
HERE_FILE = re.compile(r"\$here/([\w.]+)")
STAT_COMMANDS = ["read_verilog {netlist}", "hierarchy -top {top}",
                 "tee -q -o {stat} stat -json -liberty {library}"]
MODEL_COMMANDS = ["read_liberty {library}", "write_verilog -noattr {models}"]
COMPILE_FLAGS = ["-g2005"]


class SynthError(ServiceageError, ValueError):
    pass


@dataclass
class Result:
    library: Path
    cells: dict = field(default_factory=dict)
    area: float = 0.0
    proof: str = ""
    simulation: str = ""

    def summary(self):
        counts = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        return (f"{sum(self.cells.values())} cells ({counts}), area {self.area:.4f} um2, "
                f"proof {self.proof}, simulation {self.simulation}")


# LIBRARY CHECKS

def index_length(group, key, where):
    try:
        strings = group.get(key)
        if not isinstance(strings, list) or len(strings) != 1:
            raise ValueError(f"expected one string, found {strings!r}")
        return len([float(number) for number in text(strings[0]).replace("\\\n", "").split(",")])
    except (AssertionError, TypeError, ValueError) as error:
        raise SynthError(f"{where}: cannot read {key}: {error}") from error


def value_shape(table, where):
    try:
        strings = table.get("values")
        if not isinstance(strings, list) or not strings:
            raise ValueError(f"expected a list of strings, found {strings!r}")
        rows = [len([float(number) for number in text(row).replace("\\\n", "").split(",")])
                for row in strings]
    except (AssertionError, TypeError, ValueError) as error:
        raise SynthError(f"{where}: cannot read values: {error}") from error
    if len(set(rows)) != 1:
        raise SynthError(f"{where}: values has rows of unequal length")
    return len(rows), rows[0]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path} does not exist")
    try:
        return parsed(path.read_text())
    except Exception as error:
        raise SynthError(f"{path}: cannot parse: {' '.join(str(error).split())}") from error


@functools.lru_cache(maxsize=1)
def parsed(library_text):
    # the checks of one library read it three times, and each parse takes about 0.1 s
    return parse_liberty(library_text)


def template_sizes(library, path):
    sizes = {}
    for template in library.get_groups("lu_table_template"):
        name = text(template.args[0]) if template.args else ""
        where = f"{path}: lu_table_template {name}"
        sizes[name] = tuple(index_length(template, key, where) for key in ("index_1", "index_2"))
    return sizes


def size_mismatches(path):
    """Every table whose index or values differ in size from its template, one line each."""
    library = read_library(path)
    sizes = template_sizes(library, path)
    found = []
    tables = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = text(timing.get("related_pin"))
                for table in timing.groups:
                    if not table.args:
                        continue
                    tables += 1
                    name = text(table.args[0])
                    where = (f"{text(cell.args[0])}/{text(pin.args[0])} from {related} "
                             f"{table.group_name}")
                    if name not in sizes:
                        found.append(f"{where} names no lu_table_template ({name})")
                        continue
                    size = tuple(index_length(table, key, f"{path}: {where}") if key in table
                                 else sizes[name][number]
                                 for number, key in enumerate(("index_1", "index_2")))
                    shape = value_shape(table, f"{path}: {where}")
                    if size != sizes[name] or shape != sizes[name]:
                        found.append(f"{where} is {size[0]}x{size[1]} with {shape[0]}x{shape[1]} "
                                     f"values under {name}, which is "
                                     f"{sizes[name][0]}x{sizes[name][1]}")
    if not tables:
        raise SynthError(f"{path}: no timing table")
    return found


def buffers(path):
    """Cells whose function is their one input, which ABC's mapper needs at least one of."""
    library = read_library(path)
    found = []
    for cell in library.get_groups("cell"):
        inputs = [text(pin.args[0]) for pin in cell.get_groups("pin")
                  if text(pin.get("direction")) == "input"]
        outputs = [pin for pin in cell.get_groups("pin") if text(pin.get("direction")) == "output"]
        if len(inputs) != 1 or len(outputs) != 1 or "three_state" in outputs[0]:
            continue
        function = text(outputs[0].get("function")).replace(" ", "").strip("()")
        if function == inputs[0]:
            found.append(text(cell.args[0]))
    return found


def cell_names(path):
    return {text(cell.args[0]) for cell in read_library(path).get_groups("cell")}


def check_library(path):
    mismatches = size_mismatches(path)
    if mismatches:
        more = f" (and {len(mismatches) - 1} more)" if len(mismatches) > 1 else ""
        raise SynthError(f"{path}: {mismatches[0]}{more}; ABC's Liberty reader asserts on a "
                         "table whose size differs from its template")
    if not buffers(path):
        raise SynthError(f"{path}: no buffer cell (one input, function equal to it); ABC's "
                         "mapper stops on a library without one")


# TOOL RUNS

def run_tool(command, log, environment=None, step=None):
    """Run a tool with its output in log; a missing tool or a nonzero exit is an error that
    gives the tool's first ERROR line."""
    step = step or command[0]
    if shutil.which(command[0]) is None:
        raise SynthError(f"{step}: {command[0]} is not on PATH")
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)

    # Each run gets its own short TMPDIR. yosys-abc hangs under a long TMPDIR when TERM is
    # unset, and the merged SCL cache that yosys keeps there is keyed by path and whole-second
    # mtime, so a library rewritten within a second would be read from a stale cache.
    scratch = tempfile.mkdtemp(prefix="serviceage-synth-", dir="/tmp")
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True,
                                timeout=TIMEOUT_S,
                                env=dict(os.environ, TMPDIR=scratch, **(environment or {})))
    except subprocess.TimeoutExpired:
        raise SynthError(f"{step} did not end within {TIMEOUT_S} s (log {log})") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        # an error in a source file opens with its place, as in design.v:12: ERROR: ...
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
        if "Current library is not available" in output:
            errors.insert(0, "ABC: Current library is not available")
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise SynthError(f"{step} failed: {reason} (log {log})")
    return output


def yosys(script, log, environment=None, step=None):
    return run_tool(["yosys", "-c", str(script)], log, environment, step)


def yosys_commands(commands, log, step):
    return run_tool(["yosys", "-p", "; ".join(commands)], log, step=step)


# KEYED RUNS

def script_files(script):
    """A Yosys script and every file that it reads from its own folder as $here/NAME."""
    script = Path(script)
    if not script.is_file():
        raise SynthError(f"{script} does not exist")
    names = dict.fromkeys(HERE_FILE.findall(script.read_text()))
    return {"script": script, **{name: script.parent / name for name in names}}


def keyed(cache_dir, key, fields, step, run, judge=None):
    try:
        return cached_run(cache_dir, key, fields, run, judge)
    except CacheError as error:
        raise SynthError(f"{step}: {error}") from None


# MAPPING

TBUF_TEMPLATE = "tbuf_map.v"            # in SYNTH
TBUF_FIELDS = ("CELL", "DATA", "ENABLE", "OUTPUT")


def three_state_cell(cells=None):
    """(cell, data input, enable, output) of the kit's one three-state cell, onto which the
    mapping puts Yosys's three-state buffers."""
    if cells is None:
        from serviceage.config import load_cells
        _, cells, _ = load_cells()
    found = [cell for cell in cells.values() if cell.three_state]
    if len(found) != 1:
        raise SynthError(f"the mapping needs one three-state cell in the kit, and it has "
                         f"{len(found)}{': ' + ', '.join(cell.name for cell in found) if found else ''}")
    cell = found[0]
    data = [pin for pin in cell.inputs if pin != cell.three_state]
    if len(data) != 1:
        raise SynthError(f"{cell.name} has data inputs {', '.join(data) or 'none'}; the "
                         "three-state buffer takes one")
    return (cell.name, data[0], cell.three_state, cell.output)


def tbuf_map(tbuf):
    """The techmap of the three-state buffer, the template filled in for one cell."""
    template = SYNTH / TBUF_TEMPLATE
    source = template.read_text()
    for name, value in zip(TBUF_FIELDS, tbuf):
        if f"@{name}@" not in source:
            raise SynthError(f"{template} has no @{name}@")
        source = source.replace(f"@{name}@", value)
    return source


def map_design(library, folder, cache_dir=None, tbuf=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "mapped.v"
    tbuf = tuple(tbuf or three_state_cell())

    def mapping():
        netlist.unlink(missing_ok=True)
        write_if_changed(folder / "tbuf_map.v", tbuf_map(tbuf))
        yosys(SYNTH / "map.tcl", folder / "map.log",
              {"SYNTH_LIBERTY": str(Path(library).resolve()), "SYNTH_OUT": str(folder.resolve())},
              step="mapping")
        if not netlist.is_file():
            raise SynthError(f"mapping wrote no {netlist}")
        return {"netlist": netlist.read_text()}

    key = Key(f"synth mapping {CACHE_VERSION}", ["yosys"],
              {**script_files(SYNTH / "map.tcl"), "library": library,
               "three-state template": SYNTH / TBUF_TEMPLATE}, {"three-state cell": list(tbuf)})
    result = keyed(cache_dir, key, ["netlist"], "mapping", mapping)
    return write_if_changed(netlist, result["netlist"])


def netlist_cells(library, netlist, folder, cache_dir=None):
    """Cell counts and area of a netlist as read back from its file, from `stat -liberty`."""
    stat = Path(folder) / "cells.json"

    def count():
        stat.unlink(missing_ok=True)
        yosys_commands([command.format(netlist=Path(netlist).resolve(), top=MAPPED_TOP,
                                       stat=stat.resolve(), library=Path(library).resolve())
                        for command in STAT_COMMANDS], Path(folder) / "cells.log", "cell count")
        try:
            module = json.loads(stat.read_text())["modules"][f"\\{MAPPED_TOP}"]
            return {"cells": dict(module["num_cells_by_type"]), "area": float(module["area"])}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SynthError(f"cell count: cannot read {stat}: {error}") from error

    key = Key(f"synth cell count {CACHE_VERSION}", ["yosys"],
              {"netlist": netlist, "library": library},
              {"commands": STAT_COMMANDS, "top": MAPPED_TOP})
    result = keyed(cache_dir, key, ["cells", "area"], "cell count", count)
    return result["cells"], result["area"]


def check_cells(cells, library_cells):
    foreign = {name: count for name, count in cells.items()
               if not name.startswith("sa_") or name not in library_cells}
    if foreign:
        listed = ", ".join(f"{name} ({count})" for name, count in sorted(foreign.items()))
        raise SynthError(f"the mapped netlist holds cells that are not of the library: {listed}")
    if not cells:
        raise SynthError("the mapped netlist holds no cell")


# PROOF AND SIMULATION

def prove(library, netlist, folder, cache_dir=None):
    def proof():
        output = yosys(SYNTH / "prove.tcl", Path(folder) / "prove.log",
                       {"SYNTH_LIBERTY": str(Path(library).resolve()),
                        "SYNTH_NETLIST": str(Path(netlist).resolve())}, step="proof")
        match = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", output)
        return {"proven": int(match.group(1)) if match else None,
                "unproven": int(match.group(2)) if match else None,
                "complete": "Equivalence successfully proven!" in output}

    def judged(found):
        if found["proven"] is None or not found["complete"] or found["unproven"] != 0:
            raise SynthError(f"proof: equiv_status gave no complete proof "
                             f"(log {folder}/prove.log)")
        return f"proven ({found['proven']} equiv cells)"

    key = Key(f"synth proof {CACHE_VERSION}", ["yosys"],
              {**script_files(SYNTH / "prove.tcl"), "library": library, "netlist": netlist})
    return keyed(cache_dir, key, ["proven", "unproven", "complete"], "proof", proof, judged)


def simulate(library, netlist, folder, cache_dir=None):
    """The testbench on the RTL and the mapped netlist with the library's cell models; the
    models, the compile and the run are kept as one."""
    folder = Path(folder)
    models = folder / "models.v"
    program = folder / "simulation.vvp"

    def simulation():
        yosys_commands([command.format(library=Path(library).resolve(), models=models.resolve())
                        for command in MODEL_COMMANDS], folder / "models.log", "cell models")
        run_tool(["iverilog", *COMPILE_FLAGS, "-o", str(program.resolve()),
                  str(SYNTH / "testbench.v"), str(SYNTH / "design.v"),
                  str(Path(netlist).resolve()), str(models.resolve())],
                 folder / "compile.log", step="simulation compile")
        output = run_tool(["vvp", "-n", str(program.resolve())], folder / "simulation.log",
                          step="simulation")
        match = SIMULATION_LINE.search(output)
        if not match:
            raise SynthError(f"simulation: no SIMULATION line in {folder / 'simulation.log'}")
        first = next((line for line in output.splitlines() if line.startswith("MISMATCH")), "")
        return {"vectors": int(match.group(1)), "mismatches": int(match.group(2)),
                "first": first}

    def judged(found):
        vectors, mismatches = found["vectors"], found["mismatches"]
        if vectors != 2 ** INPUT_BITS:
            raise SynthError(f"simulation ran {vectors} vectors, not {2 ** INPUT_BITS}")
        if mismatches:
            raise SynthError(f"simulation: {mismatches} of {vectors} vectors differ, "
                             f"first {found['first']}")
        return f"{vectors} vectors equal"

    key = Key(f"synth simulation {CACHE_VERSION}", ["yosys", "iverilog", "vvp"],
              {"library": library, "testbench": SYNTH / "testbench.v",
               "design": SYNTH / "design.v", "netlist": netlist},
              {"models": MODEL_COMMANDS, "compile": COMPILE_FLAGS})
    return keyed(cache_dir, key, ["vectors", "mismatches", "first"], "simulation", simulation,
                 judged)


def judge(library, netlist, folder, cache_dir=None):
    """Cells, proof and simulation of a mapped netlist against the RTL."""
    result = Result(library=Path(library))
    result.cells, result.area = netlist_cells(library, netlist, folder, cache_dir)
    check_cells(result.cells, cell_names(library))
    result.proof = prove(library, netlist, folder, cache_dir)
    result.simulation = simulate(library, netlist, folder, cache_dir)
    return result


def run(library, folder, cache_dir=None, tbuf=None):
    """The library's checks, then the mapping and its judgement. With cache_dir, each tool run
    is kept there under the key of everything it reads."""
    check_library(library)
    netlist = map_design(library, folder, cache_dir, tbuf)
    return judge(library, netlist, folder, cache_dir)


# REPORT

def write_result(path, result, command):
    lines = [f"library {result.library}", f"command {command}", "",
             "| cell | count |", "|---|---|"]
    lines += [f"| {name} | {count} |" for name, count in sorted(result.cells.items())]
    lines += [f"| total | {sum(result.cells.values())} |", "",
              f"area {result.area:.4f} um2 (stat -liberty)",
              f"proof {result.proof}",
              f"simulation {result.simulation}"]
    return write_atomic(path, "\n".join(lines) + "\n")


def synth_all(corners, lib_dir, out_dir, command="serviceage synth", cache_dir=None, tbuf=None):
    """Map the design onto each corner's library; returns the failures as lines. The tool runs
    are kept in cache_dir, by default the cache folder beside out_dir (build/cache)."""
    cache_dir = Path(out_dir).parent / "cache" if cache_dir is None else cache_dir
    tbuf = tbuf or three_state_cell()
    failures = []
    for corner in corners:
        library = Path(lib_dir) / f"{library_name(corner.name)}.lib"
        folder = Path(out_dir) / corner.name
        try:
            result = run(library, folder, cache_dir, tbuf)
        except SynthError as error:
            line = f"FAIL synth {corner.name}: {' '.join(str(error).split())}"
            print(line)
            failures.append(line)

            # a result file of an earlier pass must not outlive this failure
            write_atomic(Path(out_dir) / f"{corner.name}.txt", line + "\n")
            continue
        write_result(Path(out_dir) / f"{corner.name}.txt", result, command)
        print(f"PASS synth {corner.name}: {result.summary()}")
    return failures
