# ------------------------------------------------------------------
# test_edges.py: written delay and energy against a second deck
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from instateleak import kit as kits, spice
from instateleak.liberty.header import unit_scale
from instateleak.measure import tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KITS = {
    "sky130_fd_sc_hd": ("hd_tt_025", "sky130_fd_sc_hd__a21oi_1", "a21oi_edge_hd.sp", 1.8, ("vpwr", "vpb")),
    "sg13g2_stdcell": ("sg13_typ_025", "sg13g2_a21oi_1", "a21oi_edge_sg13.sp", 1.2, ("vdd",)),
}


def written(library, cell_name):
    """A1's tables of the written cell, in seconds, farads and joules."""
    path = ROOT / "build" / library / "cells" / f"{cell_name}.lib"
    assert path.is_file(), f"{path} is missing; build the libraries with 'make libs' first"
    top = parse_liberty(path.read_text())
    seconds = unit_scale(str(top["time_unit"]).strip('"'))
    load_value, load_unit = top["capacitive_load_unit"]
    farads = float(load_value) * unit_scale("1" + str(load_unit).strip('"'))
    joules = farads * unit_scale(str(top["voltage_unit"]).strip('"')) ** 2
    pin = next(pin for pin in top.get_groups("cell")[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Y")
    found = {}
    for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
        if str(group["related_pin"]).strip('"') != "A1":
            continue
        for table in group.groups:
            slews = [float(value) * seconds for value in str(table["index_1"][0]).strip('"').split(",")]
            loads = [float(value) * farads for value in str(table["index_2"][0]).strip('"').split(",")]
            scale = joules if "power" in table.group_name else seconds
            values = [[float(value) * scale for value in str(row).strip('"').split(",")] for row in table["values"]]
            found[table.group_name] = (slews, loads, values)
    return found


def hand_edge(kit_name, tmp_path, slew, load):
    library, cell_name, deck, vdd, supplies = KITS[kit_name]
    kit = kits.load(kit_name)
    ramp = slew / 0.6
    stop = 100e-12 + ramp + 3e-9
    waves = tmp_path / "waves.txt"
    text = (CASES / deck).read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = text.replace("$RAMP", f"{ramp:.6g}").replace("$LOAD", f"{load:.6g}").replace("$STOP", f"{stop:.6g}")
    text = text.replace("$WAVES", str(waves))
    (tmp_path / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    columns = numpy.loadtxt(waves)
    time = columns[:, 0]
    current = -sum(columns[:, 2 * number + 1] for number in range(len(supplies)))
    energy = vdd * numpy.trapezoid(current, time)
    return spice.parse(done.stdout)["edge_delay"], energy - load * vdd ** 2


def grid_of(kit_name):
    library, cell_name, *_ = KITS[kit_name]
    descriptions = tomllib.loads((ROOT / "cells" / f"{kit_name}.toml").read_text())
    entry = descriptions["grid"][cell_name]
    return [value * 1e-9 for value in entry["slews_ns"]], [value * 1e-12 for value in entry["loads_pf"]]


# ------------------------------------------------------------------
# delay off the grid
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_delay_off_the_grid(kit_name, tmp_path):
    slews, loads = grid_of(kit_name)
    slew, load = (slews[3] + slews[4]) / 2, (loads[3] + loads[4]) / 2
    found = written(*KITS[kit_name][:2])
    rise = tables.bilinear(*found["cell_rise"], slew, load)
    fall = tables.bilinear(*found["cell_fall"], slew, load)
    measured, _ = hand_edge(kit_name, tmp_path, slew, load)

    assert rise == pytest.approx(measured, rel=0.05, abs=0)
    assert fall != pytest.approx(measured, rel=0.05, abs=0), "a swapped rise and fall must miss the bound here"


# ------------------------------------------------------------------
# energy at a grid point
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_rise_energy_at_a_grid_point(kit_name, tmp_path):
    slews, loads = grid_of(kit_name)
    vdd = KITS[kit_name][3]
    found = written(*KITS[kit_name][:2])
    slew, load = slews[2], loads[4]
    stated = found["rise_power"][2][2][4]
    _, measured = hand_edge(kit_name, tmp_path, slew, load)

    assert load * vdd ** 2 > 0.5 * abs(measured), "the load's C V^2 must be large enough for its loss to show"
    assert stated == pytest.approx(measured, rel=0.1, abs=0)
