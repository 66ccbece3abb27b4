# ------------------------------------------------------------------
# test_multi_energy.py: fa_1's shared edge energy against a second deck
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from instateleak import kit as kits, spice
from instateleak.liberty.header import unit_scale

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__fa_1"
WHEN = "!B&CIN"
VDD = 1.8
EDGE_START = 100e-12
SLEW_INDEX, LOAD_INDEX = 4, 7         # of the committed grid: 122.5 ps and 7.14 fF


def unquoted(value):
    return str(value).strip('"')


def near(value, rel=0.05):
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------
# one-point library
# ------------------------------------------------------------------

def committed_grid():
    """fa_1's committed grid entry, from which the one point is taken."""
    descriptions = tomllib.loads((ROOT / "cells" / f"{KIT}.toml").read_text())
    entry = descriptions.get("grid", {}).get(CELL)
    assert entry, f"cells/{KIT}.toml holds no grid of {CELL}"
    return entry


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """fa_1 characterised by instateleak run at tt 25 C on a grid of the committed grid's one point, the
    cell's other output then loaded with the same load."""
    entry = committed_grid()
    folder = tmp_path_factory.mktemp("fa_1")
    (folder / "cells.txt").write_text(f"{CELL}\n")
    (folder / "cells.toml").write_text(
        f"[grid.{CELL}]\n"
        f"slews_ns     = [{entry['slews_ns'][SLEW_INDEX]!r}]\n"
        f"loads_pf     = [{entry['loads_pf'][LOAD_INDEX]!r}]\n"
        f"drive_ohms   = {entry['drive_ohms']!r}\n"
        f"weakest_ohms = {entry['weakest_ohms']!r}\n")
    command = [sys.executable, "-m", "instateleak.cli", "run", "--kit", KIT, "--corner", "tt", "--temp", "25",
               "--cells", str(folder / "cells.txt"), "--descriptions", str(folder / "cells.toml"),
               "--out", str(folder / "out"), "--jobs", "2", "--no-cache", "--quiet"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "out"


# ------------------------------------------------------------------
# written shares
# ------------------------------------------------------------------

class Written:
    """fa_1's groups of A when !B&CIN, in seconds, farads and joules."""

    def __init__(self, folder):
        path = folder / "cells" / f"{CELL}.lib"
        assert path.is_file(), f"{path} is missing"
        self.top = parse_liberty(path.read_text())
        self.cell = self.top.get_groups("cell")[0]
        self.seconds = unit_scale(unquoted(self.top["time_unit"]))
        value, unit = self.top["capacitive_load_unit"]
        self.farads = float(value) * unit_scale("1" + unquoted(unit))
        self.joules = self.farads * unit_scale(unquoted(self.top["voltage_unit"])) ** 2

    def group(self, output, kind):
        pin = next(pin for pin in self.cell.get_groups("pin") if unquoted(pin.args[0]) == output)
        found = [group for group in pin.get_groups(kind)
                 if unquoted(group["related_pin"]) == "A" and unquoted(group["when"]) == WHEN]
        assert len(found) == 1, f"{len(found)} {kind} groups of A to {output} when {WHEN}"
        return found[0]

    def energy(self, output, name):
        """(slews, loads, values) of one rise_power or fall_power table."""
        table = self.group(output, "internal_power").get_groups(name)
        assert len(table) == 1, f"{output} has {len(table)} {name} tables of A when {WHEN}"
        table = table[0]
        slews = [float(value) * self.seconds for value in unquoted(table["index_1"][0]).split(",")]
        loads = [float(value) * self.farads for value in unquoted(table["index_2"][0]).split(",")]
        values = [[float(value) * self.joules for value in unquoted(row).split(",")] for row in table["values"]]
        assert len(values) == len(slews) and all(len(row) == len(loads) for row in values), f"{output} {name} is garbled"
        return slews, loads, values

    def ramp(self, slew):
        lower = float(self.top["slew_lower_threshold_pct_rise"])
        upper = float(self.top["slew_upper_threshold_pct_rise"])
        return slew * float(self.top["slew_derate_from_library"]) / ((upper - lower) / 100)


# ------------------------------------------------------------------
# second deck
# ------------------------------------------------------------------

def hand_edge(folder, ramp, carry_load, sum_load):
    """Internal energy of one A rise (COUT rising, SUM falling) from the supply and n-well charge of the
    window, less its leakage and COUT's C V^2."""
    kit = kits.load(KIT)
    stop = EDGE_START + ramp + 5e-9
    text = (CASES / "fa_1_edge_hd.sp").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name, value in (("RAMP", ramp), ("COUT_LOAD", carry_load), ("SUM_LOAD", sum_load), ("STOP", stop)):
        text = text.replace(f"${name}", f"{value:.6g}")
    assert "$" not in text, "the second deck holds a value that was not filled in"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = spice.parse(done.stdout)
    names = ("leak_before", "leak_after", "q_vpwr", "q_vpb", "cout_end", "sum_end")
    missing = [name for name in names if name not in found]
    assert not missing, f"the second deck printed no {', '.join(missing)}"
    assert found["cout_end"] > 0.99 * VDD and found["sum_end"] < 0.01 * VDD, "the edge has not settled"

    # The mean of the two states' leakage is used, because it is under 1e-5 of the edge's energy here.
    leakage = (found["leak_before"] + found["leak_after"]) / 2 * (stop - EDGE_START)
    drawn = -VDD * (found["q_vpwr"] + found["q_vpb"])
    return drawn - leakage - carry_load * VDD ** 2


# ------------------------------------------------------------------
# one edge, two outputs
# ------------------------------------------------------------------

def test_shares_of_an_a_rise_add_up_to_the_edge(library, tmp_path):
    written = Written(library)
    for output, sense in (("COUT", "positive_unate"), ("SUM", "negative_unate")):
        assert unquoted(written.group(output, "timing")["timing_sense"]) == sense, f"A to {output} is not {sense}"
    slews, loads, carry_rise = written.energy("COUT", "rise_power")
    sum_slews, sum_loads, sum_fall = written.energy("SUM", "fall_power")
    assert (sum_slews, sum_loads) == (slews, loads), "COUT and SUM are written on different grids"
    entry = committed_grid()
    assert slews == near([entry["slews_ns"][SLEW_INDEX] * 1e-9], 1e-6)
    assert loads == near([entry["loads_pf"][LOAD_INDEX] * 1e-12], 1e-6)
    stated = carry_rise[0][0] + sum_fall[0][0]

    # each output's table loads the other output with the grid's least load, here the one load
    measured = hand_edge(tmp_path / "hand", written.ramp(slews[0]), loads[0], loads[0])

    assert loads[0] * VDD ** 2 > abs(measured), "COUT's C V^2 must be large enough for its loss to show"
    # the whole edge written in both groups would add up to twice the edge
    assert stated == near(measured)
    # the A fall's shares (COUT falling, SUM rising) must miss the bound at this point
    swapped = written.energy("COUT", "fall_power")[2][0][0] + written.energy("SUM", "rise_power")[2][0][0]
    assert swapped != near(measured), "the A fall's shares must miss the bound here"


# ------------------------------------------------------------------
# OpenSTA's report_power of fa_1 with A toggling
# ------------------------------------------------------------------

def report_power(liberty):
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "tcl" / "fa_power.tcl")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, FA_POWER_LIBERTY=str(liberty),
                                   FA_POWER_VERILOG=str(CASES / "fa_1_toggle.v")))
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("POWER ")]
    return done.returncode, lines


def test_report_power_splits_into_three_parts(library):
    # The one-point library gives the form of the report only, because the figure in the characterisation
    # report (section 5) needs the release build's full grid.
    liberty = library / "cells" / f"{CELL}.lib"
    assert liberty.is_file(), f"{liberty} is missing"
    code, lines = report_power(liberty)
    assert code == 0 and len(lines) == 1, f"fa_power.tcl exited with {code} and printed {lines}"
    fields = lines[0]
    assert fields[1::2] == ["internal", "switching", "leakage", "total"]
    internal, switching, leakage, total = (float(value) for value in fields[2::2])
    # both 5 fF loads charged once every 20 ns
    assert switching == near(2 * 5e-15 * VDD ** 2 / 20e-9, 1e-6)
    assert internal > 0 and leakage > 0
    assert total == near(internal + switching + leakage, 1e-5)


def test_report_power_of_a_missing_library_fails(tmp_path):
    code, lines = report_power(tmp_path / "nokit.lib")
    assert code != 0 and not lines
