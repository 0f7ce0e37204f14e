import functools
import hashlib
import os
import queue
import re
import subprocess
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import stop
from ..errors import BadInput, EfsetError
from ..files import keep, replacing, scratch, write_text

VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_][\w.\[\]()#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
FAILURES = re.compile(
    r"^(?:.*\berror\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*"
    r"|.*\bmeas\w*.*\bfailed\b.*|.*no such vector.*|.*is not available or has zero length.*|.*cannot recover.*|.*unknown subckt.*|.*is not a valid .* line, ignored.*)$",
    re.I | re.M,
)
HARMLESS = re.compile(r"^\s*note:|model processing|\bcpl\b", re.I)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset noaskquit\n"


class SpiceError(EfsetError, RuntimeError):
    pass


def cores():
    """Cores this process may run on, which taskset and CI containers can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


@functools.lru_cache(maxsize=None)
def ngspice_version(program="ngspice"):
    try:
        done = stop.run([program, "-v"], timeout=60)
    except FileNotFoundError:
        raise SpiceError(f"{program} is not installed") from None
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise SpiceError(f"cannot read the version of {program}: {done.stdout[:200]!r}")
    return match[1]


def included_files(deck, base=Path(".")):
    """Every file that the deck pulls in through .include or .lib, followed through the included files."""
    found, pending = [], [(line, base) for line in deck.splitlines()]
    seen = set()
    while pending:
        line, folder = pending.pop()
        match = re.match(r"\s*\.(?:inc\w*|lib)\s+['\"]?([^\s'\"]+)['\"]?(\s+\S+)?\s*$", line, re.I)
        if not match or (line.strip().lower().startswith(".lib") and not match[2]):
            continue
        path = Path(os.path.expandvars(match[1]))
        path = path if path.is_absolute() else folder / path
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise SpiceError(f"the deck includes {path}, which does not exist")
        found.append(path)
        pending += [(text, path.parent) for text in _read(path).splitlines() if text.lstrip()[:2].lower() in (".i", ".l")]
    return sorted(found)


@functools.lru_cache(maxsize=None)
def _digest_of(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@functools.lru_cache(maxsize=None)
def _read_cached(path, stamp):
    return Path(path).read_text(errors="replace")


def _read(path):
    info = path.stat()
    return _read_cached(str(path), (info.st_mtime_ns, info.st_size))


def _digest(path):
    info = path.stat()
    return _digest_of(str(path), (info.st_mtime_ns, info.st_size))


def deck_key(deck, base=Path("."), program="ngspice"):
    hasher = hashlib.sha256()
    hasher.update(f"ngspice {ngspice_version(program)}\n".encode())
    hasher.update(SPICEINIT.encode())
    hasher.update(deck.encode())
    for path in included_files(deck, base):
        hasher.update(f"\n{path} {_digest(path)}".encode())
    return hasher.hexdigest()


def values(text):
    """Every 'name = number' that ngspice printed; a name printed twice keeps its last value."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def require(text, names, deck_name):
    found = values(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"deck {deck_name}: no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


@dataclass
class Result:
    name: str
    text: str
    cached: bool


# ngspice runs made and cached
COUNTS = Counter()
_counting = threading.Lock()


def _count(kind):
    with _counting:
        COUNTS[kind] += 1


class Runner:
    """ngspice in batch mode, one process and one run folder per worker, results cached by deck hash."""

    def __init__(self, folder="build/runs", cache="build/cache/ngspice", workers=None, timeout=1800, program="ngspice"):
        self.folder = Path(folder)
        self.cache = None if cache is None else Path(cache)
        if workers is not None and workers < 1:
            raise BadInput(f"--workers {workers}: ngspice needs at least 1 worker")
        self.workers = workers or max(1, min(cores(), 8))
        self.timeout = timeout
        self.program = program
        self._slots = queue.Queue()
        for slot in range(self.workers):
            self._slots.put(self.folder / f"worker{slot}")

    def run(self, name, deck):
        if self.cache is None:
            text = self._in_slot(name, deck)
            _count("made")
            return Result(name, text, False)
        key = deck_key(deck, program=self.program)
        stored = self.cache / f"{key}.out"
        if stored.is_file():
            _count("cached")
            return Result(name, stored.read_text(), True)
        text = self._in_slot(name, deck)
        _count("made")
        self.cache.mkdir(parents=True, exist_ok=True)
        with replacing(stored) as handle:
            handle.write(text)
        return Result(name, text, False)

    def _in_slot(self, name, deck):
        slot = self._slots.get()
        try:
            return self._simulate(slot, name, deck)
        finally:
            self._slots.put(slot)

    def run_all(self, decks):
        """Run (name, deck) pairs on the workers; results come back in the same order."""
        decks = list(decks)
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(lambda pair: self.run(*pair), decks))

    def _simulate(self, slot, name, deck):
        slot.mkdir(parents=True, exist_ok=True)
        # ngspice reads the copy in its own folder below; this one lets a run be repeated by hand in the slot
        write_text(slot / ".spiceinit", SPICEINIT)
        path = write_text(slot / f"{name}.sp", deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        # ngspice writes its raw files in a folder of its own, and they and the .out join the run folder only once
        # the run has ended by itself, so a killed or timed-out run leaves no partial output and spoils no earlier one
        with scratch(slot, name) as folder:
            with stop.open_temporary(folder / ".spiceinit") as handle:
                handle.write(SPICEINIT)
            try:
                done = stop.run([self.program, "-b", str(path.resolve())], cwd=folder, timeout=self.timeout,
                                env=environment)
            except subprocess.TimeoutExpired:
                raise SpiceError(f"deck {name} ({path}) timed out after {self.timeout} s") from None
            except FileNotFoundError:
                raise SpiceError(f"{self.program} is not installed") from None
            text = done.stdout + done.stderr
            with stop.open_temporary(folder / f"{name}.out") as handle:
                handle.write(text)
            keep([file for file in folder.iterdir() if file.name != ".spiceinit" and file.is_file()], slot)
        problems = [line.strip() for line in FAILURES.findall(text) if not HARMLESS.search(line)]
        if done.returncode != 0 or problems:
            detail = "; ".join(problems[:3]) or f"exit status {done.returncode}"
            raise SpiceError(f"deck {name} failed ({path}): {detail}")
        return text
