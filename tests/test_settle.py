# ------------------------------------------------------------------
# test_settle.py: settle, rail, balance and gmin rules
# ------------------------------------------------------------------
from instateleak.measure import leakage

VDD = 1.8


def entry(label, output, node, half=None):
    return (label, {"Y": output}, {"stack": node}, {"stack": node if half is None else half})


# ------------------------------------------------------------------
# stack nodes
# ------------------------------------------------------------------

def test_stack_node_just_inside_mid_supply():
    faults = leakage.settle_faults(VDD, [entry("A1 rise", 0.0, 0.9001)], {"Y": 0.0}, {"stack": 1.502})
    assert faults == []


def test_stack_node_just_past_mid_supply():
    faults = leakage.settle_faults(VDD, [entry("A1 rise", 0.0, 0.8999)], {"Y": 0.0}, {"stack": 1.502})
    assert len(faults) == 1 and "stack" in faults[0]


def test_one_entry_on_the_operating_point_side_is_enough():
    entries = [entry("B1 rise", 0.0, 0.601), entry("A1 rise", 0.0, 1.79)]
    assert leakage.settle_faults(VDD, entries, {"Y": 0.0}, {"stack": 1.7957}) == []
    assert leakage.settle_faults(VDD, entries[::-1], {"Y": 0.0}, {"stack": 1.7957}) == []


def test_every_entry_across_mid_supply_fails():
    entries = [entry("B1 rise", 0.0, 0.601), entry("A1 rise", 0.0, 0.2)]
    faults = leakage.settle_faults(VDD, entries, {"Y": 0.0}, {"stack": 1.7957})
    assert len(faults) == 1 and "B1 rise" in faults[0] and "A1 rise" in faults[0]


def test_node_across_but_closing_on_the_operating_point_settles():
    closing = entry("A0 rise", 0.0, 0.9010, half=0.9021)
    assert leakage.settle_faults(VDD, [closing], {"Y": 0.0}, {"stack": 0.6477}) == []


def test_node_across_and_closing_by_under_1_mV_fails():
    creeping = entry("B1 rise", 0.0, 0.6013, half=0.6004)
    assert len(leakage.settle_faults(VDD, [creeping], {"Y": 0.0}, {"stack": 1.7957})) == 1


def test_node_across_and_moving_away_fails():
    leaving = entry("A0 rise", 0.0, 0.9010, half=0.8990)
    assert len(leakage.settle_faults(VDD, [leaving], {"Y": 0.0}, {"stack": 0.6477})) == 1


def test_no_entry_fails():
    assert len(leakage.settle_faults(VDD, [], {"Y": 0.0}, {"stack": 0.0})) == 1


# ------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------

def test_output_exactly_1_mV_off_passes():
    assert leakage.settle_faults(VDD, [entry("A rise", 1.799, 0.0)], {"Y": 1.8}, {"stack": 0.0}) == []


def test_output_just_past_1_mV_fails():
    faults = leakage.settle_faults(VDD, [entry("A rise", 1.7989, 0.0)], {"Y": 1.8}, {"stack": 0.0})
    assert len(faults) == 1 and "output Y" in faults[0]


def test_output_off_after_any_entry_fails():
    entries = [entry("A rise", 1.8, 0.0), entry("B rise", 1.7985, 0.0)]
    assert len(leakage.settle_faults(VDD, entries, {"Y": 1.8}, {"stack": 0.0})) == 1
    assert len(leakage.settle_faults(VDD, entries[::-1], {"Y": 1.8}, {"stack": 0.0})) == 1


def test_output_within_a_tenth_of_the_supply_from_a_rail():
    assert leakage.level_faults(VDD, {"Y": 0.18}) == []
    assert leakage.level_faults(VDD, {"Y": 1.62}) == []
    assert len(leakage.level_faults(VDD, {"Y": 0.1801})) == 1
    assert len(leakage.level_faults(VDD, {"Y": 1.6199})) == 1


# ------------------------------------------------------------------
# current balance and gmin
# ------------------------------------------------------------------

def test_balance_just_inside_and_just_past():
    nodes, largest = 10, 1.5e-12
    allowed = 0.01 * largest + nodes * VDD * 1e-15
    inside = {"VPWR": largest, "VGND": -largest + allowed * 0.999}
    outside = {"VPWR": largest, "VGND": -largest + allowed * 1.01}
    assert leakage.balance_faults(inside, nodes, VDD) == []
    assert len(leakage.balance_faults(outside, nodes, VDD)) == 1


def test_gmin_agreement_relative_and_floor():
    assert leakage.gmin_faults(100e-12, 100.99e-12) == []
    assert len(leakage.gmin_faults(100e-12, 101.1e-12)) == 1
    assert leakage.gmin_faults(1e-12, 1.049e-12) == []
    assert len(leakage.gmin_faults(1e-12, 1.051e-12)) == 1
    assert len(leakage.gmin_faults(1.051e-12, 1e-12)) == 1
