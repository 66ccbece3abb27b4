# ------------------------------------------------------------------
# test_power.py: leakage check against OpenSTA
# ------------------------------------------------------------------
import json
import shutil
from pathlib import Path

from instateleak.checks import power

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------
# pure comparison
# ------------------------------------------------------------------

def test_exactly_at_limit_passes():
    failures, worst = power.compare({("inv", "A"): 100.0, ("inv", "!A"): 100.0},
                                    {("inv", "A"): 101.0, ("inv", "!A"): 99.0})
    assert failures == []
    assert worst[0] == 1.0


def test_just_past_limit_fails():
    failures, worst = power.compare({("inv", "A"): 100.0}, {("inv", "A"): 101.001})
    assert len(failures) == 1 and "inv A" in failures[0]
    assert worst[0] > 1.0


def test_worst_is_larger_in_either_order():
    written = {("nand", "A&B"): 100.0, ("nand", "!A&B"): 100.0}
    for larger, smaller in (("A&B", "!A&B"), ("!A&B", "A&B")):
        failures, worst = power.compare(written, {("nand", larger): 100.5, ("nand", smaller): 100.2})
        assert failures == []
        assert abs(worst[0] - 0.5) < 1e-9 and worst[1] == ("nand", larger)


def test_missing_state_fails():
    failures, _ = power.compare({("nand", "A&B"): 5.0, ("nand", "!A&!B"): 0.06}, {("nand", "A&B"): 5.0})
    assert failures == ["nand !A&!B: no figure from OpenSTA"]


def test_garbled_line_fails():
    cells = [power.Cell("inv", ["A"], ["Y"])]
    output = "LEAKAGE u_inv A 9.289760e-11\nLEAKAGE u_inv !A 9.28e-1x\nLEAKAGE u_inv\n"
    reported, failures = power.read_report(output, cells)
    assert reported == {("inv", "A"): 9.289760e-11 * 1e12}
    assert len(failures) == 2 and all(failure.startswith("cannot read") for failure in failures)


def test_missing_run_json_fails(tmp_path, capsys):
    assert power.main([str(tmp_path)]) == 1
    assert "run.json is missing" in capsys.readouterr().out


def test_missing_liberty_fails(tmp_path, capsys):
    (tmp_path / "run.json").write_text(json.dumps({"library": "instateleak_nokit"}))
    assert power.main([str(tmp_path)]) == 1
    assert "instateleak_nokit.lib is missing" in capsys.readouterr().out


# ------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------

def test_missing_sta_fails(monkeypatch):
    monkeypatch.setattr(power.shutil, "which", lambda name: None)
    assert power.check(ROOT / "build" / "hd_tt_125") == ["sta is not on PATH"]


def test_sta_warning_fails(tmp_path, monkeypatch):
    sta = tmp_path / "bin" / "sta"
    sta.parent.mkdir()
    sta.write_text("#!/bin/sh\necho 'Warning 1: nokit.lib line 1, unknown attribute'\n")
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", str(sta.parent))

    failures = power.check(ROOT / "build" / "hd_tt_125")
    assert "sta printed: Warning 1: nokit.lib line 1, unknown attribute" in failures
    assert any("no figure from OpenSTA" in failure for failure in failures)

def test_built_libraries_pass(capsys):
    folders = [ROOT / "build" / "hd_tt_125", ROOT / "build" / "sg13_typ_025"]
    for folder in folders:
        assert folder.is_dir(), f"{folder} is missing, run make libs"
    assert power.main([str(folder) for folder in folders]) == 0, capsys.readouterr().out


def test_group_on_ground_pin_fails(tmp_path):
    source = ROOT / "build" / "hd_tt_125"
    library = json.loads((source / "run.json").read_text())["library"]
    shutil.copy(source / "run.json", tmp_path)
    text = (source / f"{library}.lib").read_text()
    moved = text.replace('when : "A&B";\n      related_pg_pin : VPWR;', 'when : "A&B";\n      related_pg_pin : VGND;', 1)
    assert moved != text
    (tmp_path / f"{library}.lib").write_text(moved)

    failures = power.check(tmp_path)
    assert any("past 1 %" in failure for failure in failures)


def test_a_flip_flop_without_one_iq_output_fails(tmp_path):
    source = ROOT / "build" / "sg13_typ_025"
    library = json.loads((source / "run.json").read_text())["library"]
    shutil.copy(source / "run.json", tmp_path)
    text = (source / f"{library}.lib").read_text()
    doubled = text.replace('function : "IQN";', 'function : "IQ";', 1)
    assert doubled != text
    (tmp_path / f"{library}.lib").write_text(doubled)
    assert "sg13g2_dfrbp_1: 2 outputs of function IQ, not one" in power.check(tmp_path)


def test_a_flip_flop_state_missing_fails(tmp_path):
    source = ROOT / "build" / "sg13_typ_025"
    library = json.loads((source / "run.json").read_text())["library"]
    shutil.copy(source / "run.json", tmp_path)
    text = (source / f"{library}.lib").read_text()
    renamed = text.replace('when : "CLK&D&RESET_B&Q";', 'when : "CLK&D&RESET_B&!Q";', 1)
    assert renamed != text
    (tmp_path / f"{library}.lib").write_text(renamed)
    failures = power.check(tmp_path)
    assert "sg13g2_dfrbp_1 CLK&D&RESET_B&Q: no leakage_power group" in failures
