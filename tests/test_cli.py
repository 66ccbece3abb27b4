# ------------------------------------------------------------------
# test_cli.py: bad input stops before any simulation
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from instateleak import cli, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(capsys, *words):
    code = cli.main(list(words))
    error = capsys.readouterr().err.strip().splitlines()
    return code, error


def arguments(out, kit_name="sky130_fd_sc_hd", corner="tt", cells=CASES / "a21oi_hd.txt"):
    return ["run", "--kit", str(kit_name), "--corner", corner, "--temp", "25", "--cells", str(cells), "--out", str(out)]


def test_unknown_kit(tmp_path, capsys):
    code, error = run(capsys, *arguments(tmp_path / "out", kit_name="nokit"))
    assert code == 2 and error == ["instateleak: unknown kit nokit"]
    assert not (tmp_path / "out").exists()


def test_unknown_cell(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__a21oi_1\nnokit_cell\n")
    code, error = run(capsys, *arguments(tmp_path / "out", cells=cells))
    assert code == 2 and len(error) == 1 and "nokit_cell" in error[0]
    assert not (tmp_path / "out").exists()


def test_garbled_cell_list(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__a21oi_1\nsky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__buf_1\n")
    code, error = run(capsys, *arguments(tmp_path / "out", cells=cells))
    assert code == 2 and len(error) == 1 and ":2: garbled line" in error[0]
    assert not (tmp_path / "out").exists()


def test_corner_the_models_lack(tmp_path, capsys):
    code, error = run(capsys, *arguments(tmp_path / "out", corner="nocorner"))
    assert code == 2 and len(error) == 1 and "nocorner" in error[0]
    assert not (tmp_path / "out").exists()


def test_missing_model_file(tmp_path, capsys):
    text = (kit.KITS / "sky130_fd_sc_hd.toml").read_text()
    text = text.replace("libs.tech/combined/sky130.lib.spice", "libs.tech/combined/missing.lib.spice")
    described = tmp_path / "nokit.toml"
    described.write_text(text)
    code, error = run(capsys, *arguments(tmp_path / "out", kit_name=described))
    assert code == 2 and len(error) == 1 and "missing.lib.spice" in error[0] and "missing" in error[0]
    assert not (tmp_path / "out").exists()


def test_states_of_an_unknown_cell(capsys):
    code, error = run(capsys, "states", "nokit_cell")
    assert code == 2 and len(error) == 1 and "nokit_cell" in error[0]


@pytest.mark.parametrize("line", ["sky130_fd_sc_hd__a21oi_1  # comment", "", "# only a comment"])
def test_cell_list_comments_and_blanks(tmp_path, line):
    cells = tmp_path / "cells.txt"
    cells.write_text(f"sky130_fd_sc_hd__inv_8\n{line}\n")
    assert kit.read_cell_list(cells)[0] == "sky130_fd_sc_hd__inv_8"


def test_missing_descriptions(tmp_path, capsys):
    words = arguments(tmp_path / "out") + ["--descriptions", str(tmp_path / "absent.toml")]
    code, error = run(capsys, *words)
    assert code == 2 and len(error) == 1 and "absent.toml" in error[0]
    assert not (tmp_path / "out").exists()


def test_other_temperature_into_the_same_folder(tmp_path, capsys):
    import json

    from instateleak import characterise
    from instateleak.liberty import header

    sky130 = kit.load("sky130_fd_sc_hd")
    corner = sky130.corner("tt", 25)
    out = tmp_path / "out"
    out.mkdir()
    earlier = {"kit": sky130.name, "corner": characterise.corner_record(corner),
               "header_from": str(header.read(sky130, corner).source)}
    (out / "run.json").write_text(json.dumps(earlier))
    words = arguments(out)
    words[words.index("--temp") + 1] = "25.9"
    code, error = run(capsys, *words)
    assert code == 2 and len(error) == 1 and "holds" in error[0]
    assert sorted(path.name for path in out.iterdir()) == ["run.json"]


def test_states_of_a_cell_with_feedback_and_no_description(capsys):
    code, error = run(capsys, "states", "sky130_fd_sc_hd__dlxtp_1")
    assert code == 2 and len(error) == 1 and "feedback loop" in error[0]


def test_states_of_a_described_flip_flop_name_the_stored_bit(capsys):
    code = cli.main(["states", "sky130_fd_sc_hd__dfxtp_1"])
    out = capsys.readouterr().out
    assert code == 0
    assert "8 states" in out and "CLK&D&Q " in out and "Q = IQ" in out and "settle check" not in out


# ------------------------------------------------------------------
# progress lines
# ------------------------------------------------------------------

def test_progress_lines_of_a_cached_run_and_quiet(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    words = ["run", "--kit", "sg13g2_stdcell", "--corner", "typ", "--temp", "25", "--jobs", "1",
             "--cells", str(CASES / "inv_8_sg13.txt")]
    assert cli.main(words + ["--out", str(tmp_path / "first")]) == 0
    capsys.readouterr()

    assert cli.main(words + ["--out", str(tmp_path / "second")]) == 0
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"deck {number} of 3: sg13g2_inv_8.{family}.typ_1p20V_25C, from the cache"
                     for number, family in ((1, "leakage"), (2, "capacitance"), (3, "delay"))]

    assert cli.main(words + ["--out", str(tmp_path / "third"), "--quiet"]) == 0
    assert capsys.readouterr().err == ""


def test_every_option_has_help_with_its_default():
    import argparse

    for command, subparser in cli.parser()._subparsers._group_actions[0].choices.items():
        for action in subparser._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            assert action.help, f"{command} {action.dest} has no help"
            assert "default" in action.help or "required" in action.help or not action.option_strings, \
                f"{command} {action.dest} names no default"
