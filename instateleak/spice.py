# ------------------------------------------------------------------
# spice.py: deck rendering, running and caching
# ------------------------------------------------------------------
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import jinja2
import joblib

DECKS = Path(__file__).parent / "decks"
VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^.*\b(error|fatal)\b.*$")
USAGE = {
    "Netlist loading time":          "load_seconds",
    "Total analysis time (seconds)": "analysis_seconds",
    "Transient analysis time":       "transient_seconds",
    "Transient timepoints":          "time_points",
    "Rejected timepoints":           "rejected_points",
}
USAGE_LINE = re.compile(r"^\s*(.+?)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


class DeckError(Exception):
    """A deck that failed, printed an error or lost a value."""


@dataclass
class Deck:
    name: str
    text: str
    kit: object


class Results(dict):
    def __init__(self, deck, values, cached=False):
        super().__init__(values)
        self.deck = deck
        self.cached = cached

    def need(self, name):
        if name not in self:
            raise DeckError(f"deck {self.deck}: no value {name} (lost measurement)")
        return self[name]


# ------------------------------------------------------------------
# templates
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def node(name):
    """ngspice folds node names to lower case."""
    return name.lower()


# ------------------------------------------------------------------
# cache key
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH")
    line = next((line for line in text.splitlines() if "ngspice" in line.lower()), "")
    if not line:
        raise DeckError("ngspice -v printed no version line")
    return line.strip()


INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)[\"']?")


@functools.lru_cache(maxsize=None)
def included(path):
    """The file and every file it includes, each once."""
    seen, queue = [], [Path(path)]
    while queue:
        current = queue.pop()
        if current in seen or not current.is_file():
            continue
        seen.append(current)
        for found in INCLUDE.findall(current.read_text(errors="replace")):
            child = Path(found) if Path(found).is_absolute() else current.parent / found
            queue.append(child)
    return tuple(seen)


def key(deck):
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    digest.update(version().encode())
    files = [Path(found) for found in INCLUDE.findall(deck.text)]
    files += [deck.kit.spiceinit] if deck.kit.spiceinit else []
    files += list(deck.kit.osdi)
    for top in files:
        for path in included(str(top)) or (top,):
            try:
                stat = path.stat()
                digest.update(f"{path}:{stat.st_size}:{stat.st_mtime_ns}".encode())
            except OSError:
                digest.update(f"{path}:missing".encode())
    return digest.hexdigest()


# ------------------------------------------------------------------
# running
# ------------------------------------------------------------------

def parse(text):
    """Printed values by name, and the figures of ngspice's rusage under names of their own."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
            continue
        match = USAGE_LINE.match(line)
        if match and match[1] in USAGE:
            values[USAGE[match[1]]] = float(match[2])
    return values


def run_one(deck, work, cache=None):
    digest = key(deck)
    stored = Path(cache) / f"{digest}.json" if cache else None
    if stored and stored.is_file():
        return Results(deck.name, json.loads(stored.read_text()), cached=True)

    folder = Path(work) / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    if deck.kit.spiceinit:
        shutil.copy(deck.kit.spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", **deck.kit.environment)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    log_path = folder / "deck.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=log_file, stderr=subprocess.STDOUT, text=True)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise DeckError(f"deck {deck.name}: ngspice is not on PATH")
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise DeckError(f"deck {deck.name}: ngspice exited with {process.returncode}; see {log_path}")
    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    if errors:
        raise DeckError(f"deck {deck.name}: ngspice said {errors[0]!r}; see {log_path}")

    values = parse(log)
    values["cpu_seconds"] = usage.ru_utime + usage.ru_stime
    if stored:
        stored.parent.mkdir(parents=True, exist_ok=True)
        temporary = stored.with_suffix(".part")
        temporary.write_text(json.dumps(values, sort_keys=True))
        temporary.replace(stored)
    return Results(deck.name, values)


def kept(deck, work, cache):
    try:
        return run_one(deck, work, cache)
    except DeckError as error:
        return error


def raised(result):
    """A result, or its deck's error raised."""
    if isinstance(result, DeckError):
        raise result
    return result


# ------------------------------------------------------------------
# progress
# ------------------------------------------------------------------

class Progress:
    """One line on standard error for every finished deck, with the count done and expected."""

    def __init__(self, total=0, quiet=False):
        self.total = total
        self.done = 0
        self.quiet = quiet
        self.lock = threading.Lock()

    def expect(self, count):
        with self.lock:
            self.total += count

    def finished(self, deck, result):
        with self.lock:
            self.done += 1
            self.total = max(self.total, self.done)
            if self.quiet:
                return
            if isinstance(result, DeckError):
                outcome = "failed"
            elif result.cached:
                outcome = "from the cache"
            else:
                outcome = f"{result.get('cpu_seconds', 0.0):.1f} s CPU"
            print(f"deck {self.done} of {self.total}: {deck.name}, {outcome}", file=sys.stderr, flush=True)


def reported(task, progress):
    if progress is None:
        return task

    def wrapped(deck, work, cache):
        try:
            result = task(deck, work, cache)
        except DeckError as error:
            progress.finished(deck, error)
            raise
        progress.finished(deck, result)
        return result
    return wrapped


def run(decks, work, cache=None, jobs=None, keep_going=False, progress=None):
    """Every deck in a pool of threads, one ngspice process each; results in deck order.

    With keep_going a failed deck gives its DeckError in its place, and the others still run.
    """
    jobs = jobs or os.cpu_count() or 1
    task = reported(kept if keep_going else run_one, progress)
    if len(decks) <= 1 or jobs == 1:
        return [task(deck, work, cache) for deck in decks]
    return joblib.Parallel(n_jobs=jobs, prefer="threads")(joblib.delayed(task)(deck, work, cache) for deck in decks)
