# ------------------------------------------------------------------
# test_messages.py: what a new cell's user is told
# ------------------------------------------------------------------
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import characterise, cli, kit as kits, netlist, spice, states
from instateleak.measure import constraints, leakage

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "messages"
VDD = 1.8


def run(capsys, *words):
    code = cli.main([str(word) for word in words])
    captured = capsys.readouterr()
    return code, captured.out, captured.err.strip().splitlines()


# ------------------------------------------------------------------
# cell descriptions
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sky130_fd_sc_hd", "sg13g2_stdcell"])
def test_the_committed_descriptions_are_read(name):
    table = characterise.descriptions(kits.load(name))
    assert any("three_state" in entry for key, entry in table.items() if key != "grid")


@pytest.mark.parametrize("case, words", [
    ("unknown_key_hd.toml", ["unknown key enable", "three_state, ff, storage, latch, left_out"]),
    ("unknown_ff_key_hd.toml", ["unknown key clr in ff", "clocked_on, next_state, clear, preset"]),
    ("no_cell_hd.toml", ["[nokit_cell] names no cell of kit sky130_fd_sc_hd"]),
    ("outside_entry_hd.toml", ["three_state = 'TE_B' stands outside a [cell] entry"]),
    ("garbled_hd.toml", ["garbled_hd.toml"]),
    ("three_state_number_hd.toml", ["three_state must be a condition string, not 1"]),
    ("left_out_number_hd.toml", ["left_out.tt_025C_1v80 must be the reason, a string, not 1"]),
    ("tables_left_out_edge_hd.toml", ["names 'three_state_enable TE_B Z cell_rise', not an edge"]),
    ("tables_left_out_number_hd.toml", ["reason for 'three_state_enable TE_B Z rise' as a string, not 1"]),
    ("storage_number_hd.toml", ["storage node a_891_413# must map to a string"]),
    ("ff_number_hd.toml", ["next_state of ff must be a pin or condition string, not 1"]),
    ("absent.toml", ["absent.toml are missing"]),
])
def test_a_bad_description_stops_states_before_any_simulation(case, words, tmp_path, capsys):
    cell = "sky130_fd_sc_hd__dfxtp_1" if "ff" in case or "storage" in case else "sky130_fd_sc_hd__ebufn_2"
    code, _, error = run(capsys, "states", cell, "--descriptions", CASES / case, "--work", tmp_path / "work")
    assert code == 2 and len(error) == 1
    assert all(word in error[0] for word in words), error[0]
    assert not (tmp_path / "work").exists()


def test_a_bad_description_stops_run_before_any_simulation(tmp_path, capsys):
    code, _, error = run(capsys, "run", "--kit", "sky130_fd_sc_hd", "--corner", "tt", "--temp", "25",
                         "--cells", ROOT / "tests" / "cases" / "a21oi_hd.txt", "--out", tmp_path / "out",
                         "--descriptions", CASES / "unknown_key_hd.toml")
    assert code == 2 and len(error) == 1 and "unknown key enable" in error[0]
    assert not (tmp_path / "out").exists()


def test_the_work_option_of_states():
    assert cli.parser().parse_args(["states", "nokit_cell"]).work is None
    assert cli.parser().parse_args(["states", "nokit_cell", "--work", "nokit"]).work == "nokit"


# ------------------------------------------------------------------
# an output that floats without three_state
# ------------------------------------------------------------------

def test_an_output_left_just_past_a_tenth_of_the_supply_floats():
    for sign in (1, -1):
        past = [("A rise", {"Z": 0.9 + sign * 0.18 * 1.01})]
        inside = [("A rise", {"Z": 0.9 + sign * 0.18 * 0.99})]
        assert leakage.undriven_outputs(VDD, past, {"Z": 0.9}) == ("Z",)
        assert leakage.undriven_outputs(VDD, inside, {"Z": 0.9}) == ()


def test_one_entry_past_the_limit_is_enough_in_either_order():
    entries = [("A rise", {"Z": 1.08}), ("TE_B rise", {"Z": 1.08 + 0.76})]
    assert leakage.undriven_outputs(1.2, entries, {"Z": 1.08}) == ("Z",)
    assert leakage.undriven_outputs(1.2, entries[::-1], {"Z": 1.08}) == ("Z",)
    assert leakage.undriven_outputs(1.2, [], {"Z": 1.08}) == ()


def made_up_cell():
    return SimpleNamespace(name="nokit_cell", inputs=["A", "EN"], outputs=["Z"], flop=None)


def made_up_rows(floating, levels=None):
    rows = []
    for state in states.combinational(["A", "EN"]):
        volts = (levels or {}).get(state.when, 0.9)
        undriven = ("Z",) if state.when in floating else ()
        rows.append(leakage.StateResult(state, {"Z": volts}, {}, 0.0, 0.0, undriven=undriven,
                                        ends=[("A rise", {"Z": volts + 0.5})]))
    return rows


def test_the_floating_message_names_the_states_the_file_and_the_condition():
    (fault,) = leakage.undriven_faults("nokit", made_up_cell(), made_up_rows(("!A&EN", "A&EN")))
    assert fault.startswith("output Z floats in !A&EN and A&EN: it sits at 0.9000 V and 0.9000 V")
    assert "0.5000 V away" in fault and "nothing drives it" in fault
    assert "cells/nokit.toml needs a three_state entry for nokit_cell" in fault
    assert fault.endswith('("EN" is true in exactly those states)')


def test_the_floating_message_gives_no_condition_for_part_of_the_states():
    rows = made_up_rows(("A&EN",))
    (fault,) = leakage.undriven_faults("nokit", made_up_cell(), rows[1:])
    assert "floats in A&EN:" in fault and "is true in exactly" not in fault
    assert leakage.undriven_faults("nokit", made_up_cell(), made_up_rows(())) == []


@pytest.mark.parametrize("kit_name, name, enable", [
    ("sky130_fd_sc_hd", "sky130_fd_sc_hd__ebufn_2", "TE_B"),
    ("sky130_fd_sc_hd", "sky130_fd_sc_hd__einvp_1", "!TE"),
    ("sg13g2_stdcell", "sg13g2_ebufn_2", "TE_B"),
])
def test_a_three_state_cell_without_three_state_is_named_as_floating(kit_name, name, enable, tmp_path, capsys):
    work = tmp_path / "work"
    code, out, _ = run(capsys, "states", name, "--descriptions", CASES / "no_entries.toml", "--work", work)
    lines = out.strip().splitlines()
    assert code == 1
    whens = [f"{pin}&{enable}" for pin in ("!A", "A")]
    floats = [line for line in lines if line.startswith(f"output Z floats in {whens[0]} and {whens[1]}: ")]
    assert len(floats) == 1 and f"cells/{kit_name}.toml needs a three_state entry for {name}" in floats[0]
    assert floats[0].endswith(f'("{enable}" is true in exactly those states)')
    assert not [line for line in lines if "output Z" in line and line.startswith("settle check")]

    # the deck is kept, run again where the cache held it
    deck = work / f"{name}.leakage.{kits.load(kit_name).nominal_corner().name}"
    assert lines[-1] == f"decks and logs in {deck}"
    assert (deck / "deck.sp").is_file() and "Total analysis time" in (deck / "deck.log").read_text()


# ------------------------------------------------------------------
# a flip-flop output that follows no stored bit
# ------------------------------------------------------------------

def made_up_flop():
    return states.Flop("CLK", "Q", "D", storage=(("nokit_node", 1, ""),))


def flop_rows(flop, broken, end_moved):
    """Rows of every state with Q and the node at the stored bit, but Q wrong in the broken states, whose
    transient ends at the stored level and moves end_moved volts by the operating point."""
    rows = []
    for state in flop.states(["CLK", "D"]):
        bit = state.levels["Q"]
        wrong = state.when in broken
        op = (1 - bit if wrong else bit) * VDD
        end = op + end_moved if wrong else op
        rows.append(leakage.StateResult(state, {"Q": op}, {}, 0.0, 0.0, nodes={"nokit_node": op},
                                        ends=[("stored", {"Q": end, "nokit_node": end})], deck="nokit_cell.leakage"))
    return rows


def bits_of(rows):
    return {"Q": tuple(int(row.outputs["Q"] > VDD / 2) for row in rows)}


def test_the_state_that_breaks_the_stored_bit_is_named_with_its_levels():
    flop = made_up_flop()
    rows = flop_rows(flop, ("CLK&D&Q",), VDD)
    with pytest.raises(spice.DeckError) as raised:
        leakage.stored_functions(flop, rows, bits_of(rows), "nokit_cell", VDD)
    text = str(raised.value)
    assert "output Q of nokit_cell follows neither the stored bit nor its inverse" in text
    assert "not at the stored bit in CLK&D&Q." in text
    assert "state CLK&D&Q (deck nokit_cell.leakage): Q 1.8000 V and 0.0000 V, nokit_node 1.8000 V and 0.0000 V" in text
    assert "missing from the storage list" in text


def test_the_nearer_function_decides_which_states_are_named_in_either_order():
    flop = made_up_flop()
    every = [state.when for state in flop.states(["CLK", "D"])]
    few, many = every[:3], every[3:]
    for broken, named, relation in ((few, few, "the stored bit"), (many, few, "the inverse of the stored bit")):
        rows = flop_rows(flop, broken, 0.0)
        with pytest.raises(spice.DeckError) as raised:
            leakage.stored_functions(flop, rows, bits_of(rows), "nokit_cell", VDD)
        assert f"not at {relation} in {', '.join(named[:-1])} and {named[-1]}." in str(raised.value)


def test_a_tie_names_the_states_that_break_the_stored_bit():
    flop = made_up_flop()
    every = [state.when for state in flop.states(["CLK", "D"])]
    rows = flop_rows(flop, every[:4], 0.0)
    with pytest.raises(spice.DeckError) as raised:
        leakage.stored_functions(flop, rows, bits_of(rows), "nokit_cell", VDD)
    assert "not at the stored bit in" in str(raised.value)


def test_the_storage_hint_just_past_and_just_inside_a_tenth_of_the_supply():
    flop = made_up_flop()
    for moved, hinted in ((0.18 * 1.01, True), (0.18 * 0.99, False)):
        rows = flop_rows(flop, ("CLK&D&Q",), moved)
        with pytest.raises(spice.DeckError) as raised:
            leakage.stored_functions(flop, rows, bits_of(rows), "nokit_cell", VDD)
        assert ("missing from the storage list" in str(raised.value)) == hinted


def test_rows_without_levels_still_name_the_state():
    flop = made_up_flop()
    rows = [leakage.StateResult(state, {}, {}, 0.0, 0.0) for state in flop.states(["CLK", "D"])]
    with pytest.raises(spice.DeckError) as raised:
        leakage.stored_functions(flop, rows, {"Q": (0,) * len(rows)})
    assert "Q not measured and not measured" in str(raised.value)


def test_dfxtp_without_its_master_nodes_names_the_states_and_keeps_its_decks(tmp_path, capsys):
    work = tmp_path / "work"
    code, _, error = run(capsys, "states", "sky130_fd_sc_hd__dfxtp_1", "--descriptions",
                         CASES / "dfxtp_slave_only_hd.toml", "--work", work)
    assert code == 1 and len(error) == 1
    text = error[0]
    assert "output Q of sky130_fd_sc_hd__dfxtp_1 follows neither the stored bit nor its inverse" in text
    assert "not at the stored bit in CLK&!D&Q and CLK&D&Q." in text
    assert re.search(r"state CLK&D&Q \(deck [^)]+\): Q 1\.\d{4} V and 0\.\d{4} V, a_891_413# 1\.\d{4} V and "
                     r"0\.\d{4} V, a_1059_315# 0\.\d{4} V and 1\.\d{4} V", text)
    decks = sorted(work.iterdir())
    assert len(decks) == 2 and text.endswith(f"decks and logs in {decks[0]}, {decks[1]}")
    assert all((deck / "deck.sp").is_file() and (deck / "deck.log").is_file() for deck in decks)


# ------------------------------------------------------------------
# progress of the constraint searches
# ------------------------------------------------------------------

LINE = re.compile(r"^(constraint|pulse-round\d+) step (\d+) of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80: "
                  r"(\d+) searches open, (\d+) probes, (.+)$")


def searched_with_a_fake_ngspice(monkeypatch, progress, failing_step=None):
    """constraint_tables of dfxtp_1 on a two-point grid, every probe captured from 150 ps on. Returns the
    (searches, probes) of each step run."""
    from instateleak.liberty import header as headers

    kit = kits.load("sky130_fd_sc_hd")
    corner = kit.corner("tt", 25)
    cell = characterise.with_flop(netlist.read(kit, "sky130_fd_sc_hd__dfxtp_1"),
                                  characterise.descriptions(kit)["sky130_fd_sc_hd__dfxtp_1"])
    made_decks, steps = {}, []
    real_decks = constraints.decks

    def recorded(kit, cell, corner, header, probes, name="constraint", parts=1):
        made = real_decks(kit, cell, corner, header, probes, name, parts)
        for deck, rows in made:
            made_decks[deck.name] = (probes, rows)
        return made

    def fake_run(decks, work, cache=None, jobs=None, keep_going=False, progress=None):
        results = []
        for deck in decks:
            probes, rows = made_decks[deck.name]
            steps.append((len({point for point, _ in probes}), len(probes)))
            if len(steps) == failing_step:
                results.append(spice.DeckError(f"deck {deck.name}: ngspice exited with 1"))
                continue
            values = {"cpu_seconds": 2.0}
            for index, bit, _ in rows:
                captured = probes[index][1] >= 150e-12
                values.update({f"c{index}_end": (bit if captured else 1 - bit) * VDD,
                               f"c{index}_clock_to_q": 100e-12, f"c{index}_points": 100.0})
            results.append(spice.Results(deck.name, values))
        return results

    monkeypatch.setattr(constraints, "decks", recorded)
    monkeypatch.setattr(spice, "run", fake_run)
    slews = [0.05e-9, 0.4e-9]
    plan = SimpleNamespace(kit=kit, corner=corner, header=headers.read(kit, corner), usage=[],
                           constraint_grids={cell.name: (slews, slews)}, constraint_worst={},
                           constraint_kinds=(constraints.SETUP, constraints.PULSE))
    return characterise.constraint_tables, (plan, cell, Path("nokit_work"), None, progress), steps


def test_every_search_step_prints_one_line(monkeypatch, capsys):
    tables, arguments, steps = searched_with_a_fake_ngspice(monkeypatch, spice.Progress())
    values, failed, pulses = tables(*arguments)
    lines = capsys.readouterr().err.strip().splitlines()
    assert not failed and values and pulses
    assert len(steps) > 10 and len(lines) == len(steps)
    found = [LINE.match(line) for line in lines]
    assert all(found), lines
    assert [(int(match[3]), int(match[4])) for match in found] == steps
    assert all(match[5] == "2.0 s CPU" for match in found)
    assert any(match[1].startswith("pulse-round") for match in found)
    numbers = {}
    for match in found:
        numbers.setdefault(match[1], []).append(int(match[2]))
    assert all(sequence == list(range(1, len(sequence) + 1)) for sequence in numbers.values())


def test_quiet_silences_the_step_lines(monkeypatch, capsys):
    tables, arguments, steps = searched_with_a_fake_ngspice(monkeypatch, spice.Progress(quiet=True))
    tables(*arguments)
    assert steps and capsys.readouterr().err == ""


def test_a_failed_step_prints_its_line_and_stops(monkeypatch, capsys):
    tables, arguments, steps = searched_with_a_fake_ngspice(monkeypatch, spice.Progress(), failing_step=3)
    with pytest.raises(spice.DeckError):
        tables(*arguments)
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == len(steps) == 3 and lines[-1].endswith(", failed")


# ------------------------------------------------------------------
# a cell left out at one corner
# ------------------------------------------------------------------

def test_a_cell_is_left_out_at_the_corners_its_description_names_with_the_reason():
    hd_ci = ROOT / "cells" / "hd_ci.txt"
    cool = characterise.plan("sky130_fd_sc_hd", "tt", 25, hd_ci, ROOT / "build" / "nokit_plan")
    hot = characterise.plan("sky130_fd_sc_hd", "tt", 125, hd_ci, ROOT / "build" / "nokit_plan")
    assert "leakage median past 50 %" in cool.left_out["sky130_fd_sc_hd__dfxtp_1"]
    assert "sky130_fd_sc_hd__dfxtp_1" not in hot.left_out
    assert "sky130_fd_sc_hd__dfxtp_1" in {cell.name for cell in hot.cells}


def test_an_edge_left_out_by_the_description_names_a_pin_of_the_cell(tmp_path):
    cell_list = tmp_path / "cells.txt"
    cell_list.write_text("sky130_fd_sc_hd__ebufn_2\n")
    with pytest.raises(kits.InputError, match="leaves out three_state_enable OE Z rise, but OE is not an input"):
        characterise.plan("sky130_fd_sc_hd", "tt", 25, cell_list, tmp_path / "out",
                          described=CASES / "tables_left_out_pin_hd.toml")


def test_the_description_leaves_an_edge_out_at_its_corners_alone():
    sg13_ci = ROOT / "cells" / "sg13_ci.txt"
    cool = characterise.plan("sg13g2_stdcell", "typ", 25, sg13_ci, ROOT / "build" / "nokit_plan_sg13")
    left = cool.described_left_out["sg13g2_ebufn_2"]
    assert set(left) == {("three_state_enable", "TE_B", "Z", "rise")}
    assert all(reason.startswith("tool:") for reason in left.values())
    other = characterise.plan("sg13g2_stdcell", "typ", 85, sg13_ci, ROOT / "build" / "nokit_plan_sg13")
    assert other.described_left_out["sg13g2_ebufn_2"] == {}
