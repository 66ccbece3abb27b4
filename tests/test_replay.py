# ------------------------------------------------------------------
# test_replay.py: written leakage against plain operating points
# ------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from instateleak import kit as kits, spice
from instateleak.checks import replay

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
BUILD  = ROOT / "build" / "hd_tt_025"
A21OI  = "sky130_fd_sc_hd__a21oi_1"
DFXTP  = "sky130_fd_sc_hd__dfxtp_1"
CORNER = {"name": "tt_125C_1v80", "process": "tt", "temp": 125.0, "vdd": 1.8}
NOMINAL = {"name": "tt_025C_1v80", "process": "tt", "temp": 25.0, "vdd": 1.8}


def case_folder(tmp_path, change=lambda text: text, case="a21oi_1.lib", corner=CORNER):
    """A run folder with a case library, changed by the test, and its corner record."""
    folder = tmp_path / Path(case).stem
    folder.mkdir()
    (folder / "run.json").write_text(json.dumps({"corner": corner}))
    text = (CASES / "replay" / case).read_text()
    (folder / "instateleak_case.lib").write_text(change(text))
    return folder


def flop_folder(tmp_path, change=lambda text: text):
    return case_folder(tmp_path, change, "dfxtp_1.lib", NOMINAL)


def prepared(folder):
    library = replay.read_folder(folder)
    (written,) = library.cells
    job = replay.Job(library, written)
    assert replay.prepare(job) is None
    return job


def failed_lines(folder, capsys, code):
    assert replay.main([str(folder), "--jobs", "1"]) == code
    return [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL ")]


def built_library():
    found = sorted(BUILD.glob(replay.LIBRARY))
    assert (BUILD / "run.json").is_file() and len(found) == 1, f"{BUILD} holds no library; run 'make libs' first"
    return found[0]


# ------------------------------------------------------------------
# pass rule
# ------------------------------------------------------------------

def test_five_percent_edge():
    assert replay.compare(100e-12, 104.9e-12, replay.FLOOR_WATTS).passed
    assert replay.compare(100e-12, 95.1e-12, replay.FLOOR_WATTS).passed
    assert not replay.compare(100e-12, 105.1e-12, replay.FLOOR_WATTS).passed
    assert not replay.compare(100e-12, 94.9e-12, replay.FLOOR_WATTS).passed


def test_half_picowatt_edge():
    assert replay.compare(2e-12, 2.49e-12, replay.FLOOR_WATTS).passed
    assert not replay.compare(2e-12, 2.51e-12, replay.FLOOR_WATTS).passed

    floor = replay.FLOOR_WATTS / 1.8
    assert replay.compare(1e-12, 1.27e-12, floor).passed
    assert not replay.compare(1e-12, 1.29e-12, floor).passed


def test_worst_state_in_either_order():
    def outcome(when, watts, amperes):
        figures = [("power", replay.compare(100e-12, watts, replay.FLOOR_WATTS), 1.0),
                   ("I(VPWR)", replay.compare(50e-12, amperes, replay.FLOOR_WATTS / 1.8), 1.8)]
        return replay.Outcome(A21OI, when, watts, figures)

    power_off = outcome("!A1&!A2&B1", 103e-12, 50e-12)
    current_off = outcome("A1&A2&B1", 101e-12, 52e-12)
    for order in ([power_off, current_off], [current_off, power_off]):
        found = replay.worst(order)
        assert found is current_off
        assert found.worst()[0] == "I(VPWR)" and found.share == pytest.approx(0.8)


# ------------------------------------------------------------------
# written input that cannot be replayed
# ------------------------------------------------------------------

def test_case_library_reads_clean(tmp_path):
    library = replay.read_folder(case_folder(tmp_path))
    (cell,) = library.cells
    assert cell.failures == [] and len(cell.states) == 8
    state = next(state for state in cell.states if state.when == "!A1&!A2&B1")
    assert state.levels == {"A1": 0, "A2": 0, "B1": 1}
    assert state.power == pytest.approx(0.0623658e-9, rel=1e-9, abs=0)
    assert state.currents["VPB"] == pytest.approx(1.51118e-9 * 1e-3, rel=1e-9, abs=0)


def test_missing_leakage_power_group_fails(tmp_path, capsys):
    group = re.compile(r'    leakage_power \(\) \{\n      when : "!A1&A2&B1";\n.*?\n    \}\n', re.S)
    folder = case_folder(tmp_path, lambda text: group.sub("", text, count=1))
    lines = failed_lines(folder, capsys, 1)
    assert f"FAIL {folder}/instateleak_case.lib: {A21OI} !A1&A2&B1: no leakage_power group" in lines


def test_when_naming_no_pin_fails(tmp_path, capsys):
    folder = case_folder(tmp_path, lambda text: text.replace('"A1&A2&B1";\n      related_pg_pin',
                                                             '"A1&A3&B1";\n      related_pg_pin'))
    lines = failed_lines(folder, capsys, 1)
    assert f"FAIL {folder}/instateleak_case.lib: {A21OI} A1&A3&B1: when names A3, which the cell does not have" in lines


def test_value_with_a_unit_suffix_fails(tmp_path, capsys):
    folder = case_folder(tmp_path, lambda text: text.replace("value : 0.0623658;", "value : 0.0623658x;", 1))
    lines = failed_lines(folder, capsys, 1)
    assert any("0.0623658x" in line and "cannot be read" in line for line in lines)


def test_garbled_liberty_fails(tmp_path, capsys):
    folder = case_folder(tmp_path, lambda text: text.replace("pg_type : nwell;", "pg_type nwell {"))
    (line,) = failed_lines(folder, capsys, 2)
    assert line.startswith(f"FAIL {folder}/instateleak_case.lib: liberty-parser cannot read it")


def test_missing_library_fails(tmp_path, capsys):
    folder = case_folder(tmp_path)
    (folder / "instateleak_case.lib").unlink()
    assert failed_lines(folder, capsys, 2) == [f"FAIL {folder}/instateleak_*.lib: missing"]


# ------------------------------------------------------------------
# written library of the build
# ------------------------------------------------------------------

def test_a21oi_replay_and_exchanged_whens(tmp_path):
    library = built_library()
    report = replay.replay([BUILD], jobs=2, cells={A21OI})
    assert report.failures == []
    assert len(report.outcomes) == 8 and all(outcome.passed for outcome in report.outcomes)

    # A1 and B1 exchanged in every when of the cell
    text = library.read_text()
    begin, end = text.index(f"/* cell: {A21OI} */"), text.index(f"/* end cell: {A21OI} */")
    swap = {"A1": "B1", "B1": "A1"}
    cell = re.sub(r'(when : ")([^"]*)"', lambda match: match[1] + re.sub(r"A1|B1", lambda pin: swap[pin[0]],
                                                                          match[2]) + '"', text[begin:end])
    folder = tmp_path / "exchanged"
    folder.mkdir()
    shutil.copy(BUILD / "run.json", folder)
    (folder / library.name).write_text(text[:begin] + cell + text[end:])

    exchanged = replay.replay([folder], jobs=2, cells={A21OI})
    moved = {"!B1&!A2&A1", "!B1&A2&A1", "B1&!A2&!A1", "B1&A2&!A1"}
    failed = {outcome.when for outcome in exchanged.outcomes if not outcome.passed}
    assert exchanged.code == 1 and failed and failed <= moved


def test_replay_against_second_deck(tmp_path):
    built_library()
    report = replay.replay([BUILD], jobs=2, cells={A21OI})
    outcome = next(outcome for outcome in report.outcomes if outcome.when == "!A1&!A2&B1")

    # second deck, run as it stands
    kit = kits.load("sky130_fd_sc_hd")
    folder = tmp_path / "second"
    folder.mkdir()
    text = (CASES / "a21oi_op_hd.sp").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = spice.parse(done.stdout)

    levels = {"vpwr": 1.8, "vgnd": 0.0, "vpb": 1.8, "vnb": 0.0}
    second = sum(volts * -values[f"current_{source}"] for source, volts in levels.items())
    assert outcome.power == pytest.approx(second, rel=0.02, abs=0)


def test_a_driving_output_called_three_state_fails_its_held_rail(tmp_path, capsys):
    # with B1 high a21oi_1 drives Y low, so holding Y at the supply draws a fight current
    folder = case_folder(tmp_path, lambda text: text.replace("direction : output;",
                                                             'direction : output;\n      three_state : "B1";', 1))
    lines = failed_lines(folder, capsys, 1)
    failing = {line.split(": ")[1].split()[1] for line in lines}
    assert failing == {when for when in failing if "B1" in when and "!B1" not in when} and failing


def test_three_state_condition_on_no_input_fails(tmp_path, capsys):
    folder = case_folder(tmp_path, lambda text: text.replace("direction : output;",
                                                             'direction : output;\n      three_state : "EN";', 1))
    lines = failed_lines(folder, capsys, 1)
    assert any("three_state" in line and "EN" in line for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_held_rails_take_the_larger_power(order):
    low, high = (2e-12, {"VPWR": 1e-12}), (8e-12, {"VPWR": 4e-12})
    assert replay.larger([low, high][::order]) == high
    with pytest.raises(ValueError):
        replay.larger([])


def test_floating_outputs_follow_the_condition():
    assert replay.floating({"Z": "TE_B"}, {"A": 0, "TE_B": 1}) == ["Z"]
    assert replay.floating({"Z": "TE_B"}, {"A": 1, "TE_B": 0}) == []


# ------------------------------------------------------------------
# flip-flops
# ------------------------------------------------------------------

def test_flop_when_holds_the_stored_bit(tmp_path):
    levels, problem = replay.fixed_levels("!CLK&D&!Q", ["CLK", "D"], ["CLK", "D", "Q"], "Q")
    assert problem is None and levels == {"CLK": 0, "D": 1, "Q": 0}

    (cell,) = replay.read_folder(flop_folder(tmp_path)).cells
    assert cell.failures == [] and cell.stored == "Q" and len(cell.states) == 8
    assert all(set(state.levels) == {"CLK", "D", "Q"} for state in cell.states)


def test_flop_when_leaving_the_stored_bit_free_fails(tmp_path, capsys):
    assert replay.fixed_levels("!CLK&D", ["CLK", "D"], ["CLK", "D", "Q"], "Q") == (None, "leaves Q free")
    folder = flop_folder(tmp_path, lambda text: text.replace('"CLK&D&Q"', '"CLK&D"'))
    lines = failed_lines(folder, capsys, 1)
    assert f"FAIL {folder}/instateleak_case.lib: {DFXTP} CLK&D: when leaves Q free" in lines


def test_iq_output_without_an_ff_group_fails(tmp_path, capsys):
    group = re.compile(r"    ff \(IQ, IQN\) \{\n.*?\n    \}\n", re.S)
    folder = flop_folder(tmp_path, lambda text: group.sub("", text))
    assert failed_lines(folder, capsys, 1) == [
        f"FAIL {folder}/instateleak_case.lib: {DFXTP}: outputs Q of function IQ or IQN, but no ff group"]


def test_one_deck_per_nodeset(tmp_path):
    job = prepared(flop_folder(tmp_path))
    assert [made.name for made, _ in job.decks] == [f"{DFXTP}.replay-{count}.tt_025C_1v80" for count in range(1, 5)]
    for made, group in job.decks:
        (bit,) = {state.levels["Q"] for state in group}
        (clock,) = {state.levels["CLK"] for state in group}
        follows, inverse = ("1.8", "0") if bit else ("0", "1.8")
        expected = [f".nodeset v(xdut.a_891_413#)={follows}", f".nodeset v(xdut.a_1059_315#)={inverse}"]
        if clock:
            expected += [f".nodeset v(xdut.a_634_159#)={follows}", f".nodeset v(xdut.a_466_413#)={inverse}"]
        assert len(group) == 2
        assert [line for line in made.text.splitlines() if line.startswith(".nodeset")] == expected

    # a combinational cell keeps its one deck
    ((made, group),) = prepared(case_folder(tmp_path)).decks
    assert made.name == f"{A21OI}.replay.tt_125C_1v80" and len(group) == 8 and ".nodeset" not in made.text


@pytest.mark.parametrize("offset, held", [(0.17, True), (0.19, False)])
def test_stored_bit_past_a_tenth_of_the_supply_fails(tmp_path, offset, held):
    job = prepared(flop_folder(tmp_path))
    for made, group in job.decks:
        values = {}
        for index, state in enumerate(group):
            bit = state.levels["Q"]
            values.update({f"r{index}_i_{spice.node(pin)}": -amperes for pin, amperes in state.currents.items()})
            values.update({f"r{index}_i_clk": 0.0, f"r{index}_i_d": 0.0,
                           f"r{index}_v_q": 1.8 - offset if bit else offset})
        replay.reduce(job, spice.Results(made.name, values), group)

    assert len(job.outcomes) == 8
    assert all(outcome.passed == held and bool(outcome.faults) != held for outcome in job.outcomes)
    if not held:
        assert "not held" in replay.failure_line(job, job.outcomes[0])


def test_dfxtp_replay(tmp_path):
    report = replay.replay([flop_folder(tmp_path)], jobs=2)
    assert report.failures == []
    assert len(report.outcomes) == 8 and all(outcome.passed for outcome in report.outcomes)
