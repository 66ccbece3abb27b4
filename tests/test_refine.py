# ------------------------------------------------------------------
# test_refine.py: the generated part of the cell descriptions
# ------------------------------------------------------------------
import tomllib

import pytest

from instateleak.measure import delay, refine

HAND = '''# pin roles written in the descriptions
[nokit_ebufn_2]
three_state = "TE_B"
'''


def grid(scale):
    return delay.Grid([1e-11 * scale, 1e-10 * scale], [1e-15, 4e-15], 1000.0 * scale, 4000.0 * scale)


def test_write_keeps_roles_and_other_grids(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(HAND)
    miss = "midpoints still miss at the most points an axis may hold, worst 3.20 % (4.10 ps) at A to Y, nokit_125C"
    refine.write(path, {"nokit_inv_1": (grid(1), ["made by: instateleak refine --kit nokit"]),
                        "nokit_buf_1": (grid(2), ["made by: instateleak refine --kit nokit", miss])})
    refine.write(path, {"nokit_inv_1": (grid(3), ["made by: instateleak refine --kit nokit --cells one.txt"])})
    text = path.read_text()
    data = tomllib.loads(text)

    assert text.startswith(HAND)
    assert text.count(refine.MARKER) == 1
    assert text.count("[grid.nokit_inv_1]") == 1
    assert data["nokit_ebufn_2"]["three_state"] == "TE_B"
    assert data["grid"]["nokit_inv_1"]["drive_ohms"] == 3000.0
    assert data["grid"]["nokit_buf_1"]["slews_ns"] == [0.02, 0.2]
    assert miss in text
    assert data["grid"]["nokit_buf_1"]["weakest_ohms"] == 8000.0
    assert "miss" not in text.split("[grid.nokit_inv_1]")[1]
    assert "--cells one.txt" in text.split("[grid.nokit_inv_1]")[1]
    assert "--cells one.txt" not in text.split("[grid.nokit_buf_1]")[1].split("[grid.nokit_inv_1]")[0]


def test_an_older_common_generator_line_moves_into_each_block(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(HAND + "\n" + refine.MARKER + "\n# made by: instateleak refine --kit nokit --cells old.txt\n\n"
                    + refine.grid_text("nokit_inv_1", grid(1), []) + "\n")
    refine.write(path, {"nokit_buf_1": (grid(2), ["made by: instateleak refine --kit nokit --cells new.txt"])})
    text = path.read_text()
    assert "old.txt" in text.split("[grid.nokit_inv_1]")[1]
    assert "old.txt" not in text.split("[grid.nokit_inv_1]")[0]


def test_geometric_start():
    found = refine.geometric(0.01, 1.0, 5)
    assert found[0] == 0.01 and abs(found[-1] - 1.0) < 1e-12
    assert all(abs(later / earlier - found[1] / found[0]) < 1e-9 for earlier, later in zip(found, found[1:]))


def test_intervals_ranked_by_their_worst_corner_in_both_orders():
    cold = {7: 3.27, 6: 2.09, 5: 1.39, 4: 1.13, 3: 1.02}
    hot = {3: 1.81}
    for first, second in ((cold, hot), (hot, cold)):
        ranking = refine.ranked(refine.combined(refine.combined({}, first), second))
        assert ranking == [7, 6, 3, 5, 4]


# ------------------------------------------------------------------
# points kept across rounds
# ------------------------------------------------------------------

def inv_8_state():
    from instateleak import kit as kits, netlist
    from instateleak.liberty import header

    kit = kits.load("sg13g2_stdcell")
    corner = kit.corner("typ", 25)
    cell = netlist.read(kit, "sg13g2_inv_8")
    state = refine.Refinement(kit, cell, [corner], {corner.name: header.read(kit, corner)})
    state.arcs[corner.name] = delay.arcs(cell, {"Y": (1, 0)})
    return state, corner


def transients(decks):
    return sum(made.text.count("\ntran ") for _, made, _ in decks)


def test_a_round_on_a_grid_that_gained_one_slew_simulates_only_new_points():
    state, corner = inv_8_state()
    state.grid = delay.Grid([20e-12, 80e-12, 320e-12], [1e-15, 4e-15], 1200.0, 1400.0)
    first = state.round_decks(budget=1e12)
    points = refine.round_points(state.arcs[corner.name], state.grid)
    assert transients(first) == len(points) == 2 * (3 * 2 + 2 * 2 + 3 * 1 + 2 * 1)
    state.stores[corner.name].update({point: delay.Measured(1e-11, 1e-11, 0.0) for point in points})
    assert state.round_decks(budget=1e12) == []

    state.grid = delay.Grid([20e-12, 40e-12, 80e-12, 320e-12], [1e-15, 4e-15], 1200.0, 1400.0)
    column = {point for point in refine.probe_points(state.arcs[corner.name], state.grid) if point.slew == 40e-12}
    assert set(refine.missing(state.stores[corner.name], refine.probe_points(state.arcs[corner.name], state.grid))) \
        == column
    # the column with its load midpoint, and the slew midpoints and centres of the two halves of the split interval
    assert transients(state.round_decks(budget=1e12)) == 2 * (2 + 1 + 2 * 2 + 2 * 1)


def test_decks_of_a_round_share_its_cost():
    state, corner = inv_8_state()
    state.grid = delay.Grid([20e-12, 80e-12, 320e-12], [1e-15, 4e-15], 1200.0, 1400.0)
    whole = state.round_cost()
    decks = state.round_decks(budget=whole / 3)
    assert len(decks) == 3
    assert transients(decks) == len(refine.round_points(state.arcs[corner.name], state.grid))


# ------------------------------------------------------------------
# three-state tables: a jump between grid points
# ------------------------------------------------------------------

RELEASE = delay.Arc("TE_B", "Z", (("A", 1),), "negative_unate", delay.DISABLE, "fall", "rise")
JUMP_GRID = delay.Grid([10e-12, 30e-12, 50e-12], [1e-15, 2e-15], 3000.0, 8000.0)


def stepped(point):
    """A release that jumps from 35 ps to 31.1 ps at 16 ps of slew, as a holding current's shoulder makes it."""
    return delay.Measured(35e-12 if point.slew < 16e-12 else 31.1e-12, None, None)


def jump_store(points):
    return {point: stepped(point) for point in points}


def test_a_jump_that_the_midpoint_passes_is_found_by_the_probes():
    store = jump_store(refine.round_points([RELEASE], JUMP_GRID))
    table_worst, misses = {}, set()
    refine.judged(store, [RELEASE], JUMP_GRID, "nokit_25C", {}, table_worst, misses)
    name = ("three_state_disable", "TE_B", "Z", "cell_fall", "nokit_25C")

    # the midpoint at 20 ps misses the refine rule by 1.95 ps and passes 5 % or 2 ps
    assert refine.accuracy_excess(table_worst[name]["measured"], table_worst[name]["interpolated"]) < 1
    assert (("three_state_disable", "TE_B", "Z", "fall"), "slew", 0, 1e-15) in misses

    probed = refine.probed_points([RELEASE], JUMP_GRID, misses)
    assert len(probed) == 2 * refine.PROBED
    assert all(10e-12 < point.slew < 30e-12 for point in probed)
    store.update(jump_store(probed))
    refine.judge_probed(store, [RELEASE], JUMP_GRID, "nokit_25C", misses, table_worst)
    worst = table_worst[name]
    assert refine.accuracy_excess(worst["measured"], worst["interpolated"]) > 1
    assert 16e-12 <= worst["slew"] < 17.5e-12


def test_a_smooth_table_has_no_one_axis_miss():
    store = {point: delay.Measured(20e-12 + point.slew / 10, None, None)
             for point in refine.round_points([RELEASE], JUMP_GRID)}
    misses = set()
    refine.judged(store, [RELEASE], JUMP_GRID, "nokit_25C", {}, {}, misses)
    assert misses == set()
    assert refine.probed_points([RELEASE], JUMP_GRID, misses) == []


def test_the_slowest_side_state_is_judged_in_both_orders():
    other = delay.Arc("TE_B", "Z", (("A", 0),), "negative_unate", delay.DISABLE, "fall", "rise")
    for first, second in ((RELEASE, other), (other, RELEASE)):
        store = jump_store(refine.round_points([first], JUMP_GRID))
        store.update({point: delay.Measured(40e-12, None, None) for point in refine.round_points([second], JUMP_GRID)})
        table_worst = {}
        refine.judged(store, [first, second], JUMP_GRID, "nokit_25C", {}, table_worst, set())
        entry = table_worst["three_state_disable", "TE_B", "Z", "cell_fall", "nokit_25C"]
        assert entry["measured"] == 40e-12 and entry["interpolated"] == pytest.approx(40e-12, rel=1e-12)


def test_three_state_worst_is_written_and_read_back(tmp_path):
    from types import SimpleNamespace

    from instateleak import characterise

    path = tmp_path / "nokit.toml"
    path.write_text(HAND)
    worst = [{"table": "three_state_disable TE_B Z cell_fall", "corner": "nokit_25C", "slew": 20e-12, "load": 1e-15,
              "measured": 31.1e-12, "interpolated": 33.05e-12}]
    refine.write(path, {"nokit_ebufn_2": (grid(1), ["made by: instateleak refine --kit nokit"])})
    refine.write(path, {"nokit_ebufn_2": (grid(2), ["made by: instateleak refine --kit nokit --three-state-only"],
                                          worst)}, section=refine.SECTIONS[delay.DISABLE])
    table = tomllib.loads(path.read_text())
    assert table["grid"]["nokit_ebufn_2"]["drive_ohms"] == 1000.0
    found = characterise.three_state_grid_of(table, "nokit_ebufn_2", SimpleNamespace(inputs=["A", "TE_B"],
                                                                                     outputs=["Z"]))
    ts_grid, read = found[delay.DISABLE]
    assert ts_grid.drive == 2000.0 and delay.ENABLE not in found
    assert read[0]["table"] == worst[0]["table"]
    assert read[0]["measured"] == pytest.approx(31.1e-12) and read[0]["interpolated"] == pytest.approx(33.05e-12)
    text = path.read_text()
    assert text.index("[grid.nokit_ebufn_2]") < text.index("[disable_grid.nokit_ebufn_2]")


def test_a_centre_miss_goes_to_the_axis_that_misses_on_its_own():
    centres = {("centre", (5, 3)): 2.0, ("centre", (1, 2)): 1.5, ("centre", (5, 7)): 3.0}
    kept = refine.owned(centres, {5: 4.0}, {7: 1.2})
    # slew interval 5 misses alone, so its centres refine no load interval but the one that misses itself
    assert kept == {("slew", 5): 3.0, ("load", 7): 3.0, ("slew", 1): 1.5, ("load", 2): 1.5}
    assert refine.owned({}, {5: 4.0}, {}) == {}


def test_a_jump_along_the_slew_axis_refines_no_load_interval():
    store = jump_store(refine.round_points([RELEASE], JUMP_GRID))
    slews, loads = refine.judged(store, [RELEASE], JUMP_GRID, "nokit_25C", {}, {}, set())
    assert set(slews) == {0} and loads == {}


def kinked(peak):
    """A release with a kink at 17 ps of slew, 10 ps wide either side."""
    return lambda point: delay.Measured(30e-12 + peak * max(0.0, 1 - abs(point.slew - 17e-12) / 10e-12), None, None)


@pytest.mark.parametrize("peak, probed", [(1.6e-12, True), (0.8e-12, False)])
def test_a_kink_is_probed_where_its_midpoint_misses_half_the_rule(peak, probed):
    shape = kinked(peak)
    store = {point: shape(point) for point in refine.round_points([RELEASE], JUMP_GRID)}
    misses, table_worst = set(), {}
    slews, _ = refine.judged(store, [RELEASE], JUMP_GRID, "nokit_25C", {}, table_worst, misses)
    # the midpoint at 20 ps lies 0.55 of the peak off the line, 0.88 ps or 0.44 ps, inside the refine rule
    assert slews == {}
    assert bool(misses) == probed
    if probed:
        probes = refine.probed_points([RELEASE], JUMP_GRID, misses)
        store.update({point: shape(point) for point in probes})
        refine.judge_probed(store, [RELEASE], JUMP_GRID, "nokit_25C", misses, table_worst)
        worst = table_worst["three_state_disable", "TE_B", "Z", "cell_fall", "nokit_25C"]
        assert abs(worst["measured"] - worst["interpolated"]) > 1.2e-12


def test_the_refinements_of_one_cell_name_their_decks_apart():
    state, corner = inv_8_state()
    kit, cell, headers = state.kit, state.cell, state.headers
    grid = delay.Grid([20e-12, 80e-12], [1e-15, 4e-15], 1200.0, 1400.0)
    names = set()
    for kind in (None,) + refine.THREE_STATE:
        other = refine.Refinement(kit, cell, [corner], headers, grid=grid, kind=kind)
        other.arcs[corner.name] = state.arcs[corner.name]
        names.add(other.deck_prefix)
    assert len(names) == 3
