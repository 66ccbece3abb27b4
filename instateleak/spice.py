# ------------------------------------------------------------------
# spice.py: deck rendering, running and caching
# ------------------------------------------------------------------
import contextlib
import functools
import hashlib
import json
import os
import re
import shutil
import signal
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


# Stopped derives from BaseException, as KeyboardInterrupt does, so that no handler of Exception on the way
# up (a check that records any failure) takes a stop for a failed deck.
class Stopped(BaseException):
    """The command was stopped by a signal; no deck runs after it."""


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
# stopping
# ------------------------------------------------------------------

class Stop:
    """SIGINT or SIGTERM ends every ngspice of the command and starts no other.

    Each ngspice leads its own session, so a terminal's SIGINT reaches only this process, which kills each
    ngspice's process group. Deck work runs as tasks: the handler never raises inside one, the task raises
    Stopped itself at its end, and settle waits until no task is left.
    """

    SIGNALS = (signal.SIGINT, signal.SIGTERM)
    WAIT    = 10.0

    def __init__(self):
        self.number = None
        self.armed = False
        self.running = set()
        self.ended = set()
        self.busy = 0
        self.idle = threading.Condition()
        self.local = threading.local()

    def reset(self):
        self.number = None
        self.ended = set()

    @property
    def begun(self):
        return self.number is not None

    @property
    def code(self):
        return 128 + self.number

    def install(self):
        """Handlers on SIGINT and SIGTERM, not yet armed; the handlers they replace, for uninstall."""
        self.reset()
        if threading.current_thread() is not threading.main_thread():
            return {}
        return {number: signal.signal(number, self.signalled) for number in self.SIGNALS}

    def arm(self):
        """From here a signal raises Stopped in the main thread, and a stop that came first raises now."""
        self.armed = True
        self.refuse()

    def disarm(self):
        """A later signal still ends every ngspice but raises nothing."""
        self.armed = False

    def uninstall(self, previous):
        self.armed = False
        for number, handler in previous.items():
            signal.signal(number, handler)

    def signalled(self, number, frame=None):
        first = not self.begun
        if first:
            self.number = number
        for process in list(self.running):
            self.end(process)
        if first and self.armed and not getattr(self.local, "depth", 0):
            raise Stopped(number)

    def end(self, process):
        """Kill the process group of one ngspice; count it only if ngspice itself had not exited."""
        try:
            exited = os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT | os.WNOHANG)
            os.killpg(process.pid, signal.SIGKILL)
        except (ChildProcessError, ProcessLookupError):
            return
        if exited is None:
            self.ended.add(process.pid)

    def refuse(self):
        if self.begun:
            raise Stopped(self.number)

    @contextlib.contextmanager
    def task(self):
        self.local.depth = getattr(self.local, "depth", 0) + 1
        with self.idle:
            self.busy += 1
        try:
            self.refuse()
            yield
        finally:
            with self.idle:
                self.busy -= 1
                self.idle.notify_all()
            self.local.depth -= 1
        self.refuse()

    def run(self, command, **options):
        """The reaped process and its rusage, one ngspice in its own session; Stopped if the stop begins
        before it is reaped, whatever its exit."""
        with self.task():
            process = subprocess.Popen(command, start_new_session=True, **options)
            self.running.add(process)
            if self.begun:
                self.end(process)

            # Wait without reaping first, so the process group cannot be reused while the stop may still
            # kill it.
            os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
            self.running.discard(process)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        return process, usage

    def settle(self, seconds=WAIT):
        """Tasks still running after waiting up to seconds for them."""
        with self.idle:
            self.idle.wait_for(lambda: self.busy == 0, timeout=seconds)
            return self.busy

    def outcome(self, left, seconds=WAIT):
        """The one line that a stopped command prints; left is what settle returned after seconds."""
        name = signal.Signals(self.number).name
        count = len(self.ended)
        if left:
            return f"stopped by {name}, {count} ngspice processes killed, {left} deck " \
                   f"task{'s' if left > 1 else ''} still running after {seconds:g} s"
        if count == 0:
            return f"stopped by {name}, no ngspice process was running"
        if count == 1:
            return f"stopped by {name}, 1 ngspice process ended, its deck not cached"
        return f"stopped by {name}, {count} ngspice processes ended, their decks not cached"


STOP = Stop()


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
    # ngspice -v prints a few lines, well inside a pipe's buffer, so they are read after its exit.
    try:
        process, _ = STOP.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH")
    with process.stdout:
        text = process.stdout.read()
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
    with STOP.task():
        return simulated(deck, work, cache)


def simulated(deck, work, cache):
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
            process, usage = STOP.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                      stdout=log_file, stderr=subprocess.STDOUT, text=True)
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

    # The progress line is part of the task, so every line comes before the stop's own message.
    def wrapped(deck, work, cache):
        with STOP.task():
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
