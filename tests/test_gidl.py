# ------------------------------------------------------------------
# test_gidl.py: GIDL of off pfets as sky130's n-well leakage
# ------------------------------------------------------------------
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from instateleak import cli, kit as kits, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8

# Measured shares of the VPB current in GIDL of the off pfets: 98.97 % (dfxtp_1 !CLK&!D&!Q) and 99.22 % (inv_8 A).
# Half the GIDL or the GIDL of one terminal only falls below GIDL_SHARE, and twice the GIDL breaks BALANCE.
GIDL_SHARE = 0.90
BALANCE    = 0.005     # pfet GIDL and junction current against the VPB current, measured +0.006 % and +0.003 %
NFET_GIDL  = 0.01      # of the VPB current
AGREEMENT  = 0.01      # VPB current against instateleak states

DECKS = {
    "dfxtp_gidl_hd.sp": ("sky130_fd_sc_hd__dfxtp_1", "!CLK&!D&!Q",
                         {"q": 0, "a_891_413#": 0, "a_1059_315#": 1}),
    "inv_8_gidl_hd.sp": ("sky130_fd_sc_hd__inv_8", "A", {"a": 1, "y": 0}),
}


class LostValue(Exception):
    """A value that a deck or a command did not print."""


@dataclass
class Row:
    device: str
    kind: str
    gate: float
    drain: float
    source: float
    gidl: float             # igidl + igisl
    junction: float         # -(ibd + ibs), reverse current of both junctions


# ------------------------------------------------------------------
# reading the decks
# ------------------------------------------------------------------

def deck_output(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def need(values, name):
    if name not in values:
        raise LostValue(f"no value {name}")
    return values[name]


def level(values, node):
    return need(values, "level_" + node.lower().rstrip("#"))


def devices(values, cell):
    rows = []
    for device in cell.devices:
        kind = next((kind for kind in ("pfet", "nfet") if kind in device.model), None)
        if kind is None:
            raise LostValue(f"{device.name}: model {device.model} is neither pfet nor nfet")
        drain, gate, source, _ = device.nodes
        name = device.name.lower()
        rows.append(Row(device.name, kind, level(values, gate), level(values, drain), level(values, source),
                        need(values, f"{name}_igidl") + need(values, f"{name}_igisl"),
                        -(need(values, f"{name}_ibd") + need(values, f"{name}_ibs"))))
    return rows


def mechanism(values, cell):
    """(VPB current, GIDL of the off pfets, pfet junction current, misses of the three bounds)."""
    rows = devices(values, cell)
    vpb = -need(values, "current_vpb")
    gidl = sum(row.gidl for row in rows if row.kind == "pfet" and row.gate > VDD / 2)
    junction = sum(row.junction for row in rows if row.kind == "pfet")
    nfet_gidl = sum(abs(row.gidl) for row in rows if row.kind == "nfet")
    if vpb <= 0:
        return vpb, gidl, junction, [f"VPB draws {vpb:.4g} A"]

    misses = []
    if gidl < GIDL_SHARE * vpb:
        misses.append(f"GIDL of the off pfets is {gidl / vpb:.2%} of the VPB current")
    if abs(gidl + junction - vpb) > BALANCE * vpb:
        misses.append(f"pfet GIDL and junction current are {(gidl + junction) / vpb - 1:+.2%} off the VPB current")
    if nfet_gidl > NFET_GIDL * vpb:
        misses.append(f"nfet GIDL is {nfet_gidl / vpb:.2%} of the VPB current")
    return vpb, gidl, junction, misses


def states_figure(text, when, column):
    """One figure of the table that instateleak states prints."""
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines) if line.startswith("when ")), None)
    if header is None:
        raise LostValue("no table")
    headings = re.split(r"\s{2,}", lines[header].strip())
    for line in lines[header + 1:]:
        words = line.split()
        if words and words[0] == when:
            if len(words) != len(headings) or column not in headings:
                raise LostValue(f"state {when}: row does not match the headings")
            try:
                return float(words[headings.index(column)])
            except ValueError:
                raise LostValue(f"state {when}: {column} is not a number")
    raise LostValue(f"no state {when}")


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gidl")
    return {deck: deck_output(deck, folder / Path(deck).stem) for deck in DECKS}


@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130_fd_sc_hd")


# ------------------------------------------------------------------
# mechanism
# ------------------------------------------------------------------

@pytest.mark.parametrize("deck", DECKS)
def test_nwell_current_is_gidl_of_off_pfets(deck, outputs, sky130):
    cell_name, _, held = DECKS[deck]
    values = spice.parse(outputs[deck])
    for node, bit in held.items():
        assert level(values, node) == pytest.approx(bit * VDD, abs=0.01), node

    vpb, gidl, junction, misses = mechanism(values, netlist.read(sky130, cell_name))
    assert misses == []
    assert vpb > 5e-12


@pytest.mark.parametrize("deck", DECKS)
def test_vpb_current_against_the_states_command(deck, outputs, monkeypatch, capsys):
    cell_name, when, _ = DECKS[deck]
    values = spice.parse(outputs[deck])
    monkeypatch.chdir(ROOT)
    code = cli.main(["states", "--no-cache", cell_name])
    printed = states_figure(capsys.readouterr().out, when, "VPB (pA)")

    assert code == 0
    assert printed * 1e-12 == pytest.approx(-need(values, "current_vpb"), rel=AGREEMENT, abs=0)


# ------------------------------------------------------------------
# wrong readings
# ------------------------------------------------------------------

def edited(values, change):
    return {name: change(name, value) for name, value in values.items()}


WRONG = {
    "half the GIDL":      lambda name, value: value / 2 if name.endswith(("_igidl", "_igisl")) else value,
    "twice the GIDL":     lambda name, value: value * 2 if name.endswith(("_igidl", "_igisl")) else value,
    "igidl alone":        lambda name, value: 0.0 if name.endswith("_igisl") else value,
    "GIDL on four nfets": lambda name, value: value + 1e-12 if re.fullmatch(r"x(1|7|8|14)_igidl", name) else value,
}


@pytest.mark.parametrize("wrong", WRONG)
def test_a_wrong_reading_of_dfxtp_1_misses(wrong, outputs, sky130):
    values = edited(spice.parse(outputs["dfxtp_gidl_hd.sp"]), WRONG[wrong])
    _, _, _, misses = mechanism(values, netlist.read(sky130, "sky130_fd_sc_hd__dfxtp_1"))
    assert misses


@pytest.mark.parametrize("line", ["x22_igisl", "x3_igidl", "x17_ibs", "level_a_975_413", "current_vpb"])
def test_a_lost_or_garbled_value_fails(line, outputs, sky130):
    cell = netlist.read(sky130, "sky130_fd_sc_hd__dfxtp_1")
    lost = re.sub(rf"(?m)^{line} = .*$", "", outputs["dfxtp_gidl_hd.sp"])
    garbled = re.sub(rf"(?m)^({line} = ).*$", r"\1nan", outputs["dfxtp_gidl_hd.sp"])
    for text in (lost, garbled):
        with pytest.raises(LostValue):
            mechanism(spice.parse(text), cell)


def test_a_lost_or_garbled_states_figure_fails():
    table = ("when  Y (V)   VPB (pA)  power (pW)\n"
             "!A    1.8000   -0.0004      1.7991\n"
             "A     0.0000   12.0867     21.8218\n")
    assert states_figure(table, "A", "VPB (pA)") == 12.0867
    for text, when in ((table, "B"), (table.replace("12.0867", "x"), "A"), (table.replace(" 12.0867", ""), "A"),
                       (table.replace("when", "state"), "A")):
        with pytest.raises(LostValue):
            states_figure(text, when, "VPB (pA)")


# ------------------------------------------------------------------
# bounds
# ------------------------------------------------------------------

def one_pfet(gidl, junction, nfet_gidl, vpb=10e-12):
    """A made-up inverter, A high: one off pfet and one nfet."""
    cell = netlist.Cell("nokit_cell", ["A", "Y"], [netlist.Device("X0", ["VPWR", "A", "Y", "VPB"], "nokit_pfet"),
                                                    netlist.Device("X1", ["Y", "A", "VGND", "VNB"], "nokit_nfet")],
                        [], ["A"], ["Y"], [])
    values = {"current_vpb": -vpb, "level_vpwr": VDD, "level_vgnd": 0.0, "level_a": VDD, "level_y": 0.0,
              "x0_igidl": gidl, "x0_igisl": 0.0, "x0_ibd": 0.0, "x0_ibs": -junction,
              "x1_igidl": nfet_gidl, "x1_igisl": 0.0, "x1_ibd": 0.0, "x1_ibs": 0.0}
    return mechanism(values, cell)[3]


@pytest.mark.parametrize("gidl, junction, nfet_gidl, missed", [
    (9.01e-12, 0.99e-12, 0.0,      False),
    (8.99e-12, 1.01e-12, 0.0,      True),
    (9.90e-12, 0.149e-12, 0.0,     False),
    (9.90e-12, 0.151e-12, 0.0,     True),
    (9.90e-12, 0.051e-12, 0.0,     False),
    (9.90e-12, 0.049e-12, 0.0,     True),
    (9.90e-12, 0.10e-12, 0.099e-12, False),
    (9.90e-12, 0.10e-12, 0.101e-12, True),
])
def test_bounds_just_inside_and_just_past(gidl, junction, nfet_gidl, missed):
    assert bool(one_pfet(gidl, junction, nfet_gidl)) == missed


def test_no_current_from_vpb_misses():
    assert one_pfet(0.0, 0.0, 0.0, vpb=0.0)
