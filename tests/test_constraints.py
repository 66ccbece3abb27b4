# ------------------------------------------------------------------
# test_constraints.py: constraint searches and their probes
# ------------------------------------------------------------------
import math
from types import SimpleNamespace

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


# ------------------------------------------------------------------
# kinds without a pushout, and pulse floors
# ------------------------------------------------------------------

def test_a_removal_probe_is_judged_by_its_level_throughout():
    edge = constraints.SETTLED * 1.2
    held = spice.Results("nokit.removal", {"c0_end": 0.01, "c0_highest": edge * 0.99, "c0_lowest": 0.0})
    disturbed = spice.Results("nokit.removal", {"c0_end": 0.01, "c0_highest": edge * 1.01, "c0_lowest": 0.0})
    assert constraints.judged(held, "c0_", 0.0, 0, 1.2, rule="held").passes(0.0)
    assert not constraints.judged(disturbed, "c0_", 0.0, 0, 1.2, rule="held").passes(0.0)
    risen = spice.Results("nokit.pulse", {"c0_end": 1.19, "c0_highest": 1.2, "c0_lowest": 1.2 - edge * 1.01})
    assert not constraints.judged(risen, "c0_", 0.0, 1, 1.2, rule="held").passes(0.0)
    with pytest.raises(spice.DeckError):
        constraints.judged(spice.Results("nokit.removal", {"c0_end": 0.01}), "c0_", 0.0, 0, 1.2, rule="held")


def test_a_pulse_that_passes_at_its_floor_ends_there():
    search = Search("nokit_dff CLK pulse rise", RELAXED, 100e-12, floor=160e-12)
    value = constraints.advance([search], flip_flop(20e-12))[search]
    assert value == 160e-12
    assert min(probe.offset for probe in search.probes) >= 160e-12


@pytest.mark.parametrize("threshold", [171.3e-12, 402.7e-12])
def test_a_pulse_above_its_floor_is_searched(threshold):
    search = Search("nokit_dff CLK pulse fall", RELAXED, 160e-12, floor=160e-12)
    value = constraints.advance([search], flip_flop(threshold))[search]
    assert threshold <= value < threshold + constraints.RESOLUTION


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

class Fake:
    """A flip-flop of a few table points whose threshold grows with both slews."""
    def __init__(self, failing=()):
        self.failing = failing
        self.starts = {}

    def threshold(self, point):
        return 10e-12 + 90e-12 * point.clock_slew / 1e-9 + 40e-12 * point.data_slew / 1e-9

    def run_step(self, pending):
        found = {}
        for search, offsets in pending.items():
            self.starts.setdefault(search.point, search.start)
            broken = search.point.pin in self.failing
            found[search] = [Probe(offset, not broken and offset >= self.threshold(search.point) or offset > 1e-9,
                                   RELAXED if offset >= self.threshold(search.point) else 2 * RELAXED)
                             if not broken else Probe(offset, False) for offset in offsets]
        return found


def fake_tables(pins=("D",), slews=(0.05e-9, 0.4e-9, 1.5e-9)):
    return {("setup", pin, "rise"): [[constraints.Point("setup", pin, "rise", clock, data) for data in slews]
                                     for clock in slews] for pin in pins}


def tabulated(monkeypatch, fake, tables):
    monkeypatch.setattr(constraints, "stepper", lambda *arguments: fake.run_step)
    monkeypatch.setattr(constraints, "first_search", lambda cell, corner, header, point, start, **_: attached(
        Search(f"nokit {point.pin} {point.clock_slew}", RELAXED, start), point))
    return constraints.tabulate(None, None, None, None, tables, None, method=constraints.BISECTION)


def attached(search, point):
    search.point = point
    return search


def test_every_point_of_a_table_starts_from_its_neighbour(monkeypatch):
    fake = Fake()
    tables = fake_tables()
    values, failed = tabulated(monkeypatch, fake, tables)
    assert not failed
    rows = tables["setup", "D", "rise"]
    for i, row in enumerate(rows):
        for j, point in enumerate(row):
            assert fake.threshold(point) <= values["setup", "D", "rise"][i][j] < fake.threshold(point) + 0.5e-12
            neighbour = row[j - 1] if j else (rows[i - 1][0] if i else None)
            expected = 0.0 if neighbour is None else values["setup", "D", "rise"][i if j else i - 1][j - 1 if j else 0]
            assert fake.starts[point] == expected


@pytest.mark.parametrize("order", [("D", "SCD"), ("SCD", "D")])
def test_a_failing_table_is_left_out_and_the_others_complete(monkeypatch, order):
    values, failed = tabulated(monkeypatch, Fake(failing=("SCD",)), fake_tables(order))
    assert set(values) == {("setup", "D", "rise")}
    assert set(failed) == {("setup", "SCD", "rise")} and "nokit SCD" in failed["setup", "SCD", "rise"]


def test_tables_of_each_flip_flop():
    from instateleak import characterise, kit as kits, netlist
    counts = {}
    for name in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_1", "sg13g2_dfrbp_1"):
        kit = kits.for_cell(name)
        cell = characterise.with_flop(netlist.read(kit, name), characterise.descriptions(kit)[name])
        counts[name] = sorted(constraints.points_of(cell, [1e-11, 1e-10], [1e-11, 2e-11, 1e-10]), key=str)
    assert counts["sky130_fd_sc_hd__dfxtp_1"] == sorted(
        [(kind, "D", edge, None) for kind in ("setup", "hold") for edge in ("rise", "fall")]
        + [("pulse", "CLK", edge, bit) for edge in ("rise", "fall") for bit in (0, 1)], key=str)
    # SCE selects D or SCD, so its tables are searched storing either bit
    assert len(counts["sky130_fd_sc_hd__sdfxtp_1"]) == 20
    assert ("setup", "SCE", "rise", 0) in counts["sky130_fd_sc_hd__sdfxtp_1"]
    assert ("setup", "SCE", "rise", 1) in counts["sky130_fd_sc_hd__sdfxtp_1"]
    assert ("setup", "SCD", "rise", None) in counts["sky130_fd_sc_hd__sdfxtp_1"]
    assert ("recovery", "RESET_B", "rise", None) in counts["sg13g2_dfrbp_1"]
    assert ("removal", "RESET_B", "rise", None) in counts["sg13g2_dfrbp_1"]
    # a pulse of the clear is searched at either clock level
    assert ("pulse", "RESET_B", "fall", 0) in counts["sg13g2_dfrbp_1"]
    assert ("pulse", "RESET_B", "fall", 1) in counts["sg13g2_dfrbp_1"]
    assert len(counts["sg13g2_dfrbp_1"]) == 12


def test_a_select_pin_stores_either_bit():
    from instateleak import characterise, kit as kits, netlist
    name = "sky130_fd_sc_hd__sdfxtp_1"
    kit = kits.for_cell(name)
    cell = characterise.with_flop(netlist.read(kit, name), characterise.descriptions(kit)[name])
    for kind in ("setup", "hold"):
        for bit in (0, 1):
            side = constraints.sensitizing(cell, "SCE", kind, "rise", bit)
            assert constraints.captured_bit(cell, dict(side, CLK=0), "SCE", kind, "rise") == bit
            assert side["D"] != side["SCD"]
    with pytest.raises(Exception):
        constraints.sensitizing(cell, "D", "setup", "rise", 0)


def test_the_written_table_is_the_larger_of_either_bit_point_by_point():
    from types import SimpleNamespace

    from instateleak import characterise
    slews = [1e-11, 1e-10]
    stores_0 = [[50e-12, 70e-12], [40e-12, 90e-12]]
    stores_1 = [[60e-12, 65e-12], [45e-12, 80e-12]]
    cell = SimpleNamespace(name="nokit_sdff", flop=SimpleNamespace(clock="CLK"))
    for first, second in ((stores_0, stores_1), (stores_1, stores_0)):
        plan = SimpleNamespace(constraints={"nokit_sdff": ({("setup", "SCE", "rise", 0): first,
                                                           ("setup", "SCE", "rise", 1): second}, {}, {})},
                               constraint_grids={"nokit_sdff": (slews, slews)})
        (group,) = characterise.constraint_groups(plan, cell)
        assert group.kind == "setup_rising" and group.related == "CLK"
        assert group.rise == [[60e-12, 70e-12], [45e-12, 90e-12]] and group.fall is None


def test_a_table_of_one_bit_that_failed_leaves_the_pin_edge_out():
    from types import SimpleNamespace

    from instateleak import characterise
    slews = [1e-11, 1e-10]
    cell = SimpleNamespace(name="nokit_sdff", flop=SimpleNamespace(clock="CLK"))
    plan = SimpleNamespace(constraints={"nokit_sdff": ({("setup", "SCE", "rise", 0): [[1e-11] * 2] * 2,
                                                       ("setup", "SCE", "fall", None): [[2e-11] * 2] * 2},
                                                      {("setup", "SCE", "rise", 1): "no bracket within 5 ns"},
                                                      {})},
                           constraint_grids={"nokit_sdff": (slews, slews)})
    (group,) = characterise.constraint_groups(plan, cell)
    assert group.rise is None and group.fall == [[2e-11] * 2] * 2


def test_a_pulse_width_is_refined_where_it_bends(monkeypatch):
    # a width that follows 100 ps until the floor of twice the slew takes over: five points miss the bend
    slews = [10e-12, 35e-12, 122e-12, 430e-12, 1.5e-9]
    width = lambda slew: max(100e-12, 2 * slew)
    tables = {("pulse", "CLK", "rise", bit): [[constraints.Point("pulse", "CLK", "rise", slew, slew, bit)
                                              for slew in slews]] for bit in (0, 1)}
    values = {key: [[width(slew) + 1e-12 * key[3] for slew in slews]] for key in tables}
    searched = []

    def run_step(pending):
        return {search: [Probe(offset, offset >= width(search.point.clock_slew) + 1e-12 * search.point.bit,
                               RELAXED) for offset in offsets] for search, offsets in pending.items()}
    monkeypatch.setattr(constraints, "stepper", lambda *arguments, **keywords: run_step)
    monkeypatch.setattr(constraints, "first_search", lambda cell, corner, header, point, start: attached(
        searched.append(point) or Search(f"nokit CLK {point.clock_slew}", RELAXED, start), point))
    failed = {}
    pins = constraints.refine_pulses(None, None, None, None, tables, values, failed, None)
    index, curves = pins["CLK"]
    assert not failed and len(index) > len(slews)
    assert any(35e-12 < slew < 122e-12 for slew in index)
    for slew, value in zip(index, curves["rise", 1]):
        assert width(slew) + 1e-12 <= value < width(slew) + 1e-12 + 0.5e-12
    # an interval whose midpoint held is never searched again
    assert len(searched) == len(set(searched))


# ------------------------------------------------------------------
# search by interpolation
# ------------------------------------------------------------------

ALLOWED = constraints.PUSHOUT * RELAXED


def pushed_out(root, rate=0.1e12, cliff=2e-12):
    """A probe outcome whose pushout is the allowed one at root and grows by e every 1 / rate seconds toward
    smaller offsets; past the cliff below the root the bit is lost."""
    def probe(offset):
        if offset < root - cliff:
            return Probe(offset, False)
        return Probe(offset, True, RELAXED + ALLOWED * math.exp(-(offset - root) * rate))

    def run_step(pending):
        return {search: [probe(offset) for offset in offsets] for search, offsets in pending.items()}
    run_step.probe = probe
    return run_step


def rooted_search(start, opening=constraints.BRACKET, slope=None):
    return constraints.RootSearch("nokit_dff D hold rise, 0.1 ns by 0.1 ns", RELAXED, start, opening=opening,
                                  slope=slope)


@pytest.mark.parametrize("root", [-34.06e-12, 12.7e-12, 180.3e-12])
@pytest.mark.parametrize("start", [0.0, 30e-12])
def test_a_root_search_ends_on_the_passing_side_within_the_resolution(root, start):
    search = rooted_search(start)
    value = constraints.advance([search], pushed_out(root))[search]
    assert root - 1e-18 <= value < root + constraints.RESOLUTION
    assert search.high - search.low < constraints.RESOLUTION


@pytest.mark.parametrize("root", [-34.06e-12, 12.7e-12, 180.3e-12])
def test_a_root_search_agrees_with_bisection_within_the_resolution(root):
    interpolated, bisected = rooted_search(0.0), Search("nokit_dff D hold rise", RELAXED, 0.0)
    found = constraints.advance([interpolated, bisected], pushed_out(root))
    assert abs(found[interpolated] - found[bisected]) < constraints.RESOLUTION
    assert len(interpolated.probes) < len(bisected.probes)


def flattening(root, rate=0.2e12, share=0.3, slow=0.002e12):
    """A probe outcome whose pushout is the allowed one at root, falling fast to `share` of it above the root
    and slowly after, so that its log pushout is nearly flat far above the root and steep near it, as
    sdfxtp_1's SCE setup at 1.10 ns by 1.23 ns was (7.06 ps of pushout at 224 ps, 6.88 ps at 228 ps)."""
    def probe(offset):
        if offset < root - 2e-12:
            return Probe(offset, False)
        above = offset - root
        return Probe(offset, True, RELAXED + ALLOWED * (share * math.exp(-above * slow)
                                                        + (1 - share) * math.exp(-above * rate)))

    def run_step(pending):
        return {search: [probe(offset) for offset in offsets] for search, offsets in pending.items()}
    return run_step


@pytest.mark.parametrize("side", [1, -1])
def test_a_search_started_far_from_its_root_doubles_its_capped_moves(side):
    # started 96 ps above the root (where the pushout is a quarter of the allowed) or 96 ps below it (where the
    # bit is lost), the search must end well inside its step limit
    root = 129.85e-12
    search = rooted_search(root + side * 96e-12, opening=constraints.OPENING)
    value = constraints.advance([search], flattening(root))[search]
    assert root - 1e-18 <= value < root + constraints.RESOLUTION
    assert search.steps <= 14, search.steps


def test_a_prediction_with_its_neighbours_slope_opens_with_one_probe_and_ends_in_two_steps():
    root, rate = 21.37e-12, 0.1e12
    search = rooted_search(root + 1.5e-12, opening=constraints.OPENING, slope=-rate)
    run_step = pushed_out(root, rate)
    assert search.next_offsets() == [root + 1.5e-12]
    value = constraints.advance([search], run_step)[search]
    assert root - 1e-18 <= value < root + constraints.RESOLUTION
    # one probe at the prediction, then two about the root along the slope, the upper of which is the value
    assert search.steps == 2 and len(search.probes) == 3


def test_the_log_pushout_of_a_probe():
    search = rooted_search(0.0)
    assert search.logged(Probe(0.0, True, RELAXED + ALLOWED)) == pytest.approx(0.0, abs=1e-12)
    assert search.logged(Probe(0.0, True, RELAXED + ALLOWED * math.e)) == pytest.approx(1.0, abs=0)
    assert search.logged(Probe(0.0, False)) is None
    assert search.logged(Probe(0.0, True, RELAXED + 0.04 * ALLOWED)) is None       # under FLAT of the allowed
    assert search.logged(Probe(0.0, True, RELAXED + 0.06 * ALLOWED)) is not None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_estimate_is_the_same_whichever_probe_came_first(order):
    probes = [Probe(10e-12, True, RELAXED + ALLOWED * math.exp(0.5)), Probe(14e-12, True, RELAXED + ALLOWED * math.exp(-0.3))]
    search = rooted_search(0.0)
    search.probes = [probes[index] for index in order]
    # log pushout falls linearly from 0.5 to -0.3 over 4 ps, so it is zero at 12.5 ps
    assert search.estimate() == pytest.approx(12.5e-12, rel=1e-9, abs=0)


def test_an_estimate_outside_the_bracket_or_a_stalled_bracket_bisects():
    search = rooted_search(0.0)
    search.low, search.high = 10e-12, 20e-12
    search.probes = [Probe(10e-12, False), Probe(20e-12, True, RELAXED + ALLOWED * math.exp(-0.1)),
                     Probe(21e-12, True, RELAXED + ALLOWED * math.exp(-0.2))]
    assert search.estimate() == pytest.approx(19e-12, rel=1e-9, abs=0)
    assert search.next_offsets() == pytest.approx([19e-12 - constraints.STRADDLE, 19e-12 + constraints.STRADDLE], rel=1e-9, abs=0)
    search.probes, search.widths, search.slope = search.probes[:2], [], -0.1e12
    search.probes[1] = Probe(20e-12, True, RELAXED + ALLOWED * math.exp(-0.4))    # farther than NEAR: one probe
    assert search.next_offsets() == pytest.approx([16e-12], rel=1e-9, abs=0)
    search.widths = [10e-12, 9e-12, 8e-12]
    assert search.next_offsets() == pytest.approx([15e-12], rel=1e-9, abs=0)


def test_a_probe_that_does_not_capture_only_moves_the_bracket():
    search = rooted_search(0.0, opening=5e-12)
    search.take([Probe(-5e-12, False), Probe(5e-12, False)])
    assert search.low == 5e-12 and search.high is None and search.estimate() is None
    assert search.next_offsets() == [10e-12]


# ------------------------------------------------------------------
# predictions and shared relaxed probes
# ------------------------------------------------------------------

def described(name):
    from instateleak import characterise, kit as kits, netlist
    kit = kits.for_cell(name)
    return kit, characterise.with_flop(netlist.read(kit, name), characterise.descriptions(kit)[name])


class Solved:
    def __init__(self, value):
        self.value = value
        self.done = True


def test_a_point_is_predicted_from_the_plane_through_its_neighbours():
    rows = fake_tables()["setup", "D", "rise"]
    index = {point: (("setup", "D", "rise"), r, c) for r, row in enumerate(rows) for c, point in enumerate(row)}
    values = {(0, 0): 10e-12, (0, 1): 25e-12, (1, 0): 18e-12}
    solved = lambda key, r, c: Solved(values[r, c]) if (r, c) in values else None
    start, slope, opening = constraints.predicted({("setup", "D", "rise"): rows}, index, rows[1][1], solved)
    assert start == pytest.approx(33e-12, rel=1e-9, abs=0) and slope is None
    assert opening == pytest.approx((33e-12 - 18e-12) / 2, rel=1e-9, abs=0)            # half the step from the point before it


def test_a_point_past_two_on_one_axis_takes_the_mean_of_the_lines_in_slew_and_log_slew():
    start, _, opening = constraints.extrapolated(40e-12, 20e-12, 1.6e-9, 0.4e-9, 0.1e-9, None)
    in_slew = 40e-12 + 20e-12 * (1.2 / 0.3)
    in_log = 40e-12 + 20e-12 * math.log(4) / math.log(4)
    assert start == pytest.approx((in_slew + in_log) / 2, rel=1e-9, abs=0)
    assert opening == pytest.approx((in_slew - in_log) / 2, rel=1e-9, abs=0)


def test_a_hold_shares_the_relaxed_probe_of_the_setup_that_stores_the_same_bit():
    kit, cell = described("sky130_fd_sc_hd__dfxtp_1")
    hold = constraints.Point("hold", "D", "rise", 0.1e-9, 0.2e-9)
    partner = constraints.relaxed_partner(cell, hold)
    assert partner == constraints.Point("setup", "D", "fall", 0.1e-9, 0.2e-9)
    assert constraints.relaxed_partner(cell, partner) == partner
    assert constraints.relaxed_partner(cell, constraints.Point("hold", "D", "fall", 0.1e-9, 0.2e-9)).edge == "rise"


def test_one_relaxed_probe_serves_each_setup_and_hold_pair():
    kit, cell = described("sky130_fd_sc_hd__dfxtp_1")
    slews = [0.05e-9, 0.4e-9]
    points = [point for key, rows in constraints.points_of(cell, slews, slews).items() if key[0] in ("setup", "hold")
              for row in rows for point in row]
    asked = []

    def run_step(pending):
        asked.extend(pending)
        return {holder: [Probe(offsets[0], True, RELAXED)] for holder, offsets in pending.items()}
    header = SimpleNamespace(thresholds={f"{kind}_{edge}": value for kind, value in
                                         (("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80),
                                          ("input_threshold_pct", 50)) for edge in ("rise", "fall")},
                             slew_derate=1.0)
    values, failed = constraints.relaxed_values(cell, SimpleNamespace(name="nokit_corner"), header, points, run_step)
    assert not failed and len(values) == len(points) == 16 and len(asked) == 8


def plateau(root=267e-12):
    """A probe outcome like sky130_fd_sc_hd__dfxtp_1's D setup fall at 3 ns of clock slew and 10 ps of data slew
    (tt_025C_1v80), whose clock-to-Q falls toward a level just above its bound from 50 ps of setup on and stays
    there (265.17 ps to 266.99 ps against 264.92 ps from 70 ps to 250 ps), falling through it only near 267 ps."""
    def probe(offset):
        if offset < 40e-12:
            return Probe(offset, False)
        if offset < 250e-12:
            share = 1.008 + 0.5 * math.exp(-(offset - 45e-12) / 6e-12)
        else:
            share = 1.008 - 0.008 * (offset - 250e-12) / (root - 250e-12)
        return Probe(offset, True, RELAXED + ALLOWED * share)

    def run_step(pending):
        return {search: [probe(offset) for offset in offsets] for search, offsets in pending.items()}
    return run_step


def test_a_search_started_below_a_plateau_ends_within_its_steps():
    # moved about 1 ps a step and ran out of its 24 steps at 82.65 ps before the bracket was widened after
    # CREEP moves; dfxtp_1's D setup fall at 3 ns by 10 ps did the same from 58 ps to 74 ps
    search = rooted_search(28e-12, opening=constraints.OPENING)
    value = constraints.advance([search], plateau())[search]
    assert 266e-12 <= value < 268e-12
