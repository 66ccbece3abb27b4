# ------------------------------------------------------------------
# test_refine.py: the generated part of the cell descriptions
# ------------------------------------------------------------------
import tomllib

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
