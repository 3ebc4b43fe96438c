import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from serviceage.config import ROOT
from serviceage.errors import ServiceageError
from serviceage.files import write_atomic

PROJECT = "<project>"
VERSION_TIMEOUT_S = 60
VERSION_LINES = {
    "yosys": (["-V"], re.compile(r"^Yosys \S")),
    "sta": (["-version"], re.compile(r"^\d+\.\d+\S*$")),
    "iverilog": (["-V"], re.compile(r"^Icarus Verilog version \S")),
    "vvp": (["-V"], re.compile(r"^Icarus Verilog runtime version \S")),
}


class CacheError(ServiceageError, RuntimeError):
    pass


# TOOL VERSIONS

def tool_version(name):
    """The version line of a tool on PATH; a missing tool or an answer without it raises.

    The tool is looked up on every call, so that a cached result never stands in for a tool
    that is gone. Its answer is kept while the binary's inode, time stamp and size stay.
    """
    found = shutil.which(name)
    if found is None:
        raise CacheError(f"{name} is not on PATH")
    status = os.stat(found)
    return version_line(name, found, status.st_ino, status.st_mtime_ns, status.st_size)


@functools.cache
def version_line(name, found, inode, mtime_ns, size):
    arguments, pattern = VERSION_LINES[name]
    asked = " ".join([name, *arguments])
    try:
        completed = subprocess.run([found, *arguments], capture_output=True, text=True,
                                   timeout=VERSION_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CacheError(f"{asked} did not end within {VERSION_TIMEOUT_S} s") from None
    lines = [line.strip() for line in (completed.stdout + completed.stderr).splitlines()
             if line.strip()]
    if completed.returncode != 0 or not lines or not pattern.match(lines[0]):
        answer = repr(lines[0]) if lines else "nothing"
        raise CacheError(f"{asked} gave {answer} with exit code {completed.returncode}, "
                         "not a version line")
    return lines[0]


# KEYS

def place(path, root=ROOT):
    """A file by its path in the project where it lies inside it, else by its absolute path."""
    path = Path(path).resolve()
    root = Path(root).resolve()
    return f"{PROJECT}/{path.relative_to(root)}" if path.is_relative_to(root) else str(path)


@dataclass
class Key:
    """What decides a tool run's result: the kind of run, the tools, every file it reads and
    its other settings. Files are keyed by role, place and content."""
    kind: str
    tools: list
    files: dict                                    # role -> path
    settings: dict = field(default_factory=dict)   # name -> JSON value

    def digest(self, root=ROOT):
        entries = []
        for role, path in self.files.items():
            path = Path(path)
            if not path.is_file():
                raise CacheError(f"the {role} {path} does not exist")
            content = hashlib.sha256(path.read_bytes()).hexdigest()
            entries.append([role, place(path, root), content])
        material = {"kind": self.kind, "tools": [[name, tool_version(name)] for name in self.tools],
                    "files": entries, "settings": self.settings}
        return hashlib.sha256(json.dumps(material, sort_keys=True).encode()).hexdigest()


# STORE

def stored(cache_dir, digest, fields):
    """The result kept under digest, or None where there is none or it is cut short or lacks
    one of fields; such an entry is dropped."""
    entry = Path(cache_dir) / f"{digest}.json"
    if not entry.is_file():
        return None
    try:
        result = json.loads(entry.read_text())["result"]
        if isinstance(result, dict) and all(name in result for name in fields):
            return result
    except (json.JSONDecodeError, KeyError, TypeError):
        pass
    entry.unlink(missing_ok=True)
    return None


def cached_run(cache_dir, key, fields, run, judge=None):
    """judge(result) of the run kept under key, else of a fresh run().

    A fresh result is kept only once judge has passed it, so a run that raises or is judged
    a failure is never kept, and a kept one is judged again on every use. The key is taken
    before the run and again after it. Without a cache_dir every call runs.
    """
    judge = judge or (lambda result: result)
    digest = key.digest() if cache_dir is not None else None
    if digest is not None:
        found = stored(cache_dir, digest, fields)
        if found is not None:
            return judge(found)

    # a fresh result goes through JSON too, so tuples become lists as in a kept one
    result = json.loads(json.dumps(run()))
    missing = [name for name in fields if name not in result]
    if missing:
        raise CacheError(f"a {key.kind} run gave no {', '.join(missing)}")
    judged = judge(result)

    # an input rewritten while the tool ran may have been read in either state, so the
    # result is then kept under neither key
    if digest is not None and key.digest() == digest:
        write_atomic(Path(cache_dir) / f"{digest}.json",
                     json.dumps({"kind": key.kind, "result": result}, indent=0, sort_keys=True))
    return judged
