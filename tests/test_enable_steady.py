# ------------------------------------------------------------------
# test_enable_steady.py: enable timing from the steady disabled state
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from instateleak import characterise
from instateleak.measure import delay, tables
from test_multi import Written, simulate

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "sg13_typ_125"
CELL = "sg13g2_ebufn_2"
RISE = "three_state_enable TE_B to Z cell_rise"
EDGE_START = 100e-12
SLEW, LOAD = 0.585e-9, 1e-15          # off the enable grid in slew


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Enable rise of the hand-written deck at SLEW and LOAD, typ_1p20V_125C."""
    folder = tmp_path_factory.mktemp("hand") / "deck"
    ramp = SLEW / 0.6
    found = simulate("sg13g2_stdcell", "ebufn_enable_steady_sg13.sp", folder, ramp=ramp, load=LOAD,
                     stop=EDGE_START + ramp + 1e-9)

    # the stack node between XP2 and XP3 has settled towards Z, which the enable must recharge
    assert abs(found["low_before"]) < 0.01, "Z must sit at the other rail before the enabling edge"
    assert found["stack_before"] < 0.3, "the stack node must have settled from its driving level"
    return found["enable_delay"]


def within_bound(table, simulated):
    allowed = max(tables.BOUND_PERCENT / 100 * abs(simulated), tables.BOUND_SECONDS)
    return abs(table - simulated) <= allowed


def test_written_enable_rise_or_its_reason(hand):
    assert (FOLDER / "cells" / f"{CELL}.lib").is_file(), f"{FOLDER} is missing; build it with 'make libs' first"
    written = Written(FOLDER, CELL)
    written.check_midpoints()
    enable = written.timing("Z", "TE_B", timing_type="three_state_enable")
    if enable.get_groups("cell_rise"):
        slews, loads, rise = written.table(enable, "cell_rise")
        assert within_bound(tables.bilinear(slews, loads, rise, SLEW, LOAD), hand)
        return

    # left out where signoff's arcs check disagrees, with the reason
    reasons = json.loads((FOLDER / "run.json").read_text())["cells"][CELL]["tables_left_out"]
    assert reasons.get(RISE, "").startswith("tool:"), reasons


def test_enable_points_start_from_the_steady_disabled_state(hand, tmp_path):
    """A two by two library whose first point is the hand-written deck's, built with the rise kept."""
    cell_list = tmp_path / "cells.txt"
    cell_list.write_text(f"{CELL}\n")
    plan = characterise.plan("sg13g2_stdcell", "typ", 125.0, cell_list, tmp_path / "out")
    plan.grids[CELL] = delay.Grid([SLEW, 0.7e-9], [LOAD, 2e-15], 2307.63, 4021.19)
    plan.three_state_grids, plan.described_left_out = {}, {}
    plan.shapes = [[2, 2]]
    built, left_out = characterise.measure(plan, jobs=2)
    assert not left_out, left_out
    characterise.write(plan, built, left_out)

    written = Written(tmp_path / "out", CELL)
    enable = written.timing("Z", "TE_B", timing_type="three_state_enable")
    _, _, rise = written.table(enable, "cell_rise")
    _, _, fall = written.table(enable, "cell_fall")
    assert within_bound(rise[0][0], hand)
    assert not within_bound(fall[0][0], hand), "a swapped rise and fall must miss the bound"
