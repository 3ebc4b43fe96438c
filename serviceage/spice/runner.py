import functools
import hashlib
import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed
from tqdm import tqdm

from serviceage.config import ROOT
from serviceage.errors import ServiceageError

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DONE_MARK = "serviceage deck done"
PEAK_TOOL = "/usr/bin/time"
DEATH_TOOL = "/usr/bin/setpriv"           # util-linux, for --pdeathsig
CACHE_VERSION = 5              # raise when the parsing of results or the key changes
INCLUDE_LINE = re.compile(r"[ \t]*\.(include|inc|lib)[ \t]+(\S+)([ \t]+\S+)?", re.IGNORECASE)
RESULT_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
ERROR_LINE = re.compile(r"error|failed|aborted|timestep too small|singular matrix|could not find"
                        r"|no such command", re.IGNORECASE)
# ngspice's search for an operating point steps gmin, then the sources, where Newton's method
# fails (a singular matrix, a failed gmin stepping); such a warning stands only where the
# search then completes, with nothing but its own notes in between
OP_WARNING = re.compile(r"^Warning: (singular matrix:\s+check node \S+|(Dynamic|True) gmin "
                        r"stepping failed)$")
OP_NOTE = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$")
OP_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed$")


class SimulationError(ServiceageError, RuntimeError):
    pass


@dataclass
class Deck:
    """A rendered deck, its expected measures and who it belongs to."""
    name: str
    text: str
    measures: dict = field(default_factory=dict)   # measure name -> description of the point
    label: str = ""                                # cell and corner, for messages
    data: dict = field(default_factory=dict)       # file written by wrdata -> rows expected
    init: str = ""                                 # start-up file of the kit, else SPICEINIT


# CACHE KEY

def include_targets(text):
    """The files that the .include and .lib lines of a text name, in order.

    The decks run to tens of thousands of lines, so the dot words are found by string search
    and only their lines are matched.
    """
    lower = text.lower()
    found = []
    for word in (".inc", ".lib"):
        position = lower.find(word)
        while position >= 0:
            line_start = lower.rfind("\n", 0, position) + 1
            if not lower[line_start:position].strip(" \t"):
                match = INCLUDE_LINE.match(text, line_start)
                # `.lib NAME` alone opens a section; only `.lib FILE SECTION` names a file
                if match and not (match.group(1).lower() == "lib" and not match.group(3)):
                    found.append((line_start, match.group(2).strip("'\"")))
            position = lower.find(word, position + 1)
    return [target for _, target in sorted(found)]


def file_entry(path, memo):
    """Digest of a file and the files it includes; memo holds them for one batch of decks."""
    if memo is not None and path in memo:
        return memo[path]
    if not path.is_file():
        raise SimulationError(f"included file {path} does not exist")
    data = path.read_bytes()
    children = resolved_includes(data.decode(errors="replace"), path.parent)
    entry = (hashlib.sha256(data).digest(), children)
    if memo is not None:
        memo[path] = entry
    return entry


def resolved_includes(text, base_dir):
    found = []
    for target in include_targets(text):
        path = Path(target) if os.path.isabs(target) else Path(base_dir) / target
        found.append(path.resolve())
    return found


def included_files(deck_text, base_dir, memo=None):
    """Every file that a deck pulls in through .include and .lib, recursively."""
    seen = {}
    for path in resolved_includes(deck_text, base_dir):
        for found in closure(path, memo, ()):
            seen.setdefault(found, None)
    return list(seen)


def closure(path, memo, chain):
    """A file and everything it includes, in order of first appearance."""
    if memo is not None and ("closure", path) in memo:
        return memo[("closure", path)]
    if path in chain:
        return []
    _, children = file_entry(path, memo)
    found = {path: None}
    for child in children:
        for item in closure(child, memo, chain + (path,)):
            found.setdefault(item, None)
    result = list(found)
    if memo is not None:
        memo[("closure", path)] = result
    return result


@functools.cache
def ngspice_version():
    completed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    lines = [line for line in completed.stdout.splitlines() if "ngspice-" in line]
    if completed.returncode != 0 or not lines:
        raise SimulationError("ngspice --version did not name its version")
    return lines[0].strip("* ")


OSDI_LINE = re.compile(r"^osdi\s+'?([^'\s]+)'?\s*$", re.MULTILINE)


def cache_key(deck_text, base_dir, memo=None, root=ROOT, init=None):
    # ngspice runs in a worker's own folder, so a relative path in the deck itself would
    # be read from there and not from base_dir
    for target in include_targets(deck_text):
        if not os.path.isabs(target):
            raise SimulationError(f"deck includes {target} by a relative path")
    digest = hashlib.sha256()
    # what else decides a result: the parse rules, the init file and the simulator
    init = SPICEINIT if init is None else init
    digest.update(f"{CACHE_VERSION}\n{init}\n{ngspice_version()}\n".encode())
    # the compiled models that the start-up file loads count by their bytes
    for target in OSDI_LINE.findall(init):
        digest.update(file_entry(Path(target).resolve(), memo)[0])
    # files of the project are keyed by their path in it, so that a build moved or copied
    # with its checkout keeps its cache; the kit's models keep their absolute paths
    root = Path(root).resolve()
    digest.update(project_relative(deck_text, root).encode())
    for path in included_files(deck_text, base_dir, memo=memo):
        named = f"{PROJECT}/{path.relative_to(root)}" if path.is_relative_to(root) else str(path)
        digest.update(named.encode())
        digest.update(file_entry(path, memo)[0])
    return digest.hexdigest()


PROJECT = "<project>"


def project_relative(text, root):
    """The text with the project's root replaced where it opens a path: at a line or word
    start, after a quote or an equals sign, and followed by a slash, so /work/main does not
    match in /work/main2. A regular expression with that look-behind took 0.11 s on a deck of
    1.8 MB, against 3 ms for this string search."""
    root = str(root)
    parts = []
    start = 0
    position = text.find(root)
    while position >= 0:
        end = position + len(root)
        before = text[position - 1] if position else " "
        if (before.isspace() or before in "'\"=") and text.startswith("/", end):
            parts += [text[start:position], PROJECT]
            start = end
        position = text.find(root, end)
    parts.append(text[start:])
    return "".join(parts)


# OUTPUT PARSING

def parse_output(deck, output):
    """Measures of a finished run; any error line or missing measure raises."""
    lines = output.splitlines()
    fallback = None
    for line in lines:
        text = line.strip()
        if OP_WARNING.match(text):
            fallback = fallback or text
            continue
        if fallback is not None:
            if OP_DONE.match(text):
                fallback = None
                continue
            if not text or OP_NOTE.match(text):
                continue
            line = line if ERROR_LINE.search(line) else fallback
        if ERROR_LINE.search(line):
            raise SimulationError(f"{deck.label}: ngspice reported '{line.strip()}'"
                                  + point_hint(deck, line))
    if fallback is not None:
        raise SimulationError(f"{deck.label}: ngspice reported '{fallback}'"
                              + point_hint(deck, fallback))
    if not any(DONE_MARK in line for line in lines):
        raise SimulationError(f"{deck.label}: ngspice stopped before the end of deck {deck.name}")

    values = {}
    for line in lines:
        match = RESULT_LINE.match(line)
        if match and match.group(1) in deck.measures:
            values[match.group(1)] = float(match.group(2))
    for name, point in deck.measures.items():
        if name not in values:
            raise SimulationError(f"{deck.label}: measure {name} gave no value at {point}")
    return values


def read_data(deck, path, rows):
    """Columns of a file that the deck wrote with wrdata; a missing, short or NaN file raises."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{deck.label}: deck {deck.name} wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{deck.label}: {path.name} cannot be read: {error}") from None
    if table.shape[0] != rows:
        raise SimulationError(f"{deck.label}: {path.name} holds {table.shape[0]} rows where the "
                              f"sweep has {rows} points")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise SimulationError(f"{deck.label}: {path.name} holds a NaN or infinite value "
                              f"in row {row + 1}")
    return table.T.tolist()


def point_hint(deck, line):
    for word in re.findall(r"[a-z_][a-z0-9_]*", line.lower()):
        if word in deck.measures:
            return f" at {deck.measures[word]}"
    return ""


# RUNNING

def peak_kilobytes(deck, path):
    """The %M line that GNU time wrote, the last line of its file."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()] \
        if path.is_file() else []
    if not lines or not lines[-1].isdigit():
        raise SimulationError(f"{deck.label}: GNU time wrote no peak memory for deck {deck.name}")
    return int(lines[-1])


def run_one(deck, run_root):
    folder = Path(run_root) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.init or SPICEINIT)
    deck_path = folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)

    # The folder is shared by every deck of this worker, so a file left by the deck before
    # would otherwise be read as this one's
    for name in deck.data:
        (folder / name).unlink(missing_ok=True)

    # ngspice runs under GNU time, whose %M is ngspice's own peak memory. The worker's wait4
    # cannot give that: a child keeps the high-water mark of the process it was forked from
    # across exec. wait4 on time still gives the CPU time of the run, ngspice included.
    if not os.access(PEAK_TOOL, os.X_OK):
        raise SimulationError(f"{PEAK_TOOL} (GNU time) is missing; it measures each run's "
                              "peak memory")
    # Ctrl-C ends ngspice, and the worker, which ignores it, starts the next deck before the
    # pool is killed. Each of time and ngspice is therefore killed when its parent dies, so
    # that no run outlives its worker.
    if not os.access(DEATH_TOOL, os.X_OK):
        raise SimulationError(f"{DEATH_TOOL} (util-linux) is missing; it ends each run with "
                              "its worker")
    dying = [DEATH_TOOL, "--pdeathsig", "KILL"]
    env = dict(os.environ, HOME=str(folder))
    log_path = folder / f"{deck.name}.out"
    peak_path = folder / f"{deck.name}.peak"
    peak_path.unlink(missing_ok=True)
    start = time.perf_counter()
    with open(log_path, "w") as log:
        child = subprocess.Popen([*dying, PEAK_TOOL, "-f", "%M", "-o", peak_path.name,
                                  *dying, "ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                 stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - start
    output = log_path.read_text(errors="replace")
    if child.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
        raise SimulationError(f"{deck.label}: ngspice exited with {child.returncode}"
                              f" on deck {deck.name}: "
                              + (" | ".join(errors) if errors else output[-2000:]))
    usage_row = {"wall_s": wall, "cpu_s": usage.ru_utime + usage.ru_stime,
                 "peak_mb": peak_kilobytes(deck, peak_path) / 1024}

    values = parse_output(deck, output)
    for name, rows in deck.data.items():
        values[name] = read_data(deck, folder / name, rows)
    return values, usage_row


def read_cached(cached, deck):
    """A cached run's measures and usage, or None where there is none, it is cut short or it
    lacks a measure or data file that the deck expects; such an entry is dropped."""
    if not cached.is_file():
        return None
    try:
        entry = json.loads(cached.read_text())
        values, usage = entry["values"], entry["usage"]
        if (isinstance(values, dict) and isinstance(usage, dict)
                and all(name in values for name in [*deck.measures, *deck.data])):
            return values, usage
    except (json.JSONDecodeError, KeyError, TypeError):
        pass
    cached.unlink(missing_ok=True)
    return None


def run_keyed(deck, cached, run_root):
    values, usage = run_one(deck, run_root)
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps({"values": values, "usage": usage}, indent=0, sort_keys=True))
    partial.replace(cached)
    return values, usage


def run_decks(decks, build_dir="build", jobs=None, base_dir=".", usage=None, root=ROOT):
    """Run decks in a loky pool, one worker a core; results come back in deck order.

    Keys are taken here, with one reading of each included file for the whole batch, and
    a batch whose decks are all cached starts no pool. A list passed as usage receives each
    deck's wall time, CPU time and peak memory, as measured when it was run.
    """
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise SimulationError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    build_dir = Path(build_dir)
    run_root = build_dir / "runs"
    cache_dir = build_dir / "cache"
    base_dir = str(Path(base_dir).resolve())
    memo = {}
    keys = [cache_key(deck.text, base_dir, memo, root, deck.init or None) for deck in decks]
    files = [cache_dir / f"{key}.json" for key in keys]
    results = [read_cached(path, deck) for path, deck in zip(files, decks)]
    missing = [index for index, values in enumerate(results) if values is None]
    progress = tqdm(total=len(decks), initial=len(decks) - len(missing), desc="decks", unit="deck")
    try:
        if missing:
            # the cores this process may use, which a CI runner or taskset can limit below
            # os.cpu_count()
            jobs = jobs or len(os.sched_getaffinity(0))
            tasks = (delayed(run_keyed)(decks[index], files[index], str(run_root))
                     for index in missing)
            ran = Parallel(n_jobs=min(jobs, len(missing)), backend="loky",
                           return_as="generator")(tasks)
            for index, entry in zip(missing, ran):
                results[index] = entry
                progress.update()
    finally:
        progress.close()
    if usage is not None:
        usage[:] = [entry[1] for entry in results]
    return [entry[0] for entry in results]
