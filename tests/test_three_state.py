# ------------------------------------------------------------------
# test_three_state.py: floating outputs, held rails and their arcs
# ------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import characterise, kit as kits, netlist, spice, states
from instateleak.measure import delay, leakage

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache"
EBUFN = {"sky130_fd_sc_hd": "sky130_fd_sc_hd__ebufn_2", "sg13g2_stdcell": "sg13g2_ebufn_2"}


def described(kit, name, condition=None):
    cell = netlist.read(kit, name)
    table = characterise.descriptions(kit).get(name, {})
    if condition:
        table = dict(table, three_state=condition)
    return characterise.with_three_state(cell, table)


def reduced(kit_name, tmp_path, condition=None):
    kit = kits.load(kit_name)
    cell = described(kit, EBUFN[kit_name], condition)
    corner = kit.nominal_corner()
    results = spice.run_one(leakage.deck(kit, cell, corner), tmp_path / "work", CACHE)
    return cell, leakage.reduce(kit, cell, corner, results)


# ------------------------------------------------------------------
# held rails
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_held_power_is_written(order):
    powers = dict(list({"VGND": 8.13e-12, "VPWR": 2.68e-12}.items())[::order])
    assert leakage.larger_rail(powers) == "VGND"
    with pytest.raises(ValueError):
        leakage.larger_rail({})


def test_floating_by_the_holding_current():
    below, above = 0.99 * leakage.FLOAT_AMPS, 1.01 * leakage.FLOAT_AMPS
    assert leakage.floating_outputs({"VGND": {"Z": below}, "VPWR": {"Z": -below}}) == ("Z",)
    assert leakage.floating_outputs({"VGND": {"Z": below}, "VPWR": {"Z": -above}}) == ()
    assert leakage.floating_outputs({"VGND": {"Z": above}, "VPWR": {"Z": below}}) == ()


def test_condition_against_the_floating_outputs():
    assert leakage.condition_faults(("Z",), ["Z"], {"A": 0, "TE_B": 1}, {"Z": "TE_B"}) == []
    assert leakage.condition_faults((), ["Z"], {"A": 0, "TE_B": 0}, {"Z": "TE_B"}) == []
    drives = leakage.condition_faults((), ["Z"], {"A": 0, "TE_B": 1}, {"Z": "TE_B"})
    floats = leakage.condition_faults(("Z",), ["Z"], {"A": 0, "TE_B": 0}, {"Z": "TE_B"})
    assert len(drives) == 1 and "drives where" in drives[0]
    assert len(floats) == 1 and "floats where" in floats[0]


def test_a_condition_on_no_input_is_refused():
    kit = kits.load("sg13g2_stdcell")
    with pytest.raises(kits.InputError):
        described(kit, "sg13g2_ebufn_2", "EN")


# ------------------------------------------------------------------
# ebufn_2 on both kits
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(EBUFN))
def test_ebufn_floats_exactly_where_te_b_says(kit_name, tmp_path):
    cell, found = reduced(kit_name, tmp_path)
    assert not found.faults
    floating = [row.state.when for row in found.states if row.floating]
    assert floating == [state.when for state in states.states_of("TE_B", cell.inputs)]
    assert found.functions == {"Z": "A"}
    assert all(row.rail in ("VGND", "VPWR", "VSS", "VDD") for row in found.states if row.floating)


@pytest.mark.parametrize("kit_name", sorted(EBUFN))
def test_a_wrong_condition_fails_the_state_check(kit_name, tmp_path):
    _, found = reduced(kit_name, tmp_path, condition="A")
    assert any("drives where" in fault for fault in found.faults)
    assert any("floats where" in fault for fault in found.faults)


# ------------------------------------------------------------------
# function and arcs of a floating output
# ------------------------------------------------------------------

def test_floating_states_are_free_in_the_function():
    assert states.function_text((0, None, 1, None), ["A", "TE_B"]) == "A"
    assert states.unateness((0, None, 1, None), ["A", "TE_B"], "A") == "positive_unate"


def test_enable_and_disable_arcs_of_an_active_low_enable():
    cell = netlist.Cell("ebufn", ["A", "TE_B", "Z"], [], [], ["A", "TE_B"], ["Z"], [])
    bits = {"Z": (0, None, 1, None)}
    assert [arc.pin for arc in delay.arcs(cell, bits)] == ["A"]
    found = {(arc.kind, arc.edge): arc for arc in delay.three_state_arcs(cell, bits)}
    assert set(found) == {(kind, edge) for kind in (delay.ENABLE, delay.DISABLE) for edge in ("rise", "fall")}
    enable_rise, disable_rise = found[delay.ENABLE, "rise"], found[delay.DISABLE, "rise"]
    assert (enable_rise.side, enable_rise.sense, enable_rise.from_edge) == ((("A", 1),), "negative_unate", "fall")
    # a disable arc's rise table is the release of a low output
    assert (disable_rise.side, disable_rise.sense, disable_rise.from_edge) == ((("A", 0),), "positive_unate", "rise")
    assert enable_rise.edges == ("rise",)


# ------------------------------------------------------------------
# release of a disabled output
# ------------------------------------------------------------------

def disable_reduce(before, end):
    kit = kits.load("sg13g2_stdcell")
    cell = SimpleNamespace(name="sg13g2_ebufn_2", inputs=["A", "TE_B"], outputs=["Z"])
    corner = SimpleNamespace(vdd=1.2, name="nokit_corner")
    header = SimpleNamespace(slew_derate=1.0, thresholds={})
    arc = delay.Arc("TE_B", "Z", (("A", 1),), "positive_unate", delay.DISABLE, "fall", "rise")
    keys = [(delay.Point(arc, "fall", 1e-10, 1e-14), 0.0, 1e-9, 1e-12)]
    results = spice.Results("nokit.delay", {"p0_points": 100, "p0_delay": 3e-11, "p0_before": before, "p0_end": end})
    return delay.reduce(kit, cell, corner, header, results, keys, lambda levels: 0.0)


def test_a_released_output_has_a_delay_and_no_slew():
    measured = next(iter(disable_reduce(1e-4, 0.99e-6).values()))
    assert (measured.delay, measured.slew, measured.energy) == (3e-11, None, None)


@pytest.mark.parametrize("before, end", [(1e-4, 1.01e-6), (-1e-4, -1.01e-6), (0.99e-6, 0.0)])
def test_an_output_not_released_or_never_held_fails(before, end):
    with pytest.raises(spice.DeckError) as raised:
        disable_reduce(before, end)
    assert "not released" in str(raised.value)


def test_the_early_stop_sits_inside_the_settle_bound():
    assert delay.settle_condition("z", "rise", 1.2) == f"v(z) > {1.2 * (1 - delay.EARLY * delay.SETTLED):.6g}"
    assert delay.settle_condition("z", "fall", 1.2) == f"v(z) < {1.2 * delay.EARLY * delay.SETTLED:.6g}"
    assert 0 < delay.EARLY < 1
