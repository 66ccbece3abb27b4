# ------------------------------------------------------------------
# test_multi.py: non-unate and three-state tables against second decks
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from instateleak import characterise, kit as kits, spice
from instateleak.liberty.header import unit_scale
from instateleak.measure import delay

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KITS = {
    "sky130_fd_sc_hd": ("tt",  "sky130_fd_sc_hd__xor2_1", "xor2_edge_hd.sp"),
    "sg13g2_stdcell":  ("typ", "sg13g2_xor2_1",           "xor2_edge_sg13.sp"),
}
EBUFN = "sky130_fd_sc_hd__ebufn_2"
EDGE_START = 100e-12


# ------------------------------------------------------------------
# small builds
# ------------------------------------------------------------------

def build(kit_name, folder):
    process, xor2, _ = KITS[kit_name]
    names = [xor2, EBUFN] if kit_name == "sky130_fd_sc_hd" else [xor2]
    cell_list = folder / "cells.txt"
    cell_list.write_text("".join(f"{name}\n" for name in names))
    plan = characterise.plan(kit_name, process, 25.0, cell_list, folder / "out")
    for name in names:
        plan.grids[name] = delay.Grid([20e-12, 200e-12], [2e-15, 10e-15], 4000, 8000)
    # the three-state tables share the small grid, and no committed worst point leaves one out
    plan.three_state_grids = {}
    plan.shapes = [[2, 2]]
    built, left_out = characterise.measure(plan, jobs=2)
    assert not left_out, left_out
    characterise.write(plan, built, left_out)
    return folder / "out"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folders = {}

    def out_of(kit_name):
        if kit_name not in folders:
            folders[kit_name] = build(kit_name, tmp_path_factory.mktemp(kit_name))
        return folders[kit_name]
    return out_of


# ------------------------------------------------------------------
# written Liberty
# ------------------------------------------------------------------

def near(value, rel=0.02):
    # Absolute tolerance is turned off, because the default of 1e-12 would pass any femtofarad.
    return pytest.approx(value, rel=rel, abs=0)


def unquoted(value):
    return str(value).strip('"')


class Written:
    """One written cell, its units in SI and its groups."""

    def __init__(self, out, cell_name):
        self.top = parse_liberty((out / "cells" / f"{cell_name}.lib").read_text())
        self.cell = self.top.get_groups("cell")[0]
        self.seconds = unit_scale(unquoted(self.top["time_unit"]))
        value, unit = self.top["capacitive_load_unit"]
        self.farads = float(value) * unit_scale("1" + unquoted(unit))

    def pin(self, name):
        return next(pin for pin in self.cell.get_groups("pin") if unquoted(pin.args[0]) == name)

    def timing(self, output, related, **attributes):
        found = [group for group in self.pin(output).get_groups("timing")
                 if unquoted(group["related_pin"]) == related
                 and all(unquoted(group[key]) == value for key, value in attributes.items())]
        assert len(found) == 1, f"{len(found)} timing groups of {related} to {output} with {attributes}"
        return found[0]

    def table(self, group, name):
        """(slews, loads, values) of a delay table in seconds and farads."""
        table = group.get_groups(name)[0]
        slews = [float(value) * self.seconds for value in unquoted(table["index_1"][0]).split(",")]
        loads = [float(value) * self.farads for value in unquoted(table["index_2"][0]).split(",")]
        values = [[float(value) * self.seconds for value in unquoted(row).split(",")] for row in table["values"]]
        return slews, loads, values

    def ramp(self, slew):
        """Full swing of a rising input ramp with the stated slew."""
        lower = float(self.top["slew_lower_threshold_pct_rise"])
        upper = float(self.top["slew_upper_threshold_pct_rise"])
        return slew * float(self.top["slew_derate_from_library"]) / ((upper - lower) / 100)

    def check_midpoints(self):
        # the second decks measure at half supply
        for name in ("input_threshold_pct_rise", "output_threshold_pct_rise", "output_threshold_pct_fall"):
            assert float(self.top[name]) == 50, f"{name} is not 50 %"


# ------------------------------------------------------------------
# second decks
# ------------------------------------------------------------------

def simulate(kit_name, deck, folder, **values):
    kit = kits.load(kit_name)
    folder.mkdir(parents=True)
    text = (CASES / deck).read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name, value in values.items():
        text = text.replace(f"${name.upper()}", f"{value:.6g}")
    (folder / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return spice.parse(done.stdout)


# ------------------------------------------------------------------
# non-unate tables
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_xor2_tables_by_side_state(kit_name, library, tmp_path):
    _, cell_name, deck = KITS[kit_name]
    written = Written(library(kit_name), cell_name)
    written.check_midpoints()
    follows = written.timing("X", "A", when="!B")
    inverts = written.timing("X", "A", when="B")
    assert unquoted(follows["timing_sense"]) == "positive_unate"
    assert unquoted(inverts["timing_sense"]) == "negative_unate"

    slews, loads, rise = written.table(follows, "cell_rise")
    _, _, fall = written.table(inverts, "cell_fall")
    slew, load = slews[1], loads[1]
    ramp = written.ramp(slew)
    hand = simulate(kit_name, deck, tmp_path / "hand", ramp=ramp, load=load, stop=EDGE_START + ramp + 3e-9)

    assert rise[1][1] == near(hand["rise_delay"])
    assert fall[1][1] == near(hand["fall_delay"])

    # swapped edges within a group, or swapped side states between groups
    misplaced = {
        "cell_fall of !B against the B low rise": (written.table(follows, "cell_fall")[2][1][1], hand["rise_delay"]),
        "cell_rise of B against the B high fall": (written.table(inverts, "cell_rise")[2][1][1], hand["fall_delay"]),
        "cell_rise of B against the B low rise": (written.table(inverts, "cell_rise")[2][1][1], hand["rise_delay"]),
        "cell_fall of !B against the B high fall": (written.table(follows, "cell_fall")[2][1][1], hand["fall_delay"]),
    }
    for label, (stated, measured) in misplaced.items():
        assert stated != near(measured), f"{label} must miss the bound"


# ------------------------------------------------------------------
# three-state output
# ------------------------------------------------------------------

def test_ebufn_z_capacitance(library, tmp_path):
    written = Written(library("sky130_fd_sc_hd"), EBUFN)
    bench = tomllib.loads((ROOT / "instateleak" / "kits" / "sky130_fd_sc_hd.toml").read_text())["bench"]
    ramp = written.ramp(bench["capacitance_slew"] * 1e-9)
    hand = simulate("sky130_fd_sc_hd", "ebufn_z_hd.sp", tmp_path / "hand", ramp=ramp, end=EDGE_START + ramp,
                    stop=EDGE_START + ramp + 0.3e-9)
    vdd = 1.8
    rise = max(abs(hand["rise_low"]), abs(hand["rise_high"])) / vdd
    fall = max(abs(hand["fall_low"]), abs(hand["fall_high"])) / vdd
    load = bench["capacitance_load"] * 1e-12

    pin = written.pin("Z")
    assert unquoted(pin["three_state"]) == "TE_B"
    stated = float(pin["capacitance"]) * written.farads
    assert stated == near(max(rise, fall))
    assert float(pin["rise_capacitance"]) * written.farads == near(rise)
    assert float(pin["fall_capacitance"]) * written.farads == near(fall)
    assert stated != near(max(rise, fall) + load, 0.2), "a load left on Z must miss the bound"


def test_ebufn_disable_of_a_high_output(library, tmp_path):
    written = Written(library("sky130_fd_sc_hd"), EBUFN)
    written.check_midpoints()
    disable = written.timing("Z", "TE_B", timing_type="three_state_disable")
    slews, loads, fall = written.table(disable, "cell_fall")
    _, _, rise = written.table(disable, "cell_rise")

    # The slow edge is used because a 20 ps edge disables in a few picoseconds, where 2 % is finer than the
    # time step.
    slew = slews[1]
    ramp = written.ramp(slew)
    hand = simulate("sky130_fd_sc_hd", "ebufn_disable_hd.sp", tmp_path / "hand", ramp=ramp,
                    stop=EDGE_START + ramp + 1e-9)

    assert hand["held"] > 1e-6, "the driver must source current into the hold before the edge"
    assert fall[1][0] == near(hand["disable_delay"])
    assert rise[1][0] != near(hand["disable_delay"]), "a swapped rise and fall must miss the bound"


def test_ebufn_enable_of_a_high_output(library, tmp_path):
    written = Written(library("sky130_fd_sc_hd"), EBUFN)
    written.check_midpoints()
    enable = written.timing("Z", "TE_B", timing_type="three_state_enable")
    slews, loads, rise = written.table(enable, "cell_rise")
    _, _, fall = written.table(enable, "cell_fall")

    slew, load = slews[1], loads[0]
    ramp = written.ramp(slew)
    hand = simulate("sky130_fd_sc_hd", "ebufn_enable_hd.sp", tmp_path / "hand", ramp=ramp, load=load,
                    stop=EDGE_START + ramp + 1e-9)

    assert abs(hand["low_before"]) < 0.01, "Z must sit at the other rail before the enabling edge"
    assert rise[1][0] == near(hand["enable_delay"])
    assert fall[1][0] != near(hand["enable_delay"]), "a swapped rise and fall must miss the bound"
