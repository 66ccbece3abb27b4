# ------------------------------------------------------------------
# test_refine.py: the generated part of the cell descriptions
# ------------------------------------------------------------------
import tomllib

from instateleak.measure import delay, refine

HAND = '''# hand-written roles
[nokit_ebufn_2]
three_state = "TE_B"
'''


def grid(scale):
    return delay.Grid([1e-11 * scale, 1e-10 * scale], [1e-15, 4e-15], 1000.0 * scale, 4000.0 * scale)


def test_write_keeps_roles_and_other_grids(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(HAND)
    missed = {"percent": 3.2, "picoseconds": 4.1, "where": "A to Y, rise delay, slew 100 ps, load 10 fF",
              "corner": "nokit_125C"}
    refine.write(path, {"nokit_inv_1": (grid(1), {}), "nokit_buf_1": (grid(2), missed)}, "instateleak refine --kit nokit")
    refine.write(path, {"nokit_inv_1": (grid(3), {}), }, "instateleak refine --kit nokit --cells one.txt")
    text = path.read_text()
    data = tomllib.loads(text)

    assert text.startswith(HAND)
    assert text.count(refine.MARKER) == 1
    assert data["nokit_ebufn_2"]["three_state"] == "TE_B"
    assert data["grid"]["nokit_inv_1"]["drive_ohms"] == 3000.0
    assert data["grid"]["nokit_buf_1"]["slews_ns"] == [0.02, 0.2]
    assert "worst 3.20 % (4.10 ps) at A to Y, rise delay, slew 100 ps, load 10 fF, nokit_125C" in text
    assert data["grid"]["nokit_buf_1"]["weakest_ohms"] == 8000.0
    assert "miss" not in text.split("[grid.nokit_inv_1]")[1]
    assert "--cells one.txt" in text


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
