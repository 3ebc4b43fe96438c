import contextlib
import fcntl
import hashlib
import json
import os
import sys
from importlib import metadata
from pathlib import Path

from serviceage import config
from serviceage.config import ROOT, known_kits
from serviceage.errors import ServiceageError
from serviceage.files import sha256_of, write_atomic

RECORD = "stages.json"          # under the build, of `serviceage libs`
LOCK = ".lock"                  # under the build

# what a stage can read of the project: everything but its documents, tests and tools
PROJECT_INPUTS = ("cells", "config", "samples", "serviceage", "signoff", "sta", "synth",
                  "templates", "tests/cases", "pyproject.toml")

# Folders of a build that no stage reads back: tool results kept under the digest of their
# inputs, run folders, signoff's reports and matplotlib's cache. The report and its figures
# at the top of report/ are written by `serviceage report`, after the chain.
UNREAD_FOLDERS = ("cache", "runs", "signoff", "matplotlib")
REPORT_SUFFIXES = (".png",)
REPORT_FILES = ("report.md",)

TOOLS = ("yosys", "sta", "iverilog", "vvp")


class BuildBusyError(ServiceageError, RuntimeError):
    pass


def record_name(command):
    return RECORD if command == "libs" else f"stages_{command}.json"


# LOCK

@contextlib.contextmanager
def build_lock(build, alone):
    """Hold the build for one command. The chain holds it alone, because its record takes
    whatever the build holds after each stage; the other commands share it."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    with open(build / LOCK, "a") as handle:
        try:
            fcntl.flock(handle, (fcntl.LOCK_EX if alone else fcntl.LOCK_SH) | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = "another serviceage command" if alone else "serviceage libs or devices"
            raise BuildBusyError(f"{build} is in use by {holder}; run this once it has "
                                 "ended") from None
        yield


# INPUTS

def project_digest(root=ROOT):
    """The project's files that a stage can read, each by its path in the project."""
    digest = hashlib.sha256()
    root = Path(root)
    for name in PROJECT_INPUTS:
        top = root / name
        found = [top] if top.is_file() else sorted(
            path for path in top.rglob("*")
            if path.is_file() and "__pycache__" not in path.parts)
        for path in found:
            digest.update(f"{path.relative_to(root)}\0{sha256_of(path)}\n".encode())
    return digest.hexdigest()


def kit_paths(value):
    """Every string of a parsed configuration that names a path through a variable or from
    the root of the file system."""
    if isinstance(value, dict):
        return [path for item in value.values() for path in kit_paths(item)]
    if isinstance(value, list):
        return [path for item in value for path in kit_paths(item)]
    return [value] if isinstance(value, str) and ("$" in value or value.startswith("/")) else []


def path_digest(path):
    """A file by its content, a folder by the place, size and time stamp of every file in it."""
    if path.is_file():
        return sha256_of(path)
    if path.is_dir():
        digest = hashlib.sha256()
        for found in sorted(item for item in path.rglob("*") if item.is_file()):
            status = found.stat()
            digest.update(f"{found}\0{status.st_size}\0{status.st_mtime_ns}\n".encode())
        return digest.hexdigest()
    return "absent"


def kit_digest(root=ROOT):
    """The kit's device models as a deck loads them, with the simulator's version, and every
    file of the kit that the kit's configuration names (its Liberty header, LEF and tech LEF)."""
    from serviceage.config import expand, model_lines, read_toml, spice_init
    from serviceage.spice.runner import cache_key
    digest = hashlib.sha256()
    digest.update(cache_key(model_lines(), root, memo={}, root=root, init=spice_init()).encode())
    folder = Path(root) / "config" / config.KIT
    for source in sorted(folder.glob("*.toml")):
        for named in kit_paths(read_toml(source)):
            path = Path(expand(named, source))
            digest.update(f"{named}\0{path}\0{path_digest(path)}\n".encode())
    return digest.hexdigest()


def environment():
    """The Python, its packages and the tools on PATH that the stages run, by version. A
    missing tool is recorded as missing, so the stage that needs it still stops on it."""
    from serviceage.studies.cache import CacheError, tool_version
    tools = {}
    for name in TOOLS:
        try:
            tools[name] = tool_version(name)
        except CacheError:
            tools[name] = "missing"
    packages = sorted({(item.metadata["Name"] or "").lower(): item.version
                       for item in metadata.distributions()}.items())
    return {"python": sys.version, "packages": packages, "tools": tools,
            "PDK_ROOT": os.environ.get("PDK_ROOT", "")}


def inputs_digest(settings, root=ROOT):
    material = {"kit": config.KIT, "settings": settings, "project": project_digest(root),
                "models": kit_digest(root), "environment": environment()}
    return hashlib.sha256(json.dumps(material, sort_keys=True, default=str).encode()).hexdigest()


# THE BUILD'S OWN FILES

def read_back(relative):
    parts = relative.parts
    if len(parts) == 1 and (parts[0] == LOCK or parts[0].startswith("stages")
                            and parts[0].endswith(".json")):
        return False
    if parts[-1].startswith(".") and parts[-1].endswith(".part"):
        return False
    if len(parts) == 2 and parts[0] == "report":
        return not (parts[1] in REPORT_FILES or parts[1].endswith(REPORT_SUFFIXES))
    return True


def build_files(build, known=None):
    """{path in the build: [size, mtime_ns, inode, sha256]} of every file that a stage can
    read back. A file whose size, time stamp and inode match an entry of known keeps its
    digest; any other is read."""
    build = Path(build)
    known = known or {}
    left_out = set(UNREAD_FOLDERS) | (set(known_kits()) - {config.KIT})
    found = {}
    if not build.is_dir():
        return found
    for folder, names, files in os.walk(build, followlinks=True):
        if Path(folder) == build:
            names[:] = [name for name in names if name not in left_out]
        names.sort()
        for name in sorted(files):
            path = Path(folder) / name
            relative = path.relative_to(build)
            if not read_back(relative):
                continue
            status = path.stat()
            stamp = [status.st_size, status.st_mtime_ns, status.st_ino]
            entry = known.get(relative.as_posix())
            digest = entry[3] if entry and entry[:3] == stamp else sha256_of(path)
            found[relative.as_posix()] = stamp + [digest]
    return found


def contents(files):
    return {path: entry[3] for path, entry in files.items()}


# THE RECORD

class StageRecord:
    """Which stages of a chain ran to their end on the build as it stands, and on what.

    The stages that the last run completed are skipped while the inputs digest and every
    file of the build that a stage can read back are as that run left them. Any change runs
    the chain again from its first stage, whose tool runs then come from the caches. A build
    that changed between two stages of this run, by another hand, stops the record."""

    def __init__(self, build, settings, command="libs", root=ROOT):
        self.path = Path(build) / record_name(command)
        self.build = Path(build)
        self.inputs = inputs_digest(settings, root)
        stored = self.read()
        self.files = build_files(self.build, stored.get("files"))
        same = (stored.get("inputs") == self.inputs
                and contents(stored.get("files", {})) == contents(self.files))
        self.done = list(stored.get("stages", [])) if same else []
        self.position = 0
        self.broken = False

    def read(self):
        if not self.path.is_file():
            return {}
        try:
            stored = json.loads(self.path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError):
            return {}
        fields = {"inputs": str, "stages": list, "files": dict}
        if not isinstance(stored, dict) or any(not isinstance(stored.get(name), kind)
                                               for name, kind in fields.items()):
            return {}
        if not all(isinstance(entry, list) and len(entry) == 4 and isinstance(entry[3], str)
                   for entry in stored["files"].values()):
            return {}
        return stored

    def unchanged(self, name):
        """Whether the stage at this place of the chain can be skipped."""
        skip = (not self.broken and self.position < len(self.done)
                and self.done[self.position] == name)
        if not skip:
            self.done = self.done[:self.position]
        return skip

    def starting(self):
        if self.broken:
            return
        now = build_files(self.build, self.files)
        if contents(now) != contents(self.files):
            self.broken = True
            self.write([])
            return
        self.write(self.done[:self.position])

    def completed(self, name):
        self.position += 1
        if not self.broken and len(self.done) < self.position:
            self.files = build_files(self.build, self.files)
            self.done.append(name)
            self.write(self.done)

    def write(self, stages):
        write_atomic(self.path, json.dumps({"inputs": self.inputs, "stages": stages,
                                            "files": self.files}, indent=0, sort_keys=True))
