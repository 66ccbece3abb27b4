# ------------------------------------------------------------------
# test_input_power.py: energy of input edges that move no output
# ------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.liberty import writer
from instateleak.measure import input_power
from test_multi import Written, simulate

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "hd_tt_125"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def described(kit_name, name):
    kit = kits.load(kit_name)
    table = characterise.descriptions(kit)
    cell = characterise.with_flop(characterise.with_three_state(netlist.read(kit, name), table.get(name, {})),
                                  table.get(name, {}))
    return cell


def flop_outputs(cell):
    return lambda levels: {"Q": levels["Q"], "Q_N": 1 - levels["Q"]}


# ------------------------------------------------------------------
# which edges
# ------------------------------------------------------------------

def counted(edges):
    found = {}
    for pin, edge, _ in edges:
        found[pin, edge] = found.get((pin, edge), 0) + 1
    return found


def test_a_flip_flop_has_every_edge_that_stores_no_new_bit():
    cell = described("sg13g2_stdcell", "sg13g2_dfrbp_1")
    edges = input_power.quiet_edges(cell, flop_outputs(cell))
    # a clock rise stores a new bit where RESET_B is high and D differs from Q; an asserting RESET_B clears a 1
    assert counted(edges) == {("CLK", "rise"): 4, ("CLK", "fall"): 6, ("D", "rise"): 6, ("D", "fall"): 6,
                              ("RESET_B", "rise"): 4, ("RESET_B", "fall"): 4}
    states = {(pin, edge, tuple(state)) for pin, edge, state in edges}
    assert ("CLK", "rise", (("D", 1), ("RESET_B", 1), ("Q", 0))) not in states
    assert ("CLK", "rise", (("D", 1), ("RESET_B", 1), ("Q", 1))) in states
    assert ("RESET_B", "fall", (("CLK", 0), ("D", 0), ("Q", 1))) not in states
    assert ("RESET_B", "fall", (("CLK", 0), ("D", 0), ("Q", 0))) in states


def test_a_three_state_gate_has_the_edges_of_its_floating_states_alone():
    cell = described("sg13g2_stdcell", "sg13g2_ebufn_2")
    outputs = lambda levels: {"Z": None if levels["TE_B"] else levels["A"]}
    assert input_power.quiet_edges(cell, outputs) == [("A", "rise", (("TE_B", 1),)), ("A", "fall", (("TE_B", 1),))]


def test_a_gate_has_the_edges_that_leave_its_output():
    cell = described("sg13g2_stdcell", "sg13g2_nand2_1")
    outputs = lambda levels: {"Y": 1 - (levels["A"] & levels["B"])}
    assert input_power.quiet_edges(cell, outputs) == [("A", "rise", (("B", 0),)), ("A", "fall", (("B", 0),)),
                                                      ("B", "rise", (("A", 0),)), ("B", "fall", (("A", 0),))]
    inverter = described("sg13g2_stdcell", "sg13g2_inv_8")
    assert input_power.quiet_edges(inverter, lambda levels: {"Y": 1 - levels["A"]}) == []


def test_a_mux_select_between_equal_data_moves_no_output():
    cell = described("sky130_fd_sc_hd", "sky130_fd_sc_hd__mux2_1")
    outputs = lambda levels: {"X": levels["A1"] if levels["S"] else levels["A0"]}
    select = [(edge, state) for pin, edge, state in input_power.quiet_edges(cell, outputs) if pin == "S"]
    assert select == [("rise", (("A0", 0), ("A1", 0))), ("fall", (("A0", 0), ("A1", 0))),
                      ("rise", (("A0", 1), ("A1", 1))), ("fall", (("A0", 1), ("A1", 1)))]


def test_a_floating_output_is_held_at_each_rail_and_the_larger_energy_is_written():
    outputs = lambda levels: {"Z": None if levels["TE_B"] else levels["A"]}
    edges = [("A", "fall", (("TE_B", 1),))]
    grid = SimpleNamespace(slews=[20e-12, 200e-12])
    points = input_power.points_of(edges, grid, outputs)
    assert [point.held for point in points] == [(("Z", 0),), (("Z", 1),)] * 2
    for low, high in ((6e-15, 9e-15), (9e-15, 6e-15)):
        measured = {point: (low if point.held == (("Z", 0),) else high) * (2 if point.slew > 1e-10 else 1)
                    for point in points}
        group, = input_power.groups(measured, edges, grid)
        assert group.fall == pytest.approx([9e-15, 18e-15], rel=1e-12, abs=0) and group.rise is None


@pytest.mark.parametrize("before, after, bit", [
    ({"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}, {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 0}, 1),
    ({"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}, {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}, 0),
    ({"CLK": 1, "D": 1, "RESET_B": 1, "Q": 0}, {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}, 0),
    ({"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}, {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 1}, 0),
    ({"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}, {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, 0),
])
def test_the_stored_bit_after_an_edge(before, after, bit):
    cell = described("sg13g2_stdcell", "sg13g2_dfrbp_1")
    assert input_power.next_bit(cell.flop, before, after) == bit


# ------------------------------------------------------------------
# reduction
# ------------------------------------------------------------------

HEADER = SimpleNamespace(thresholds={"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                                     "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                                     "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0},
                         slew_derate=1.0)
KIT = SimpleNamespace(bench={"max_points": 20000}, supply_pins=["VDD"],
                      supplies=[{"pin": "VDD", "level": "vdd"}], level=lambda supply, vdd: vdd)
CORNER = SimpleNamespace(vdd=1.2)
POINT = input_power.Point("CLK", "fall", (("D", 1), ("RESET_B", 1), ("Q", 1)), 20e-12)


def results(drop=None):
    values = {"p0_points": 1000, "p0_low_q": 1.19, "p0_high_q": 1.2, "p0_low_q_n": 0.0, "p0_high_q_n": 0.01,
              "p0_q_vdd": -10e-15 / 1.2}
    values.pop(drop, None)
    return spice.Results("nokit.input-power", values)


def reduced(found):
    return input_power.reduce(KIT, None, CORNER, HEADER, found, [(POINT, 50e-12, 1e-9, 5e-12)],
                              lambda levels: 0.0, lambda levels: {"Q": levels["Q"], "Q_N": 1 - levels["Q"]})


def test_the_energy_is_the_supply_charge_less_the_static_energy():
    assert reduced(results())[POINT] == pytest.approx(10e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_each_state_leaks_on_its_side_of_the_crossing(first, second):
    """CLK falls, so the state before has CLK high; each order of unequal leakage gives its own figure."""
    found = input_power.reduce(KIT, None, CORNER, HEADER, results(), [(POINT, 50e-12, 1e-9, 5e-12)],
                               lambda levels: first if levels["CLK"] else second,
                               lambda levels: {"Q": levels["Q"], "Q_N": 1 - levels["Q"]})[POINT]
    crossing = 50e-12 + POINT.slew / 0.6 / 2
    static = first * (crossing - 50e-12) + second * (1e-9 - crossing)
    assert found == pytest.approx(10e-15 - static, rel=1e-9, abs=0)
    swapped = second * (crossing - 50e-12) + first * (1e-9 - crossing)
    assert found != pytest.approx(10e-15 - swapped, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, volts, moved", [("p0_high_q_n", 0.59, False), ("p0_high_q_n", 0.61, True),
                                                ("p0_low_q", 0.61, False), ("p0_low_q", 0.59, True)])
def test_an_output_past_half_the_supply_fails_and_one_inside_passes(name, volts, moved):
    found = spice.Results("nokit.input-power", dict(results(), **{name: volts}))
    if not moved:
        assert POINT in reduced(found)
        return
    with pytest.raises(spice.DeckError, match="moves Q"):
        reduced(found)


@pytest.mark.parametrize("lost", ["p0_q_vdd", "p0_high_q", "p0_points"])
def test_a_lost_measurement_fails(lost):
    with pytest.raises(spice.DeckError, match="lost measurement"):
        reduced(results(drop=lost))


def test_an_edge_not_measured_fails():
    with pytest.raises(KeyError, match="was not measured"):
        input_power.groups({}, [("CLK", "fall", POINT.state)], SimpleNamespace(slews=[20e-12]))


# ------------------------------------------------------------------
# written groups
# ------------------------------------------------------------------

def test_a_group_holds_the_edges_of_its_state_on_a_template_of_its_length():
    header = SimpleNamespace(capacitance_scale=1e-12, scale=lambda name: {"voltage_unit": 1.0, "time_unit": 1e-9}[name])
    group = input_power.InputPower("CLK", "D&RESET_B&!Q", [20e-12, 200e-12], fall=[20.5e-15, 42.1e-15])
    text = "\n".join(writer.input_power_lines(group, header, "    ", "      "))
    assert 'when : "D&RESET_B&!Q";' in text and "rise_power" not in text
    assert 'fall_power (passive_energy_2)' in text and 'index_1 ("0.02, 0.2")' in text
    assert 'values ("0.0205, 0.0421")' in text
    assert "passive_energy_2" in "\n".join(writer.passive_templates_text([2]))


# ------------------------------------------------------------------
# the written figure against a second deck
# ------------------------------------------------------------------

def test_a_clock_fall_against_a_clocked_transient(tmp_path):
    assert (FOLDER / "cells" / f"{DFXTP}.lib").is_file(), f"{FOLDER} is missing; build it with 'make libs' first"
    written = Written(FOLDER, DFXTP)
    clock = written.pin("CLK")
    groups = {str(group["when"]).strip('"'): group for group in clock.get_groups("internal_power")}
    assert set(groups) == {"!D&!Q", "!D&Q", "D&!Q", "D&Q"}, sorted(groups)
    joules = written.farads * float(str(written.top["voltage_unit"]).strip('"').rstrip("V"))

    def energy(when, kind):
        table = groups[when].get_groups(kind)[0]
        slews = [float(value) * written.seconds for value in str(table["index_1"][0]).strip('"').split(",")]
        values = [float(value) * joules for value in str(table["values"][0]).strip('"').split(",")]
        return slews, values

    slews, fall = energy("D&Q", "fall_power")
    _, rise = energy("D&Q", "rise_power")
    # the first pulse of the deck stores the 1 that the measured fall then holds
    hand = simulate("sky130_fd_sc_hd", "dfxtp_clock_fall_hd.sp", tmp_path / "hand", ramp=written.ramp(slews[0]),
                    load=0.5e-15)
    assert hand["q_high"] > 1.7 and hand["q_after"] > 1.7, "Q must hold 1 through the measured fall"
    assert fall[0] == pytest.approx(hand["fall_energy"], rel=0.05, abs=0)
    assert rise[0] != pytest.approx(hand["fall_energy"], rel=0.05, abs=0), "a swapped edge must miss the bound"
