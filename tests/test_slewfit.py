# ------------------------------------------------------------------
# test_slewfit.py: two-point fit of setup and hold on clock slew
# ------------------------------------------------------------------
import csv

import pytest

from instateleak import cli
from instateleak.liberty import writer
from instateleak.reports import slewfit
from instateleak.reports.slewfit import Fitted, SlewfitError

from test_constraint_check import NAME, NS, PS, write_library

CLOCKS = [0.01 * NS, 0.1 * NS, 0.5 * NS, 1.5 * NS]
DATAS  = [0.02 * NS, 0.8 * NS]
# columns: data 0.02 ns, 0.8 ns; the line through the ends of the first column is 20 + 40 (s - 0.01) / 1.49
SETUP  = [[20 * PS, 60 * PS], [25 * PS, 70 * PS], [36 * PS, 90 * PS], [60 * PS, 150 * PS]]
HOLD   = [[-5 * PS, 8 * PS], [-4 * PS, 9.99 * PS], [-2 * PS, 10.01 * PS], [3 * PS, 14 * PS]]


def groups(setup=SETUP, hold=HOLD, clocks=CLOCKS):
    return [writer.ConstraintGroup("D", "CLK", "setup_rising", clocks, DATAS, setup, setup),
            writer.ConstraintGroup("D", "CLK", "hold_rising", clocks, DATAS, hold, hold)]


# ------------------------------------------------------------------
# the fit
# ------------------------------------------------------------------

def test_line_through_two_points_against_a_hand_calculation():
    # through (0.01 ns, 20 ps) and (1.5 ns, 60 ps), at 0.5 ns: 20 + 40 * 0.49 / 1.49 = 33.154 ps
    assert slewfit.line((0.01 * NS, 20 * PS), (1.5 * NS, 60 * PS), 0.5 * NS) == pytest.approx(33.1544 * PS, rel=1e-5)


def test_fitted_interior_points_of_a_table():
    everything = slewfit.fitted(NAME, "D", "setup", "rise", CLOCKS, DATAS, SETUP)
    assert [(point.clock_slew, point.fit) for point in everything if point.end] == [
        (CLOCKS[0], SETUP[0][0]), (CLOCKS[-1], SETUP[-1][0]), (CLOCKS[0], SETUP[0][1]), (CLOCKS[-1], SETUP[-1][1])]
    points = slewfit.interior(everything)
    assert [(point.data_slew, point.clock_slew) for point in points] == [
        (DATAS[0], CLOCKS[1]), (DATAS[0], CLOCKS[2]), (DATAS[1], CLOCKS[1]), (DATAS[1], CLOCKS[2])]
    at_half = points[1]
    assert at_half.fit == pytest.approx(33.1544 * PS, rel=1e-5)
    assert at_half.relative == pytest.approx(abs(33.1544 - 36) / 36, rel=1e-4)
    assert at_half.absolute == pytest.approx(2.8456 * PS, rel=1e-4)


def test_a_table_with_too_few_clock_slews_fails():
    with pytest.raises(SlewfitError, match="no interior point"):
        slewfit.fitted(NAME, "D", "setup", "rise", CLOCKS[:2], DATAS, SETUP[:2])


def test_two_equal_slews_give_no_line():
    with pytest.raises(SlewfitError, match="distinct"):
        slewfit.line((1 * NS, 1.0), (1 * NS, 2.0), 1 * NS)


@pytest.mark.parametrize("measured, small", [(9.99 * PS, True), (10.01 * PS, False), (-9.99 * PS, True),
                                             (-10.01 * PS, False)])
def test_a_point_under_ten_picoseconds_is_judged_by_its_absolute_error(measured, small):
    point = Fitted(NAME, "D", "hold", "rise", DATAS[0], CLOCKS[1], measured, measured + 1 * PS)
    assert point.small is small
    assert (point.relative is None) is small
    assert point.absolute == pytest.approx(1 * PS)


def point(error, measured=100 * PS, pin="D"):
    return Fitted(NAME, pin, "setup", "rise", DATAS[0], CLOCKS[1], measured, measured * (1 + error))


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_error_is_picked_in_either_order(order):
    low, high = point(0.02, pin="A"), point(0.07, pin="B")
    found = slewfit.summary([low, high] if order == 0 else [high, low])
    assert found.largest is high
    assert found.mean == pytest.approx(0.045)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_absolute_error_under_ten_picoseconds_is_picked_in_either_order(order):
    small_low = Fitted(NAME, "A", "hold", "rise", DATAS[0], CLOCKS[1], 5 * PS, 6 * PS)
    small_high = Fitted(NAME, "B", "hold", "rise", DATAS[0], CLOCKS[1], 5 * PS, 8 * PS)
    found = slewfit.summary([point(0.01), small_low, small_high] if order == 0 else [small_high, small_low,
                                                                                        point(0.01)])
    assert found.largest_small is small_high and found.small == 2 and found.counted == 1
    assert found.mean == pytest.approx(0.01)


# ------------------------------------------------------------------
# written libraries
# ------------------------------------------------------------------

def test_a_written_library_is_fitted_and_reported(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups())
    code = cli.main(["slewfit", str(folder)])
    output = capsys.readouterr().out
    assert code == 0, output
    rows = list(csv.DictReader(open(folder / "slewfit" / "slewfit.csv")))
    # two kinds, two edges, two data slews, four clock slews of which two are the ends
    assert len(rows) == 32 and sum(row["judged_by"] == "end" for row in rows) == 16
    hold_small = [row for row in rows if row["kind"] == "hold" and row["judged_by"] == "absolute"]
    assert {row["measured_ps"] for row in hold_small} == {"-4.0000", "-2.0000", "9.9900"}
    assert (folder / "slewfit" / f"{NAME}.png").is_file()
    # setup at 0.1 ns clock, 0.02 ns data: fit 20 + 40 * 0.09 / 1.49 = 22.416 ps against 25 ps, 10.34 %
    assert "largest error 10.34 % (2.58 ps) at sky130_fd_sc_hd__dfxtp_1 D setup" in output
    assert "the document's: largest, 0.8 um 14 %, largest, 0.6 um 15 %, mean 2.5 %" in output


def test_a_flip_flop_without_a_hold_table_fails(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups()[:1])
    assert cli.main(["slewfit", str(folder)]) == 2
    assert "D has no hold rise table" in capsys.readouterr().err


def test_a_garbled_value_fails(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups())
    path = folder / "cells" / f"{NAME}.lib"
    text = path.read_text()
    start = text.index("values (", text.index("rise_constraint"))
    path.write_text(text[:start] + 'values ("0.02x, ' + text[start + len('values ("'):])
    assert cli.main(["slewfit", str(folder)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_a_table_with_one_clock_slew_fails(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups(setup=SETUP[:1], hold=HOLD[:1], clocks=CLOCKS[:1]))
    assert cli.main(["slewfit", str(folder)]) == 2
    assert "two or more increasing slews" in capsys.readouterr().err


def test_a_missing_folder_fails(tmp_path, capsys):
    assert cli.main(["slewfit", str(tmp_path / "none")]) == 2
    assert "missing" in capsys.readouterr().err


def test_no_folder_and_no_fresh_cell_fails(capsys):
    assert cli.main(["slewfit"]) == 2
    assert "run folders" in capsys.readouterr().err


def left_out_run(folder, names):
    import json
    run = json.loads((folder / "run.json").read_text())
    run["cells"] = {NAME: {"constraints_left_out": {name: "left out: misses 5 % or 2 ps between grid points (made up "
                                                          "for the test)" for name in names}}}
    (folder / "run.json").write_text(json.dumps(run))


def test_tables_that_run_left_out_are_named_and_not_fitted(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups()[:1])
    left_out_run(folder, ["hold D rise", "hold D fall"])
    assert cli.main(["slewfit", str(folder)]) == 0
    output = capsys.readouterr().out
    assert f"not fitted, left out of the library by run: {NAME} hold D rise" in output
    assert f"not fitted, left out of the library by run: {NAME} hold D fall" in output
    assert "8 interior points judged by relative error" in output


def test_one_left_out_table_does_not_excuse_another(tmp_path, capsys):
    folder = write_library(tmp_path / "lib", groups()[:1])
    left_out_run(folder, ["hold D rise"])
    assert cli.main(["slewfit", str(folder)]) == 2
    assert "D has no hold fall table" in capsys.readouterr().err
