# ------------------------------------------------------------------
# test_constraint_check.py: setup and hold tables against searches
# ------------------------------------------------------------------
import functools
import json
import re

import pytest

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.checks import constraints as check
from instateleak.liberty import header as headers, writer
from instateleak.measure import constraints
from instateleak.measure.capacitance import PinCapacitance

KIT  = "sky130_fd_sc_hd"
NAME = "sky130_fd_sc_hd__dfxtp_1"
PS   = 1e-12
NS   = 1e-9

CLOCK_SLEWS = [0.01 * NS, 0.1 * NS, 0.5 * NS]
DATA_SLEWS  = [0.02 * NS, 0.2 * NS, 0.8 * NS]
VALUES      = [[10 * PS, 20 * PS, 30 * PS],
               [15 * PS, 40 * PS, 55 * PS],
               [25 * PS, 70 * PS, 100 * PS]]


@functools.lru_cache(maxsize=None)
def parts():
    kit = kits.load(KIT)
    corner = kit.corner("tt", 25.0, 1.8)
    cell = characterise.with_flop(netlist.read(kit, NAME), characterise.descriptions(kit)[NAME])
    return kit, corner, headers.read(kit, corner), cell


def group(kind="setup_rising", rise=VALUES, fall=VALUES, pin="D"):
    return writer.ConstraintGroup(pin, "CLK", kind, CLOCK_SLEWS, DATA_SLEWS, rise, fall)


def write_library(folder, groups, flop=True):
    """A library folder holding dfxtp_1 with made-up figures and the constraint groups given."""
    kit, corner, header, cell = parts()
    capacitance = PinCapacitance(1.7e-15, 1.8e-15, "", "")
    model = writer.CellModel(
        name=NAME, area=20.0, supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs={pin: capacitance for pin in cell.inputs}, outputs={"Q": "IQ"},
        states=[writer.LeakageState("!CLK", 1e-11, {})], flop=cell.flop if flop else None, constraints=groups)
    shapes = {(len(entry.clock_slews), len(entry.data_slews or entry.clock_slews)) for entry in groups}
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / f"{NAME}.lib").write_text(
        writer.library_text(writer.header_text(header, kit, corner, constraint_shapes=shapes),
                            [writer.cell_text(model, header)]))
    (folder / "run.json").write_text(json.dumps({"kit": KIT, "corner": characterise.corner_record(corner)}))
    return folder


def answering(value):
    """A search that gives value(point, start) for every point, and keeps what it was asked."""
    asked = []

    def search(library, name, wanted, work, parts=1):
        asked.extend(wanted)
        return {point: value(point, start) for point, start in wanted}
    search.asked = asked
    return search


def run(capsys, folders, search):
    code = check.main([str(folder) for folder in folders], search=search)
    output = capsys.readouterr().out
    return code, output


# ------------------------------------------------------------------
# interpolation off the grid
# ------------------------------------------------------------------

def test_the_last_interval_midpoint_and_bilinear_against_a_hand_calculation():
    table = check.Table(NAME, "D", "setup_rising", "rise", tuple(CLOCK_SLEWS), tuple(DATA_SLEWS),
                        tuple(map(tuple, VALUES)))
    assert table.slews == pytest.approx((0.3 * NS, 0.5 * NS), rel=1e-12)
    assert table.interpolated == pytest.approx((40 + 70 + 55 + 100) / 4 * PS, rel=1e-12)

    # u = 0.25 along the clock slews, v = 0.75 along the data slews
    hand = 0.75 * 0.25 * 40 + 0.25 * 0.25 * 70 + 0.75 * 0.75 * 55 + 0.25 * 0.75 * 100
    assert table.at(0.2 * NS, 0.65 * NS) == pytest.approx(hand * PS, rel=1e-12)
    assert table.at(0.2 * NS, 0.65 * NS) != pytest.approx(table.at(0.65 * NS, 0.2 * NS), rel=1e-3)


def test_the_written_table_is_searched_at_every_centre_from_its_interpolated_value(tmp_path, capsys):
    search = answering(lambda point, start: start)
    code, output = run(capsys, [write_library(tmp_path, [group()])], search)
    assert code == 0 and output.splitlines()[-1] == "constraints: PASS", output
    assert sorted(point.edge for point, _ in search.asked) == ["fall"] * 4 + ["rise"] * 4
    starts = {(round(point.clock_slew / NS, 6), round(point.data_slew / NS, 6)): start for point, start in search.asked}
    assert set(starts) == {(0.055, 0.11), (0.055, 0.5), (0.3, 0.11), (0.3, 0.5)}
    assert starts[0.3, 0.5] == pytest.approx((40 + 70 + 55 + 100) / 4 * PS, rel=1e-9)
    assert starts[0.055, 0.11] == pytest.approx((10 + 20 + 15 + 40) / 4 * PS, rel=1e-9)
    assert all((point.kind, point.pin) == ("setup", "D") for point, _ in search.asked)
    assert len(re.findall(r"(?m)^sky130_fd_sc_hd__dfxtp_1 +D +setup_rising +(rise|fall) .* PASS$", output)) == 2


@pytest.mark.parametrize("centre", [(0.055, 0.11), (0.3, 0.5), (0.055, 0.5)])
def test_a_miss_at_any_one_centre_fails_and_is_the_row_shown(tmp_path, capsys, centre):
    def value(point, start):
        here = (round(point.clock_slew / NS, 6), round(point.data_slew / NS, 6))
        return start * 1.2 if here == centre else start * 1.01
    code, output = run(capsys, [write_library(tmp_path, [group(fall=None)])], answering(value))
    assert code == 1 and output.splitlines()[-1] == "constraints: FAIL", output
    assert len(re.findall(r"(?m)^FAIL .* is past 5 % or 2 ps$", output)) == 1
    shown = re.search(r"(?m)^sky130_fd_sc_hd__dfxtp_1 +D +setup_rising +rise +(\S+) +(\S+) .* FAIL$", output)
    assert shown and (float(shown[1]), float(shown[2])) == pytest.approx((centre[0] * 1e3, centre[1] * 1e3))


# ------------------------------------------------------------------
# pass rule
# ------------------------------------------------------------------

@pytest.mark.parametrize("written, searched, passed", [
    (100.0, 95.3, True), (100.0, 95.2, False),          # 5 % of the searched value below the table
    (100.0, 105.2, True), (100.0, 105.3, False),        # and above it
    (20.0, 21.9, True), (20.0, 22.1, False),            # 2 ps where 5 % is 1.1 ps
    (20.0, 18.1, True), (20.0, 17.9, False),
])
def test_the_bound_just_inside_and_just_past(written, searched, passed):
    assert check.compare(written * PS, searched * PS).passed is passed


@pytest.mark.parametrize("searched, passed", [(105.2, True), (105.3, False), (95.3, True), (95.2, False)])
def test_a_searched_value_either_side_of_the_bound_sets_the_verdict(tmp_path, capsys, searched, passed):
    flat = [[100 * PS] * 3 for _ in range(3)]
    code, output = run(capsys, [write_library(tmp_path, [group(rise=flat, fall=None)])],
                       answering(lambda point, start: searched * PS))
    assert code == (0 if passed else 1)
    assert output.splitlines()[-1] == f"constraints: {'PASS' if passed else 'FAIL'}"
    if not passed:
        assert "is past 5 % or 2 ps" in output


@pytest.mark.parametrize("order", ["setup first", "hold first"])
def test_one_failing_table_of_two_fails_in_either_order(tmp_path, capsys, order):
    groups = [group("setup_rising", fall=None), group("hold_rising", fall=None)]
    if order == "hold first":
        groups.reverse()
    search = answering(lambda point, start: 2 * start if point.kind == "setup" else start)
    code, output = run(capsys, [write_library(tmp_path, groups)], search)
    assert code == 1 and output.splitlines()[-1] == "constraints: FAIL"
    assert re.search(r"(?m)^FAIL sky130_fd_sc_hd__dfxtp_1 D setup_rising rise at .* is past 5 % or 2 ps$", output)
    assert re.search(r"(?m)^sky130_fd_sc_hd__dfxtp_1 +D +hold_rising .* PASS$", output)


@pytest.mark.parametrize("written, searched, percent, passed", [
    (-105.0, -100.0, 5.0, True), (-105.3, -100.0, 5.3, False),     # a negative hold, the table below it
    (-95.0, -100.0, 5.0, True), (-94.7, -100.0, 5.3, False),       # and above it
])
def test_the_error_of_a_negative_searched_value_is_a_share_of_its_size(written, searched, percent, passed):
    compared = check.compare(written * PS, searched * PS)
    assert compared.percent == pytest.approx(percent, rel=1e-9)
    assert compared.passed is passed


@pytest.mark.parametrize("written, shown, passed", [(-105.0, "5.00", True), (-105.3, "5.30", False)])
def test_a_negative_hold_reports_its_error_as_a_positive_share(tmp_path, capsys, written, shown, passed):
    flat = [[written * PS] * 3 for _ in range(3)]
    code, output = run(capsys, [write_library(tmp_path, [group("hold_rising", rise=flat, fall=None)])],
                       answering(lambda point, start: -100 * PS))
    assert code == (0 if passed else 1)
    row = re.search(r"(?m)^sky130_fd_sc_hd__dfxtp_1 +D +hold_rising +rise +.*$", output).group().split()
    assert row[-5:] == [f"{written:.2f}", "-100.00", f"{abs(written) - 100:.2f}", shown, "PASS" if passed else "FAIL"]
    if not passed:
        assert (f"gives {written:.2f} ps against -100.00 ps searched, {abs(written) - 100:.2f} ps ({shown} %) "
                f"is past 5 % or 2 ps") in output


# ------------------------------------------------------------------
# checks that cannot run
# ------------------------------------------------------------------

def garbled(folder):
    path = folder / "cells" / f"{NAME}.lib"
    path.write_text(path.read_text().replace('0.04, 0.055"', '0.04, 0.055x"', 1))


@pytest.mark.parametrize("case, message", [
    ("missing folder", "hd_tt_025 is missing"),
    ("missing run.json", "run.json is missing"),
    ("garbled value", "cannot read '0.015, 0.04, 0.055x'"),
    ("no constraint table", "no flip-flop constraint tables to check"),
    ("skew_rising", "timing_type skew_rising cannot be searched"),
    ("search error", "search failed: SearchError: no bracket"),
    ("no value", "the search gave no value"),
])
def test_a_check_that_cannot_run_fails(tmp_path, capsys, case, message):
    folder = tmp_path / "hd_tt_025"
    search = answering(lambda point, start: start)
    if case == "missing run.json":
        write_library(folder, [group()])
        (folder / "run.json").unlink()
    elif case == "garbled value":
        garbled(write_library(folder, [group()]))
    elif case == "no constraint table":
        write_library(folder, [])
    elif case == "skew_rising":
        write_library(folder, [group(), group("skew_rising", fall=None)])
    elif case == "search error":
        write_library(folder, [group()])

        def search(library, name, wanted, work, parts=1):
            raise constraints.SearchError("no bracket within 5 ns")
    elif case == "no value":
        write_library(folder, [group()])
        search = lambda library, name, wanted, work, parts=1: {}
    code, output = run(capsys, [folder], search)
    assert code == 1, output
    assert output.splitlines()[-1] == "constraints: FAIL"
    assert message in output


def test_a_pulse_width_is_searched_at_the_midpoint_of_every_interval(tmp_path, capsys):
    # one axis, the clock's own slew: 55 ps and 300 ps are the midpoints, where the rise table gives 27.5 ps and
    # 52.5 ps and the fall table 29 ps and 56 ps
    pulse = writer.ConstraintGroup("CLK", "CLK", "min_pulse_width", CLOCK_SLEWS, None, [20 * PS, 35 * PS, 70 * PS],
                                   [21 * PS, 37 * PS, 75 * PS])
    search = answering(lambda point, start: start)
    code, output = run(capsys, [write_library(tmp_path / "hd_tt_025", [pulse])], search)
    assert code == 0, output
    asked = sorted((point.edge, round(point.clock_slew / PS, 6), round(start / PS, 6)) for point, start in search.asked)
    assert asked == [("fall", 55.0, 29.0), ("fall", 300.0, 56.0), ("rise", 55.0, 27.5), ("rise", 300.0, 52.5)]
    assert all(point.kind == "pulse" for point, _ in search.asked)


@pytest.mark.parametrize("interval", [0, 1])
def test_a_pulse_width_that_misses_in_any_interval_fails(tmp_path, capsys, interval):
    pulse = writer.ConstraintGroup("CLK", "CLK", "min_pulse_width", CLOCK_SLEWS, None, [20 * PS, 35 * PS, 70 * PS],
                                   None)
    middle = (CLOCK_SLEWS[interval] + CLOCK_SLEWS[interval + 1]) / 2
    search = answering(lambda point, start: 1.3 * start if abs(point.clock_slew - middle) < 1e-15 else start)
    code, output = run(capsys, [write_library(tmp_path / "hd_tt_025", [pulse])], search)
    assert code == 1 and len(re.findall(r"(?m)^FAIL .* is past 5 % or 2 ps$", output)) == 1, output


def test_a_pulse_width_is_checked_off_its_floor(tmp_path, capsys):
    # at 100 ps and 500 ps the widths are the floors (the 20 % to 80 % slew over 0.6), so the interval
    # from 10 ps to 100 ps is the one searched, at 55 ps, where the table gives 125 ps
    slews = [10 * PS, 100 * PS, 500 * PS]
    floors = [slew / 0.6 for slew in slews]
    pulse = writer.ConstraintGroup("CLK", "CLK", "min_pulse_width", slews, None, [83 * PS] + floors[1:], None)
    search = answering(lambda point, start: start)
    code, output = run(capsys, [write_library(tmp_path / "hd_tt_025", [pulse])], search)
    assert code == 0, output
    ((point, start),) = search.asked
    assert point.clock_slew == pytest.approx(55 * PS) and start == pytest.approx((83 + floors[1] / PS) / 2 * PS)


def test_a_pulse_width_on_its_floor_throughout_fails(tmp_path, capsys):
    slews = [10 * PS, 100 * PS, 500 * PS]
    pulse = writer.ConstraintGroup("CLK", "CLK", "min_pulse_width", slews, None, [slew / 0.6 for slew in slews], None)
    code, output = run(capsys, [write_library(tmp_path / "hd_tt_025", [pulse])], answering(lambda point, start: start))
    assert code == 1 and "every point sits on its floor" in output


def test_a_pulse_width_related_to_another_pin_fails(tmp_path, capsys):
    pulse = writer.ConstraintGroup("CLK", "D", "min_pulse_width", CLOCK_SLEWS, None, [20 * PS, 35 * PS, 70 * PS], None)
    code, output = run(capsys, [write_library(tmp_path / "hd_tt_025", [pulse])], answering(lambda point, start: start))
    assert code == 1 and "related_pin D is not CLK" in output


def test_a_passing_folder_does_not_hide_a_failing_one(tmp_path, capsys):
    good = write_library(tmp_path / "good", [group()])
    code, output = run(capsys, [good, tmp_path / "absent"], answering(lambda point, start: start))
    assert code == 1 and output.splitlines()[-1] == "constraints: FAIL"


# ------------------------------------------------------------------
# real searches on dfxtp_1
# ------------------------------------------------------------------

CORNERS = [0.05 * NS, 0.5 * NS]


def test_the_real_check_on_a_table_searched_at_its_corners(tmp_path, capsys):
    kit, corner, header, cell = parts()
    points = [[constraints.Point("setup", "D", "rise", clock, data) for data in CORNERS] for clock in CORNERS]
    found = constraints.searched(kit, cell, corner, header, [point for row in points for point in row],
                                 lambda made: spice.run_one(made, tmp_path / "corners" / made.name, None))
    values = [[found[point] for point in row] for row in points]

    def written(folder, table):
        return write_library(folder, [writer.ConstraintGroup("D", "CLK", "setup_rising", CORNERS, CORNERS, table,
                                                             None)])
    code, output = run(capsys, [written(tmp_path / "as_searched", values)], check.ngspice_search)
    assert code == 0 and output.splitlines()[-1] == "constraints: PASS", output

    # the largest value doubled moves the midpoint by a quarter of it
    largest = max(((i, j) for i in range(2) for j in range(2)), key=lambda at: abs(values[at[0]][at[1]]))
    doubled = [row[:] for row in values]
    doubled[largest[0]][largest[1]] *= 2
    code, output = run(capsys, [written(tmp_path / "doubled", doubled)], check.ngspice_search)
    assert code == 1 and output.splitlines()[-1] == "constraints: FAIL", output
    assert "is past 5 % or 2 ps" in output


def test_a_failed_search_at_one_centre_fails_that_centre_alone(tmp_path, capsys):
    failing = (0.3, 0.5)

    def value(point, start):
        here = (round(point.clock_slew / NS, 6), round(point.data_slew / NS, 6))
        return "search failed: no value within 0.5 ps (made up for the test)" if here == failing else start
    code, output = run(capsys, [write_library(tmp_path, [group(fall=None)])], answering(value))
    assert code == 1 and output.splitlines()[-1] == "constraints: FAIL", output
    failures = [line for line in output.splitlines() if line.startswith("FAIL ")]
    assert len(failures) == 1 and "clock 300.00 ps, data 500.00 ps: search failed" in failures[0], failures
