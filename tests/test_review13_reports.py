# ------------------------------------------------------------------
# test_review13_reports.py: review cases of slewfit, iddq and bridge
# ------------------------------------------------------------------
import csv
import json
import re

import pytest

from instateleak import characterise, cli
from instateleak.liberty import writer
from instateleak.measure import constraints
from instateleak.reports import bridge, iddq, slewfit

from test_constraint_check import NAME, write_library
from test_iddq import HD, PA, write_run
from test_slewfit import CLOCKS, DATAS, HOLD, SETUP

NS    = 1e-9
BUF   = "sky130_fd_sc_hd__buf_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"
STATE = "!A1&!A2&B1"


def verdicts(output, cell):
    """The lowest and highest verdicts of a cell in the printed comparison of two temperatures."""
    for line in output.splitlines():
        items = re.split(r"\s{2,}", line.strip())
        if items[0] == cell and len(items) == 3 and not items[1][0].isdigit():
            return items[1:]
    raise AssertionError(f"no verdict row of {cell} in:\n{output}")


# ------------------------------------------------------------------
# slewfit
# ------------------------------------------------------------------

def test_a_missing_fall_table_of_one_kind_fails(tmp_path, capsys):
    groups = [writer.ConstraintGroup("D", "CLK", "setup_rising", CLOCKS, DATAS, SETUP, SETUP),
              writer.ConstraintGroup("D", "CLK", "hold_rising", CLOCKS, DATAS, HOLD, None)]
    folder = write_library(tmp_path / "lib", groups)
    assert cli.main(["slewfit", str(folder)]) == 2
    assert "hold" in capsys.readouterr().err


def test_the_csv_holds_the_ends_of_each_line(tmp_path):
    folder = write_library(tmp_path / "lib", [
        writer.ConstraintGroup("D", "CLK", "setup_rising", CLOCKS, DATAS, SETUP, SETUP),
        writer.ConstraintGroup("D", "CLK", "hold_rising", CLOCKS, DATAS, HOLD, HOLD)])
    assert cli.main(["slewfit", str(folder)]) == 0
    rows = list(csv.DictReader(open(folder / "slewfit" / "slewfit.csv")))
    clocks = {row["clock_slew_ps"] for row in rows}
    assert {"10.00", "1500.00"} <= clocks, sorted(clocks)


def test_a_measured_value_of_exactly_ten_picoseconds_is_judged_by_its_relative_error():
    point = slewfit.Fitted(NAME, "D", "hold", "rise", DATAS[0], CLOCKS[1], slewfit.SMALL, 2 * slewfit.SMALL)
    assert not point.small and point.relative == pytest.approx(1.0)


def test_the_fresh_fit_searches_the_document_slews_at_one_data_slew(tmp_path, monkeypatch, capsys):
    # The search is replaced by a made-up answer, 40 ps + 20 ps/ns of clock slew, 3 ps, 5 ps and 7 ps more
    # at 0.5 ns, 1 ns and 2 ns, so that no ngspice runs.
    asked = {}

    def answer(kit, cell, corner, header, tables, runner, **options):
        asked.update(tables)
        made = lambda slew: 40e-12 + 20e-3 * slew + {0.5e-9: 3e-12, 1e-9: 5e-12, 2e-9: 7e-12}.get(slew, 0.0)
        return {key: [[made(row[0].clock_slew)] for row in rows] for key, rows in tables.items()}, {}
    monkeypatch.setattr(constraints, "tabulate", answer)
    points = slewfit.fresh("sky130_fd_sc_hd__sdfxtp_1", "D", out=tmp_path)
    capsys.readouterr()

    assert len(asked) == 4
    for rows in asked.values():
        assert [row[0].clock_slew for row in rows] == pytest.approx([0.2 * NS, 0.5 * NS, 1 * NS, 2 * NS, 3 * NS])
        assert {len(row) for row in rows} == {1}
        assert [row[0].data_slew for row in rows] == pytest.approx([10e-12] * 5)
    assert sorted({point.clock_slew for point in slewfit.interior(points)}) == pytest.approx([0.5 * NS, 1 * NS, 2 * NS])
    for slew, fit, error in ((0.5 * NS, 50e-12, 3e-12), (1 * NS, 60e-12, 5e-12), (2 * NS, 80e-12, 7e-12)):
        chosen = [point for point in points if point.clock_slew == pytest.approx(slew)]
        assert len(chosen) == 4
        assert all(point.fit == pytest.approx(fit) and point.absolute == pytest.approx(error) for point in chosen)


# ------------------------------------------------------------------
# iddq
# ------------------------------------------------------------------

def test_states_within_the_solver_digits_do_not_move(tmp_path, capsys):
    cold = write_run(tmp_path / "hd_tt_025", {BUF: [("!A", {"VPWR": 0.0824774 * PA, "VPB": 1.46796 * PA}),
                                                    ("A", {"VPWR": 0.0824766 * PA, "VPB": 1.46799 * PA})]})
    hot = write_run(tmp_path / "hd_tt_125", {BUF: [("!A", {"VPWR": 49.212 * PA, "VPB": 1.46821 * PA}),
                                                   ("A", {"VPWR": 49.2119 * PA, "VPB": 1.46824 * PA})]}, temp=125.0)
    assert iddq.command([cold, hot]) == 0
    found = verdicts(capsys.readouterr().out, BUF)
    assert not any(verdict.startswith("moves") for verdict in found), found


def test_folders_of_two_processes_are_not_paired(tmp_path, capsys):
    states = [("!A&!B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA})]
    cold = write_run(tmp_path / "hd_tt_025", {"sky130_fd_sc_hd__nand2_1": states})
    hot = write_run(tmp_path / "hd_ff_125", {"sky130_fd_sc_hd__nand2_1": states}, temp=125.0)
    run = json.loads((hot / "run.json").read_text())
    run["corner"]["process"] = "ff"
    run["corner"]["name"] = "ff_125C_1v80"
    (hot / "run.json").write_text(json.dumps(run))
    assert iddq.command([cold, hot]) == 0
    assert " against " not in capsys.readouterr().out


def test_a_folder_at_100_c_is_not_paired_with_25_c(tmp_path, capsys):
    states = [("!A&!B", {"VPWR": 20 * PA}), ("A&B", {"VPWR": 60 * PA})]
    cold = write_run(tmp_path / "hd_tt_025", {"sky130_fd_sc_hd__nand2_1": states})
    warm = write_run(tmp_path / "hd_tt_100", {"sky130_fd_sc_hd__nand2_1": states}, temp=100.0)
    assert iddq.command([cold, warm]) == 0
    assert " against " not in capsys.readouterr().out


# ------------------------------------------------------------------
# bridge
# ------------------------------------------------------------------

def test_the_smallest_set_is_exact_where_the_widest_state_misleads():
    # State 0 detects four bridges, states 1 and 2 three each; {1, 2} covers all six, while a greedy cover
    # takes state 0 first and needs three states.
    detecting = {"M1": [0, 1], "M2": [0, 1], "M3": [0, 2], "M4": [0, 2], "M5": [1], "M6": [2]}
    assert bridge.smallest_set(detecting, [0, 1, 2]) == [1, 2]
    assert bridge.smallest_set(dict(reversed(list(detecting.items()))), [0, 1, 2]) == [1, 2]


def test_four_inputs_are_searched_and_five_are_refused():
    assert len(bridge.prepared("sky130_fd_sc_hd__a22oi_1")[1].inputs) == 4
    with pytest.raises(bridge.BridgeError, match="has 5 inputs"):
        bridge.prepared("sky130_fd_sc_hd__a221oi_1")


def test_the_sg13g2_study_detects_every_bridge(tmp_path):
    found = bridge.study("sg13g2_a21oi_1", out=tmp_path, jobs=1)
    assert found.corner.name == "typ_1p20V_25C"
    assert [entry.transistor.name for entry in found.bridged] == ["XN0", "XN2", "XN1", "XP2", "XP1", "XP0"]
    assert found.undetected == []
    assert [state.when for state in found.smallest] == ["!A1&!A2&B1", "!A1&A2&!B1", "A1&!A2&!B1", "A1&A2&!B1"]


def x2_bridge(tmp_path, ohms):
    """Y in volts and the supply current in amperes of a21oi_1 with X2 bridged, in !A1&!A2&B1."""
    found = bridge.study(A21OI, ohms=ohms, transistor="X2", out=tmp_path, jobs=1)
    (entry,) = found.bridged
    number = [state.when for state in found.states].index(STATE)
    return entry.rows[number].outputs["Y"], entry.totals[number]


def divider():
    """The hand divider of test_bridge: X3 610 ohm, X1 and X4 733 ohm together, 1 kohm, 1.8 V."""
    return 1.8 * 610 / (733 + 1e3 + 610), 1.8 / (733 + 1e3 + 610)


@pytest.mark.xfail(strict=True, reason="the hand divider draws 768 uA, the study 230.6 uA (3.33 times less), so the "
                                       "level agrees by the ratio of wrong resistances")
def test_the_hand_divider_current_agrees_with_the_study(tmp_path):
    _, current = x2_bridge(tmp_path, 1e3)
    assert divider()[1] / 1.5 <= current <= divider()[1] * 1.5, f"{current * 1e6:.1f} uA"


@pytest.mark.xfail(strict=True, reason="with a 1 ohm bridge Y is 0.567 V, inside the 0.312 V to 0.703 V that the "
                                       "divider check accepts around 0.469 V")
def test_the_divider_check_rejects_a_bridge_of_one_ohm(tmp_path):
    level, _ = x2_bridge(tmp_path, 1.0)
    assert not divider()[0] / 1.5 <= level <= divider()[0] * 1.5, f"Y {level:.4f} V"
