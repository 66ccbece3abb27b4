# ------------------------------------------------------------------
# test_measure.py: leakage and function against second decks
# ------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from instateleak import kit as kits, netlist, spice, states
from instateleak.measure import leakage

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CACHE = ROOT / "build" / "cache"


def measured(cell_name, tmp_path):
    kit = kits.for_cell(cell_name)
    cell = netlist.read(kit, cell_name)
    corner = kit.nominal_corner()
    results = spice.run_one(leakage.deck(kit, cell, corner), tmp_path / "work", CACHE)
    return kit, leakage.reduce(kit, cell, corner, results)


def plain_run(deck, kit, folder):
    """The second deck, run as it stands: its own sources, no template."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return spice.parse(done.stdout)


# ------------------------------------------------------------------
# function
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell_name", ["sky130_fd_sc_hd__a21oi_1", "sg13g2_a21oi_1"])
def test_a21oi_function_from_truth_table(cell_name, tmp_path):
    _, found = measured(cell_name, tmp_path)
    pins = ["A1", "A2", "B1"]
    assert found.faults == []
    assert states.truth(found.functions["Y"], pins) == states.truth("!((A1&A2)|B1)", pins)


# ------------------------------------------------------------------
# one state against a plain deck
# ------------------------------------------------------------------

def test_sky130_state_power_against_a_plain_deck(tmp_path):
    kit, found = measured("sky130_fd_sc_hd__a21oi_1", tmp_path)
    row = next(row for row in found.states if row.state.when == "!A1&!A2&B1")
    values = plain_run("a21oi_op_hd.sp", kit, tmp_path / "hand")

    by_rail = {"VPWR": 1.8 * -values["current_vpwr"], "VPB": 1.8 * -values["current_vpb"]}
    by_hand = sum(by_rail.values())
    assert values["output_y"] < 0.01
    assert by_rail["VPB"] > 0.5 * by_hand, "the state must draw mostly from the n-well to show a lost bias rail"
    assert row.power == pytest.approx(by_hand, rel=0.02, abs=0)
    assert row.currents["VPB"] == pytest.approx(-values["current_vpb"], rel=0.02, abs=0)
    assert row.currents["VGND"] == pytest.approx(-values["current_vgnd"], rel=0.02, abs=0)


def test_sg13_state_power_against_a_plain_deck(tmp_path):
    kit, found = measured("sg13g2_a21oi_1", tmp_path)
    row = next(row for row in found.states if row.state.when == "A1&A2&!B1")
    values = plain_run("a21oi_op_sg13.sp", kit, tmp_path / "hand")

    by_rail = {"VDD": 1.2 * -values["current_vdd"], "A1": 1.2 * -values["current_va1"],
               "A2": 1.2 * -values["current_va2"]}
    by_hand = sum(by_rail.values())
    assert values["output_y"] < 0.01
    assert by_rail["A1"] + by_rail["A2"] > 0.3 * by_hand, "the held-high inputs must carry a share of the power"
    assert row.power == pytest.approx(by_hand, rel=0.02, abs=0)
    assert row.currents["VSS"] == pytest.approx(-values["current_vss"], rel=0.02, abs=0)


# ------------------------------------------------------------------
# written figures against the second deck
# ------------------------------------------------------------------

def written_state(library, cell_name, when):
    """(leakage_power in W, {pg pin: A}) of one state, by the library's own units."""
    from liberty.parser import parse_liberty
    from instateleak.liberty.header import unit_scale

    path = ROOT / "build" / library / "cells" / f"{cell_name}.lib"
    assert path.is_file(), f"{path} is missing; build the libraries with 'make libs' first"
    top = parse_liberty(path.read_text())
    watts, amperes = unit_scale(str(top["leakage_power_unit"]).strip("\"")), unit_scale(str(top["current_unit"]).strip("\""))
    cell = top.get_groups("cell")[0]
    power = next(float(group["value"]) for group in cell.get_groups("leakage_power")
                 if str(group["when"]).strip("\"") == when)
    group = next(group for group in cell.get_groups("leakage_current") if str(group["when"]).strip("\"") == when)
    currents = {str(pin.args[0]).strip('"'): float(pin["value"]) * amperes for pin in group.get_groups("pg_current")}
    return power * watts, currents


def test_sky130_written_state_against_a_plain_deck(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    values = plain_run("a21oi_op_hd.sp", kit, tmp_path / "hand")
    power, currents = written_state("hd_tt_025", "sky130_fd_sc_hd__a21oi_1", "!A1&!A2&B1")

    assert power == pytest.approx(1.8 * -(values["current_vpwr"] + values["current_vpb"]), rel=0.02, abs=0)
    for pin in ("VPWR", "VGND", "VPB", "VNB"):
        hand = -values[f"current_{pin.lower()}"]
        assert currents[pin] == pytest.approx(hand, rel=0.02, abs=1e-16), pin


def test_sg13_written_state_against_a_plain_deck(tmp_path):
    kit = kits.load("sg13g2_stdcell")
    values = plain_run("a21oi_op_sg13.sp", kit, tmp_path / "hand")
    power, currents = written_state("sg13_typ_025", "sg13g2_a21oi_1", "A1&A2&!B1")

    by_hand = 1.2 * -(values["current_vdd"] + values["current_va1"] + values["current_va2"])
    assert power == pytest.approx(by_hand, rel=0.02, abs=0)
    assert currents["VDD"] == pytest.approx(-values["current_vdd"], rel=0.02, abs=0)
    assert currents["VSS"] == pytest.approx(-values["current_vss"], rel=0.02, abs=0)
