# ------------------------------------------------------------------
# test_stop.py: a stopped command leaves no ngspice behind
# ------------------------------------------------------------------
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import kit as kits, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "inv_8_sg13.txt"
KIT = "sg13g2_stdcell"
PLAIN = SimpleNamespace(spiceinit=None, osdi=[], environment={})

# bounds on waits (s), past which a test fails
APPEAR = 120.0
EXIT   = 60.0
POLL   = 0.01

MESSAGE = re.compile(r"^instateleak: stopped by (SIGINT|SIGTERM), (?:(\d+) ngspice process(?:es)? ended, "
                     r"(?:its deck|their decks) not cached|no ngspice process was running)$")
FINISHED = re.compile(r"^deck \d+ of \d+: (\S+), \d+\.\d s CPU$")
PROGRESS = re.compile(r"^deck \d+ of \d+: \S+, ")


@pytest.fixture(autouse=True)
def fresh_stop():
    spice.STOP.reset()
    spice.STOP.armed = False
    yield spice.STOP
    spice.STOP.reset()
    spice.STOP.armed = False


# ------------------------------------------------------------------
# processes
# ------------------------------------------------------------------

def inside(folder, name="ngspice"):
    """{pid: working directory} of every process of that name whose working directory lies in folder."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != name:
                continue
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd == folder or folder in cwd.parents:
            found[int(entry.name)] = cwd
    return found


def named(pid, name="ngspice"):
    """True while pid is a process of that name, a zombie included."""
    try:
        return Path(f"/proc/{pid}/comm").read_text().strip() == name
    except OSError:
        return False


def end_left(folder):
    # Only processes working inside this test's own folder are ended, and only when a check has failed.
    for name in ("ngspice", "sleep"):
        for pid in inside(folder, name):
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass


def waited(condition, seconds, what):
    limit = time.monotonic() + seconds
    while time.monotonic() < limit:
        found = condition()
        if found:
            return found
        time.sleep(POLL)
    pytest.fail(f"time-out after {seconds:g} s waiting for {what}")


# ------------------------------------------------------------------
# a command started and stopped
# ------------------------------------------------------------------

def started(folder, words):
    """The command in its own session, in folder, so that build/cache is the folder's own."""
    with open(folder / "stdout", "w") as out, open(folder / "stderr", "w") as err:
        return subprocess.Popen([sys.executable, "-m", "instateleak.cli", *words], cwd=folder, stdout=out,
                                stderr=err, start_new_session=True)


def stopped(process, folder, deck_pattern, number, group):
    """(exit code, standard error lines, {pid: cwd} of the ngspice seen running at the signal)."""
    try:
        def running():
            if process.poll() is not None:
                pytest.fail(f"the command exited with {process.returncode} before a deck matched {deck_pattern}")
            found = {pid: cwd for pid, cwd in inside(folder).items() if cwd.parent.name == "work"}
            return found if any(re.search(deck_pattern, cwd.name) for cwd in found.values()) else None
        seen = waited(running, APPEAR, f"an ngspice deck matching {deck_pattern}")
        if group:
            os.killpg(process.pid, number)
        else:
            os.kill(process.pid, number)
        try:
            code = process.wait(timeout=EXIT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"the command had not exited {EXIT:g} s after {signal.Signals(number).name}")
        return code, (folder / "stderr").read_text().splitlines(), seen
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


def check_stopped(folder, code, lines, seen, number, least_ended):
    left = inside(folder)
    end_left(folder)
    assert left == {}, f"ngspice left running: {left}"
    assert not [pid for pid in seen if named(pid)], "an ngspice seen at the signal is still a process"
    assert code == 128 + number
    assert lines, "nothing on standard error"
    match = MESSAGE.match(lines[-1])
    assert match, f"last line is not the stop message: {lines[-1]!r}"
    assert match[1] == signal.Signals(number).name and int(match[2] or 0) >= least_ended
    assert all(PROGRESS.match(line) for line in lines[:-1]), "standard error holds more than progress lines"


def check_cache(folder, work, lines, seen):
    """Exactly the decks reported finished are cached, none of those seen running at the signal."""
    cache = folder / "build" / "cache"
    entries = {path.stem for path in cache.glob("*.json")} if cache.exists() else set()
    assert not (cache.exists() and list(cache.glob("*.part"))), "a half-written cache entry"
    kit = kits.load(KIT)
    deck_of = {spice.key(spice.Deck(deck.name, (deck / "deck.sp").read_text(), kit)): deck.name
               for deck in work.iterdir() if (deck / "deck.sp").is_file()}
    finished = {match[1] for match in map(FINISHED.match, lines) if match}
    running = {cwd.name for cwd in seen.values()}
    assert running <= set(deck_of.values())
    assert entries <= set(deck_of), "a cache entry of no deck in the run folder"
    cached = {deck_of[entry] for entry in entries}
    assert not cached & running, f"stopped decks cached: {sorted(cached & running)}"
    assert cached == finished


RUN = ["run", "--kit", KIT, "--corner", "typ", "--temp", "25", "--cells", str(CELLS), "--out", "out",
       "--jobs", "2", "--constraints", "none"]


@pytest.mark.parametrize("number, group", [(signal.SIGTERM, False), (signal.SIGINT, True)],
                         ids=["SIGTERM to the command alone", "SIGINT to its process group"])
def test_run_stopped_in_a_delay_deck(tmp_path, number, group):
    code, lines, seen = stopped(started(tmp_path, RUN), tmp_path, r"\.delay", number, group)
    check_stopped(tmp_path, code, lines, seen, number, least_ended=1)
    check_cache(tmp_path, tmp_path / "out" / "work", lines, seen)
    assert not list((tmp_path / "out").glob("*.lib"))


def test_run_stopped_at_its_first_deck(tmp_path):
    # The first decks take a fraction of a second, so the signal may find them ended and no deck running.
    code, lines, seen = stopped(started(tmp_path, RUN), tmp_path, r"\.(leakage|capacitance)\.", signal.SIGTERM,
                                False)
    check_stopped(tmp_path, code, lines, seen, signal.SIGTERM, least_ended=0)
    check_cache(tmp_path, tmp_path / "out" / "work", lines, seen)
    assert not list((tmp_path / "out").glob("*.lib"))


def test_refine_stopped_in_a_round(tmp_path):
    described = tmp_path / "described.toml"
    shutil.copy(ROOT / "cells" / f"{KIT}.toml", described)
    before = described.read_text()
    words = ["refine", "--kit", KIT, "--cells", str(CELLS), "--descriptions", str(described), "--work", "work",
             "--jobs", "2"]
    code, lines, seen = stopped(started(tmp_path, words), tmp_path, r"\.round", signal.SIGTERM, False)
    check_stopped(tmp_path, code, lines, seen, signal.SIGTERM, least_ended=1)
    check_cache(tmp_path, tmp_path / "work", lines, seen)
    assert described.read_text() == before


# ------------------------------------------------------------------
# run_one and the handler
# ------------------------------------------------------------------

def divider(control="op"):
    text = (f"* divider: stop probe\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n"
            f".control\n{control}\nlet vout = v(out)\nprint vout\n.endc\n.end\n")
    return spice.Deck("divider", text, PLAIN)


def sleeper():
    # ngspice's shell command leaves a child in the deck's process group, which the stop must end too.
    return divider(control="shell sleep 600\nop")


def counted(monkeypatch):
    spice.version()
    commands = []
    real = subprocess.Popen

    def counting(command, *arguments, **options):
        commands.append(command)
        return real(command, *arguments, **options)
    monkeypatch.setattr(spice.subprocess, "Popen", counting)
    return commands


def test_no_ngspice_starts_once_the_stop_has_begun(tmp_path, monkeypatch, fresh_stop):
    commands = counted(monkeypatch)
    cache, work = tmp_path / "cache", tmp_path / "work"
    assert spice.run_one(divider(), work / "before", cache).need("vout") == pytest.approx(0.5, rel=1e-6)
    assert len(commands) == 1 and len(list(cache.glob("*.json"))) == 1

    fresh_stop.signalled(signal.SIGTERM)
    with pytest.raises(spice.Stopped):
        spice.run_one(divider(control="op\nop"), work / "after", cache)
    with pytest.raises(spice.Stopped):
        fresh_stop.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path)
    assert len(commands) == 1
    assert not (work / "after").exists()
    assert len(list(cache.glob("*.json"))) == 1


def test_stop_from_another_thread_ends_a_running_deck(tmp_path, fresh_stop):
    cache, work = tmp_path / "cache", tmp_path / "work"
    outcome = []

    def deck():
        try:
            outcome.append(spice.run_one(sleeper(), work, cache))
        except BaseException as error:
            outcome.append(error)
    thread = threading.Thread(target=deck)
    thread.start()
    try:
        waited(lambda: inside(work, "sleep"), APPEAR, "the deck's shell sleep")
        seen = dict(inside(work))
        fresh_stop.signalled(signal.SIGTERM)
        thread.join(EXIT)
        assert not thread.is_alive(), f"run_one had not returned {EXIT:g} s after the stop"
    finally:
        # A deck left running is ended here, so that a failing test does not wait out the sleep.
        left = {**inside(work), **inside(work, "sleep")}
        end_left(work)
        thread.join(EXIT)
    assert left == {}
    assert len(seen) == 1 and not [pid for pid in seen if named(pid)]
    assert len(outcome) == 1 and isinstance(outcome[0], spice.Stopped)
    assert fresh_stop.ended == set(seen) and fresh_stop.settle(0) == 0
    assert not cache.exists() or not list(cache.iterdir())


def test_signal_while_the_main_thread_waits_on_ngspice(tmp_path, fresh_stop):
    cache, work = tmp_path / "cache", tmp_path / "work"
    main, failures = threading.main_thread().ident, []

    # The signal is sent to the main thread itself, as the kernel does with a signal sent to the process,
    # so that it interrupts the wait there.
    def signal_once_running():
        try:
            waited(lambda: inside(work, "sleep"), APPEAR, "the deck's shell sleep")
        except BaseException as error:
            failures.append(error)
        signal.pthread_kill(main, signal.SIGTERM)
        try:
            waited(lambda: not inside(work) and not inside(work, "sleep"), EXIT, "the deck's processes to end")
        except BaseException as error:
            failures.append(error)
            end_left(work)
    previous = fresh_stop.install()
    try:
        fresh_stop.arm()
        sender = threading.Thread(target=signal_once_running)
        sender.start()
        with pytest.raises(spice.Stopped):
            spice.run_one(sleeper(), work, cache)
        sender.join(EXIT)
    finally:
        fresh_stop.uninstall(previous)
        left = {**inside(work), **inside(work, "sleep")}
        end_left(work)
    assert failures == [] and left == {}
    assert len(fresh_stop.ended) == 1 and fresh_stop.number == signal.SIGTERM
    assert not cache.exists() or not list(cache.iterdir())


def test_stop_after_ngspice_exits_caches_nothing(tmp_path, monkeypatch, fresh_stop):
    cache, work = tmp_path / "cache", tmp_path / "work"
    spice.version()
    real = os.waitid

    def exited_then_stopped(*arguments):
        found = real(*arguments)
        if not fresh_stop.begun:
            fresh_stop.signalled(signal.SIGINT)
        return found
    monkeypatch.setattr(spice.os, "waitid", exited_then_stopped)
    with pytest.raises(spice.Stopped):
        spice.run_one(divider(), work, cache)
    assert (work / "divider" / "deck.log").is_file() and "vout" in (work / "divider" / "deck.log").read_text()
    assert fresh_stop.ended == set()
    assert not cache.exists() or not list(cache.iterdir())


def test_handler_raises_only_when_armed_and_first(fresh_stop):
    fresh_stop.signalled(signal.SIGINT)
    assert fresh_stop.begun and fresh_stop.code == 130

    fresh_stop.reset()
    fresh_stop.arm()
    with pytest.raises(spice.Stopped):
        fresh_stop.signalled(signal.SIGTERM)
    fresh_stop.signalled(signal.SIGINT)
    assert fresh_stop.code == 143

    fresh_stop.reset()
    reached = []
    with pytest.raises(spice.Stopped):
        with fresh_stop.task():
            fresh_stop.signalled(signal.SIGTERM)
            reached.append("end of the task")
    assert reached == ["end of the task"] and fresh_stop.settle(0) == 0
    with pytest.raises(spice.Stopped):
        fresh_stop.arm()
    with pytest.raises(spice.Stopped):
        with fresh_stop.task():
            reached.append("a task begun after the stop")
    assert len(reached) == 1 and fresh_stop.settle(0) == 0


@pytest.mark.parametrize("ended, left, line", [
    (set(),          0, "stopped by SIGTERM, no ngspice process was running"),
    ({101},          0, "stopped by SIGTERM, 1 ngspice process ended, its deck not cached"),
    ({101, 102},     0, "stopped by SIGTERM, 2 ngspice processes ended, their decks not cached"),
    ({101, 102},     1, "stopped by SIGTERM, 2 ngspice processes killed, 1 deck task still running after 10 s"),
    ({101, 102},     2, "stopped by SIGTERM, 2 ngspice processes killed, 2 deck tasks still running after 10 s"),
])
def test_stop_message(fresh_stop, ended, left, line):
    fresh_stop.number = signal.SIGTERM
    fresh_stop.ended = set(ended)
    assert fresh_stop.outcome(left) == line
