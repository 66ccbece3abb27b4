# ------------------------------------------------------------------
# test_flops.py: flip-flop states, stored bits and storage nodes
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from instateleak import characterise, kit as kits, netlist, spice, states
from instateleak.kit import InputError
from instateleak.measure import leakage

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache"
FLOPS = {
    "sky130_fd_sc_hd__dfxtp_1": (8, {"Q": "IQ"}),
    "sky130_fd_sc_hd__sdfxtp_1": (32, {"Q": "IQ"}),
    # the clear forces Q, so the four input states with RESET_B low hold one bit each
    "sky130_fd_sc_hd__dfrbp_1": (12, {"Q": "IQ", "Q_N": "IQN"}),
    "sg13g2_dfrbp_1": (12, {"Q": "IQ", "Q_N": "IQN"}),
}


def described(name, change=lambda table: table):
    kit = kits.for_cell(name)
    table = change(dict(characterise.descriptions(kit)[name]))
    return kit, characterise.with_flop(netlist.read(kit, name), table)


def measured(kit, cell, tmp_path):
    corner = kit.nominal_corner()
    parts = [(spice.run_one(made, tmp_path / made.name, CACHE), group)
             for made, group in leakage.decks(kit, cell, corner)]
    return leakage.combined(kit, cell, corner, parts)


# ------------------------------------------------------------------
# states held at the operating point
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(FLOPS))
def test_every_state_holds_its_stored_bit(name, tmp_path):
    kit, cell = described(name)
    found = measured(kit, cell, tmp_path)
    count, functions = FLOPS[name]
    assert len(found.states) == count
    assert not found.faults
    assert found.functions == functions
    for row in found.states:
        assert (row.outputs["Q"] > kit.nominal_corner().vdd / 2) == bool(row.state.levels["Q"])


def test_a_storage_node_of_the_wrong_polarity_fails(tmp_path):
    def swapped(table):
        table["storage"] = {node: text.replace("!Q", "Q") if "!" in text else text.replace("Q", "!Q")
                            for node, text in table["storage"].items()}
        return table
    kit, cell = described("sky130_fd_sc_hd__dfxtp_1", swapped)
    found = measured(kit, cell, tmp_path)
    assert found.faults and all("not at the stored" in fault or "settle" in fault or "mV" in fault
                                for fault in found.faults)


# ------------------------------------------------------------------
# descriptions
# ------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda table: dict(table, storage={"nokit_node": "Q"}),
    lambda table: dict(table, storage={}),
    lambda table: dict(table, storage=dict(table["storage"], **{"a_891_413#": "Q when EN"})),
    lambda table: dict(table, storage=dict(table["storage"], **{"a_891_413#": "Y"})),
    lambda table: dict(table, ff={"clocked_on": "CLK", "next_state": "D &"}),
    lambda table: dict(table, ff={"next_state": "D"}),
])
def test_a_garbled_ff_description_is_refused(change):
    with pytest.raises(InputError):
        described("sky130_fd_sc_hd__dfxtp_1", change)


def test_loading_levels_store_each_bit():
    _, cell = described("sky130_fd_sc_hd__sdfxtp_1")
    flop = cell.flop
    levels = {"CLK": 1, "D": 0, "SCD": 1, "SCE": 0}
    for bit in (0, 1):
        loading = flop.loading(cell.inputs, levels, bit)
        assert loading["CLK"] == 0 and flop.forced(loading) is None
        assert states.evaluate(states.parse(flop.next_state), loading) == bit
        assert sum(loading[pin] != levels[pin] for pin in ("D", "SCD", "SCE")) <= 1


def test_a_clear_that_forces_nothing_fails(tmp_path):
    kit, cell = described("sky130_fd_sc_hd__sdfxtp_1", lambda table: dict(table, ff=dict(table["ff"], clear="SCE")))
    found = measured(kit, cell, tmp_path)
    assert found.faults


# ------------------------------------------------------------------
# clock to Q against a second deck
# ------------------------------------------------------------------

def test_clock_to_q_against_a_plain_transient(tmp_path):
    import os
    import subprocess

    from instateleak.liberty import header as headers
    from instateleak.measure import delay

    kit, cell = described("sky130_fd_sc_hd__dfxtp_1")
    corner = kit.nominal_corner()
    header = headers.read(kit, corner)
    arcs = delay.clock_arcs(cell, {"Q": "IQ"})
    assert sorted((arc.edge, arc.side) for arc in arcs) == [("fall", (("D", 0),)), ("rise", (("D", 1),))]
    slew, load = 400e-12, 20e-15
    grid = delay.Grid([slew], [load], 4000.0, 8000.0)
    found = {}
    for made, keys in delay.decks(kit, cell, corner, header, delay.grid_points(arcs, grid), grid, name="clock"):
        found.update(delay.reduce(kit, cell, corner, header, spice.run_one(made, tmp_path / "ours", None), keys,
                                  lambda levels: 0.0))
    ours = {point.edge: measured.delay for point, measured in found.items()}

    ramp = slew / 0.6
    text = (ROOT / "tests" / "cases" / "dfxtp_clock_hd.sp").read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$RAMP", f"{ramp:.6g}")
    text = text.replace("$LOAD", f"{load:.6g}").replace("$STOP", f"{2e-9 + ramp + 3e-9:.6g}")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    hand = spice.parse(done.stdout)["clock_to_q"]

    assert ours["rise"] == pytest.approx(hand, rel=0.01, abs=0)
    assert ours["fall"] != pytest.approx(hand, rel=0.05, abs=0), "a swapped rise and fall must miss the bound"


# ------------------------------------------------------------------
# setup and hold against plain transients
# ------------------------------------------------------------------

SETUP_DECKS = {
    "sky130_fd_sc_hd__dfxtp_1": ("dfxtp_setup_hd.sp", 1.8),
    "sg13g2_dfrbp_1": ("dfrbp_setup_sg13.sp", 1.2),
}


def hand_probe(kit, name, folder, lead, levels, captured, ramp):
    """Q's end level and clock-to-Q (None where the bit was not captured) of the cell's second deck with D at
    its three levels and its last edge lead ahead of the clock's 50 % point."""
    import os
    import shutil
    import subprocess

    deck, vdd = SETUP_DECKS[name]
    folder.mkdir()
    text = (ROOT / "tests" / "cases" / deck).read_text()
    for key, value in (("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")), ("$RAMP", f"{ramp:.6g}"),
                       ("$LEAD", f"{lead:.6g}"), ("$D1", f"{levels[0] * vdd}"), ("$D2", f"{levels[1] * vdd}"),
                       ("$D3", f"{levels[2] * vdd}"), ("$CAPTURED", ">" if captured else "<"),
                       ("$EDGE", "rise" if captured else "fall")):
        text = text.replace(key, value)
    (folder / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    values = spice.parse(done.stdout)
    return values["q_end"], values.get("clock_to_q")


SLEW = 100e-12


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """{name: {(kind, edge): value}} of D's setup (both edges) and hold (rising D) at 100 ps, searched once."""
    from instateleak.liberty import header as headers
    from instateleak.measure import constraints

    found = {}

    def of(name):
        if name not in found:
            kit, cell = described(name)
            corner = kit.nominal_corner()
            folder = tmp_path_factory.mktemp(name)
            points = {(kind, edge): constraints.Point(kind, "D", edge, SLEW, SLEW)
                      for kind, edge in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"))}
            values = constraints.searched(kit, cell, corner, headers.read(kit, corner), list(points.values()),
                                          lambda made: spice.run_one(made, folder / made.name, None))
            found[name] = {key: values[point] for key, point in points.items()}
        return found[name]
    return of


@pytest.mark.parametrize("name", sorted(SETUP_DECKS))
def test_setup_and_hold_against_plain_transients(name, searched, tmp_path):
    kit, _ = described(name)
    found = searched(name)
    setup, hold = found["setup", "rise"], found["hold", "rise"]
    ramp = SLEW / 0.6
    probe = lambda label, lead, levels, captured: hand_probe(kit, name, tmp_path / label, lead, levels, captured,
                                                             ramp)[1]

    # setup of a rising D: Q stored 0, D low, D rises lead ahead of the clock and 1 is captured
    relaxed = probe("relaxed", 1e-9, (0, 0, 1), 1)
    at_value = probe("setup", setup, (0, 0, 1), 1)
    short = probe("setup_short", setup - 0.3 * abs(setup), (0, 0, 1), 1)
    assert at_value is not None and at_value <= 1.1 * relaxed
    assert short is None or short > 1.1 * relaxed

    # hold of a rising D: Q stored 1, D low at the clock, D rises after it and 0 is captured
    relaxed_hold = probe("relaxed_hold", -1e-9, (1, 0, 1), 0)
    at_hold = probe("hold", -hold, (1, 0, 1), 0)
    short_hold = probe("hold_short", -(hold - 0.3 * abs(hold)), (1, 0, 1), 0)
    assert at_hold is not None and at_hold <= 1.1 * relaxed_hold
    assert short_hold is None or short_hold > 1.1 * relaxed_hold


@pytest.mark.parametrize("name", [
    "sky130_fd_sc_hd__dfxtp_1",
    pytest.param("sg13g2_dfrbp_1", marks=pytest.mark.xfail(
        reason="listed miss: D's rise and fall setup lie within 5 ps (4 %) of each other at 100 ps, so this point "
               "cannot show a swapped edge on sg13g2", strict=True)),
])
def test_the_setup_point_separates_the_edges(name, searched):
    # a swapped edge would give the rise the fall's value, which must then lie more than 30 % away
    found = searched(name)
    assert abs(found["setup", "fall"] - found["setup", "rise"]) > 0.3 * abs(found["setup", "rise"])


# ------------------------------------------------------------------
# stored-bit rules
# ------------------------------------------------------------------

def stored_case(volts):
    _, cell = described("sky130_fd_sc_hd__dfxtp_1")
    levels = {"CLK": 0, "D": 0}
    nodes = {node: 1.8 if polarity else 0.0 for node, polarity in cell.flop.holding(levels)}
    return leakage.stored_faults(cell.flop, 1, levels, {"Q": volts}, nodes, 1.8)


def test_the_stored_bit_just_inside_and_just_past_a_tenth_of_the_supply():
    assert stored_case(1.8 - 0.18 * 0.99) == []
    assert len(stored_case(1.8 - 0.18 * 1.01)) == 1


def test_an_output_that_follows_no_stored_bit_fails():
    _, cell = described("sky130_fd_sc_hd__dfxtp_1")
    rows = [leakage.StateResult(state, {}, {}, 0.0, 0.0) for state in cell.flop.states(cell.inputs)]
    stored = tuple(row.state.levels["Q"] for row in rows)
    assert leakage.stored_functions(cell.flop, rows, {"Q": stored}) == {"Q": "IQ"}
    assert leakage.stored_functions(cell.flop, rows, {"Q": tuple(1 - bit for bit in stored)}) == {"Q": "IQN"}
    with pytest.raises(spice.DeckError):
        leakage.stored_functions(cell.flop, rows, {"Q": (0,) * len(rows)})


def test_a_flip_flop_state_against_a_plain_transient(tmp_path):
    import os
    import shutil
    import subprocess

    kit, cell = described("sg13g2_dfrbp_1")
    found = measured(kit, cell, tmp_path / "ours")
    row = next(row for row in found.states if row.state.when == "!CLK&D&RESET_B&Q")

    text = (ROOT / "tests" / "cases" / "dfrbp_state_sg13.sp").read_text()
    (tmp_path / "deck.sp").write_text(text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    shutil.copy(kit.spiceinit, tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    values = spice.parse(done.stdout)
    assert values["q_end"] > 1.1
    by_hand = -1.2 * (values["current_vdd"] + values["current_vd"] + values["current_vrst"])
    assert row.power == pytest.approx(by_hand, rel=0.01, abs=0)
    assert row.currents["VDD"] == pytest.approx(-values["current_vdd"], rel=0.01, abs=0)


# ------------------------------------------------------------------
# pulse width against a plain transient
# ------------------------------------------------------------------

def pulse_probe(folder, width, ramp):
    """Q's end level and clock-to-Q of dfxtp_1's pulse deck with a CLK high pulse of the width."""
    import os
    import subprocess

    folder.mkdir()
    text = (ROOT / "tests" / "cases" / "dfxtp_pulse_hd.sp").read_text()
    for key, value in (("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")), ("$RAMP", f"{ramp:.6g}"),
                       ("$WIDTH", f"{width:.6g}"), ("$STOP", f"{4e-9 + width:.6g}")):
        text = text.replace(key, value)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    values = spice.parse(done.stdout)
    return values["q_end"], values.get("clock_to_q")


def test_clock_pulse_width_against_a_plain_transient(tmp_path):
    from instateleak.liberty import header as headers
    from instateleak.measure import constraints

    kit, cell = described("sky130_fd_sc_hd__dfxtp_1")
    corner = kit.nominal_corner()
    slew = 20e-12
    point = constraints.Point("pulse", "CLK", "rise", slew, slew)
    width = constraints.searched(kit, cell, corner, headers.read(kit, corner), [point],
                                 lambda made: spice.run_one(made, tmp_path / "ours", None))[point]
    ramp = slew / 0.6
    assert width > 1.5 * ramp, "the value must lie clear of the floor, so that 30 % short is a real pulse"

    _, relaxed = pulse_probe(tmp_path / "relaxed", 1e-9, ramp)
    _, at_value = pulse_probe(tmp_path / "value", width, ramp)
    end, short = pulse_probe(tmp_path / "short", 0.7 * width, ramp)
    assert at_value is not None and at_value <= 1.1 * relaxed
    assert short is None or short > 1.1 * relaxed or end < 0.9
