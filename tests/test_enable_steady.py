# ------------------------------------------------------------------
# test_enable_steady.py: enable timing from the steady disabled state
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from instateleak.measure import tables
from test_multi import Written, simulate

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "sg13_typ_125"
CELL = "sg13g2_ebufn_2"
EDGE_START = 100e-12
SLEW, LOAD = 0.585e-9, 1e-15          # off the enable grid in slew


@pytest.mark.xfail(reason="listed miss: the enable tables start 0.6 ns after a disable edge, not from the steady "
                          "disabled state (-1.86 ps written against 7.65 ps)", strict=True)
def test_enable_from_the_steady_disabled_state(tmp_path):
    assert (FOLDER / "cells" / f"{CELL}.lib").is_file(), f"{FOLDER} is missing; build it with 'make libs' first"
    written = Written(FOLDER, CELL)
    written.check_midpoints()
    enable = written.timing("Z", "TE_B", timing_type="three_state_enable")
    slews, loads, rise = written.table(enable, "cell_rise")
    ramp = written.ramp(SLEW)
    hand = simulate("sg13g2_stdcell", "ebufn_enable_steady_sg13.sp", tmp_path / "hand", ramp=ramp, load=LOAD,
                    stop=EDGE_START + ramp + 1e-9)

    # the stack node between XP2 and XP3 has settled towards Z, which the enable must recharge
    assert abs(hand["low_before"]) < 0.01, "Z must sit at the other rail before the enabling edge"
    assert hand["stack_before"] < 0.3, "the stack node must have settled from its driving level"
    table = tables.bilinear(slews, loads, rise, SLEW, LOAD)
    allowed = max(tables.BOUND_PERCENT / 100 * abs(hand["enable_delay"]), tables.BOUND_SECONDS)
    assert table == pytest.approx(hand["enable_delay"], abs=allowed, rel=0)
