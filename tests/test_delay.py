# ------------------------------------------------------------------
# test_delay.py: arcs, side states, energy and lost measurements
# ------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import kit as kits, netlist, spice, states
from instateleak.measure import delay

ROOT = Path(__file__).resolve().parents[1]


def tables(arc, delays, slews, energies, edge="fall"):
    return delay.Tables(arc, edge, delays, slews, energies)


# ------------------------------------------------------------------
# arcs
# ------------------------------------------------------------------

def test_a21oi_arcs_and_side_states():
    cell = SimpleNamespace(inputs=["A1", "A2", "B1"], outputs=["Y"])
    bits = {"Y": states.truth("!((A1&A2)|B1)", cell.inputs)}
    found = delay.arcs(cell, bits)
    by_pin = {pin: [arc.when for arc in found if arc.pin == pin] for pin in cell.inputs}
    assert by_pin == {"A1": ["A2&!B1"], "A2": ["A1&!B1"], "B1": ["!A1&!A2", "!A1&A2", "A1&!A2"]}
    assert {arc.sense for arc in found} == {"negative_unate"}
    assert found[-1].sdf_cond == "A1 == 1'b1 && A2 == 1'b0"


def test_buffer_arc_is_positive():
    cell = SimpleNamespace(inputs=["A"], outputs=["X"])
    (arc,) = delay.arcs(cell, {"X": (0, 1)})
    assert arc.sense == "positive_unate" and arc.input_edge("rise") == "rise"
    assert arc.when == ""


# ------------------------------------------------------------------
# slowest side state
# ------------------------------------------------------------------

def test_largest_of_every_side_state_in_both_orders():
    fast_arc = delay.Arc("B1", "Y", (("A1", 0), ("A2", 0)), "negative_unate")
    slow_arc = delay.Arc("B1", "Y", (("A1", 1), ("A2", 0)), "negative_unate")
    fast = tables(fast_arc, [[10e-12, 30e-12]], [[5e-12, 9e-12]], [[1e-15, 2e-15]])
    slow = tables(slow_arc, [[12e-12, 29e-12]], [[6e-12, 8e-12]], [[3e-15, 4e-15]])
    for order in ([fast, slow], [slow, fast]):
        merged = delay.slowest(order)
        assert merged.delay == [[12e-12, 30e-12]]
        assert merged.slew == [[6e-12, 9e-12]]
        assert merged.energy == [[3e-15, 4e-15]]
        assert merged.arc.when == ""


def test_slowest_refuses_mixed_edges_and_nothing():
    arc = delay.Arc("B1", "Y", (), "negative_unate")
    with pytest.raises(ValueError):
        delay.slowest([tables(arc, [[1]], [[1]], [[1]]), tables(arc, [[1]], [[1]], [[1]], edge="rise")])
    with pytest.raises(ValueError):
        delay.slowest([])


# ------------------------------------------------------------------
# energy
# ------------------------------------------------------------------

def test_internal_energy_less_leakage_and_load():
    kit = kits.load("sky130_fd_sc_hd")
    corner = SimpleNamespace(vdd=1.8)
    charges = {"VPWR": -40e-15, "VGND": 30e-15, "VPB": -1e-15, "VNB": 0.0}
    drawn = 1.8 * 41e-15
    rise = delay.internal_energy(kit, corner, charges, 10e-15, 2e-18)
    fall = delay.internal_energy(kit, corner, charges, 0.0, 2e-18)
    assert fall == pytest.approx(drawn - 2e-18, rel=1e-9, abs=0)
    assert rise == pytest.approx(drawn - 2e-18 - 10e-15 * 1.8 ** 2, rel=1e-9, abs=0)


def test_rising_outputs_of_a_multi_output_cell():
    arc = delay.Arc("A", "SUM", (("B", 0), ("CIN", 1)), "negative_unate")
    carry = {(0,): {"SUM": 1, "COUT": 0}, (1,): {"SUM": 0, "COUT": 1}}
    outputs_of = lambda levels: carry[(levels["A"],)]
    before, after = {"A": 0, "B": 0, "CIN": 1}, {"A": 1, "B": 0, "CIN": 1}
    assert delay.rising_outputs(arc, "fall", outputs_of, before, after) == {"COUT"}
    assert delay.rising_outputs(arc, "rise", outputs_of, after, before) == {"SUM"}
    assert delay.rising_outputs(arc, "rise", None, after, before) == {"SUM"}


# ------------------------------------------------------------------
# energy shared by the outputs of one edge
# ------------------------------------------------------------------

ADDER_ARC = delay.Arc("A", "SUM", (("B", 0), ("CIN", 1)), "negative_unate")


def adder_energy(outputs_of, edge="fall"):
    """Energy that reduce writes for one fa_1 A edge to SUM, its supplies drawing 1.8 V times 41 fC."""
    kit = kits.load("sky130_fd_sc_hd")
    cell = SimpleNamespace(name="sky130_fd_sc_hd__fa_1", inputs=["A", "B", "CIN"], outputs=["COUT", "SUM"])
    corner = SimpleNamespace(vdd=1.8, name="nokit_corner")
    header = SimpleNamespace(slew_derate=1.0, thresholds={
        f"{name}_{side}": value for side in ("rise", "fall")
        for name, value in (("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80),
                            ("input_threshold_pct", 50))})
    keys = [(delay.Point(ADDER_ARC, edge, 1e-10, 1e-14), 0.0, 1e-9, 1e-12)]
    charges = {"p0_q_vpwr": -40e-15, "p0_q_vgnd": 30e-15, "p0_q_vpb": -1e-15, "p0_q_vnb": 0.0}
    results = spice.Results("nokit.delay", {"p0_points": 100, "p0_delay": 1e-11, "p0_slew": 2e-11,
                                            "p0_end": 1.8 if edge == "rise" else 0.0, **charges})
    found = delay.reduce(kit, cell, corner, header, results, keys, lambda levels: 0.0, outputs_of, 1e-15)
    return found[keys[0][0]].energy


def adder_levels(carry_low, carry_high):
    """outputs_of of an adder whose SUM is !A and whose COUT takes the given levels with A low and A high."""
    return lambda levels: {"COUT": (carry_low, carry_high)[levels["A"]], "SUM": 1 - levels["A"]}


def test_one_output_switching_keeps_the_whole_energy():
    whole = 1.8 * 41e-15
    assert adder_energy(None) == pytest.approx(whole, rel=1e-9, abs=0)
    assert adder_energy(adder_levels(0, 0)) == pytest.approx(whole, rel=1e-9, abs=0)
    assert adder_energy(adder_levels(1, 1)) == pytest.approx(whole, rel=1e-9, abs=0)


@pytest.mark.parametrize("carry_low, carry_high", [(0, 1), (1, 0)])
def test_two_outputs_switching_share_the_energy(carry_low, carry_high):
    # COUT rising charges its own load (the grid's least, 1 fF here) from the supply
    charged = 1e-15 * 1.8 ** 2 if carry_high > carry_low else 0.0
    share = (1.8 * 41e-15 - charged) / 2
    assert adder_energy(adder_levels(carry_low, carry_high)) == pytest.approx(share, rel=1e-9, abs=0)


def test_the_opposite_edge_shares_its_energy_too():
    # A fall to SUM rise: SUM's own load charges, and COUT falls
    share = (1.8 * 41e-15 - 1e-14 * 1.8 ** 2) / 2
    assert adder_energy(adder_levels(0, 1), edge="rise") == pytest.approx(share, rel=1e-9, abs=0)


@pytest.mark.parametrize("carry_low, carry_high", [(None, 1), (0, None), (None, None)])
def test_a_floating_other_output_does_not_share(carry_low, carry_high):
    assert adder_energy(adder_levels(carry_low, carry_high)) == pytest.approx(1.8 * 41e-15, rel=1e-9, abs=0)


def test_switching_outputs_in_both_orders_of_levels():
    before, after = {"A": 0, "B": 0, "CIN": 1}, {"A": 1, "B": 0, "CIN": 1}
    levels = adder_levels(0, 1)
    assert delay.switching_outputs(ADDER_ARC, levels, before, after) == {"SUM", "COUT"}
    assert delay.switching_outputs(ADDER_ARC, levels, after, before) == {"SUM", "COUT"}
    assert delay.switching_outputs(ADDER_ARC, adder_levels(1, 1), after, before) == {"SUM"}
    # the arc's own output counts even where outputs_of is not given
    assert delay.switching_outputs(ADDER_ARC, None, before, after) == {"SUM"}


def test_switching_outputs_of_a_missing_level_fails():
    lacking = lambda levels: {"COUT": 0, "SUM": 1} if levels["A"] == 0 else {"SUM": 0}
    with pytest.raises(KeyError):
        delay.switching_outputs(ADDER_ARC, lacking, {"A": 0, "B": 0, "CIN": 1}, {"A": 1, "B": 0, "CIN": 1})


def test_clock_and_clear_edges_of_a_flip_flop_share_with_both_outputs():
    # Q and Q_N follow the stored bit, so an edge that stores a new bit moves both
    outputs_of = lambda levels: {"Q": levels["IQ"], "Q_N": 1 - levels["IQ"]}
    clock = delay.Arc("CLK", "Q", (("D", 1), ("RESET_B", 1)), "non_unate", delay.CLOCK, "rise", "rise")
    before = {"CLK": 0, "D": 1, "RESET_B": 1, "IQ": 0}
    assert delay.switching_outputs(clock, outputs_of, before, dict(before, CLK=1, IQ=1)) == {"Q", "Q_N"}
    clear = delay.Arc("RESET_B", "Q_N", (("CLK", 0), ("D", 0)), "negative_unate", delay.CLEAR, "rise", "fall")
    before = {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}
    assert delay.switching_outputs(clear, outputs_of, before, dict(before, RESET_B=0, IQ=0)) == {"Q", "Q_N"}


@pytest.mark.parametrize("before, after", [(1e-9, 7e-9), (7e-9, 1e-9)])
def test_static_energy_switches_state_at_the_output_crossing(before, after):
    # 1 ns in the state before, 4 ns in the one after
    assert delay.static_energy(before, after, 0.0, 1e-9, 5e-9) == pytest.approx(before * 1e-9 + after * 4e-9, rel=1e-9, abs=0)
    assert delay.static_energy(before, after, 0.0, -1e-9, 5e-9) == pytest.approx(after * 5e-9, rel=1e-9, abs=0)
    assert delay.static_energy(before, after, 0.0, 9e-9, 5e-9) == pytest.approx(before * 5e-9, rel=1e-9, abs=0)


def test_input_crossing_of_both_edges():
    header = SimpleNamespace(slew_derate=1.0, thresholds={
        "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
        "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
        "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 40})
    rising = delay.Point(delay.Arc("A", "X", (), "positive_unate"), "rise", 60e-12, 1e-15)
    falling = delay.Point(delay.Arc("A", "Y", (), "negative_unate"), "rise", 60e-12, 1e-15)
    assert delay.input_crossing(rising, header, 50e-12) == pytest.approx(50e-12 + 50e-12, rel=1e-9, abs=0)
    assert delay.input_crossing(falling, header, 50e-12) == pytest.approx(50e-12 + 0.6 * 100e-12, rel=1e-9, abs=0)


# ------------------------------------------------------------------
# a lost measurement
# ------------------------------------------------------------------

def test_transient_too_short_fails_with_the_deck_name(tmp_path):
    kit = kits.load("sg13g2_stdcell")
    cell = netlist.read(kit, "sg13g2_inv_8")
    corner = kit.nominal_corner()
    from instateleak.liberty import header

    found = header.read(kit, corner)
    arc = delay.Arc("A", "Y", (), "negative_unate")
    # a drive of a milliohm makes the transient end long before a 10 pF load can swing
    short = delay.Grid([0.05e-9], [10e-12], 1e-3)
    made, keys = delay.deck(kit, cell, corner, found, delay.grid_points([arc], short), short, name="short")
    with pytest.raises(spice.DeckError) as raised:
        result = spice.run_one(made, tmp_path, None)
        delay.reduce(kit, cell, corner, found, result, keys, lambda levels: 0.0)
    assert "sg13g2_inv_8.short" in str(raised.value)


# ------------------------------------------------------------------
# library text
# ------------------------------------------------------------------

def test_missing_templates_are_named():
    from instateleak.liberty import writer

    text = ("library (nokit) {\n  lu_table_template (delay_9x9) {\n  }\n  cell (nokit_inv_1) {\n"
            "    cell_rise (delay_9x9) {\n    }\n    cell_fall (delay_12x12) {\n    }\n"
            "    rise_power (energy_12x12) {\n    }\n  }\n}\n")
    assert writer.missing_templates(text) == ["delay_12x12", "energy_12x12"]
    assert writer.missing_templates(text.replace("delay_12x12", "delay_9x9").replace("energy_12x12", "delay_9x9")) == []
    # Liberty's own scalar template needs no definition
    assert writer.missing_templates(text.replace("delay_12x12", "scalar")) == ["energy_12x12"]


def test_an_output_that_has_not_settled_fails():
    kit = kits.load("sg13g2_stdcell")
    cell = SimpleNamespace(name="sg13g2_inv_8", inputs=["A"], outputs=["Y"])
    corner = SimpleNamespace(vdd=1.2, name="nokit_corner")
    header = SimpleNamespace(slew_derate=1.0, thresholds={
        "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80, "input_threshold_pct_fall": 50})
    arc = delay.Arc("A", "Y", (), "negative_unate")
    keys = [(delay.Point(arc, "rise", 1e-10, 1e-14), 0.0, 1e-9, 1e-12)]
    charges = {f"p0_q_{pin.lower()}": 0.0 for pin in kit.supply_pins}
    settled = spice.Results("nokit.delay", {"p0_points": 100, "p0_delay": 1e-11, "p0_slew": 2e-11,
                                            "p0_end": 1.2 * 0.99, **charges})
    delay.reduce(kit, cell, corner, header, settled, keys, lambda levels: 0.0)
    unsettled = spice.Results("nokit.delay", dict(settled, p0_end=1.2 * 0.989))
    with pytest.raises(spice.DeckError) as raised:
        delay.reduce(kit, cell, corner, header, unsettled, keys, lambda levels: 0.0)
    assert "nokit.delay" in str(raised.value) and "not settled" in str(raised.value)


# ------------------------------------------------------------------
# stop time and deck parts
# ------------------------------------------------------------------

def test_stop_follows_the_weakest_arc_and_step_the_strongest():
    grid = delay.Grid([1e-10], [1e-14], 1000.0, 4000.0)
    stop, step = delay.timing(1e-10, 1e-14, grid, 1.6e-10)
    assert stop == pytest.approx(delay.EDGE_START + 1.6e-10 + 12 * 4000.0 * (1e-14 + delay.SELF_LOAD) + 0.2e-9, rel=1e-9, abs=0)
    assert step == pytest.approx(2.2 * 1000.0 * (1e-14 + delay.SELF_LOAD) / 20, rel=1e-9, abs=0)
    assert delay.timing(1e-10, 1e-14, delay.Grid([1e-10], [1e-14], 5000.0, 4000.0), 1.6e-10)[0] > stop


def test_parts_share_the_cost_and_keep_every_point():
    keys = [(number, 0.0, stop, 1.0) for number, stop in enumerate([10.0, 10.0, 40.0, 10.0, 10.0, 20.0])]
    runs = delay.parts(keys, 35.0)
    assert [key for run in runs for key in run] == keys
    assert len(runs) == 3
    assert delay.parts(keys, 1e9) == [keys]
    assert delay.parts([], 10.0) == []


# ------------------------------------------------------------------
# refine's early stop
# ------------------------------------------------------------------

def test_early_stop_keeps_delay_and_slew(tmp_path):
    from instateleak.liberty import header

    kit = kits.load("sg13g2_stdcell")
    cell = netlist.read(kit, "sg13g2_nand2_1")
    corner = kit.nominal_corner()
    found = header.read(kit, corner)
    arcs = [delay.Arc("A", "Y", (("B", 1),), "negative_unate")]
    grid = delay.Grid([20e-12, 400e-12], [1e-15, 20e-15], 5000.0, 8000.0)
    measured, points = {}, {}
    for early in (False, True):
        made, keys = delay.deck(kit, cell, corner, found, delay.grid_points(arcs, grid), grid,
                                name=f"early{int(early)}", early=early)
        result = spice.run_one(made, tmp_path / made.name, None)
        measured[early] = delay.reduce(kit, cell, corner, found, result, keys, lambda levels: 0.0)
        points[early] = sum(result.need(f"p{number}_points") for number in range(len(keys)))
    for point, full in measured[False].items():
        assert (measured[True][point].delay, measured[True][point].slew) == (full.delay, full.slew)
    assert points[True] < 0.7 * points[False]


# ------------------------------------------------------------------
# a flip-flop's slowest side state
# ------------------------------------------------------------------

def clear_arc(side):
    return delay.Arc("RESET_B", "Q", side, "positive_unate", delay.CLEAR, "fall", "fall")


def scanned(arcs, delays):
    """{Point: Measured} at two scan points of each arc, delays[arc index] giving both."""
    found = {}
    for arc, (first, second) in zip(arcs, delays):
        found[delay.Point(arc, "fall", 1e-11, 1e-15)] = delay.Measured(first, 1e-11, 0.0)
        found[delay.Point(arc, "fall", 1e-9, 1e-13)] = delay.Measured(second, 1e-11, 0.0)
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_side_state_is_kept(order):
    slow, fast = clear_arc((("CLK", 1), ("D", 0))), clear_arc((("CLK", 0), ("D", 0)))
    arcs = [slow, fast] if order == 0 else [fast, slow]
    delays = [(220e-12, 900e-12), (210e-12, 850e-12)] if order == 0 else [(210e-12, 850e-12), (220e-12, 900e-12)]
    gate = delay.Arc("A", "Y", (), "negative_unate")
    assert delay.representatives(arcs + [gate], scanned(arcs, delays)) == [gate, slow]


@pytest.mark.parametrize("order", [0, 1])
def test_side_states_that_cross_are_both_kept(order):
    first, second = clear_arc((("CLK", 1), ("D", 0))), clear_arc((("CLK", 0), ("D", 0)))
    arcs = [first, second] if order == 0 else [second, first]
    delays = {first: (200e-12, 900e-12), second: (210e-12, 850e-12)}
    assert delay.representatives(arcs, scanned(arcs, [delays[arc] for arc in arcs])) == arcs


def test_equal_side_states_keep_the_first():
    first, second = clear_arc((("CLK", 0), ("D", 1))), clear_arc((("CLK", 1), ("D", 1)))
    assert delay.representatives([first, second], scanned([first, second], [(3e-10, 5e-10)] * 2)) == [first]


def test_an_arc_not_scanned_fails():
    first, second = clear_arc((("CLK", 0), ("D", 1))), clear_arc((("CLK", 1), ("D", 1)))
    with pytest.raises(KeyError):
        delay.representatives([first, second], scanned([first], [(3e-10, 5e-10)]))


def test_scan_points_take_only_shared_flip_flop_arcs():
    grid = delay.Grid([1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], 3000.0)
    clock = delay.Arc("CLK", "Q", (("D", 1),), "non_unate", delay.CLOCK, "rise", "rise")
    clears = [clear_arc((("CLK", bit), ("D", 0))) for bit in (0, 1)]
    points = delay.scan_points([clock] + clears + [delay.Arc("A", "Y", (), "negative_unate")], grid)
    assert {point.arc for point in points} == set(clears)
    assert {(point.slew, point.load) for point in points} == {(1e-11, 1e-15), (1e-11, 1e-13), (1e-9, 1e-15),
                                                             (1e-9, 1e-13), (1e-10, 1e-14)}
