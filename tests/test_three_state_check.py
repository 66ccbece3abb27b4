# ------------------------------------------------------------------
# test_three_state_check.py: enable and disable tables off the grid
# ------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from instateleak.checks import three_state
from instateleak.measure import delay, tables

CASES = Path(__file__).resolve().parent / "cases" / "three_state"
CELL = "nokit_ebufn_2"
CORNER = "tt_025C_1v80"
SLEWS = [0.01e-9, 0.1e-9, 1e-9]
LOADS = [0.001e-12, 0.01e-12, 0.1e-12]
LABELS = ["three_state_enable TE_B Z cell_rise", "three_state_enable TE_B Z rise_transition",
          "three_state_enable TE_B Z cell_fall", "three_state_enable TE_B Z fall_transition",
          "three_state_disable TE_B Z cell_rise", "three_state_disable TE_B Z cell_fall"]


# ------------------------------------------------------------------
# made-up library and committed grid
# ------------------------------------------------------------------

def folder_with(tmp_path, edit=None, edit_merged=None):
    """A run folder with the cell's own file and the merged library, each perhaps edited."""
    folder = tmp_path / "lib"
    (folder / "cells").mkdir(parents=True)
    shutil.copy(CASES / "run.json", folder / "run.json")
    text = (CASES / f"{CELL}.lib").read_text()
    (folder / "cells" / f"{CELL}.lib").write_text(edit(text) if edit else text)
    (folder / "library.txt").write_text("instateleak_nokit__tt_025C_1v80\n")
    merged = edit(text) if edit else text
    (folder / "instateleak_nokit__tt_025C_1v80.lib").write_text(edit_merged(merged) if edit_merged else merged)
    return folder


def entry(label, slew=0.055e-9, load=0.0055e-12, measured=30e-12, interpolated=30e-12, corner=CORNER):
    return {"table": label, "corner": corner, "slew": slew, "load": load, "measured": measured,
            "interpolated": interpolated}


def described(worst=None):
    grid = delay.Grid(list(SLEWS), list(LOADS), 3000.0, 8000.0)
    worst = [entry(label) for label in LABELS] if worst is None else worst
    committed = {kind: (grid, [item for item in worst if item["table"].startswith(name)])
                 for kind, name in ((delay.ENABLE, "three_state_enable"), (delay.DISABLE, "three_state_disable"))}
    return {"_committed": committed}


def patched(monkeypatch, committed):
    monkeypatch.setattr(three_state.characterise, "three_state_grid_of",
                        lambda table, name: committed if name == CELL else None)


def simulated_as_written(offsets=None):
    """A stand-in for ngspice that gives the written value at each point plus an offset of its own."""
    offsets = offsets or {}

    def simulate(library, written, wanted, work):
        return {(item.label, slew, load): item.at(slew, load) + offsets.get((item.label, where), 0.0)
                for item, where, slew, load in wanted}
    return simulate


def run_check(monkeypatch, folder, simulate, worst=None):
    table = described(worst)
    patched(monkeypatch, table["_committed"])
    return three_state.check(folder, simulate, described=table)


def run_check_leaving(monkeypatch, folder, edges):
    """The check with the cell descriptions leaving the given edges out at CORNER."""
    table = described()
    table[CELL] = {"tables_left_out": {CORNER: {edge: "tool: a reason" for edge in edges}}}
    patched(monkeypatch, table["_committed"])
    return three_state.check(folder, simulated_as_written(), described=table)


def run_check_with(monkeypatch, folder, committed):
    patched(monkeypatch, committed)
    return three_state.check(folder, simulated_as_written(), described={})


# ------------------------------------------------------------------
# the bound
# ------------------------------------------------------------------

def one_check(simulated, written):
    item = three_state.Table(CELL, "three_state_enable", "TE_B", "Z", "cell_rise", (0.0, 1.0), (0.0, 1.0),
                             ((written, written), (written, written)))
    return three_state.Check(item, three_state.LAST, 0.5, 0.5, simulated)


@pytest.mark.parametrize("simulated", [100e-12, -100e-12])
def test_five_percent_just_inside_and_just_past(simulated):
    allowed = 0.05 * abs(simulated)
    assert one_check(simulated, simulated + allowed * 0.999).passed
    assert not one_check(simulated, simulated + allowed * 1.001).passed
    assert not one_check(simulated, simulated - allowed * 1.001).passed


def test_two_picoseconds_just_inside_and_just_past_near_zero():
    assert one_check(1e-12, 1e-12 + 1.999e-12).passed
    assert not one_check(1e-12, 1e-12 + 2.001e-12).passed
    assert not one_check(0.0, 2.001e-12).passed


def test_a_value_that_is_not_finite_fails():
    assert not one_check(float("nan"), 10e-12).passed
    assert not one_check(10e-12, float("inf")).passed


def test_the_worst_point_in_both_orders():
    small, large = one_check(100e-12, 101e-12), one_check(100e-12, 104e-12)
    assert three_state.worst_of([small, large]) is large
    assert three_state.worst_of([large, small]) is large
    with pytest.raises(three_state.CheckError):
        three_state.worst_of([])


# ------------------------------------------------------------------
# a library folder
# ------------------------------------------------------------------

def test_tables_as_written_pass(monkeypatch, tmp_path):
    assert run_check(monkeypatch, folder_with(tmp_path), simulated_as_written()) == []


def test_every_table_is_judged_at_two_points(monkeypatch, tmp_path):
    seen = []

    def simulate(library, written, wanted, work):
        seen.extend((item.label, where) for item, where, _, _ in wanted)
        return simulated_as_written()(library, written, wanted, work)
    assert run_check(monkeypatch, folder_with(tmp_path), simulate) == []
    assert sorted(seen) == sorted((label, where) for label in LABELS
                                  for where in (three_state.WORST, three_state.LAST))


@pytest.mark.parametrize("failing", [three_state.WORST, three_state.LAST])
def test_a_miss_at_either_point_fails_and_is_named(monkeypatch, tmp_path, failing):
    label = "three_state_disable TE_B Z cell_fall"
    offsets = {(label, failing): 5e-12, (label, ({three_state.WORST, three_state.LAST} - {failing}).pop()): 1e-12}
    failures = run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(offsets))
    assert len(failures) == 1
    assert label in failures[0] and f"at its {failing}" in failures[0]


def test_the_last_interval_is_its_centre_on_both_axes(monkeypatch, tmp_path):
    found = {}

    def simulate(library, written, wanted, work):
        found.update({(item.label, where): (slew, load) for item, where, slew, load in wanted})
        return simulated_as_written()(library, written, wanted, work)
    run_check(monkeypatch, folder_with(tmp_path), simulate)
    assert found[LABELS[0], three_state.LAST] == pytest.approx(((0.1e-9 + 1e-9) / 2, (0.01e-12 + 0.1e-12) / 2))
    assert found[LABELS[0], three_state.WORST] == pytest.approx((0.055e-9, 0.0055e-12))


def test_a_missing_simulated_value_fails(monkeypatch, tmp_path):
    def simulate(library, written, wanted, work):
        values = simulated_as_written()(library, written, wanted, work)
        values.pop(next(iter(values)))
        return values
    assert run_check(monkeypatch, folder_with(tmp_path), simulate)


def test_a_failed_simulation_fails(monkeypatch, tmp_path):
    def simulate(library, written, wanted, work):
        raise three_state.spice.DeckError("deck nokit: ngspice exited with 1")
    failures = run_check(monkeypatch, folder_with(tmp_path), simulate)
    assert failures and "ngspice exited" in failures[0]


# ------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------

def test_a_library_without_three_state_tables_fails(monkeypatch, tmp_path):
    folder = folder_with(tmp_path, lambda text: text.replace("three_state_enable", "combinational")
                         .replace("three_state_disable", "combinational"))
    failures = run_check(monkeypatch, folder, simulated_as_written())
    assert failures and "no three-state" in failures[0]


def test_a_table_that_refine_kept_but_the_library_lacks_fails(monkeypatch, tmp_path):
    def without_disable_fall(text):
        start = text.index("        cell_fall (delay_3x3)", text.index("three_state_disable"))
        end = text.index("        fall_transition (scalar)", start)
        return text[:start] + text[end:]
    failures = run_check(monkeypatch, folder_with(tmp_path, without_disable_fall), simulated_as_written())
    assert failures and "does not hold it" in failures[0]


def test_a_table_that_refine_found_past_the_bound_must_be_left_out(monkeypatch, tmp_path):
    worst = [entry(label) for label in LABELS]
    worst[-1] = entry(LABELS[-1], measured=31e-12, interpolated=35e-12)
    failures = run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst)
    assert failures and "must leave it out" in failures[0]


def without_enable_rise(text):
    start = text.index("        cell_rise (delay_3x3)", text.index("three_state_enable"))
    end = text.index("        cell_fall (delay_3x3)", start)
    return text[:start] + text[end:]


def test_an_edge_that_the_descriptions_leave_out_passes_when_it_is_absent(monkeypatch, tmp_path):
    assert "rise_transition" in (CASES / f"{CELL}.lib").read_text().split("three_state_disable")[0]
    folder = folder_with(tmp_path, lambda text: without_enable_rise(text))
    assert run_check_leaving(monkeypatch, folder, ["three_state_enable TE_B Z rise"]) == []
    assert run_check(monkeypatch, folder_with(tmp_path / "kept", without_enable_rise), simulated_as_written())


def test_an_edge_that_the_descriptions_leave_out_fails_when_it_is_held(monkeypatch, tmp_path):
    failures = run_check_leaving(monkeypatch, folder_with(tmp_path), ["three_state_enable TE_B Z rise"])
    assert failures and "the cell descriptions leave its edge out" in failures[0]


def test_a_table_without_its_committed_midpoint_fails(monkeypatch, tmp_path):
    worst = [entry(label) for label in LABELS[:-1]]
    failures = run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst)
    assert failures and "refine committed no worst point of it" in failures[0]


def test_a_table_off_the_committed_grid_fails(monkeypatch, tmp_path):
    folder = folder_with(tmp_path, lambda text: text.replace('index_1 ("0.01, 0.1, 1")', 'index_1 ("0.01, 0.2, 1")', 1))
    failures = run_check(monkeypatch, folder, simulated_as_written())
    assert failures and "not the committed three_state_enable grid" in failures[0]


def test_no_committed_grid_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(three_state.characterise, "three_state_grid_of", lambda table, name: None)
    failures = three_state.check(folder_with(tmp_path), simulated_as_written(), described={})
    assert failures and "no enable or disable grid committed" in failures[0]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace('"0.020, 0.040, 0.200"', '"0.020, 0.0x0, 0.200"'),
    lambda text: text.replace('"0.020, 0.040, 0.200"', '"0.020, 0.040"'),
    lambda text: text.replace("cell (nokit_ebufn_2) {", "cell (nokit_ebufn_2) {{"),
], ids=["value", "row", "brace"])
def test_a_garbled_table_fails(monkeypatch, tmp_path, garble):
    assert run_check(monkeypatch, folder_with(tmp_path, garble), simulated_as_written())


def test_a_garbled_committed_name_fails(monkeypatch, tmp_path):
    worst = [entry(label) for label in LABELS] + [entry("three_state_enable TE_B Z")]
    assert run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst)


def test_a_missing_folder_fails(tmp_path):
    assert three_state.main([str(tmp_path / "absent")]) == 1


def test_the_command_passes_and_fails(monkeypatch, tmp_path, capsys):
    table = described()
    patched(monkeypatch, table["_committed"])
    folder = folder_with(tmp_path)
    assert three_state.main([str(folder)], simulated_as_written(), table) == 0
    assert capsys.readouterr().out.rstrip().endswith("three-state: PASS")
    offsets = {(LABELS[0], three_state.LAST): 0.2e-9}
    assert three_state.main([str(folder)], simulated_as_written(offsets), table) == 1
    assert capsys.readouterr().out.rstrip().endswith("three-state: FAIL")


def test_the_bound_is_the_accuracy_bound():
    assert (tables.BOUND_PERCENT, tables.BOUND_SECONDS) == (5.0, 2e-12)


# ------------------------------------------------------------------
# what the function gives, and where refine did not go
# ------------------------------------------------------------------

def without_enable_fall(text):
    start = text.index("        cell_fall (delay_3x3)")
    end = text.index("      }\n      timing () {", start)
    return text[:start] + text[end:]


def test_a_table_that_both_the_library_and_refine_lack_fails(monkeypatch, tmp_path):
    worst = [entry(label) for label in LABELS if "enable TE_B Z cell_fall" not in label
             and "enable TE_B Z fall_transition" not in label]
    failures = run_check(monkeypatch, folder_with(tmp_path, without_enable_fall), simulated_as_written(), worst)
    assert failures and "three_state_enable TE_B Z cell_fall" in failures[0]
    assert "refine committed no worst point of it" in failures[0]


@pytest.mark.parametrize("slew, load", [(0.1e-9, 0.01e-12), (0.01e-9, 0.001e-12), (2e-9, 0.0055e-12)])
def test_a_committed_point_on_the_grid_or_outside_it_fails(monkeypatch, tmp_path, slew, load):
    worst = [entry(label) for label in LABELS]
    worst[0] = entry(LABELS[0], slew=slew, load=load)
    failures = run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst)
    assert failures and "does not lie between grid points" in failures[0]


def test_a_point_between_on_one_axis_only_is_taken(monkeypatch, tmp_path):
    worst = [entry(label) for label in LABELS]
    worst[0] = entry(LABELS[0], slew=0.055e-9, load=0.01e-12)
    assert run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst) == []


def test_a_merged_library_that_differs_fails(monkeypatch, tmp_path):
    folder = folder_with(tmp_path, edit_merged=lambda text: text.replace('"0.020, 0.040, 0.200"',
                                                                         '"0.020, 0.041, 0.200"'))
    failures = run_check(monkeypatch, folder, simulated_as_written())
    assert failures and "differ from those of the per-cell files" in failures[0]


def test_a_missing_merged_library_fails(monkeypatch, tmp_path):
    folder = folder_with(tmp_path)
    (folder / "instateleak_nokit__tt_025C_1v80.lib").unlink()
    assert run_check(monkeypatch, folder, simulated_as_written())


def test_a_corner_that_refine_did_not_visit_fails_with_its_name(monkeypatch, tmp_path):
    worst = [entry(label, corner="tt_125C_1v80") for label in LABELS]
    failures = run_check(monkeypatch, folder_with(tmp_path), simulated_as_written(), worst)
    assert failures and "refine committed no worst point at tt_025C_1v80 (it visited tt_125C_1v80)" in failures[0]


def test_a_table_against_the_grid_of_its_own_kind(monkeypatch, tmp_path):
    grid = delay.Grid(list(SLEWS), list(LOADS), 3000.0, 8000.0)
    other = delay.Grid([0.01e-9, 0.2e-9, 1e-9], list(LOADS), 3000.0, 8000.0)
    worst = [entry(label) for label in LABELS]
    enable = [item for item in worst if "enable" in item["table"]]
    disable = [item for item in worst if "disable" in item["table"]]
    failures = run_check_with(monkeypatch, folder_with(tmp_path), {delay.ENABLE: (grid, enable),
                                                                   delay.DISABLE: (other, disable)})
    assert failures and "not the committed three_state_disable grid" in failures[0]

