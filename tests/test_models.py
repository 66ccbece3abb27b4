# ------------------------------------------------------------------
# test_models.py: the cut model library against the whole one
# ------------------------------------------------------------------
import dataclasses
import os
import subprocess
from pathlib import Path

import pytest

from instateleak import kit as kits, models, netlist, spice
from instateleak.kit import InputError
from instateleak.measure import leakage

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "models"
CACHE = ROOT / "build" / "cache"


def cut(library="library.spice", section="typ", cells="cells.spice"):
    models.cut_text.cache_clear()
    return models.cut_text(str(CASES / library), section, str(CASES / cells))


def operating_point(tmp_path, model_line):
    text = (CASES / "inverter.sp").read_text().replace("{models}", model_line)
    text = text.replace('"cells.spice"', f'"{CASES / "cells.spice"}"')
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    return spice.parse(done.stdout)


# ------------------------------------------------------------------
# made-up library
# ------------------------------------------------------------------

def test_cut_keeps_reached_subcircuits_parameters_and_models():
    text = cut()
    for kept in (".subckt nokit_nfet", ".subckt nokit_pfet d", ".subckt nokit_pfet_core", ".param nokit_shift",
                 ".model nokit_nmos", ".model nokit_pmos"):
        assert kept in text
    assert "nokit_unused" not in text
    assert "nokit_never" not in text
    assert not any(line.split()[:1] == [".end"] for line in text.splitlines())


def test_cut_and_whole_library_give_one_operating_point(tmp_path):
    for folder in ("whole", "cut"):
        (tmp_path / folder).mkdir()
    whole = operating_point(tmp_path / "whole", f'.lib "{CASES / "library.spice"}" typ')
    path = tmp_path / "cut.spice"
    path.write_text(cut())
    part = operating_point(tmp_path / "cut", f'.include "{path}"')
    assert 0.05 < whole["vout"] < 1.15
    assert part["vout"] == whole["vout"] and part["supply"] == whole["supply"]


@pytest.mark.parametrize("change, words", [
    (dict(section="nokit"), "no complete section nokit"),
    (dict(library="absent.spice"), "cannot be read"),
    (dict(cells="absent.spice"), "cannot be read"),
    (dict(cells="library.spice"), "defines no device"),
])
def test_bad_inputs_fail(change, words):
    with pytest.raises(InputError) as raised:
        cut(**change)
    assert words in str(raised.value)


def test_missing_include_and_open_subcircuit_fail(tmp_path):
    (tmp_path / "library.spice").write_text(".lib typ\n.include \"missing.spice\"\n.endl typ\n")
    with pytest.raises(InputError, match="missing.spice"):
        models.cut_text.cache_clear()
        models.cut_text(str(tmp_path / "library.spice"), "typ", str(CASES / "cells.spice"))
    (tmp_path / "open.spice").write_text(".subckt nokit_nfet d g s b\nmmain d g s b nokit_nmos\n")
    (tmp_path / "library.spice").write_text(".lib typ\n.include \"open.spice\"\n.endl typ\n")
    with pytest.raises(InputError, match="no .ends"):
        models.cut_text.cache_clear()
        models.cut_text(str(tmp_path / "library.spice"), "typ", str(CASES / "cells.spice"))


def test_the_cut_file_is_named_by_its_content(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    corner = kit.corner("tt", 25)
    first = models.library(kit, corner, folder=tmp_path)
    stamp = first.stat().st_mtime_ns
    assert models.library(kit, corner, folder=tmp_path) == first and first.stat().st_mtime_ns == stamp
    assert first.name.startswith("sky130_fd_sc_hd.tt.")


# ------------------------------------------------------------------
# the kit's own library
# ------------------------------------------------------------------

def test_sky130_cut_gives_the_whole_library_leakage(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    whole_kit = dataclasses.replace(kit, cut_models=False)
    cell = netlist.read(kit, "sky130_fd_sc_hd__a21oi_1")
    corner = kit.corner("tt", 25)
    found = {}
    for label, used in (("cut", kit), ("whole", whole_kit)):
        made = leakage.deck(used, cell, corner)
        assert ('.lib "' in made.text) == (label == "whole")
        found[label] = leakage.reduce(used, cell, corner, spice.run_one(made, tmp_path / label, CACHE))
    for part, whole in zip(found["cut"].states, found["whole"].states):
        assert part.power == pytest.approx(whole.power, rel=1e-6, abs=0)
        assert part.currents["VPB"] == pytest.approx(whole.currents["VPB"], rel=1e-6, abs=0)


def test_a_copied_netlist_gets_its_own_cut(tmp_path):
    kit = kits.load("sky130_fd_sc_hd")
    corner = kit.corner("tt", 25)
    copy = tmp_path / "copy.spice"
    copy.write_text(".subckt nokit_inv_1 A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u\n.ends\n")
    plain = models.library(kit, corner, folder=tmp_path).read_text()
    own = models.library(kit, corner, copy, folder=tmp_path).read_text()
    assert ".subckt  sky130_fd_pr__pfet_01v8 " in own and ".subckt  sky130_fd_pr__pfet_01v8 " not in plain
