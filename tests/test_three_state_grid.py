# ------------------------------------------------------------------
# test_three_state_grid.py: three-state tables on a grid of their own
# ------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from instateleak import characterise
from instateleak.measure import delay

GRID = delay.Grid([10e-12, 100e-12], [1e-15, 10e-15], 3000.0, 8000.0)
THREE_STATE = delay.Grid([10e-12, 40e-12, 100e-12], [1e-15, 3e-15, 10e-15], 3000.0, 8000.0)
CORNER = "tt_025C_1v80"


def entry(table, measured, interpolated, corner=CORNER):
    return {"table": table, "corner": corner, "slew": 20e-12, "load": 2e-15, "measured": measured,
            "interpolated": interpolated}


def plan_with(worst):
    by_kind = {kind: (THREE_STATE, [item for item in worst if item["table"].startswith(kind + " ")])
               for kind in (delay.ENABLE, delay.DISABLE)}
    return SimpleNamespace(three_state_grids={"nokit_ebufn_2": by_kind},
                           grids={"nokit_ebufn_2": GRID}, corner=SimpleNamespace(name=CORNER))


# ------------------------------------------------------------------
# tables left out from refine's committed midpoints
# ------------------------------------------------------------------

@pytest.mark.parametrize("measured, interpolated, left", [
    (31.1e-12, 33.09e-12, False),          # 1.99 ps, inside 2 ps
    (31.1e-12, 33.11e-12, True),           # 2.01 ps, just past
    (100e-12, 104.99e-12, False),          # 4.99 %, inside 5 %
    (100e-12, 105.01e-12, True),           # 5.01 %, just past
    (-100e-12, -105.01e-12, True),         # a negative delay, by its magnitude
])
def test_a_table_past_the_bound_is_left_out_with_its_edge(measured, interpolated, left):
    plan = plan_with([entry("three_state_disable TE_B Z cell_fall", measured, interpolated),
                      entry("three_state_disable TE_B Z cell_rise", 50e-12, 50e-12)])
    found = characterise.missed_between_points(plan, "nokit_ebufn_2")
    if not left:
        assert found == {}
        return
    assert set(found) == {("three_state_disable", "TE_B", "Z", "fall")}
    (table, reason), = found["three_state_disable", "TE_B", "Z", "fall"]
    assert table == "three_state_disable TE_B to Z cell_fall"
    assert "misses 5 % or 2 ps" in reason and CORNER in reason


def test_a_transition_that_misses_takes_its_delay_table_with_it():
    plan = plan_with([entry("three_state_enable TE_B Z rise_transition", 100e-12, 110e-12),
                      entry("three_state_enable TE_B Z cell_rise", 100e-12, 100e-12),
                      entry("three_state_enable TE_B Z cell_fall", 100e-12, 100e-12)])
    assert set(characterise.missed_between_points(plan, "nokit_ebufn_2")) == {
        ("three_state_enable", "TE_B", "Z", "rise")}


def test_the_corner_of_the_run_decides_and_another_corner_takes_every_one():
    worst = [entry("three_state_disable TE_B Z cell_fall", 31e-12, 36e-12, corner="tt_125C_1v80"),
             entry("three_state_disable TE_B Z cell_fall", 31e-12, 31e-12)]
    assert characterise.missed_between_points(plan_with(worst), "nokit_ebufn_2") == {}
    assert characterise.three_state_not_judged(plan_with(worst), "nokit_ebufn_2") == ""
    plan = plan_with(worst)
    plan.corner.name = "tt_n40C_1v80"
    assert set(characterise.missed_between_points(plan, "nokit_ebufn_2")) == {
        ("three_state_disable", "TE_B", "Z", "fall")}
    reason = characterise.three_state_not_judged(plan, "nokit_ebufn_2")
    assert "not judged between grid points at tt_n40C_1v80" in reason
    assert "tt_025C_1v80, tt_125C_1v80" in reason


def committed_block(worst_line, section="disable_grid"):
    return {section: {"nokit_ebufn_2": {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01], "drive_ohms": 3000.0,
                                        "weakest_ohms": 8000.0, "worst": [worst_line]}}}


def worst_line(table="three_state_disable TE_B Z cell_fall", measured=31.0):
    return {"table": table, "corner": CORNER, "slew_ns": 0.02, "load_pf": 0.002, "measured_ps": measured,
            "interpolated_ps": 33.0}


CELL = SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"])


def test_committed_grids_are_read_by_kind():
    found = characterise.three_state_grid_of(committed_block(worst_line()), "nokit_ebufn_2", CELL)
    assert set(found) == {delay.DISABLE}
    grid, worst = found[delay.DISABLE]
    assert grid.slews == pytest.approx([1e-11, 1e-10]) and worst[0]["measured"] == pytest.approx(31e-12)
    assert characterise.three_state_grid_of({}, "nokit_ebufn_2", CELL) is None


@pytest.mark.parametrize("block", [
    committed_block(worst_line("three_state_disable TE_B")),
    committed_block(worst_line("three_state_disable TE_B Z cell_rsie")),
    committed_block(worst_line("three_state_disable TE_B Z rise_transition")),
    committed_block(worst_line("three_state_enable TE_B Z cell_rise")),
    committed_block(worst_line("three_state_disable TE_B Y cell_fall")),
    committed_block(worst_line("three_state_disable B Z cell_fall")),
    committed_block(worst_line(measured=float("nan"))),
    committed_block({"table": "three_state_disable TE_B Z cell_fall"}),
], ids=["short", "misspelt", "disable transition", "other kind", "other output", "other pin", "nan", "no values"])
def test_a_garbled_committed_block_stops_before_simulation(block):
    with pytest.raises(characterise.InputError):
        characterise.three_state_grid_of(block, "nokit_ebufn_2", CELL)


def test_a_cell_without_a_three_state_grid_loses_nothing():
    plan = SimpleNamespace(three_state_grids={}, grids={"nokit_ebufn_2": GRID}, corner=SimpleNamespace(name=CORNER))
    assert characterise.missed_between_points(plan, "nokit_ebufn_2") == {}
    assert characterise.three_state_not_judged(plan, "nokit_ebufn_2") == ""
    assert characterise.three_state_grid(plan, "nokit_ebufn_2", delay.ENABLE) is GRID


# ------------------------------------------------------------------
# points, tables and groups
# ------------------------------------------------------------------

def arcs():
    cell = SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"])
    bits = {"Z": (0, None, 1, None)}
    return delay.arcs(cell, bits) + delay.three_state_arcs(cell, bits)


def test_three_state_arcs_take_the_grid_of_their_kind():
    plan = plan_with([])
    disable_grid = delay.Grid([10e-12, 20e-12, 40e-12, 100e-12], [1e-15, 10e-15], 3000.0, 8000.0)
    plan.three_state_grids["nokit_ebufn_2"][delay.DISABLE] = (disable_grid, [])
    points = characterise.points_of(plan, "nokit_ebufn_2", arcs())
    combinational = [point for point in points if point.arc.kind == delay.COMBINATIONAL]
    enable = [point for point in points if point.arc.kind == delay.ENABLE]
    disable = [point for point in points if point.arc.kind == delay.DISABLE]
    assert len(combinational) == 2 * 2 * 2 and len(enable) == 2 * 3 * 3 and len(disable) == 2 * 4 * 2
    assert {point.slew for point in enable} == set(THREE_STATE.slews)
    assert {point.slew for point in disable} == set(disable_grid.slews)
    assert {point.slew for point in combinational} == set(GRID.slews)


def tables_of(arc_list):
    return {(arc, edge): delay.Tables(arc, edge, [[1e-11] * 2] * 2, [[2e-11] * 2] * 2, [[0.0] * 2] * 2)
            for arc in arc_list for edge in arc.edges}


def test_a_group_left_with_one_edge_is_written_only_where_allowed():
    kept = {key: table for key, table in tables_of(arcs()).items()
            if not (key[0].kind == delay.DISABLE and key[1] == "fall")}
    with pytest.raises(ValueError):
        characterise.timing_groups(kept)
    groups = characterise.timing_groups(kept, {delay.ENABLE: GRID, delay.DISABLE: THREE_STATE},
                                        {("three_state_disable", "TE_B", "Z")})
    disable, = [group for group in groups if group.kind == "three_state_disable"]
    enable, = [group for group in groups if group.kind == "three_state_enable"]
    assert disable.rise is not None and disable.fall is None
    assert disable.grid is THREE_STATE and enable.grid is GRID
    combinational = [group for group in groups if group.kind == "combinational"]
    assert combinational and all(group.grid is None for group in combinational)


def test_an_edge_left_out_by_the_descriptions_keeps_its_energy():
    groups = characterise.timing_groups(tables_of(arcs()), {delay.ENABLE: GRID, delay.DISABLE: THREE_STATE}, (),
                                        {("three_state_enable", "TE_B", "Z", "rise"): "tool: a reason"})
    enable, = [group for group in groups if group.kind == "three_state_enable"]
    assert enable.untimed == ("rise",) and enable.rise is not None and enable.fall is not None
    assert all(not group.untimed for group in groups if group is not enable)


THRESHOLDS = {f"{name}_{edge}": value for edge in ("rise", "fall") for name, value in
              (("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0), ("input_threshold_pct", 50.0),
               ("output_threshold_pct", 50.0))}


def disable_rows(loads):
    cell = SimpleNamespace(name="nokit_ebufn_2", inputs=["A", "TE_B"], outputs=["Z"], three_state={"Z": "TE_B"})
    corner = SimpleNamespace(vdd=1.8)
    header = SimpleNamespace(thresholds=THRESHOLDS, slew_derate=1.0)
    release = next(arc for arc in arcs() if arc.kind == delay.DISABLE)
    points = [delay.Point(release, release.edge, 50e-12, load) for load in loads]
    return delay.point_rows(cell, corner, header, points, GRID)[1]


def test_a_disable_point_takes_its_time_scale_from_its_ramp_alone():
    small, large = disable_rows([1e-15, 150e-15])
    ramp = 50e-12 / 0.6
    assert small[1:] == large[1:]
    assert small[3] == pytest.approx(ramp / 50)
    assert small[2] == pytest.approx(delay.EDGE_START + ramp + delay.DISABLE_TAIL)
    assert delay.disable_timing(10e-12)[1] == 0.5e-12
    assert delay.disable_timing(2.5e-9)[1] == 5e-12


# ------------------------------------------------------------------
# edges left out by the cell descriptions
# ------------------------------------------------------------------

@pytest.mark.parametrize("kind, edge, names", [
    (delay.ENABLE, "rise", ["cell_rise", "rise_transition"]),
    (delay.ENABLE, "fall", ["cell_fall", "fall_transition"]),
    (delay.DISABLE, "fall", ["cell_fall"]),
])
def test_an_edge_left_out_takes_its_delay_and_transition_tables(kind, edge, names):
    assert characterise.edge_tables(kind, edge) == names


def test_the_descriptions_leave_an_edge_out_at_the_named_corner_only():
    table = {"nokit_ebufn_2": {"tables_left_out": {CORNER: {"three_state_enable TE_B Z rise": "tool: a reason"}}}}
    assert characterise.described_left_out(table, "nokit_ebufn_2", CORNER) == {
        ("three_state_enable", "TE_B", "Z", "rise"): "tool: a reason"}
    assert characterise.described_left_out(table, "nokit_ebufn_2", "tt_125C_1v80") == {}
    assert characterise.described_left_out(table, "nokit_inv_1", CORNER) == {}
