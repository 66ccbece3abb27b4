# ------------------------------------------------------------------
# test_review19_constraints.py: review cases of the constraint grids
# ------------------------------------------------------------------
import tomllib
from types import SimpleNamespace

import pytest

from instateleak import characterise
from instateleak.measure import constraint_refine, constraints
from instateleak.measure.constraint_refine import Refinement
from instateleak.measure.constraints import Probe, Search

PS, NS = 1e-12, 1e-9
RELAXED = 300e-12
SETUP = ("setup", "D", "rise", None)
HOLD = ("hold", "D", "rise", None)
CORNER = SimpleNamespace(name="tt_125C_1v80")

# the clock slews committed for dfxtp_1's two-axis tables, which the clock pulses take as their index
COMMITTED = [0.01, 0.0349964, 0.0787354, 0.122474, 0.19901, 0.275545, 0.428616, 0.562539, 0.696462, 0.964308,
             1.23215, 1.5]


def attached(search, point):
    search.point = point
    return search


# ------------------------------------------------------------------
# pulse widths on a shared index that already holds twelve slews
# ------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: refine_pulses adds no point to an index that already holds "
                   "twelve, so a bend between twelve slews is never searched; run now starts every pulse width at "
                   "five slews of its own (characterise.constraint_tables), which removed the case found on "
                   "dfxtp_1 at tt_125C_1v80 (the high pulse at 56.9 ps, 101.65 ps searched against 115.40 ps "
                   "interpolated on the twelve committed clock slews), but a pulse that needs more than twelve "
                   "points still stops there")
def test_a_pulse_width_on_twelve_committed_slews_is_still_searched_between_them(monkeypatch):
    # a width that follows 100 ps until the floor of 1.667 times the slew takes over, as dfxtp_1's high pulse
    slews = [value * NS for value in COMMITTED]
    width = lambda slew: max(100 * PS, slew / 0.6)
    tables = {("pulse", "CLK", "rise", bit): [[constraints.Point("pulse", "CLK", "rise", slew, slew, bit)
                                              for slew in slews]] for bit in (0, 1)}
    values = {key: [[width(slew) for slew in slews]] for key in tables}
    searched = []

    def run_step(pending):
        return {search: [Probe(offset, offset >= width(search.point.clock_slew), RELAXED) for offset in offsets]
                for search, offsets in pending.items()}
    monkeypatch.setattr(constraints, "stepper", lambda *arguments, **keywords: run_step)
    monkeypatch.setattr(constraints, "first_search", lambda cell, corner, header, point, start: attached(
        searched.append(point) or Search(f"nokit CLK {point.clock_slew}", RELAXED, start), point))
    failed = {}
    pins = constraints.refine_pulses(None, None, None, None, tables, values, failed, None)

    # the interval from 35 ps to 78.7 ps bends from 100 ps onto the floor, 13.5 % off at its midpoint
    middle = (slews[1] + slews[2]) / 2
    interpolated = (width(slews[1]) + width(slews[2])) / 2
    assert abs(interpolated - width(middle)) > 0.05 * width(middle)
    index, _ = pins.get("CLK", ([], {}))
    assert any(abs(point.clock_slew - middle) < 1e-15 for point in searched) or failed
    assert any(abs(slew - middle) < 1e-15 for slew in index) or failed


# ------------------------------------------------------------------
# a table that refine could not judge
# ------------------------------------------------------------------

class Flop:
    """Two tables whose values are a plane; the hold's search fails at one edge midpoint."""
    def __init__(self, broken):
        self.broken = broken

    def value(self, clock, data):
        return 10 * PS + 0.2 * clock + 0.1 * data

    def tables(self, corner, keys, clock, data):
        return {key: [[self.value(c, d) for d in data] for c in clock] for key in keys}, {}

    def points(self, corner, wanted):
        found, failed = {}, {}
        for point, _ in wanted:
            key = (point.kind, point.pin, point.edge, point.bit)
            at = (point.clock_slew, point.data_slew)
            if key == HOLD and all(abs(slew - broken) < 1e-15 for slew, broken in zip(at, self.broken)):
                failed[key] = "nokit_dff D hold rise: no value within 0.5 ps after 24 steps"
                continue
            found[point] = self.value(point.clock_slew, point.data_slew)
        return found, failed


def test_a_table_that_refine_could_not_judge_is_not_written_unjudged(monkeypatch):
    monkeypatch.setattr(Refinement, "keys", lambda self: [key for key in (SETUP, HOLD) if key not in self.failed])
    clock, data = [0.01 * NS, 0.1 * NS, 1.0 * NS], [0.01 * NS, 0.1 * NS, 1.0 * NS]
    state = Refinement(SimpleNamespace(name="nokit_dff"), [CORNER], {}, list(clock), list(data))
    constraint_refine.refine(state, Flop(broken=(0.055 * NS, 0.01 * NS)), log=lambda text: None)
    assert HOLD in state.failed

    # the block as committed, read as run reads it
    text = constraint_refine.block_text("nokit_dff", state, ["made by: a test"])
    table = tomllib.loads(text)
    worst = characterise.constraint_worst_of(table, "nokit_dff")
    plan = SimpleNamespace(constraint_worst={"nokit_dff": worst}, corner=CORNER)
    assert HOLD in characterise.constraint_misses(plan, "nokit_dff")
