# ------------------------------------------------------------------
# test_bridge.py: bridging-resistor study and its second deck
# ------------------------------------------------------------------
import csv
import os
from pathlib import Path

import pytest

from instateleak import kit as kits, spice, states as logic
from instateleak.reports import bridge
from instateleak.reports.bridge import BridgeError

from test_measure import plain_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__a21oi_1"
# A fixed folder keeps the bridged copy's path, so the cut model library made for it is made once.
STUDY = ROOT / "build" / "test_bridge"
STATE = "!A1&!A2&B1"


def rows_of(path):
    assert path.is_file(), f"{path} is missing"
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


# ------------------------------------------------------------------
# detection threshold
# ------------------------------------------------------------------

@pytest.mark.parametrize("bridged, expected", [(9.99e-12, False), (10.0e-12, False), (10.01e-12, True)])
def test_rise_just_under_at_and_just_over_ten(bridged, expected):
    rise = bridge.rise_of(1e-12, bridged)
    assert bridge.detects(rise) is expected, f"rise {rise!r}"


# ------------------------------------------------------------------
# smallest detecting set
# ------------------------------------------------------------------

def test_smallest_set_of_two_equal_candidates_in_both_orders():
    order = logic.combinational(["A", "B"])
    first, second, third, fourth = order
    # {first, third} and {second, fourth} both hit every bridge, and the first in state order is taken
    detecting = {"M1": [first, second], "M2": [third, fourth], "M3": [first, fourth], "M4": [second, third]}
    backwards = {name: list(reversed(found)) for name, found in reversed(list(detecting.items()))}
    assert bridge.smallest_set(detecting, order) == [first, third]
    assert bridge.smallest_set(backwards, order) == [first, third]


def test_smallest_set_compares_sorted_state_indices():
    # (0, 3) and (1, 2) both hit; the sorted index list (0, 3) comes first
    detecting = {"M1": [0, 1], "M2": [3, 2], "M3": [0, 2], "M4": [3, 1]}
    assert bridge.smallest_set(detecting, [0, 1, 2, 3]) == [0, 3]
    assert bridge.smallest_set(dict(reversed(list(detecting.items()))), [0, 1, 2, 3]) == [0, 3]


def test_smallest_set_leaves_out_undetected_bridges():
    assert bridge.smallest_set({"M1": [], "M2": [2]}, [0, 1, 2]) == [2]
    assert bridge.smallest_set({"M1": []}, [0, 1, 2]) == []


# ------------------------------------------------------------------
# transistors and bridged copies
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell_name, expected", [
    (CELL, {"X0": ("a_199_47#", "VGND"), "X1": ("a_113_297#", "VPWR"), "X2": ("Y", "a_113_297#"),
            "X3": ("VGND", "Y"), "X4": ("VPWR", "a_113_297#"), "X5": ("Y", "a_199_47#")}),
    ("sg13g2_a21oi_1", {"XN0": ("Y", "VSS"), "XN2": ("net1", "VSS"), "XN1": ("Y", "net1"),
                        "XP2": ("Y", "net2"), "XP1": ("net2", "VDD"), "XP0": ("net2", "VDD")}),
])
def test_transistors_of_both_kits(cell_name, expected):
    kit = kits.for_cell(cell_name)
    found = bridge.transistors(kit, bridge.cell_lines(kit.netlist, cell_name))
    assert {part.name: (part.drain, part.source) for part in found} == expected


def test_bridged_copy_is_written_only_when_its_text_changes(tmp_path):
    kit = kits.for_cell(CELL)
    lines = bridge.cell_lines(kit.netlist, CELL)
    part = next(part for part in bridge.transistors(kit, lines) if part.name == "X2")
    path = tmp_path / "X2.spice"
    text = bridge.bridged_text(lines, part, 1e3, kit.netlist)
    assert bridge.written(path, text)
    os.utime(path, ns=(1, 1))
    assert not bridge.written(path, text)
    assert path.stat().st_mtime_ns == 1
    assert bridge.written(path, bridge.bridged_text(lines, part, 2e3, kit.netlist))

    body = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert body[:-2] == lines[:-1]
    assert body[-2:] == ["Rbridge Y a_113_297# 2000", lines[-1]]


# ------------------------------------------------------------------
# refusals before any simulation
# ------------------------------------------------------------------

def test_netlist_without_a_transistor_fails(tmp_path):
    with pytest.raises(BridgeError, match="holds no transistor"):
        bridge.command(CELL, out=tmp_path, netlist_file=CASES / "bridge_no_transistor.spice")
    assert not any(tmp_path.iterdir())


def test_transistor_not_in_the_cell_fails(tmp_path):
    with pytest.raises(BridgeError, match=r"transistor X9 is not in sky130_fd_sc_hd__a21oi_1 \(X0, X1"):
        bridge.command(CELL, transistor="X9", out=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("ohms", [0.0, -1e3])
def test_bridge_value_of_zero_or_below_fails(ohms, tmp_path):
    with pytest.raises(BridgeError, match="must be a positive"):
        bridge.command(CELL, ohms=ohms, out=tmp_path)
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------
# one bridge against a second deck and a hand calculation
# ------------------------------------------------------------------

def square_law_ohms(u0, toxe, vth0, width, length, wint, lint, gate_volts):
    """On-resistance 1 / (u0 Cox Weff/Leff (|Vgs| - |Vth|)) in deep triode, Weff = W - 2 wint, Leff = L - 2 lint."""
    cox = 3.9 * 8.854e-12 / toxe
    return 1 / (u0 * cox * (width - 2 * wint) / (length - 2 * lint) * (gate_volts - vth0))


def test_x2_bridge_against_a_plain_deck_and_the_divider(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    before = kit.netlist.stat()
    folder = STUDY / f"{CELL}_tt_025C_1v80"
    for name in ("bridge.csv", "report.txt"):
        (folder / name).unlink(missing_ok=True)
    assert bridge.command(CELL, transistor="X2", out=STUDY, jobs=1) == 0
    assert kit.netlist.stat().st_mtime_ns == before.st_mtime_ns and kit.netlist.stat().st_size == before.st_size

    row = next(row for row in rows_of(folder / "bridge.csv") if row["transistor"] == "X2" and row["state"] == STATE)
    report = (folder / "report.txt").read_text()
    assert "Undetected: none" in report and "Smallest detecting set" in report
    assert row["detects"] == "1"

    # second deck: the same bridge in a hand-written deck, full model library, plain operating point
    values = plain_run("a21oi_bridge_hd.sp", kit, tmp_path / "hand")
    by_hand = -(values["current_vpwr"] + values["current_vpb"])
    assert float(row["bridged_pa"]) * 1e-12 == pytest.approx(by_hand, rel=0.01, abs=0)
    assert float(row["bridged_Y_v"]) == pytest.approx(values["output_y"], rel=0.01, abs=0)

    # Hand calculation of the divider: the bridge, fed by X1 and X4 in parallel, fights X3, which holds Y low.
    # Each on device is its deep-triode square-law resistance from the base figures of its bin in the kit's
    # tt models (models_fet.spice), without the bin's length and width terms: nshort_model.40 (W 0.65 um,
    # L 0.15 um) u0 0.033074 m2/Vs, toxe 4.148 nm, vth0 0.5617 V, wint 21.859 nm, lint 11.932 nm;
    # phighvt_model.32 (W 1 um, L 0.15 um) u0 0.017596 m2/Vs, toxe 4.23 nm, |vth0| 0.9605 V, wint 9.364 nm,
    # lint -11.76 nm. X3 gives 610 ohm, X1 and X4 733 ohm together, so Y = 1.8 V * 610 / (733 + 1000 + 610)
    # = 0.469 V. With the bin's length and width terms the pfet's u0 falls to 0.0020 m2/Vs, which a square law
    # without the rest of the bin's fit cannot use (that calculation gives 0.137 V).
    nfet = square_law_ohms(0.033074, 4.148e-9, 0.5617, 0.65e-6, 0.15e-6, 21.859e-9, 11.932e-9, 1.8)
    pfets = square_law_ohms(0.017596, 4.23e-9, 0.9605, 1e-6, 0.15e-6, 9.364e-9, -11.76e-9, 1.8) / 2
    assert nfet == pytest.approx(610, rel=0.01) and pfets == pytest.approx(733, rel=0.01)
    divider = 1.8 * nfet / (pfets + 1e3 + nfet)
    level = float(row["bridged_Y_v"])
    assert divider / 1.5 <= level <= divider * 1.5, f"Y {level:.4f} V against {divider:.4f} V from the hand divider"


# ------------------------------------------------------------------
# whole study
# ------------------------------------------------------------------

def test_every_bridge_of_a21oi_is_detected_and_the_smallest_set_covers_them():
    found = bridge.study(CELL, out=STUDY / "whole", jobs=1)
    assert [entry.transistor.name for entry in found.bridged] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert found.undetected == [], f"no state detects {[part.name for part in found.undetected]}"
    for entry in found.bridged:
        assert set(entry.detecting) & set(found.smallest), f"{entry.transistor.name} is not covered"
    assert len(found.smallest) < len(found.states)


def test_a_special_fet_is_a_transistor_and_an_unknown_device_is_refused(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    lines = [line for line in (CASES / "bridge_devices.spice").read_text().splitlines() if not line.startswith("*")]
    known = [line for line in lines if "unknown_device" not in line]
    assert [(found.name, found.drain, found.source) for found in bridge.transistors(kit, known)] == [
        ("X0", "a_199_47#", "VGND"), ("X1", "Y", "VGND")]
    with pytest.raises(BridgeError, match="X2 of the subcircuit is a sky130_fd_pr__unknown_device"):
        bridge.command(CELL, out=tmp_path, netlist_file=CASES / "bridge_devices.spice")
    assert not any(tmp_path.iterdir())
