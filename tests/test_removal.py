# ------------------------------------------------------------------
# test_removal.py: removal searches against plain transients
# ------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.liberty import header as headers
from instateleak.measure import constraints
from instateleak.states import ExpressionError

ROOT = Path(__file__).resolve().parents[1]
EARLY_SHARE = 0.05

# cell: (process, temperature, clock slew, reset slew, first guess, hand-written deck)
POINTS = {
    "sky130_fd_sc_hd__dfrbp_1": ("tt", 125, 10e-12, 428.6e-12, 300e-12, "dfrbp_removal_hd.sp"),
    "sg13g2_dfrbp_1":           ("typ", 25, 18.6e-12, 2.5e-9, -550e-12, "dfrbp_removal_sg13.sp"),
}


def described(name, change=lambda table: table):
    kit = kits.for_cell(name)
    table = change(dict(characterise.descriptions(kit)[name]))
    return kit, characterise.with_flop(netlist.read(kit, name), table)


def removal_point(cell, clock_slew, reset_slew):
    pin, release, _ = constraints.releasing(cell)
    return constraints.Point(constraints.REMOVAL, pin, release, clock_slew, reset_slew)


# ------------------------------------------------------------------
# the probe's history
# ------------------------------------------------------------------

def level_at(wave, time):
    """Volts of a pwl text at a time."""
    numbers = [float(value) for value in wave.split()]
    corners = list(zip(numbers[0::2], numbers[1::2]))
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return corners[-1][1]


@pytest.mark.parametrize("kind, stored", [("removal", 1), ("recovery", 0)])
def test_the_history_stores_the_bit_that_the_probe_must_not_end_at(kind, stored):
    # a removal must end at the forced 0, so its history stores 1 for the reset to clear, and a recovery the reverse
    kit, cell = described("sky130_fd_sc_hd__dfrbp_1")
    corner = kit.nominal_corner()
    point = constraints.Point(kind, "RESET_B", "rise", 10e-12, 428.6e-12)
    row = constraints.probe_row(cell, corner, headers.read(kit, corner), point, 250e-12, 0)
    waves = dict(row["levels"])
    vdd = corner.vdd
    clock_high = (constraints.HISTORY[0] + constraints.HISTORY_EDGE + constraints.HISTORY[1]) / 2
    assert level_at(waves["clk"], clock_high) == pytest.approx(vdd)
    assert level_at(waves["d"], clock_high) == pytest.approx(stored * vdd)
    assert level_at(waves["reset_b"], clock_high) == pytest.approx(vdd)
    first_levels = constraints.PRESET_END + constraints.HISTORY_EDGE
    assert level_at(waves["reset_b"], first_levels) == pytest.approx(0.0)
    assert level_at(waves["d"], first_levels) == pytest.approx(vdd)
    assert row["bit"] == 1 - stored


@pytest.mark.parametrize("change", [
    lambda table: dict(table, ff={"clocked_on": "CLK", "next_state": "D"}),
    lambda table: dict(table, ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B&D"}),
])
def test_a_removal_probe_without_a_one_pin_clear_fails(change):
    kit, cell = described("sky130_fd_sc_hd__dfrbp_1", change)
    corner = kit.nominal_corner()
    point = constraints.Point(constraints.REMOVAL, "RESET_B", "rise", 10e-12, 428.6e-12)
    with pytest.raises(ExpressionError):
        constraints.probe_row(cell, corner, headers.read(kit, corner), point, 250e-12, 0)


# ------------------------------------------------------------------
# searched removal against plain transients
# ------------------------------------------------------------------

def hand_removal(kit, deck, folder, clock_slew, reset_slew, held, early):
    """{held_q_max, held_q_end, early_q_max, early_q_end} of the cell's removal deck with RESET_B released at
    the two offsets from the CLK rise, both 50 % points."""
    ramp = reset_slew / 0.6
    stop = 2e-9 + ramp + max(held, early) + ramp / 2 + 1e-9
    text = (ROOT / "tests" / "cases" / deck).read_text()
    for key, value in (("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")), ("$CLOCK_RAMP", f"{clock_slew / 0.6:.6g}"),
                       ("$RESET_RAMP", f"{ramp:.6g}"), ("$HELD", f"{held:.6g}"), ("$EARLY", f"{early:.6g}"),
                       ("$STOP", f"{stop:.6g}")):
        text = text.replace(key, value)
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    values = spice.parse(done.stdout)
    return {key: values[key] for key in ("held_q_max", "held_q_end", "early_q_max", "early_q_end")}


@pytest.mark.parametrize("name", sorted(POINTS))
def test_removal_against_plain_transients(name, tmp_path):
    process, temp, clock_slew, reset_slew, guess, deck = POINTS[name]
    kit, cell = described(name)
    corner = kit.corner(process, temp)
    point = removal_point(cell, clock_slew, reset_slew)
    found = constraints.searched(kit, cell, corner, headers.read(kit, corner), [point],
                                 lambda made: spice.run_one(made, tmp_path / "ours" / made.name, None), start=guess)
    value = found[point]

    # D stays high, so a release too early lets the clock edge store 1 past the reset's 0
    early = value - EARLY_SHARE * abs(value)
    hand = hand_removal(kit, deck, tmp_path / "hand", clock_slew, reset_slew, value, early)
    bound = constraints.SETTLED * corner.vdd
    assert hand["held_q_max"] <= bound and hand["held_q_end"] <= bound, (value, hand)
    assert hand["early_q_max"] > bound, (value, hand)
