# ------------------------------------------------------------------
# test_cache.py: deck cache keys and failed runs
# ------------------------------------------------------------------
import os
from types import SimpleNamespace

import pytest

from instateleak import spice

PLAIN = SimpleNamespace(spiceinit=None, osdi=[], environment={})


def divider(folder, ohms="1k"):
    path = folder / "divider.inc"
    path.write_text(f".subckt divider in out\nr1 in out {ohms}\nr2 out 0 1k\n.ends\n")
    return path


def deck(folder, name="divider", instance="divider"):
    text = (f"* {name}: cache probe\n.include \"{folder / 'divider.inc'}\"\nv1 in 0 1\nx1 in out {instance}\n"
            ".control\nop\nlet vout = v(out)\nprint vout\n.endc\n.end\n")
    return spice.Deck(name, text, PLAIN)


def entries(cache):
    return sorted(cache.glob("*.json")) if cache.exists() else []


def test_hit_then_miss_on_included_time_and_size(tmp_path):
    include = divider(tmp_path)
    cache, work = tmp_path / "cache", tmp_path / "work"
    first = spice.run_one(deck(tmp_path), work, cache)
    assert first.need("vout") == pytest.approx(0.5, rel=1e-6)
    assert len(entries(cache)) == 1

    key = spice.key(deck(tmp_path))
    assert spice.key(deck(tmp_path)) == key
    stat = include.stat()
    os.utime(include, ns=(stat.st_atime_ns, stat.st_mtime_ns + 1_000_000_000))
    spice.included.cache_clear()
    assert spice.key(deck(tmp_path)) != key

    spice.run_one(deck(tmp_path), work, cache)
    assert len(entries(cache)) == 2

    divider(tmp_path, ohms="10k")
    os.utime(include, ns=(stat.st_atime_ns, stat.st_mtime_ns + 1_000_000_000))
    spice.included.cache_clear()
    third = spice.run_one(deck(tmp_path), work, cache)
    assert third.need("vout") == pytest.approx(1 / 11, rel=1e-6)
    assert len(entries(cache)) == 3


def test_cached_result_needs_no_ngspice(tmp_path, monkeypatch):
    divider(tmp_path)
    cache, work = tmp_path / "cache", tmp_path / "work"
    spice.run_one(deck(tmp_path), work, cache)

    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started for a cached deck")
    monkeypatch.setattr(spice.subprocess, "Popen", refuse)
    assert spice.run_one(deck(tmp_path), work, cache).need("vout") == pytest.approx(0.5, rel=1e-6)


def test_failed_run_leaves_no_entry(tmp_path):
    divider(tmp_path)
    cache, work = tmp_path / "cache", tmp_path / "work"
    with pytest.raises(spice.DeckError) as raised:
        spice.run_one(deck(tmp_path, name="broken", instance="nosuchcell"), work, cache)
    assert "broken" in str(raised.value)
    assert entries(cache) == []


def test_lost_value_names_the_deck(tmp_path):
    divider(tmp_path)
    results = spice.run_one(deck(tmp_path, name="lost"), tmp_path / "work", None)
    with pytest.raises(spice.DeckError) as raised:
        results.need("never_printed")
    assert "lost" in str(raised.value) and "never_printed" in str(raised.value)
