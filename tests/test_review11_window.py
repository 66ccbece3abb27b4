# ------------------------------------------------------------------
# test_review11_window.py: review cases of the window report
# ------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from instateleak import cli
from instateleak.reports import window
from instateleak.reports.window import Report, Run, Timing

ROOT = Path(__file__).resolve().parents[1]
CASE = "sky130_fd_sc_hd__sdfxtp_1_D_rise_tt_025C_1v80"
REPORT = ROOT / "build" / "window" / CASE / "window.json"
DECK = ROOT / "tests" / "cases" / "window_setup_sdfxtp_hd.sp"
CLOCK_AT = 2e-9                   # the hand-written deck's clock edge, 50 % point
VDD = 1.8
TOLERANCE = 0.02                  # relative, of the reference current
EDGE_PS = 0.05
PS, UA = 1e-12, 1e-6


class Miss(Exception):
    """A measured figure off its bound. Only this exception makes a listed miss; a missing input fails."""


def report():
    """The report that `make window-ci` writes, checked to be the case the hand-written deck simulates."""
    assert REPORT.is_file(), f"{REPORT.relative_to(ROOT)} is missing: run `make window-ci` in {ROOT} first"
    data = json.loads(REPORT.read_text())
    case = (data.get("cell"), data.get("pin"), data.get("edge"), data.get("corner"))
    assert case == ("sky130_fd_sc_hd__sdfxtp_1", "D", "rise", "tt_025C_1v80"), (
        f"{REPORT.relative_to(ROOT)} is of {case}: run `make window-ci` again")
    for key in ("clock_slew_ps", "data_slew_ps", "setup_ps", "hold_ps", "quiescent_na", "clock_to_q_ps", "sensing_ps",
                "reference_ua"):
        assert isinstance(data.get(key), (int, float)), (
            f"{REPORT.relative_to(ROOT)} gives no {key} ({data.get(key)!r}; reason: {data.get('reason')!r})")
    return data


# ------------------------------------------------------------------
# synthetic runs for judge
# ------------------------------------------------------------------

BASE = 1e-9                       # amperes before and after every edge
START = 0.5e-9


def hump(times, centre, width, height):
    return height * numpy.exp(-((times - centre) / width) ** 2 / 2)


def judged(response, setup, hold, clock_to_q):
    """A report judged from runs whose drawn current is BASE plus `response` of the time after the run's data
    edge, with the clock edge at 1 ns, the quiescent span 100 ps long at 0.6 ns, and the sweep of the report."""
    clock_at = 1e-9
    grid = START + PS * numpy.arange(1001)
    offsets = [-setup, hold] + window.sweep_offsets(setup, hold)
    runs = [Run(offset, grid, {}, BASE + response(grid - clock_at - offset), VDD if number == 0 else 0.0,
                clock_to_q if number == 0 else None) for number, offset in enumerate(offsets)]
    case = SimpleNamespace(corner=SimpleNamespace(vdd=VDD))
    result = Report(case, setup, hold, runs=runs)
    window.judge(result, Timing(clock_at, clock_at - 8 * PS, START, START + 1000 * PS, (0.6e-9, 0.7e-9)))
    return result


# ------------------------------------------------------------------
# the reference current from both hand-written runs
# ------------------------------------------------------------------

def resampled(times, values):
    first, last = numpy.ceil(times[0] - 1e-9), numpy.floor(times[-1] + 1e-9)
    grid = numpy.arange(first, last + 1)
    return grid, numpy.interp(grid, times, values)


def averaged(grid, values, points=5):
    half = points // 2
    return grid[half:len(grid) - half], numpy.convolve(values, numpy.ones(points) / points, mode="valid")


def rising(times, values, level, after):
    for number in range(1, len(times)):
        if times[number] > after and values[number - 1] < level <= values[number]:
            low, high = values[number - 1], values[number]
            return times[number - 1] + (level - low) / (high - low) * (times[number] - times[number - 1])
    raise AssertionError(f"no rise through {level} after {after}")


def simulated(tmp_path, data, lead, name):
    """(time from the clock edge in ps, drawn current in uA averaged on the 1 ps grid, Q at the end) of the
    hand-written deck with D's 50 % point `lead` ps ahead of the clock's."""
    text = DECK.read_text()
    for key, value in (("{SETUP_PS}", lead), ("{CLOCK_SLEW_PS}", data["clock_slew_ps"]),
                       ("{DATA_SLEW_PS}", data["data_slew_ps"])):
        assert key in text, f"{DECK.name} lacks the placeholder {key}"
        text = text.replace(key, f"{value:.10g}")
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, (done.stdout + done.stderr)[-3000:]
    end = re.search(r"^q_end\s*=\s*(\S+)", done.stdout, re.M)
    assert end, f"{name}: no q_end in the log"
    path = folder / "window_setup.txt"
    names = path.read_text().split("\n", 1)[0].split()
    columns = dict(zip(names, numpy.loadtxt(path, skiprows=1, ndmin=2).T))
    times = columns["time"]
    clock = rising(times, columns["v(clk)"], VDD / 2, CLOCK_AT - 1e-9)
    edge = rising(times, columns["v(d)"], VDD / 2, 0.0)
    assert (clock - CLOCK_AT) * 1e12 == pytest.approx(0.0, abs=EDGE_PS)
    assert (edge - clock) * 1e12 == pytest.approx(-lead, abs=EDGE_PS)
    drawn = -(columns["i(vpwr)"] + columns["i(vpb)"]) * 1e6
    grid, values = averaged(*resampled((times - clock) * 1e12, drawn))
    return grid, values, float(end.group(1))


def test_reference_current_is_the_crossing_of_both_hand_written_runs(tmp_path):
    """The hand-written deck run at both thresholds, on a 1 ps grid from the clock edge: the report's sensing
    instant and reference current must be the highest crossing of the two waveforms in the listing span.
    Run on ec0126f: crossing at -33.67 ps and 32.938 uA against the report's -33.33 ps and 32.719 uA. With the
    sign of hold exchanged in window.window (the hold run at +43.70 ps), the report gave +52.12 ps and
    59.387 uA and passed test_window.py and test_window_second.py. The hold run alone cannot be compared at
    the report's instant, because it rises by about 10 uA/ps there, so 0.3 ps of grid phase moves it by 13 %."""
    data = report()
    setup_grid, setup_values, setup_end = simulated(tmp_path, data, data["setup_ps"], "setup")
    hold_grid, hold_values, hold_end = simulated(tmp_path, data, -data["hold_ps"], "hold")
    assert setup_end > 0.9 * VDD and hold_end < 0.1 * VDD, f"Q at the end: setup {setup_end} V, hold {hold_end} V"

    # crossings in the listing span
    first, last = max(setup_grid[0], hold_grid[0]), min(setup_grid[-1], hold_grid[-1])
    grid = numpy.arange(first, last + 0.5)
    setup_values, hold_values = numpy.interp(grid, setup_grid, setup_values), numpy.interp(grid, hold_grid, hold_values)
    start = min(-data["setup_ps"], data["hold_ps"])
    stop = max(-data["setup_ps"], data["hold_ps"], data["clock_to_q_ps"])
    difference = setup_values - hold_values
    found = []
    for number in range(1, len(grid)):
        low, high = difference[number - 1], difference[number]
        if start <= grid[number - 1] and grid[number] <= stop and low * high < 0:
            share = low / (low - high)
            found.append((grid[number - 1] + share, setup_values[number - 1]
                           + share * (setup_values[number] - setup_values[number - 1])))
    assert found, "the hand-written runs do not cross in the listing span"
    time, current = max(found, key=lambda crossing: crossing[1])
    figures = (f"hand-written crossing {time:.2f} ps, {current:.4f} uA; report {data['sensing_ps']:.2f} ps, "
               f"{data['reference_ua']:.4f} uA ({(data['reference_ua'] - current) / current * 100:+.3f} %)")
    print(figures)
    assert abs(time - data["sensing_ps"]) <= 1.0, figures
    assert abs(data["reference_ua"] - current) <= TOLERANCE * abs(current), figures


# ------------------------------------------------------------------
# the listing span up to clock-to-Q
# ------------------------------------------------------------------

def single(times):
    return hump(times, 60 * PS, 8 * PS, 40 * UA)


def test_crossing_after_the_clock_edge_and_before_clock_to_q_is_listed():
    """A single hump 60 ps after each data edge, setup 30 ps and hold -10 ps: the waveforms cross at +40 ps,
    after the clock edge and before clock-to-Q. A listing that stopped at the clock edge passed every test of
    ec0126f (that mutation was run on sdfxtp_1 D rise, whose crossings all lie before the clock edge)."""
    result = judged(single, 30 * PS, -10 * PS, 150 * PS)
    assert [round(crossing.time / PS, 1) for crossing in result.listed] == [40.0]
    assert result.sensed is not None and result.window is not None and result.window.first is not None


def test_crossing_past_clock_to_q_is_not_listed():
    result = judged(single, 30 * PS, -10 * PS, 35 * PS)
    assert result.listed == [] and result.sensed is None and "do not cross" in result.reason


# ------------------------------------------------------------------
# the sensing crossing's orientation
# ------------------------------------------------------------------

def two_humps(times):
    return hump(times, 5 * PS, 15 * PS, 40 * UA) + hump(times, 70 * PS, 8 * PS, 45 * UA)


def test_every_offset_between_the_thresholds_exceeds_the_reference():
    """Two humps after each data edge (40 uA at 5 ps, 45 uA at 70 ps), setup 82.5 ps and hold -41.28 ps as
    dfxtp_1 D fall: the crossing where the setup-threshold waveform falls and the hold-threshold one rises is
    at -56.9 ps (15.6 uA), and a higher one of the other orientation at -21.4 ps (24.4 uA)."""
    setup, hold = 82.5 * PS, -41.28 * PS
    result = judged(two_humps, setup, hold, 189 * PS)
    assert len(result.listed) == 3 and result.sensed is not None
    inside = [(offset, current) for offset, current in zip(result.offsets, result.sensed_currents)
              if -setup <= offset <= hold]
    below = [(round(offset / PS, 2), round(current / UA, 3)) for offset, current in inside
             if not current > result.sensed.current]
    if below:
        raise Miss(f"sensing instant {result.sensed.time / PS:.2f} ps at {result.sensed.current / UA:.3f} uA: "
                   f"{len(below)} of {len(inside)} offsets between the thresholds lie at or below it, {below[:3]}")


# ------------------------------------------------------------------
# the window of a sweep in two pieces
# ------------------------------------------------------------------

# sweep.csv of sky130_fd_sc_hd__dfxtp_1 D rise from make window on ec0126f, at its sensing instant -14.16 ps
DFXTP_RISE_OFFSETS = [-47.61 + 2 * number for number in range(21)]
DFXTP_RISE_CURRENTS = [44.509, 41.1976, 39.0981, 38.0436, 37.8132, 38.293, 39.547, 41.7187, 44.9173, 48.9826,
                       53.1427, 58.4892, 59.2369, 50.2256, 21.541, -6.1409, -30.6764, -42.0844, -47.2102,
                       -47.1002, -34.1102]
DFXTP_RISE_REFERENCE = 40.833


def test_window_is_the_piece_that_holds_the_middle_of_the_sweep():
    offsets = [offset * PS for offset in DFXTP_RISE_OFFSETS]
    found = window.window_of(offsets, [current * UA for current in DFXTP_RISE_CURRENTS], DFXTP_RISE_REFERENCE * UA)
    assert found.pieces == 2
    if (round(found.first / PS, 2), round(found.last / PS, 2)) != (-33.61, -21.61):
        raise Miss(f"window {found.first / PS:.2f} ps to {found.last / PS:.2f} ps")


# ------------------------------------------------------------------
# the sweep's end points
# ------------------------------------------------------------------

def test_sweep_reaches_three_setup_to_hold_spans():
    setup, hold = 64.3268708493103 * PS, -43.70312316202823 * PS
    offsets = window.sweep_offsets(setup, hold)
    middle, reach = (hold - setup) / 2, 1.5 * (setup + hold)
    if offsets[0] > middle - reach + 1e-16 or offsets[-1] < middle + reach - 1e-16:
        raise Miss(f"offsets {offsets[0] / PS:.2f} ps to {offsets[-1] / PS:.2f} ps, three spans "
                   f"{(middle - reach) / PS:.2f} ps to {(middle + reach) / PS:.2f} ps")


# ------------------------------------------------------------------
# the quiescent current
# ------------------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=Miss, reason=(
    "listed miss: the quiescent current is the mean of the 100 ps before the first edge, 1.1 ns after the "
    "history's clock pulse, where the supply current is still settling. sdfxtp_1 D rise on ec0126f: 9.897 nA "
    "against 9.384 pA (VPWR 0.3417 pA plus VPB 9.0426 pA) for its state at the operating point of the leakage "
    "deck; a transient of the history alone drew 10.28 nA at 1.725 ns, 9.32 nA at 1.825 ns, 0.91 nA at 10 ns "
    "and 0.40 nA at 19.9 ns. sg13g2_dfrbp_1 D rise: 14.93 nA against 374.0 pA, and its only crossing (13.03 nA) "
    "is refused only because of it"))
def test_quiescent_current_is_the_static_current_of_the_starting_state(tmp_path, capsys):
    data = report()
    code = cli.main(["states", "sky130_fd_sc_hd__sdfxtp_1", "--no-cache", "--work", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines[-20:])
    headings = next(line for line in lines if line.startswith("when"))
    names = re.split(r"\s{2,}", headings.strip())
    rows = {line.split()[0]: line.split() for line in lines if line.startswith(("!CLK", "CLK"))}
    # the window's starting state: SCE and SCD low, D low, 0 stored, clock low
    row = rows.get("!CLK&!D&!SCD&!SCE&!Q")
    assert row and len(row) == len(names), f"no row of !CLK&!D&!SCD&!SCE&!Q under {names}"
    static = sum(float(row[names.index(f"{pin} (pA)")]) for pin in ("VPWR", "VPB")) * 1e-12
    assert static > 0, f"static current {static}"
    quiescent = data["quiescent_na"] * 1e-9
    if not 0.5 <= quiescent / static <= 2:
        raise Miss(f"quiescent {quiescent * 1e9:.4g} nA against {static * 1e12:.4g} pA static, "
                   f"{quiescent / static:.0f} times")


# ------------------------------------------------------------------
# the report read by the tests is the present code's
# ------------------------------------------------------------------

def test_report_was_written_by_the_present_code():
    """test_window_second.py reads build/window without asking which code wrote it. At the review of ec0126f
    that folder still held reports of an earlier version (a window_pieces key, no window_spans_ps), on which
    test_window_second.py passed. The report must be newer than every loaded module of the package, its decks
    and kit files, and carry exactly the keys of the present writer."""
    report()
    written = REPORT.stat().st_mtime
    package = ROOT / "instateleak"
    loaded = [Path(module.__file__) for name, module in list(sys.modules.items())
              if name.startswith("instateleak") and getattr(module, "__file__", None)]
    sources = [path for path in loaded if path.is_relative_to(package)]
    sources += list((package / "decks").glob("*.sp")) + list((package / "kits").glob("*.toml"))
    newer = [str(path.relative_to(ROOT)) for path in sources if path.stat().st_mtime > written]
    assert not newer, f"{REPORT.relative_to(ROOT)} is older than {newer[:5]}: run `make window-ci` again"
    case = SimpleNamespace(cell=SimpleNamespace(name=""), pin="", edge="", corner=SimpleNamespace(name=""),
                           clock_slew=0.0, data_slew=0.0)
    keys = set(window.data_of(Report(case, 0.0, 0.0)))
    assert set(json.loads(REPORT.read_text())) == keys, "the report's keys differ from the present writer's"


# ------------------------------------------------------------------
# clock and data slew given apart
# ------------------------------------------------------------------

def test_clock_and_data_slew_can_be_given_apart():
    arguments = cli.parser().parse_args(["window", "sky130_fd_sc_hd__sdfxtp_1", "--pin", "D", "--edge", "rise",
                                         "--clock-slew", "0.01", "--data-slew", "0.1"])
    assert (arguments.clock_slew, arguments.data_slew) == (0.01, 0.1)
