import functools
import hashlib
import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed
from tqdm import tqdm

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DONE_MARK = "serviceage deck done"
CACHE_VERSION = 2              # raise when the parsing of results changes
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?", re.IGNORECASE)
RESULT_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
ERROR_LINE = re.compile(r"error|failed|aborted|timestep too small|singular matrix|could not find"
                        r"|no such command", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Deck:
    """A rendered deck, its expected measures and who it belongs to."""
    name: str
    text: str
    measures: dict = field(default_factory=dict)   # measure name -> description of the point
    label: str = ""                                # cell and corner, for messages
    data: dict = field(default_factory=dict)       # file written by wrdata -> rows expected


# CACHE KEY

def include_target(line):
    """The file that an .include or .lib line names, or None."""
    match = INCLUDE_LINE.match(line)
    if not match:
        return None
    # `.lib NAME` alone opens a section; only `.lib FILE SECTION` names a file
    if match.group(1).lower() == "lib" and not match.group(3):
        return None
    return match.group(2).strip("'\"")


def included_files(deck_text, base_dir, seen=None):
    """Every file that a deck pulls in through .include and .lib, recursively."""
    if seen is None:
        seen = []
    for line in deck_text.splitlines():
        target = include_target(line)
        if target is None:
            continue
        path = Path(target) if os.path.isabs(target) else Path(base_dir) / target
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"included file {path} does not exist")
        seen.append(path)
        text = path.read_text(errors="replace")
        included_files(text, path.parent, seen)
    return seen


@functools.cache
def ngspice_version():
    completed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    lines = [line for line in completed.stdout.splitlines() if "ngspice-" in line]
    if completed.returncode != 0 or not lines:
        raise SimulationError("ngspice --version did not name its version")
    return lines[0].strip("* ")


def cache_key(deck_text, base_dir):
    # ngspice runs in a worker's own folder, so a relative path in the deck itself would
    # be read from there and not from base_dir
    for line in deck_text.splitlines():
        target = include_target(line)
        if target is not None and not os.path.isabs(target):
            raise SimulationError(f"deck includes {target} by a relative path")
    digest = hashlib.sha256()
    # what else decides a result: the parse rules, the init file and the simulator
    digest.update(f"{CACHE_VERSION}\n{SPICEINIT}\n{ngspice_version()}\n".encode())
    digest.update(deck_text.encode())
    for path in included_files(deck_text, base_dir):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


# OUTPUT PARSING

def parse_output(deck, output):
    """Measures of a finished run; any error line or missing measure raises."""
    lines = output.splitlines()
    for line in lines:
        if ERROR_LINE.search(line):
            raise SimulationError(f"{deck.label}: ngspice reported '{line.strip()}'"
                                  + point_hint(deck, line))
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

def run_one(deck, run_root):
    folder = Path(run_root) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)

    # The folder is shared by every deck of this worker, so a file left by the deck before
    # would otherwise be read as this one's
    for name in deck.data:
        (folder / name).unlink(missing_ok=True)

    env = dict(os.environ, HOME=str(folder))
    completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                               capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    if completed.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
        raise SimulationError(f"{deck.label}: ngspice exited with {completed.returncode}"
                              f" on deck {deck.name}: "
                              + (" | ".join(errors) if errors else output[-2000:]))

    values = parse_output(deck, output)
    for name, rows in deck.data.items():
        values[name] = read_data(deck, folder / name, rows)
    return values


def run_cached(deck, run_root, cache_dir, base_dir):
    key = cache_key(deck.text, base_dir)
    cached = Path(cache_dir) / f"{key}.json"
    if cached.is_file():
        try:
            return json.loads(cached.read_text())
        except json.JSONDecodeError:
            cached.unlink(missing_ok=True)
    values = run_one(deck, run_root)
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps(values, indent=0, sort_keys=True))
    partial.replace(cached)
    return values


def run_decks(decks, build_dir="build", jobs=None, base_dir="."):
    """Run decks in a loky pool, one worker a core; results come back in deck order."""
    build_dir = Path(build_dir)
    run_root = build_dir / "runs"
    cache_dir = build_dir / "cache"
    # the cores this process may use, which a CI runner or taskset can limit below os.cpu_count()
    jobs = jobs or len(os.sched_getaffinity(0))
    base_dir = str(Path(base_dir).resolve())
    tasks = (delayed(run_cached)(deck, str(run_root), str(cache_dir), base_dir) for deck in decks)
    results = Parallel(n_jobs=jobs, backend="loky", return_as="generator")(tasks)
    return list(tqdm(results, total=len(decks), desc="decks", unit="deck"))
