# ------------------------------------------------------------------
# test_constraints.py: constraint searches and their probes
# ------------------------------------------------------------------
import pytest

from instateleak import spice
from instateleak.measure import constraints
from instateleak.measure.constraints import Probe, Search, SearchError

RELAXED = 300e-12


def flip_flop(threshold):
    """A probe outcome that passes from the threshold offset on, with clock-to-Q growing below it."""
    def run_step(pending):
        return {search: [Probe(offset, True, RELAXED if offset >= threshold else 2 * RELAXED) for offset in offsets]
                for search, offsets in pending.items()}
    return run_step


# ------------------------------------------------------------------
# pass rule
# ------------------------------------------------------------------

def test_a_probe_exactly_at_the_pushout_bound_passes():
    assert Probe(0.0, True, RELAXED * 1.1).passes(RELAXED)
    assert not Probe(0.0, True, RELAXED * 1.1 * 1.0001).passes(RELAXED)
    assert not Probe(0.0, False).passes(RELAXED)


# ------------------------------------------------------------------
# searches
# ------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [57.3e-12, -12.1e-12])
def test_a_bracket_that_holds_ends_within_the_resolution(threshold):
    search = Search("nokit_dff D setup rise, 0.1 ns by 0.1 ns", RELAXED, 50e-12)
    value = constraints.advance([search], flip_flop(threshold))[search]
    assert threshold <= value < threshold + constraints.RESOLUTION


@pytest.mark.parametrize("threshold", [400e-12, -350e-12])
def test_a_bracket_that_does_not_hold_is_widened(threshold):
    search = Search("nokit_dff D hold rise, 0.1 ns by 0.1 ns", RELAXED, 0.0)
    value = constraints.advance([search], flip_flop(threshold))[search]
    assert threshold <= value < threshold + constraints.RESOLUTION
    assert search.steps > 2


def test_searches_advance_together():
    near, far = Search("near", RELAXED, 0.0), Search("far", RELAXED, 0.0)
    seen = []

    def run_step(pending):
        seen.append(len(pending))
        return {search: [Probe(offset, True, RELAXED if offset >= (5e-12 if search is near else 900e-12)
                               else 2 * RELAXED) for offset in offsets] for search, offsets in pending.items()}
    found = constraints.advance([near, far], run_step)
    assert found[near] < found[far]
    assert seen[0] == 2 and seen[-1] == 1


@pytest.mark.parametrize("captured", [False, True])
def test_a_search_that_cannot_bracket_fails_and_names_its_table(captured):
    search = Search("nokit_dff SCD setup fall, 1.5 ns by 0.01 ns", RELAXED, 0.0)
    asked = []

    def run_step(pending):
        asked.extend(offset for offsets in pending.values() for offset in offsets)
        return {search: [Probe(offset, captured, RELAXED) for offset in offsets] for search, offsets in pending.items()}
    with pytest.raises(SearchError) as raised:
        constraints.advance([search], run_step)
    assert "nokit_dff SCD setup fall, 1.5 ns by 0.01 ns" in str(raised.value)
    assert max(abs(offset) for offset in asked) <= constraints.FARTHEST


def test_a_search_that_cannot_converge_in_its_steps_fails(monkeypatch):
    monkeypatch.setattr(constraints, "MOST_STEPS", 4)
    search = Search("nokit_dff D hold rise", RELAXED, 0.0)
    with pytest.raises(SearchError) as raised:
        constraints.advance([search], flip_flop(3.3e-12))
    assert "nokit_dff D hold rise" in str(raised.value) and "4 steps" in str(raised.value)


def test_a_pass_below_a_failure_is_refused():
    search = Search("nokit_dff D setup rise", RELAXED, 0.0)
    with pytest.raises(SearchError):
        search.take([Probe(-20e-12, True, RELAXED), Probe(20e-12, False)])


# ------------------------------------------------------------------
# probes of one deck
# ------------------------------------------------------------------

def test_a_non_capturing_probe_completes_the_deck():
    results = spice.Results("nokit.setup", {"c0_end": 1.79, "c0_clock_to_q": 310e-12, "c1_end": 0.01})
    first = constraints.judged(results, "c0_", 30e-12, 1, 1.8)
    late = constraints.judged(results, "c1_", -30e-12, 1, 1.8)
    assert first.captured and first.clock_to_q == 310e-12
    assert not late.captured and late.clock_to_q is None


def test_a_lost_measure_elsewhere_fails_the_deck():
    results = spice.Results("nokit.setup", {"c0_end": 1.79, "c1_end": 0.01})
    with pytest.raises(spice.DeckError):
        constraints.judged(results, "c0_", 30e-12, 1, 1.8)
    with pytest.raises(spice.DeckError):
        constraints.judged(results, "c2_", 30e-12, 1, 1.8)


def test_capture_is_read_from_the_level_at_the_end():
    edge = constraints.SETTLED * 1.8
    results = spice.Results("nokit.setup", {"c0_end": 1.8 - edge * 0.99, "c0_clock_to_q": 3e-10,
                                            "c1_end": 1.8 - edge * 1.01})
    assert constraints.judged(results, "c0_", 0.0, 1, 1.8).captured
    assert not constraints.judged(results, "c1_", 0.0, 1, 1.8).captured
