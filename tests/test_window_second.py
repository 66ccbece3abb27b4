# ------------------------------------------------------------------
# test_window_second.py: the window report's reference current against a hand-written deck
# ------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = "sky130_fd_sc_hd__sdfxtp_1_D_rise_tt_025C_1v80"
REPORT = ROOT / "build" / "window" / CASE / "window.json"
DECK = ROOT / "tests" / "cases" / "window_setup_sdfxtp_hd.sp"
WAVES = "window_setup.txt"        # the deck's wrdata file, in its run folder
CLOCK_AT = 2e-9                   # the deck's clock edge, 50 % point
VDD = 1.8
GRID_PS = 1.0                     # resampling step of the supply current
POINTS = 5                        # samples of the centred running mean
TOLERANCE = 0.02                  # relative, of the reference current
EDGE_PS = 0.05                    # how far the deck's 50 % points and slews may lie from the report's


def report():
    """The report that `make window-ci` writes, checked to be the case the deck simulates."""
    assert REPORT.is_file(), (f"{REPORT.relative_to(ROOT)} is missing: run `make window-ci` in {ROOT} first, "
                              f"which writes it in about 30 s")
    data = json.loads(REPORT.read_text())
    case = (data.get("cell"), data.get("pin"), data.get("edge"), data.get("corner"))
    assert case == ("sky130_fd_sc_hd__sdfxtp_1", "D", "rise", "tt_025C_1v80"), (
        f"{REPORT.relative_to(ROOT)} is of {case}, not the deck's case: run `make window-ci` again")
    for key in ("clock_slew_ps", "data_slew_ps", "setup_ps", "hold_ps", "clock_to_q_ps", "sensing_ps",
                "reference_ua"):
        assert isinstance(data.get(key), (int, float)), (
            f"{REPORT.relative_to(ROOT)} gives no {key} ({data.get(key)!r}; reason: {data.get('reason')!r})")
    return data


# ------------------------------------------------------------------
# the test's own waveform helpers
# ------------------------------------------------------------------

def resampled(times, values, step=GRID_PS):
    """(grid, values): a waveform resampled by linear interpolation on the multiples of `step` that lie
    within its time span."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    assert len(times) >= 2 and numpy.all(numpy.diff(times) >= 0), "times must rise"
    first = math.ceil(times[0] / step - 1e-9)
    last = math.floor(times[-1] / step + 1e-9)
    grid = step * numpy.arange(first, last + 1)
    return grid, numpy.interp(grid, times, values)


def averaged(grid, values, points=POINTS):
    """(grid, values): the mean of `points` samples centred on each sample, only where all of them exist."""
    assert points % 2 == 1 and len(values) >= points
    means = numpy.convolve(numpy.asarray(values, float), numpy.ones(points) / points, mode="valid")
    half = points // 2
    return numpy.asarray(grid, float)[half:len(grid) - half], means


def value_at(grid, values, moment):
    """A sampled waveform's value at a moment inside its grid, by linear interpolation."""
    assert grid[0] <= moment <= grid[-1], f"{moment} lies outside {grid[0]} to {grid[-1]}"
    return float(numpy.interp(moment, grid, values))


def rising(times, values, level, after):
    """The first time after `after` at which a waveform rises through `level`, by linear interpolation."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    for number in range(1, len(times)):
        if times[number] > after and values[number - 1] < level <= values[number]:
            low, high = values[number - 1], values[number]
            return float(times[number - 1] + (level - low) / (high - low) * (times[number] - times[number - 1]))
    raise AssertionError(f"no rise through {level} after {after}")


def columns(path):
    """{vector name: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    names = path.read_text().split("\n", 1)[0].split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(names), f"{path} has {data.shape[1]} columns under {len(names)} names"
    return {name: data[:, number] for number, name in enumerate(names)}


def drawn(waves):
    """Current drawn from the supplies at the supply level, amperes: VPWR plus VPB. A source's branch
    current flows into its positive node, so the current drawn from it is the negative."""
    return -(waves["i(vpwr)"] + waves["i(vpb)"])


def test_resampled_by_hand():
    grid, values = resampled([0.0, 2.0, 3.0], [0.0, 4.0, 1.0])
    assert list(grid) == [0.0, 1.0, 2.0, 3.0]
    assert list(values) == pytest.approx([0.0, 2.0, 4.0, 1.0])
    # a span that starts and ends between grid points keeps the grid points inside it only
    grid, values = resampled([-1.5, 1.5], [0.0, 3.0])
    assert list(grid) == [-1.0, 0.0, 1.0]
    assert list(values) == pytest.approx([0.5, 1.5, 2.5])


def test_averaged_by_hand():
    grid, values = averaged([0, 1, 2, 3, 4, 5, 6], [0, 0, 5, 0, 0, 10, 0])
    assert list(grid) == [2, 3, 4]
    assert list(values) == pytest.approx([1.0, 3.0, 3.0])
    # a straight line is its own centred mean
    grid, values = averaged(numpy.arange(9.0), 2 * numpy.arange(9.0) + 1)
    assert list(values) == pytest.approx(list(2 * grid + 1))


def test_value_at_and_rising_by_hand():
    assert value_at([0.0, 1.0, 2.0], [1.0, 3.0, 2.0], 0.25) == pytest.approx(1.5)
    assert rising([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.0, 0.0, 0.0, 4.0], 1.0, 1.5) == pytest.approx(3.25)


def test_drawn_reads_vpwr_and_vpb_only(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time i(vpwr) i(vpb) v(q)\n 0 -1e-6 -2e-6 0\n 1e-12 3e-6 1e-6 1.8\n")
    waves = columns(path)
    assert list(waves["time"]) == [0.0, 1e-12]
    assert list(drawn(waves)) == pytest.approx([3e-6, -4e-6])


# ------------------------------------------------------------------
# the report's own ordering of edges
# ------------------------------------------------------------------

def test_the_sensing_instant_lies_between_the_earlier_data_edge_and_the_later_event():
    data = report()
    earlier, hold, clock_to_q = -data["setup_ps"], data["hold_ps"], data["clock_to_q_ps"]
    later = max(hold, clock_to_q)
    sensing = data["sensing_ps"]
    assert earlier < hold, f"the setup-threshold data edge ({earlier:.2f} ps) is not ahead of the hold one ({hold:.2f} ps)"
    assert earlier <= sensing <= later, (f"sensing instant {sensing:.2f} ps lies outside {earlier:.2f} ps (data at the "
                                         f"setup threshold) to {later:.2f} ps (the later of the hold edge {hold:.2f} ps "
                                         f"and clock-to-Q {clock_to_q:.2f} ps)")


# ------------------------------------------------------------------
# the reference current by a second simulation
# ------------------------------------------------------------------

def test_reference_current_against_a_hand_written_deck(tmp_path):
    data = report()
    text = DECK.read_text()
    for key, value in (("{SETUP_PS}", data["setup_ps"]), ("{CLOCK_SLEW_PS}", data["clock_slew_ps"]),
                       ("{DATA_SLEW_PS}", data["data_slew_ps"])):
        assert key in text, f"{DECK.name} lacks the placeholder {key}"
        text = text.replace(key, f"{value:.10g}")
    (tmp_path / "deck.sp").write_text(text)
    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.perf_counter() - started
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, (done.stdout + done.stderr)[-3000:]

    # the deck stored the new bit, and placed its edges as the report's conventions say
    stored = re.search(r"^q_end\s*=\s*(\S+)", done.stdout, re.M)
    assert stored and float(stored.group(1)) > 0.9 * VDD, f"the setup-threshold run did not store 1: {stored}"
    waves = columns(tmp_path / WAVES)
    times = waves["time"]
    clock = rising(times, waves["v(clk)"], VDD / 2, CLOCK_AT - 1e-9)
    edge = rising(times, waves["v(d)"], VDD / 2, 0.0)
    assert (clock - CLOCK_AT) * 1e12 == pytest.approx(0.0, abs=EDGE_PS)
    assert (edge - clock) * 1e12 == pytest.approx(-data["setup_ps"], abs=EDGE_PS)
    for name, start, slew in (("v(clk)", CLOCK_AT - 1e-9, data["clock_slew_ps"]), ("v(d)", 0.0, data["data_slew_ps"])):
        twenty, eighty = (rising(times, waves[name], share * VDD, start) for share in (0.2, 0.8))
        assert (eighty - twenty) * 1e12 == pytest.approx(slew, abs=EDGE_PS), name

    # VPWR plus VPB on a 1 ps grid from the clock edge, averaged over 5 samples, read at the sensing instant
    grid, values = resampled((times - clock) * 1e12, drawn(waves) * 1e6)
    grid, values = averaged(grid, values)
    ours = value_at(grid, values, data["sensing_ps"])
    theirs = data["reference_ua"]
    difference = ours - theirs
    figures = (f"at the sensing instant {data['sensing_ps']:.2f} ps: hand-written deck {ours:.4f} uA, report "
               f"{theirs:.4f} uA, difference {difference:+.4f} uA ({difference / theirs * 100:+.3f} %), "
               f"ngspice {seconds:.1f} s")
    print(figures)
    assert abs(difference) <= TOLERANCE * abs(theirs), figures
