# ------------------------------------------------------------------
# test_window.py: crossings, sensing instant and window rules
# ------------------------------------------------------------------
import numpy
import pytest

from instateleak import cli, spice
from instateleak.reports import window
from instateleak.reports.window import Crossing, WindowError

PS = 1e-12
UA = 1e-6


def grid_of(count):
    return numpy.arange(count) * PS


# ------------------------------------------------------------------
# resampling and the running mean
# ------------------------------------------------------------------

def test_resampled_on_one_picosecond():
    grid, values = window.resampled([0.0, 10 * PS], [0.0, 10.0], 2 * PS, 4 * PS)
    assert list(numpy.round(grid / PS, 9)) == [2, 3, 4]
    assert list(numpy.round(values, 9)) == [2.0, 3.0, 4.0]


def test_resampled_past_the_waveform_fails():
    with pytest.raises(WindowError, match="short of"):
        window.resampled([0.0, 10 * PS], [0.0, 1.0], 0.0, 20 * PS)


def test_resampled_garbled_times_fail():
    with pytest.raises(WindowError, match="increasing"):
        window.resampled([0.0, 5 * PS, 3 * PS], [0.0, 1.0, 2.0], 0.0, 3 * PS)


def test_averaged_over_five_samples():
    values = window.averaged([0, 0, 5, 0, 0, 0, 0])
    assert values[2] == pytest.approx(1.0)
    assert values[4] == pytest.approx(1.0)
    assert values[5] == pytest.approx(0.0)
    # three samples exist at the first point
    assert values[0] == pytest.approx(5 / 3)


# ------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------

def test_one_crossing_placed_between_samples():
    grid = grid_of(5)
    first = numpy.array([4.0, 3.0, 2.0, 1.0, 0.0]) * UA
    second = numpy.array([0.0, 1.0, 2.5, 3.0, 4.0]) * UA
    found = window.crossings(grid, first, second, 0.0, 4 * PS)
    assert len(found) == 1
    # first - second: 4, 2, -0.5 -> the sign turns between 1 ps and 2 ps, at 1.8 ps
    assert found[0].time == pytest.approx(1.8 * PS)
    assert found[0].current == pytest.approx(2.2 * UA)


def test_crossing_outside_the_listed_span_is_left_out():
    grid = grid_of(5)
    first = numpy.array([4.0, 3.0, 2.0, 1.0, 0.0])
    second = numpy.array([0.0, 1.0, 2.5, 3.0, 4.0])
    assert window.crossings(grid, first, second, 2 * PS, 4 * PS) == []


def test_no_crossing():
    grid = grid_of(4)
    assert window.crossings(grid, numpy.ones(4), numpy.zeros(4), 0.0, 3 * PS) == []


def test_touch_without_turning_back_is_no_crossing():
    grid = grid_of(5)
    first = numpy.array([2.0, 1.0, 0.0, 1.0, 2.0])
    assert window.crossings(grid, first, numpy.zeros(5), 0.0, 4 * PS) == []


def test_unequal_lengths_fail():
    with pytest.raises(WindowError, match="length"):
        window.crossings(grid_of(4), numpy.ones(4), numpy.ones(3), 0.0, 3 * PS)


# ------------------------------------------------------------------
# sensing instant
# ------------------------------------------------------------------

LOW  = Crossing(-30 * PS, 20 * UA)
HIGH = Crossing(-10 * PS, 30 * UA)
RISING_HIGHER = Crossing(-20 * PS, 40 * UA, falling=False)


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_sensing_takes_the_highest_crossing_in_either_order(found):
    sensed, reason = window.sensing(found, quiescent=10e-9)
    assert sensed == HIGH and reason is None


def test_sensing_of_several_crossings_at_three_currents():
    found = [Crossing(-40 * PS, 5 * UA), Crossing(-20 * PS, 40 * UA), Crossing(0.0, 10 * UA)]
    assert window.sensing(found, 1e-9)[0].time == pytest.approx(-20 * PS)
    assert window.sensing(list(reversed(found)), 1e-9)[0].time == pytest.approx(-20 * PS)


@pytest.mark.parametrize("found", [[LOW, RISING_HIGHER, HIGH], [HIGH, RISING_HIGHER, LOW]])
def test_sensing_passes_over_a_higher_crossing_of_the_other_sense(found):
    sensed, _ = window.sensing(found, quiescent=10e-9)
    assert sensed == HIGH


def test_crossings_of_the_other_sense_alone_give_no_window():
    sensed, reason = window.sensing([RISING_HIGHER], quiescent=10e-9)
    assert sensed is None and "other sense" in reason


def test_crossing_sense_from_the_waveforms():
    grid = grid_of(7)
    first = numpy.array([4.0, 2.0, 0.0, 0.0, 0.0, 2.0, 4.0])
    found = window.crossings(grid, first, numpy.ones(7), 0.0, 6 * PS)
    assert [crossing.falling for crossing in found] == [True, False]


def test_no_crossing_gives_no_sensing_instant():
    sensed, reason = window.sensing([], quiescent=10e-9)
    assert sensed is None and "do not cross" in reason


def test_crossing_at_ten_quiescent_currents_gives_no_window():
    sensed, reason = window.sensing([Crossing(0.0, 100e-9)], quiescent=10e-9)
    assert sensed is None and "10 times" in reason


def test_crossing_just_above_ten_quiescent_currents_is_taken():
    sensed, _ = window.sensing([Crossing(0.0, 100.001e-9)], quiescent=10e-9)
    assert sensed is not None


# ------------------------------------------------------------------
# sweep and window
# ------------------------------------------------------------------

def test_setup_plus_hold_of_zero_gives_no_sweep():
    with pytest.raises(WindowError, match="not positive"):
        window.sweep_offsets(40 * PS, -40 * PS)


def test_setup_plus_hold_just_above_zero_sweeps_its_middle():
    # three spans of 0.1 ps reach 0.15 ps either side of the middle, so one step each way
    offsets = window.sweep_offsets(40 * PS, -39.9 * PS)
    assert offsets == [pytest.approx(-41.95 * PS), pytest.approx(-39.95 * PS), pytest.approx(-37.95 * PS)]


def test_sweep_spans_three_setup_to_hold_spans_in_two_picoseconds():
    offsets = window.sweep_offsets(64 * PS, -44 * PS)
    # span 20 ps, middle -54 ps, reach 30 ps either side
    assert offsets[0] == pytest.approx(-84 * PS) and offsets[-1] == pytest.approx(-24 * PS)
    assert len(offsets) == 31
    # a span of 20.5 ps reaches 30.75 ps, so the sweep takes one more step each way
    longer = window.sweep_offsets(64.5 * PS, -44 * PS)
    assert longer[-1] - longer[0] == pytest.approx(64 * PS) and len(longer) == 33
    assert numpy.allclose(numpy.diff(offsets), 2 * PS)


def test_window_is_the_span_above_the_reference():
    offsets = [-6 * PS, -4 * PS, -2 * PS, 0.0, 2 * PS]
    found = window.window_of(offsets, [1.0, 3.0, 4.0, 3.0, 1.0], reference=2.0)
    assert (found.first, found.last, found.pieces) == (-4 * PS, 0.0, 1)


def test_window_at_the_reference_itself_is_not_above_it():
    found = window.window_of([0.0, 2 * PS], [2.0, 2.0], reference=2.0)
    assert found.first is None and "no offset" in found.reason


@pytest.mark.parametrize("currents, window_", [
    ([3.0, 1.0, 3.0, 3.0, 1.0], (4 * PS, 6 * PS)),
    ([1.0, 3.0, 3.0, 1.0, 3.0], (2 * PS, 4 * PS)),
])
def test_window_is_the_piece_that_holds_the_middle(currents, window_):
    offsets = [0.0, 2 * PS, 4 * PS, 6 * PS, 8 * PS]
    found = window.window_of(offsets, currents, reference=2.0)
    assert found.pieces == 2 and (found.first, found.last) == window_
    assert not found.open_early and not found.open_late


def test_pieces_beside_the_middle_give_no_window():
    found = window.window_of([0.0, 2 * PS, 4 * PS, 6 * PS, 8 * PS], [3.0, 1.0, 1.0, 1.0, 3.0], reference=2.0)
    assert found.first is None and found.pieces == 2 and "middle" in found.reason


def test_window_that_starts_at_the_sweep_is_open_early():
    found = window.window_of([0.0, 2 * PS, 4 * PS], [3.0, 3.0, 1.0], reference=2.0)
    assert (found.first, found.last) == (0.0, 2 * PS) and found.open_early and not found.open_late


def test_window_inside_the_sweep_is_closed_at_both_ends():
    found = window.window_of([0.0, 2 * PS, 4 * PS], [1.0, 3.0, 1.0], reference=2.0)
    assert not found.open_early and not found.open_late


def test_window_of_garbled_sweep_fails():
    with pytest.raises(WindowError, match="increasing"):
        window.window_of([2 * PS, 0.0], [1.0, 1.0], 0.5)
    with pytest.raises(WindowError, match="one current"):
        window.window_of([0.0], [], 0.5)


# ------------------------------------------------------------------
# refusals before any simulation
# ------------------------------------------------------------------

@pytest.fixture
def no_simulation(monkeypatch):
    def refused(*arguments, **options):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(spice, "run_one", refused)
    monkeypatch.setattr(spice, "run", refused)


@pytest.mark.parametrize("arguments, says", [
    (["sky130_fd_sc_hd__a21oi_1", "--pin", "A1", "--edge", "rise"], "no flip-flop description"),
    (["sky130_fd_sc_hd__dfxtp_1", "--pin", "CLK", "--edge", "rise"], "not a data pin"),
    (["sky130_fd_sc_hd__sdfxtp_1", "--pin", "SCE", "--edge", "rise"], "not a data pin"),
    (["sg13g2_dfrbp_1", "--pin", "RESET_B", "--edge", "rise"], "not a data pin"),
    (["sky130_fd_sc_hd__dfxtp_1", "--pin", "Q", "--edge", "rise"], "not an input"),
    (["nokit_dfxtp_1", "--pin", "D", "--edge", "rise"], "nokit"),
])
def test_refused_before_any_deck(no_simulation, capsys, tmp_path, arguments, says):
    code = cli.main(["window"] + arguments + ["--out", str(tmp_path)])
    assert code == 2
    assert says in capsys.readouterr().err


def test_missing_descriptions_fail(no_simulation, capsys, tmp_path):
    code = cli.main(["window", "sky130_fd_sc_hd__dfxtp_1", "--pin", "D", "--edge", "rise", "--descriptions",
                     str(tmp_path / "none.toml"), "--out", str(tmp_path)])
    assert code == 2 and "missing" in capsys.readouterr().err


@pytest.mark.parametrize("setup, runs_allowed", [(265 * PS, True), (266 * PS, False)])
def test_runs_of_one_deck_are_limited_by_count(monkeypatch, setup, runs_allowed):
    # 265 ps of setup and no hold reach 198.75 steps either side, so 399 offsets and 401 runs with the two
    # thresholds; 266 ps reach 199.5 steps, 403 runs
    monkeypatch.setattr(window, "thresholds", lambda case, work, cache: (setup, 0.0))
    simulated = []
    monkeypatch.setattr(window, "timing", lambda case, offsets: simulated.append(len(offsets)) or None)
    monkeypatch.setattr(window, "simulated", lambda case, offsets, moment, work: ([], {}))
    monkeypatch.setattr(window, "judge", lambda report, moment: None)
    if runs_allowed:
        window.window(None, None, None)
        assert simulated == [401]
    else:
        with pytest.raises(WindowError, match="past 401"):
            window.window(None, None, None)
        assert simulated == []


# ------------------------------------------------------------------
# the threshold runs must store and keep the bit
# ------------------------------------------------------------------

def judged_runs(setup_end, hold_end, clock_to_q=150 * PS):
    from types import SimpleNamespace
    grid = 0.5e-9 + PS * numpy.arange(1001)
    drawn = numpy.full(len(grid), 1e-9)
    runs = [window.Run(offset, grid, {}, drawn, end, clock_to_q if number == 0 else None)
            for number, (offset, end) in enumerate([(-30 * PS, setup_end), (-10 * PS, hold_end)])]
    report = window.Report(SimpleNamespace(corner=SimpleNamespace(vdd=1.8)), 30 * PS, -10 * PS, runs=runs)
    window.judge(report, window.Timing(1e-9, 1e-9 - 8 * PS, 0.5e-9, 1.5e-9, (0.6e-9, 0.7e-9)))
    return report


def test_threshold_runs_that_store_and_keep_the_bit_are_judged():
    assert judged_runs(1.8, 0.0).reason


def test_a_hold_threshold_run_that_stored_the_new_bit_fails():
    with pytest.raises(WindowError, match="hold threshold .* did not keep the old bit"):
        judged_runs(1.8, 1.8)


def test_a_setup_threshold_run_that_kept_the_old_bit_fails():
    with pytest.raises(WindowError, match="setup threshold .* did not store the new bit"):
        judged_runs(0.0, 0.0, clock_to_q=None)


# ------------------------------------------------------------------
# the waveform file of a run
# ------------------------------------------------------------------

SUPPLIES = [{"pin": "VPWR", "level": "vdd"}, {"pin": "VGND", "level": "0"}, {"pin": "VPB", "level": "vdd"},
            {"pin": "VNB", "level": "0"}]


def waveform_case():
    from types import SimpleNamespace
    return SimpleNamespace(kit=SimpleNamespace(supplies=SUPPLIES))


def write_waves(path, rows, header="time i(v_vpwr) i(v_vgnd) i(v_vpb) i(v_vnb) v(q)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def moment_of():
    return window.Timing(1e-9, 1e-9, 0.0, 40 * PS, (0.0, 10 * PS))


def test_a_run_is_read_with_the_supplies_drawn_at_the_supply_level(tmp_path):
    # made-up currents: the sources supply -2 uA at VPWR and -1 uA at VPB, so the cell draws 3 uA
    rows = [(time * PS, -2e-6, 2.5e-6, -1e-6, 0.5e-6, 0.0) for time in range(0, 41)]
    path = write_waves(tmp_path / "run0.txt", rows)
    run = window.read_run(path, waveform_case(), -5 * PS, moment_of(), spice.Results("deck", {"w0_end": 1.8}), 0)
    assert numpy.allclose(run.drawn, 3e-6) and numpy.allclose(run.currents["VGND"], -2.5e-6)
    assert run.end == 1.8 and run.clock_to_q is None


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(WindowError, match="no waveform file"):
        window.read_run(tmp_path / "run3.txt", waveform_case(), 0.0, moment_of(), spice.Results("deck", {}), 3)


def test_a_garbled_waveform_file_fails(tmp_path):
    rows = [(time * PS, -2e-6, 2e-6, "x", 0.0, 0.0) for time in range(0, 41)]
    with pytest.raises(WindowError, match="cannot be read"):
        window.read_run(write_waves(tmp_path / "run0.txt", rows), waveform_case(), 0.0, moment_of(),
                        spice.Results("deck", {"w0_end": 0.0}), 0)


def test_a_waveform_file_short_of_a_supply_fails(tmp_path):
    rows = [(time * PS, -2e-6, 2e-6, -1e-6, 0.0) for time in range(0, 41)]
    with pytest.raises(WindowError, match="holds 5 columns, not 6"):
        window.read_run(write_waves(tmp_path / "run0.txt", rows), waveform_case(), 0.0, moment_of(),
                        spice.Results("deck", {"w0_end": 0.0}), 0)


def test_a_run_that_lost_its_end_level_fails(tmp_path):
    rows = [(time * PS, -2e-6, 2e-6, -1e-6, 1e-6, 0.0) for time in range(0, 41)]
    with pytest.raises(spice.DeckError, match="w0_end"):
        window.read_run(write_waves(tmp_path / "run0.txt", rows), waveform_case(), 0.0, moment_of(),
                        spice.Results("deck", {}), 0)
