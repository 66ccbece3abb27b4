# ------------------------------------------------------------------
# test_iddq.py: lowest and highest quiescent current per cell
# ------------------------------------------------------------------
import csv
import functools
import json
import re
import shutil
from pathlib import Path

import pytest

from instateleak import characterise, kit as kits
from instateleak.liberty import header as headers, writer
from instateleak.measure.capacitance import PinCapacitance
from instateleak.reports import iddq
from instateleak.reports.iddq import IddqError

HD     = "sky130_fd_sc_hd"
SG13   = "sg13g2_stdcell"
NAND   = "sky130_fd_sc_hd__nand2_1"
INV    = "sky130_fd_sc_hd__inv_1"
PA     = 1e-12
SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "samples" / "sky130_fd_sc_hd__a21oi_1__tt_125C_1v80.lib"
A21OI  = "sky130_fd_sc_hd__a21oi_1"

# The figures of every synthetic library below are made up. A state is (when, power-pin currents in amperes).
NAND_STATES = [("!A&!B", {"VPWR": 20 * PA, "VPB": 1 * PA}),
               ("!A&B", {"VPWR": 30 * PA, "VPB": 2 * PA}),
               ("A&!B", {"VPWR": 50 * PA, "VPB": 4 * PA}),
               ("A&B", {"VPWR": 90 * PA, "VPB": 30 * PA})]


@functools.lru_cache(maxsize=None)
def parts(kit_name, temp):
    kit = kits.load(kit_name)
    corner = kit.corner(kit.nominal["process"], temp)
    return kit, corner, headers.read(kit, corner)


def model(kit, name, states):
    """A cell of two inputs with the power-pin currents given, the primary ground pin returning their sum and
    any other pin carrying none."""
    power = [supply["pin"] for supply in kit.supplies if supply["pg_type"] in iddq.POWER_TYPES]
    ground = [supply["pin"] for supply in kit.supplies if supply["pg_type"] not in iddq.POWER_TYPES]
    leakage = []
    for when, drawn in states:
        currents = {supply["pin"]: 0.0 for supply in kit.supplies}
        currents.update(drawn)
        currents[ground[0]] = -sum(drawn.get(pin, 0.0) for pin in power)
        leakage.append(writer.LeakageState(when, kit.vdd * sum(drawn.get(pin, 0.0) for pin in power), currents))
    capacitance = PinCapacitance(1.5e-15, 1.6e-15, "", "")
    return writer.CellModel(
        name=name, area=3.75, supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs={"A": capacitance, "B": capacitance}, outputs={"Y": "!(A&B)"}, states=leakage)


def write_run(folder, cells, kit_name=HD, temp=25.0):
    """A run folder holding one library per cell, from {cell: [state, ...]}."""
    kit, corner, header = parts(kit_name, temp)
    (folder / "cells").mkdir(parents=True)
    for name, states in cells.items():
        (folder / "cells" / f"{name}.lib").write_text(
            writer.library_text(writer.header_text(header, kit, corner), [writer.cell_text(model(kit, name, states),
                                                                                          header)]))
    (folder / "run.json").write_text(json.dumps({"kit": kit_name, "corner": characterise.corner_record(corner),
                                                 "cells": {name: {} for name in cells}, "left_out": {}}))
    return folder


def run(capsys, folders):
    code = iddq.command(folders)
    return code, capsys.readouterr().out


def row(output, *start):
    """The first printed row that begins with the items given, split on runs of two or more spaces."""
    for line in output.splitlines():
        items = re.split(r"\s{2,}", line.strip())
        if items[:len(start)] == list(start):
            return items
    raise AssertionError(f"no row begins with {start} in:\n{output}")


# ------------------------------------------------------------------
# lowest and highest
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lowest_and_highest_of_unequal_currents_in_either_order(tmp_path, order):
    states = NAND_STATES if order == "rising" else NAND_STATES[::-1]
    (cell,) = iddq.read_folder(write_run(tmp_path, {NAND: states})).cells
    assert [state.when for state in cell.states] == [when for when, _ in states]
    assert (cell.lowest.when, cell.highest.when) == ("!A&!B", "A&B")
    assert cell.lowest.total == pytest.approx(21 * PA, rel=1e-6)
    assert cell.highest.total == pytest.approx(120 * PA, rel=1e-6)
    assert cell.ratio == pytest.approx(120 / 21, rel=1e-6)


@pytest.mark.parametrize("states, lowest, highest", [
    # two equal lowest states, in both orders
    ([("!A&!B", {"VPWR": 20 * PA}), ("!A&B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA})], "!A&!B", "A&B"),
    ([("!A&B", {"VPWR": 20 * PA}), ("!A&!B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA})], "!A&B", "A&B"),
    # two equal highest states, in both orders
    ([("!A&!B", {"VPWR": 20 * PA}), ("A&!B", {"VPWR": 60 * PA}), ("A&B", {"VPWR": 60 * PA})], "!A&!B", "A&!B"),
    ([("!A&!B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA}), ("A&!B", {"VPWR": 60 * PA})], "!A&!B", "A&B"),
    # every state equal, so the first is both
    ([("A&B", {"VPWR": 35 * PA}), ("!A&!B", {"VPWR": 35 * PA})], "A&B", "A&B"),
])
def test_equal_currents_take_the_first_state_in_the_liberty_order(tmp_path, states, lowest, highest):
    (cell,) = iddq.read_folder(write_run(tmp_path, {NAND: states})).cells
    assert (cell.lowest.when, cell.highest.when) == (lowest, highest)
    if lowest == highest:
        assert cell.ratio == 1.0


@pytest.mark.parametrize("second, tied", [(20.018, True), (20.022, False)])
def test_totals_within_a_tenth_of_a_percent_tie(tmp_path, second, tied):
    # made-up figures: 20 pA and a second state 0.09 % or 0.11 % above it, in both orders
    for states in ([("!A&!B", {"VPWR": second * PA}), ("!A&B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA})],
                   [("!A&B", {"VPWR": 20 * PA}), ("!A&!B", {"VPWR": second * PA}), ("A&B", {"VPWR": 60 * PA})]):
        folder = write_run(tmp_path / f"{second}-{states[0][0]}", {NAND: states})
        (cell,) = iddq.read_folder(folder).cells
        lowest, _ = iddq.tied(cell.states)
        assert (len(lowest) == 2) is tied
        assert cell.lowest.when == (states[0][0] if tied else "!A&B")


def test_the_a21oi_sample_against_a_hand_calculation(tmp_path, capsys):
    # Read from the sample in mA, total = VPWR + VPB:
    #   lowest  A1&A2&B1:  8.84927e-09 + 1.53081e-09 = 1.038008e-08 mA = 10.38008 pA
    #   highest A1&A2&!B1: 5.1365e-08  + 2.4479e-10  = 5.160979e-08 mA = 51.60979 pA
    #   ratio 51.60979 / 10.38008 = 4.97200
    # The next highest, !A1&A2&!B1, is 4.96039e-08 + 1.66533e-13 = 4.960407e-08 mA.
    folder = tmp_path / "hd_tt_125"
    (folder / "cells").mkdir(parents=True)
    shutil.copy(SAMPLE, folder / "cells" / f"{A21OI}.lib")
    kit, corner, _ = parts(HD, 125.0)
    (folder / "run.json").write_text(json.dumps({"kit": HD, "corner": characterise.corner_record(corner)}))

    (cell,) = iddq.read_folder(folder).cells
    assert len(cell.states) == 8
    assert (cell.lowest.when, cell.highest.when) == ("A1&A2&B1", "A1&A2&!B1")
    assert cell.lowest.total == pytest.approx(10.38008 * PA, rel=1e-9)
    assert cell.highest.total == pytest.approx(51.60979 * PA, rel=1e-9)
    assert cell.ratio == pytest.approx(51.60979 / 10.38008, rel=1e-9)
    assert cell.ratio == pytest.approx(4.97200, rel=1e-6)

    code, output = run(capsys, [folder])
    assert code == 0
    assert row(output, A21OI, "A1&A2&B1") == [A21OI, "A1&A2&B1", "10.38", "A1&A2&!B1", "51.61", "4.972"]
    # the split, VPWR carrying 8.84927 of 10.38008 pA (85.3 %) and 51.365 of 51.60979 pA (99.5 %)
    for label, when, currents, share in (
            ("lowest", "A1&A2&B1", [10.38008, 8.84927, -10.38, 1.53081, -8.58663e-9], 85.25),
            ("highest", "A1&A2&!B1", [51.60979, 51.365, -51.6097, 0.24479, -1.28078e-7], 99.53)):
        items = row(output, A21OI, label)
        assert items[2] == when and items[8] == "VPWR", items
        assert [float(item) for item in items[3:8]] == pytest.approx(currents, rel=1e-3)
        assert float(items[9]) == pytest.approx(share, abs=0.05)


def test_current_unit_scales_the_pg_current_values(tmp_path):
    folder = tmp_path / "hd_tt_125"
    (folder / "cells").mkdir(parents=True)
    text = SAMPLE.read_text()
    assert text.count('current_unit : "1mA";') == 1
    (folder / "cells" / f"{A21OI}.lib").write_text(text.replace('current_unit : "1mA";', 'current_unit : "1uA";'))
    kit, corner, _ = parts(HD, 125.0)
    (folder / "run.json").write_text(json.dumps({"kit": HD, "corner": characterise.corner_record(corner)}))
    (cell,) = iddq.read_folder(folder).cells
    assert cell.lowest.total == pytest.approx(10.38008e-3 * PA, rel=1e-9)


def test_sg13g2_totals_are_the_vdd_current_in_its_own_unit(tmp_path):
    header = parts(SG13, 25.0)[2]
    assert header.units["current_unit"] == "1uA"
    states = [("!A&!B", {"VDD": 310 * PA}), ("A&B", {"VDD": 95 * PA})]
    (cell,) = iddq.read_folder(write_run(tmp_path, {"sg13g2_nand2_1": states}, SG13)).cells
    assert list(cell.pins) == ["VDD", "VSS"]
    assert cell.lowest.total == pytest.approx(95 * PA, rel=1e-6)
    assert cell.highest.total == pytest.approx(310 * PA, rel=1e-6)
    assert (cell.highest.carrier, cell.highest.share) == ("VDD", 1.0)


def test_the_carrying_pin_is_the_power_pin_of_the_largest_share(tmp_path):
    states = [("!A", {"VPWR": 4 * PA, "VPB": 12 * PA}), ("A", {"VPWR": 30 * PA, "VPB": 10 * PA})]
    (cell,) = iddq.read_folder(write_run(tmp_path, {INV: states})).cells
    assert (cell.lowest.carrier, cell.lowest.share) == ("VPB", pytest.approx(0.75, rel=1e-6))
    assert (cell.highest.carrier, cell.highest.share) == ("VPWR", pytest.approx(0.75, rel=1e-6))


# ------------------------------------------------------------------
# inputs that fail
# ------------------------------------------------------------------

@pytest.mark.parametrize("drawn, shown", [({"VPWR": 2 * PA, "VPB": -2 * PA}, "0"),
                                          ({"VPWR": -3 * PA, "VPB": 1 * PA}, "-2")])
def test_a_state_of_zero_or_negative_total_fails(tmp_path, drawn, shown):
    folder = write_run(tmp_path, {NAND: NAND_STATES[:2] + [("A&B", drawn)]})
    with pytest.raises(IddqError, match=rf"{NAND}: state 'A&B' draws {shown} pA in total at VPWR and VPB"):
        iddq.command([folder])
    assert not (folder / "iddq").exists()


def test_a_library_without_leakage_current_fails(tmp_path):
    folder = write_run(tmp_path, {NAND: NAND_STATES})
    path = folder / "cells" / f"{NAND}.lib"
    text, removed = re.subn(r"(?ms)^    leakage_current \(\) \{\n.*?^    \}\n", "", path.read_text())
    assert removed == len(NAND_STATES) and "leakage_current" not in text
    path.write_text(text)
    with pytest.raises(IddqError, match=rf"{NAND} has no leakage_current group"):
        iddq.command([folder])


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(IddqError, match=r"absent is missing"):
        iddq.command([write_run(tmp_path / "hd", {NAND: NAND_STATES}), tmp_path / "absent"])


def test_a_missing_pg_current_fails(tmp_path):
    folder = write_run(tmp_path, {NAND: NAND_STATES})
    path = folder / "cells" / f"{NAND}.lib"
    text, removed = re.subn(r"(?m)^      pg_current \(VPB\) \{\n.*\n      \}\n", "", path.read_text(), count=1)
    assert removed == 1
    path.write_text(text)
    with pytest.raises(IddqError, match=r"state '!A&!B' gives no pg_current at VPB"):
        iddq.command([folder])


def test_a_cell_listed_in_run_json_without_its_library_fails(tmp_path):
    folder = write_run(tmp_path, {NAND: NAND_STATES, INV: NAND_STATES[:2]})
    (folder / "cells" / f"{INV}.lib").unlink()
    with pytest.raises(IddqError, match=rf"lists {INV}, and .* holds no library of it"):
        iddq.command([folder])


def test_two_folders_of_one_kit_and_temperature_cannot_be_paired(tmp_path):
    folders = [write_run(tmp_path / name, {NAND: NAND_STATES}, temp=temp)
               for name, temp in (("first", 25.0), ("second", 25.0), ("hot", 125.0))]
    with pytest.raises(IddqError, match=r"are all sky130_fd_sc_hd tt at 25 C"):
        iddq.command(folders)


# ------------------------------------------------------------------
# two temperatures, files
# ------------------------------------------------------------------

def test_two_temperatures_side_by_side(tmp_path, capsys):
    cold = write_run(tmp_path / "hd_tt_025", {NAND: NAND_STATES, INV: [("!A", {"VPWR": 8 * PA})]})
    hot_states = [(when, {pin: 40 * value for pin, value in drawn.items()}) for when, drawn in NAND_STATES]
    # At 125 C the lowest moves from !A&!B (21 pA at 25 C) to !A&B (32 pA at 25 C, 10 times at 125 C), and the
    # highest to A|B, a state that 25 C lacks.
    hot_states[1] = ("!A&B", {"VPWR": 300 * PA, "VPB": 20 * PA})
    hot_states.append(("A|B", {"VPWR": 6000 * PA}))
    hot = write_run(tmp_path / "hd_tt_125", {NAND: hot_states}, temp=125.0)
    alone = write_run(tmp_path / "sg13_typ_025", {"sg13g2_inv_1": [("!A", {"VDD": 200 * PA})]}, SG13)

    code, output = run(capsys, [cold, alone, hot])
    assert code == 0
    comparison = output[output.index("sky130_fd_sc_hd tt:"):]
    assert row(comparison, NAND, "A&B") == [NAND, "A&B", "120", "4800", "40"]
    assert row(comparison, NAND, "!A&B") == [NAND, "!A&B", "32", "320", "10"]
    lowest = "moves (!A&!B at 25 C, !A&B at 125 C)"
    assert row(comparison, NAND, lowest) == [NAND, lowest, "moves (A&B at 25 C, A|B at 125 C)"]
    assert f"not compared: {NAND} state 'A|B' is written at 125 C only" in comparison
    assert f"not compared: {INV} is written at 25 C only" in comparison
    assert "sg13g2" not in comparison
    assert output.count(" against ") == 1


def test_the_csv_and_png_hold_every_state(tmp_path, capsys):
    folder = write_run(tmp_path, {NAND: NAND_STATES, INV: [("!A", {"VPWR": 8 * PA}), ("A", {"VPWR": 3 * PA})]})
    code, _ = run(capsys, [folder])
    assert code == 0
    with open(folder / "iddq" / "iddq.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [(entry["cell"], entry["state"]) for entry in rows] == \
        [(INV, "!A"), (INV, "A")] + [(NAND, when) for when, _ in NAND_STATES]
    assert [entry["extreme"] for entry in rows] == ["highest", "lowest", "lowest", "", "", "highest"]
    last = rows[-1]
    assert float(last["total_pA"]) == pytest.approx(120)
    assert (float(last["VPWR_pA"]), float(last["VPB_pA"]), float(last["VGND_pA"])) == pytest.approx((90, 30, -120))
    assert (last["carried_by"], float(last["share_percent"])) == ("VPWR", 75)
    png = (folder / "iddq" / "iddq.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) > 10000
