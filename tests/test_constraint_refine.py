# ------------------------------------------------------------------
# test_constraint_refine.py: constraint indices refined on both axes
# ------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from instateleak import characterise
from instateleak.kit import InputError
from instateleak.measure import constraint_refine
from instateleak.measure.constraint_refine import CLOCK, DATA, Refinement

PS, NS = 1e-12, 1e-9
KEY = ("setup", "D", "rise", None)
CORNER = SimpleNamespace(name="nokit_tt")


class Flop:
    """A flip-flop of one setup table, whose value is given by a function of both slews."""
    def __init__(self, value):
        self.value = value
        self.asked = []

    def tables(self, corner, keys, clock, data):
        self.asked += [(c, d) for c in clock for d in data]
        return {key: [[self.value(c, d) for d in data] for c in clock] for key in keys}, {}

    def points(self, corner, wanted):
        self.asked += [(point.clock_slew, point.data_slew) for point, _ in wanted]
        return {point: self.value(point.clock_slew, point.data_slew) for point, _ in wanted}, {}


def refinement(monkeypatch, clock=(0.01 * NS, 0.1 * NS, 1.0 * NS), data=(0.01 * NS, 0.1 * NS, 1.0 * NS)):
    monkeypatch.setattr(Refinement, "keys", lambda self: [KEY])
    return Refinement(SimpleNamespace(name="nokit_dff"), [CORNER], {}, list(clock), list(data))


# ------------------------------------------------------------------
# rounds
# ------------------------------------------------------------------

def test_a_plane_needs_no_point_and_every_edge_midpoint_is_searched_once(monkeypatch):
    state = refinement(monkeypatch)
    flop = Flop(lambda c, d: 10 * PS + 0.2 * c + 0.1 * d)
    constraint_refine.refine(state, flop, log=lambda text: None)
    assert state.clock == [0.01 * NS, 0.1 * NS, 1.0 * NS] and state.data == [0.01 * NS, 0.1 * NS, 1.0 * NS]
    assert len(flop.asked) == len(set(flop.asked)) == 9 + 12
    # the centres of the cells are left to the off-grid check
    assert (0.055 * NS, 0.055 * NS) not in flop.asked


@pytest.mark.parametrize("axis", [CLOCK, DATA])
def test_a_bend_on_one_axis_adds_points_on_that_axis_only(monkeypatch, axis):
    state = refinement(monkeypatch)
    bent = lambda slew: 40 * PS * (slew / NS) ** 0.5
    flop = Flop((lambda c, d: bent(c) + 0.01 * d) if axis == CLOCK else (lambda c, d: 0.01 * c + bent(d)))
    constraint_refine.refine(state, flop, log=lambda text: None)
    bent_axis, flat_axis = (state.clock, state.data) if axis == CLOCK else (state.data, state.clock)
    assert len(bent_axis) > 3 and len(flat_axis) == 3


def test_the_most_points_an_axis_holds_ends_the_rounds_and_keeps_the_miss(monkeypatch):
    state = refinement(monkeypatch)
    state.most = 4
    flop = Flop(lambda c, d: 40 * PS * (c / NS) ** 0.5 + 40 * PS * (d / NS) ** 0.5)
    constraint_refine.refine(state, flop, log=lambda text: None)
    assert len(state.clock) == len(state.data) == 4
    assert state.misses == [CLOCK, DATA]


def test_the_rule_just_inside_and_just_past_at_one_midpoint(monkeypatch):
    # the rule is 2.5 % of the searched value, so 2.564 ps over 100 ps; one midpoint moves alone
    for offset, added in ((2.55 * PS, False), (2.58 * PS, True)):
        state = refinement(monkeypatch, clock=(1 * NS, 3 * NS), data=(1 * NS, 3 * NS))
        flop = Flop(lambda c, d: 100 * PS + (offset if abs(c - 2 * NS) < 1e-15 and d == 1 * NS else 0.0))
        constraint_refine.refine(state, flop, log=lambda text: None)
        assert any(abs(clock - 2 * NS) < 1e-15 for clock in state.clock) is added
        assert state.data == [1 * NS, 3 * NS]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worse_of_two_failing_intervals_is_added_first_in_either_order(order):
    failing = {0: 1.5, 1: 3.0} if order == (0, 1) else {1: 3.0, 0: 1.5}
    assert constraint_refine.inserted([1.0, 2.0, 4.0], failing, most=4) == [1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_midpoint_against_the_bound_is_kept_in_either_order(monkeypatch, order):
    state = refinement(monkeypatch, clock=(1 * NS, 3 * NS), data=(1 * NS, 3 * NS))
    grid = {(c, d): 100 * PS for c in state.clock for d in state.data}
    raised = [((2 * NS, 1 * NS), 101.5 * PS), ((1 * NS, 2 * NS), 104.0 * PS)]
    edges = {(clock, data): 100 * PS for clock, data in constraint_refine.edge_points(state).values()}
    for (clock, data), value in [raised[index] for index in order]:
        key = min(edges, key=lambda point: abs(point[0] - clock) + abs(point[1] - data))
        edges[key] = value
    for (clock, data), value in list(grid.items()) + list(edges.items()):
        state.values[CORNER.name, KEY, clock, data] = value
    _, worst = constraint_refine.judged(state)
    chosen = worst[KEY, CORNER.name]
    assert chosen["measured"] == pytest.approx(104 * PS, rel=1e-9, abs=0) and chosen["interpolated"] == pytest.approx(100 * PS, rel=1e-9, abs=0)
    assert chosen["clock"] == 1 * NS


# ------------------------------------------------------------------
# committed block, as run reads it
# ------------------------------------------------------------------

def plan_with(worst, corner="tt_125C_1v80"):
    return SimpleNamespace(constraint_worst={"nokit_dff": worst}, corner=SimpleNamespace(name=corner))


def item(measured, interpolated, corner="tt_125C_1v80", key=KEY):
    return {"key": key, "table": "setup D rise", "corner": corner, "clock": 1 * NS, "data": 2 * NS,
            "measured": measured * PS, "interpolated": interpolated * PS}


@pytest.mark.parametrize("interpolated, left_out", [(104.9, False), (105.1, True), (21.9, False), (22.1, True)])
def test_a_table_whose_worst_midpoint_misses_the_bound_is_left_out(interpolated, left_out):
    measured = 100.0 if interpolated > 50 else 20.0
    missed = characterise.constraint_misses(plan_with([item(measured, interpolated)]), "nokit_dff")
    assert (KEY in missed) is left_out
    if left_out:
        assert "misses 5 % or 2 ps between grid points" in missed[KEY]


def test_a_corner_that_refine_did_not_visit_takes_every_corner_s_worst():
    worst = [item(100.0, 100.0, "tt_125C_1v80"), item(100.0, 120.0, "tt_025C_1v80")]
    assert not characterise.constraint_misses(plan_with(worst, "tt_125C_1v80"), "nokit_dff")
    assert KEY in characterise.constraint_misses(plan_with(worst, "ss_100C_1v60"), "nokit_dff")


BLOCK = {"clock_slews_ns": [0.01, 0.1], "data_slews_ns": [0.01, 0.1],
         "worst": [{"table": "hold D fall", "corner": "tt_125C_1v80", "clock_ns": 0.05, "data_ns": 0.01,
                    "measured_ps": -20.0, "interpolated_ps": -19.0}]}


def test_a_committed_block_is_read():
    table = {"constraint_grid": {"nokit_dff": BLOCK}}
    assert characterise.constraint_grid_of(None, table, "nokit_dff") == (pytest.approx([0.01 * NS, 0.1 * NS], rel=1e-9, abs=0),
                                                                         pytest.approx([0.01 * NS, 0.1 * NS], rel=1e-9, abs=0))
    found = characterise.constraint_worst_of(table, "nokit_dff")
    assert found[0]["key"] == ("hold", "D", "fall", None) and found[0]["measured"] == pytest.approx(-20 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    lambda block: block.pop("data_slews_ns"),
    lambda block: block.update(clock_slews_ns=[0.1, 0.01]),
    lambda block: block.update(clock_slews_ns=["fast"]),
    lambda block: block["worst"][0].update(table="setup D"),
    lambda block: block["worst"][0].update(table="slew D rise"),
    lambda block: block["worst"][0].pop("measured_ps"),
    lambda block: block["worst"][0].update(measured_ps=float("nan")),
])
def test_a_garbled_committed_block_fails(change):
    import copy
    block = copy.deepcopy(BLOCK)
    change(block)
    table = {"constraint_grid": {"nokit_dff": block}}
    with pytest.raises(InputError):
        characterise.constraint_grid_of(None, table, "nokit_dff")
        characterise.constraint_worst_of(table, "nokit_dff")


# ------------------------------------------------------------------
# pulse widths beside a refined grid
# ------------------------------------------------------------------

def test_a_pulse_width_starts_from_five_slews_of_its_own(monkeypatch):
    from pathlib import Path
    from instateleak import kit as kits, netlist
    from instateleak.measure import constraints
    name = "sky130_fd_sc_hd__dfxtp_1"
    kit = kits.load("sky130_fd_sc_hd")
    cell = characterise.with_flop(netlist.read(kit, name), characterise.descriptions(kit)[name])
    slews = [0.01 * NS * 1.45 ** step for step in range(12)]
    asked = {}

    def tabulate(kit, cell, corner, header, tables, runner, progress=None, jobs=1):
        asked.update(tables)
        return {}, {}
    monkeypatch.setattr(constraints, "tabulate", tabulate)
    monkeypatch.setattr(constraints, "refine_pulses", lambda *arguments, **options: {})
    plan = SimpleNamespace(kit=kit, corner=None, header=None, constraint_grids={name: (slews, slews)},
                           constraint_worst={}, constraint_kinds=characterise.CONSTRAINT_KINDS["all"], usage=[])
    characterise.constraint_tables(plan, cell, Path("nokit_work"), None)
    assert len(asked["setup", "D", "rise", None]) == 12 and len(asked["setup", "D", "rise", None][0]) == 12
    assert [len(rows[0]) for key, rows in asked.items() if key[0] == "pulse"] == [5] * 4


# ------------------------------------------------------------------
# the check's points searched as tables
# ------------------------------------------------------------------

def test_the_check_searches_its_centres_as_a_table_from_their_starts(monkeypatch):
    from instateleak.measure import constraints
    centres = [constraints.Point("hold", "D", "rise", clock, data) for clock in (0.02 * NS, 0.2 * NS)
               for data in (0.03 * NS, 0.3 * NS, 0.9 * NS)]
    starts = {point: (index + 1) * PS for index, point in enumerate(centres)}
    asked = {}

    def tabulate(kit, cell, corner, header, tables, runner, progress=None, jobs=1, starts=None, **options):
        asked.update(tables=tables, starts=starts)
        return {key: [[starts[point] * 2 for point in row] for row in rows] for key, rows in tables.items()}, {}
    monkeypatch.setattr(constraints, "tabulate", tabulate)
    found = constraints.searched_grid(None, None, None, None, starts, None)
    assert found == {point: 2 * start for point, start in starts.items()}
    (rows,) = asked["tables"].values()
    assert [len(row) for row in rows] == [3, 3] and asked["starts"] == starts


def test_a_table_whose_search_fails_takes_only_its_own_points(monkeypatch):
    from instateleak.measure import constraints
    centres = {constraints.Point(kind, "D", "rise", clock, 0.03 * NS): PS for kind in ("setup", "hold")
               for clock in (0.02 * NS, 0.2 * NS)}

    def tabulate(kit, cell, corner, header, tables, runner, progress=None, jobs=1, starts=None, **options):
        keys = sorted(tables)
        return ({keys[1]: [[7 * PS] for _ in tables[keys[1]]]},
                {keys[0]: "no value within 0.5 ps after 24 steps (made up for the test)"})
    monkeypatch.setattr(constraints, "tabulate", tabulate)
    found, lost = constraints.searched_tables(None, None, None, None, centres, None)
    assert {point.kind for point in found} == {"setup"} and {point.kind for point in lost} == {"hold"}
    assert len(found) == 2 and all(value == 7 * PS for value in found.values())
    assert all("24 steps" in reason for reason in lost.values())
    with pytest.raises(constraints.SearchError, match="24 steps"):
        constraints.searched_grid(None, None, None, None, centres, None)


def test_points_that_do_not_fill_a_grid_fail(monkeypatch):
    from instateleak.measure import constraints
    cell = SimpleNamespace(name="nokit_dff")
    starts = {constraints.Point("hold", "D", "rise", 0.02 * NS, 0.03 * NS): 0.0,
              constraints.Point("hold", "D", "rise", 0.2 * NS, 0.3 * NS): 0.0}
    with pytest.raises(constraints.SearchError, match="do not fill a grid"):
        constraints.searched_grid(None, cell, CORNER, None, starts, None)


def test_a_table_that_refine_could_not_search_is_left_out_by_run():
    block = dict(BLOCK, failed=[{"table": "setup D rise", "reason": "no value within 0.5 ps after 24 steps"}])
    worst = characterise.constraint_worst_of({"constraint_grid": {"nokit_dff": block}}, "nokit_dff")
    missed = characterise.constraint_misses(plan_with(worst), "nokit_dff")
    assert set(missed) == {KEY} and "no value within 0.5 ps" in missed[KEY]


@pytest.mark.parametrize("failed", [[{"table": "setup D"}], [{"table": "setup D rise"}], [{"reason": "x"}]])
def test_a_garbled_failed_table_fails(failed):
    block = dict(BLOCK, failed=failed)
    with pytest.raises(InputError):
        characterise.constraint_worst_of({"constraint_grid": {"nokit_dff": block}}, "nokit_dff")


def test_every_round_that_adds_points_is_handed_on_with_the_grid_it_judged(monkeypatch):
    state = refinement(monkeypatch)
    flop = Flop(lambda c, d: 40 * PS * (c / NS) ** 0.5 + 0.01 * d)
    seen = []
    constraint_refine.refine(state, flop, log=lambda text: None,
                             judged_round=lambda judged: seen.append((len(judged.clock), judged.complete,
                                                                      list(judged.misses))))
    assert seen and seen[0] == (3, False, [CLOCK])
    assert all(count < len(state.clock) for count, _, _ in seen) and state.complete
