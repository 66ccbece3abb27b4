# ------------------------------------------------------------------
# window.py: supply-current crossing window of a flip-flop
# ------------------------------------------------------------------
import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from instateleak import characterise, kit as kits, models, netlist, spice, states as logic
from instateleak.kit import InputError
from instateleak.liberty import header as headers
from instateleak.measure import constraints
from instateleak.measure.constraints import HOLD, SETUP, Point
from instateleak.measure.delay import ramp_time
from instateleak.measure.leakage import supply_sources
from instateleak.text import table

GRID       = 1e-12                # resampling step of the supply current
AVERAGE    = 5                    # samples of GRID in the running mean
SWEEP_STEP = 2e-12                # data offsets of the sweep
SWEEP_SPAN = 3.0                  # the sweep covers this many setup-to-hold spans
ABOVE      = 10.0                 # a sensing crossing must carry this many quiescent currents
QUIET      = 100e-12              # quiescent current: the mean over this span before the first edge
MOST_RUNS  = 401                  # runs of one deck, the two thresholds included
LOAD       = constraints.LOAD

# the first reference document's figures, 0.25 um CMOS at 2.5 V, printed and never used
DOCUMENT = {"reference_ua": 10.8, "sensing_ns": 18.1, "setup_hold_ns": 2.0}


class WindowError(Exception):
    """A window that cannot be given from the simulated currents."""


# ------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------

def resampled(times, values, start, stop, step=GRID):
    """(grid, values) of a waveform resampled linearly on a uniform grid from start to stop."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if len(times) < 2 or numpy.any(numpy.diff(times) < 0):
        raise WindowError("a waveform needs two or more time points in increasing order")
    if start < times[0] - step / 2 or stop > times[-1] + step / 2:
        raise WindowError(f"the waveform spans {times[0] * 1e12:.1f} ps to {times[-1] * 1e12:.1f} ps, "
                          f"short of {start * 1e12:.1f} ps to {stop * 1e12:.1f} ps")
    count = int(round((stop - start) / step)) + 1
    grid = start + step * numpy.arange(count)
    return grid, numpy.interp(grid, times, values)


def averaged(values, points=AVERAGE):
    """Running mean over `points` samples centred on each, over the samples that exist at either end."""
    values = numpy.asarray(values, float)
    half = points // 2
    sums = numpy.concatenate(([0.0], numpy.cumsum(values)))
    index = numpy.arange(len(values))
    low, high = numpy.maximum(index - half, 0), numpy.minimum(index + half + 1, len(values))
    return (sums[high] - sums[low]) / (high - low)


@dataclass(frozen=True)
class Crossing:
    time: float                   # seconds
    current: float                # amperes, the same on both waveforms
    falling: bool = True          # the first waveform (setup threshold) falls through the second (hold)


def crossings(grid, first, second, start, stop):
    """Every crossing of two waveforms on one grid between start and stop, in time order, each placed by linear
    interpolation between the samples either side. A waveform that touches the other at one sample and turns
    back gives no crossing."""
    grid, first, second = (numpy.asarray(values, float) for values in (grid, first, second))
    if not (len(grid) == len(first) == len(second)):
        raise WindowError("the two waveforms and their grid differ in length")
    inside = numpy.nonzero((grid >= start - 1e-18) & (grid <= stop + 1e-18))[0]
    found = []
    difference = first - second
    previous = None
    for number in inside:
        sign = numpy.sign(difference[number])
        if sign == 0:
            continue
        if previous is not None and sign != previous[1]:
            low, high = previous[0], number
            share = difference[low] / (difference[low] - difference[high])
            time = grid[low] + share * (grid[high] - grid[low])
            current = first[low] + share * (first[high] - first[low])
            found.append(Crossing(float(time), float(current), bool(previous[1] > 0)))
        previous = (number, sign)
    return found


def sensing(found, quiescent, above=ABOVE):
    """(the sensing crossing, None), or (None, the reason that no window is given). The sensing crossing is
    the one of highest current among those where the setup-threshold waveform falls through the
    hold-threshold one, as the tail of the earlier pulse meets the rise of the later one in the first
    reference document's Fig. 2. A crossing of the other sense lies where the earlier edge draws more
    after the crossing, so edges between the thresholds would draw less than the reference there: sky130
    dfxtp_1's D fall took one at -13.49 ps (22.847 uA) over one of this sense at -49.03 ps (21.308 uA), and
    none of the 21 offsets between its thresholds exceeded the reference."""
    if not found:
        return None, "the two waveforms do not cross between the data edges and clock-to-Q"
    falling = [crossing for crossing in found if crossing.falling]
    if not falling:
        return None, ("no crossing has the setup-threshold waveform falling through the hold-threshold one, "
                      f"so none bounds a window ({len(found)} of the other sense)")
    best = falling[0]
    for crossing in falling[1:]:
        if crossing.current > best.current:
            best = crossing
    if not best.current > above * abs(quiescent):
        return None, (f"no crossing of the setup-threshold waveform falling through the hold-threshold one "
                      f"carries more than {above:g} times the quiescent current ({abs(quiescent) * 1e9:.4g} nA): "
                      f"the highest is {best.current * 1e9:.4g} nA at {best.time * 1e12:.1f} ps")
    return best, None


def sweep_offsets(setup, hold, step=SWEEP_STEP, span=SWEEP_SPAN):
    """Data times from the clock edge (negative ahead of it) in `step`, symmetric about the middle of the two
    thresholds and reaching at least `span` setup-to-hold spans. Setup plus hold must be positive."""
    width = setup + hold
    if not width > 0:
        raise WindowError(f"setup plus hold is {width * 1e12:.3g} ps, not positive, so the data edges at the two "
                          f"thresholds do not bound a window")
    middle = (hold - setup) / 2
    reach = int(math.ceil(span * width / 2 / step - 1e-9))
    return [middle + number * step for number in range(-reach, reach + 1)]


@dataclass
class Window:
    first: float = None           # earliest data time of the piece above the reference that holds the middle
    last: float = None            # latest such
    spans: list = field(default_factory=list)   # (first, last) of every piece of offsets above the reference
    open_early: bool = False      # the window starts at the sweep's first offset, so it may reach further
    open_late: bool = False       # it ends at the sweep's last offset
    reason: str = ""              # why there is none

    @property
    def pieces(self):
        return len(self.spans)


def window_of(offsets, currents, reference):
    """The piece of consecutive data offsets above the reference current at the sensing instant that holds the
    sweep's middle offset, with every such piece listed. A current at the reference itself is not above it."""
    if len(offsets) != len(currents) or not offsets:
        raise WindowError("the sweep holds no offsets, or not one current for each")
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise WindowError("the sweep's offsets are not in increasing order")
    above = [current > reference for current in currents]
    if not any(above):
        return Window(reason="no offset of the sweep draws more than the reference current at the sensing instant")
    spans, pieces = [], []
    for number, over in enumerate(above):
        if not over:
            continue
        if number and above[number - 1]:
            pieces[-1][1] = number
        else:
            pieces.append([number, number])
    spans = [(offsets[first], offsets[last]) for first, last in pieces]
    middle = len(offsets) // 2
    held = [piece for piece in pieces if piece[0] <= middle <= piece[1]]
    if not held:
        return Window(spans=spans, reason=f"the sweep's middle offset ({offsets[middle] * 1e12:.2f} ps) draws no "
                                          f"more than the reference, so no piece above it holds the middle")
    first, last = held[0]
    return Window(offsets[first], offsets[last], spans, first == 0, last == len(offsets) - 1)


# ------------------------------------------------------------------
# the flip-flop and its pin
# ------------------------------------------------------------------

@dataclass
class Case:
    kit: object
    cell: object
    corner: object
    header: object
    pin: str
    edge: str
    clock_slew: float
    data_slew: float
    side: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.cell.name}_{self.pin}_{self.edge}_{self.corner.name}"


def data_pin(cell_name, pin, edge="rise", described=None):
    """(kit, cell descriptions, cell, side levels) of a flip-flop's data pin, refused before any simulation
    where the cell has no ff group or the pin is not a data pin that stores one bit for its edge."""
    kit = kits.for_cell(cell_name)
    kit.check_files()
    table = characterise.descriptions(kit, described)
    entry = table.get(cell_name, {})
    if not entry.get("ff"):
        raise InputError(f"{cell_name} has no flip-flop description (an ff group) in the cell descriptions")
    cell = characterise.with_flop(netlist.read(kit, cell_name), entry)
    flop = cell.flop
    if pin not in cell.inputs:
        raise InputError(f"{pin} is not an input of {cell.name} ({', '.join(cell.inputs)})")
    clear = constraints.clear_pin(flop)[0] if flop.clear else None
    if pin in (flop.clock, clear):
        raise InputError(f"{pin} of {cell.name} is not a data pin: it is the "
                         f"{'clock' if pin == flop.clock else 'clear'}")
    found = constraints.variants(cell, Point(SETUP, pin, edge, 0.0, 0.0))
    if len(found) != 1:
        raise InputError(f"{pin} of {cell.name} is not a data pin: it selects between inputs and stores either bit")
    try:
        side = constraints.sensitizing(cell, pin, SETUP, edge)
    except logic.ExpressionError as error:
        raise InputError(f"{pin} of {cell.name} is not a data pin: {error}")
    return kit, table, cell, side


def case_of(cell_name, pin, edge, process=None, temp=None, slew=None, described=None, data_slew=None):
    """The case to simulate, with the refusals of data_pin. `slew` is the clock's, and the data's too unless
    `data_slew` is given; each defaults to the smallest of its constraint grid axis."""
    if edge not in ("rise", "fall"):
        raise InputError(f"edge {edge!r}: rise or fall")
    kit, table, cell, side = data_pin(cell_name, pin, edge, described)

    nominal = kit.nominal
    corner = kit.corner(process or nominal["process"], nominal["temp"] if temp is None else temp)
    clock_slews, data_slews = characterise.constraint_grid_of(kit, table, cell.name)
    clock_slew = clock_slews[0] if slew is None else slew
    data_slew = data_slew if data_slew is not None else slew if slew is not None else data_slews[0]
    for name, value in (("clock", clock_slew), ("data", data_slew)):
        if not value > 0:
            raise InputError(f"{name} slew {value}: must be positive")
    return Case(kit, cell, corner, headers.read(kit, corner), pin, edge, clock_slew, data_slew, side)


# ------------------------------------------------------------------
# setup and hold by the tables' own search
# ------------------------------------------------------------------

def thresholds(case, work, cache):
    """(setup, hold) in seconds of the case's pin and edge, by the search that writes the Liberty tables."""
    points = [Point(kind, case.pin, case.edge, case.clock_slew, case.data_slew) for kind in (SETUP, HOLD)]
    found = constraints.searched(case.kit, case.cell, case.corner, case.header, points,
                                 lambda deck: spice.run_one(deck, work, cache))
    return found[points[0]], found[points[1]]


# ------------------------------------------------------------------
# window deck
# ------------------------------------------------------------------

@dataclass
class Timing:
    clock_at: float               # clock's threshold crossing
    clock_start: float
    record: float                 # first stored time
    stop: float
    quiet: tuple                  # span of the quiescent current


def timing(case, offsets):
    """One clock edge for every run, late enough that the earliest data edge starts after the history."""
    thresholds_, derate = case.header.thresholds, case.header.slew_derate
    share = lambda edge: thresholds_[f"input_threshold_pct_{edge}"] / 100
    clock_ramp = ramp_time(case.clock_slew, thresholds_, derate, "rise")
    data_ramp = ramp_time(case.data_slew, thresholds_, derate, case.edge)
    clock_at = constraints.START + data_ramp + max(0.0, -min(offsets)) + clock_ramp
    clock_start = constraints.crossing_start(clock_at, clock_ramp, share("rise"), "rise")
    data_end = max(constraints.crossing_start(clock_at + offset, data_ramp, share(case.edge), case.edge)
                   for offset in offsets) + data_ramp
    stop = max(clock_start + clock_ramp, data_end) + constraints.SETTLE
    first_edge = min([clock_start] + [constraints.crossing_start(clock_at + offset, data_ramp, share(case.edge),
                                                                 case.edge) for offset in offsets])
    quiet = (first_edge - QUIET, first_edge)
    return Timing(clock_at, clock_start, quiet[0] - 10 * GRID, stop, quiet)


def levels_of(case, offset, moment):
    """(pin, pwl text) of every input for a run whose data edge crosses its threshold `offset` from the clock's.
    Every run stores the bit of the pin's level before its edge first, as a flip-flop does whose data was
    steady for a cycle, so the setup run moves Q and the hold run keeps it."""
    cell, flop, vdd = case.cell, case.cell.flop, case.corner.vdd
    thresholds_, derate = case.header.thresholds, case.header.slew_derate
    share = lambda edge: thresholds_[f"input_threshold_pct_{edge}"] / 100
    before, after = (0, 1) if case.edge == "rise" else (1, 0)
    levels = dict(case.side, **{case.pin: before, flop.clock: 0})
    old = logic.evaluate(logic.parse(flop.next_state), levels)
    past, firsts = constraints.history(flop, cell.inputs, levels, old)
    clock_ramp = ramp_time(case.clock_slew, thresholds_, derate, "rise")
    data_ramp = ramp_time(case.data_slew, thresholds_, derate, case.edge)
    edges = {flop.clock: [(moment.clock_start, clock_ramp, 1)],
             case.pin: [(constraints.crossing_start(moment.clock_at + offset, data_ramp, share(case.edge), case.edge),
                         data_ramp, after)]}
    waves = {pin: constraints.ramp_wave(firsts[pin], past[pin] + edges.get(pin, []), vdd) for pin in cell.inputs}
    return [(spice.node(pin), waves[pin]) for pin in cell.inputs], old


def deck(case, offsets, moment):
    """The deck of every run, its data times in `offsets` (the setup threshold's, the hold threshold's, then
    the sweep's)."""
    flop, vdd = case.cell.flop, case.corner.vdd
    runs = []
    for index, offset in enumerate(offsets):
        levels, old = levels_of(case, offset, moment)
        runs.append({"index": index, "levels": levels,
                     "label": f"data {offset * 1e12:+.2f} ps from the clock edge",
                     "moved": "<" if old else ">", "output_edge": "fall" if old else "rise"})
    text = spice.render(
        "window.sp", cell=case.cell, corner=case.corner, netlist=case.kit.netlist,
        models=models.source(case.kit, case.corner), supplies=supply_sources(case.kit, case.cell, case.corner),
        inputs=[spice.node(pin) for pin in case.cell.inputs], outputs=[spice.node(pin) for pin in case.cell.outputs],
        ports=[spice.node(port) for port in case.cell.ports], load=f"{LOAD:.6g}", runs=runs,
        step=f"{GRID:.6g}", stop=f"{moment.stop:.6g}", record=f"{moment.record:.6g}",
        output=spice.node(flop.stored), clock=spice.node(flop.clock), clock_start=f"{moment.clock_start:.6g}",
        clock_mid=f"{case.header.thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        output_mid=f"{vdd / 2:.6g}")
    return spice.Deck(f"{case.cell.name}.window-{case.pin}-{case.edge}.{case.corner.name}", text, case.kit), runs


@dataclass
class Run:
    offset: float
    grid: object                  # seconds, on GRID
    currents: dict                # supply pin: averaged current into the cell, amperes
    drawn: object                 # averaged current drawn from the supplies at the supply level
    end: float                    # Q's level at the end
    clock_to_q: float = None      # where Q moved to the new bit


def read_run(path, case, offset, moment, results, index):
    """A run's supply currents from its wrdata file: time, one column for each supply, then Q."""
    if not path.is_file():
        raise WindowError(f"run {index} left no waveform file {path}")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WindowError(f"waveform file {path} cannot be read: {error}")
    supplies = case.kit.supplies
    if data.shape[1] != len(supplies) + 2:
        raise WindowError(f"waveform file {path} holds {data.shape[1]} columns, not {len(supplies) + 2}")
    start, stop = moment.record + 10 * GRID, moment.stop - 10 * GRID
    grid = None
    currents = {}
    for column, supply in enumerate(supplies, start=1):
        grid, values = resampled(data[:, 0], -data[:, column], start, stop)
        currents[supply["pin"]] = averaged(values)
    drawn = sum(currents[supply["pin"]] for supply in supplies if supply["level"] == "vdd")
    return Run(offset, grid, currents, drawn, results.need(f"w{index}_end"), results.get(f"w{index}_clock_to_q"))


def simulated(case, offsets, moment, work):
    made, _ = deck(case, offsets, moment)
    results = spice.run_one(made, work, None)
    folder = Path(work) / made.name
    return [read_run(folder / f"run{index}.txt", case, offset, moment, results, index)
            for index, offset in enumerate(offsets)], results


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

@dataclass
class Report:
    case: Case
    setup: float
    hold: float
    quiescent: float = None
    clock_to_q: float = None
    listed: list = field(default_factory=list)
    sensed: Crossing = None
    reason: str = ""
    offsets: list = field(default_factory=list)
    sensed_currents: list = field(default_factory=list)
    stored: list = field(default_factory=list)
    window: Window = None
    runs: list = field(default_factory=list)
    moment: Timing = None
    cpu_seconds: float = 0.0


def window(case, work, cache):
    """The report of one case: setup and hold by search, the two threshold runs and the sweep in one deck."""
    setup, hold = thresholds(case, work, cache)
    report = Report(case, setup, hold)
    try:
        sweep = sweep_offsets(setup, hold)
    except WindowError as error:
        report.reason = str(error)
        return report
    offsets = [-setup, hold] + sweep
    if len(offsets) > MOST_RUNS:
        raise WindowError(f"{len(offsets)} runs in one deck, past {MOST_RUNS}: setup plus hold is "
                          f"{(setup + hold) * 1e12:.1f} ps")
    moment = timing(case, offsets)
    runs, results = simulated(case, offsets, moment, work)
    report.runs, report.cpu_seconds = runs, results.get("cpu_seconds", 0.0)
    judge(report, moment)
    return report


def judge(report, moment):
    """Crossings, sensing instant and window of a report whose runs are simulated (time relative to the clock
    edge from here on)."""
    case, runs = report.case, report.runs
    report.moment = moment
    setup_run, hold_run = runs[0], runs[1]
    if setup_run.clock_to_q is None:
        raise WindowError(f"the run with the data edge at the setup threshold ({report.setup * 1e12:.2f} ps) did "
                          f"not store the new bit")
    report.clock_to_q = setup_run.clock_to_q
    if stored_bit(hold_run, case) != 1 - stored_bit(setup_run, case):
        raise WindowError(f"the run with the data edge at the hold threshold ({report.hold * 1e12:.2f} ps) did not "
                          f"keep the old bit (Q at {hold_run.end:.3f} V at the end)")
    grid = setup_run.grid - moment.clock_at
    quiet = (grid >= moment.quiet[0] - moment.clock_at) & (grid < moment.quiet[1] - moment.clock_at)
    report.quiescent = float(numpy.mean(numpy.concatenate([setup_run.drawn[quiet], hold_run.drawn[quiet]])))
    start = min(-report.setup, report.hold)
    stop = max(-report.setup, report.hold, report.clock_to_q)
    report.listed = crossings(grid, setup_run.drawn, hold_run.drawn, start, stop)
    report.sensed, report.reason = sensing(report.listed, report.quiescent)
    sweep = runs[2:]
    report.offsets = [run.offset for run in sweep]
    report.stored = [stored_bit(run, case) for run in sweep]
    if report.sensed is None:
        return
    report.sensed_currents = [float(numpy.interp(report.sensed.time, grid, run.drawn)) for run in sweep]
    report.window = window_of(report.offsets, report.sensed_currents, report.sensed.current)
    if report.window.first is None:
        report.reason = report.window.reason


def stored_bit(run, case):
    vdd = case.corner.vdd
    if run.end > vdd * (1 - constraints.SETTLED):
        return 1
    if run.end < vdd * constraints.SETTLED:
        return 0
    return None


def ps(value):
    return "" if value is None else f"{value * 1e12:.2f}"


def text_of(report):
    case = report.case
    lines = [f"{case.cell.name} {case.pin} {case.edge} at {case.corner.name}, clock slew {ps(case.clock_slew)} ps, "
             f"data slew {ps(case.data_slew)} ps",
             f"setup {ps(report.setup)} ps and hold {ps(report.hold)} ps by the constraint search "
             f"(the Liberty tables' own)"]
    if report.quiescent is not None:
        lines.append(f"quiescent supply current {report.quiescent * 1e9:.4g} nA, clock-to-Q at the setup threshold "
                     f"{ps(report.clock_to_q)} ps; times below are from the clock edge")
    if report.listed:
        lines.append("crossings of the two waveforms (setup-threshold run and hold-threshold run), each with the "
                     "sense of the setup-threshold waveform:")
        lines.append(table(["time (ps)", "current (uA)", "setup run"],
                           [[ps(crossing.time), f"{crossing.current * 1e6:.3f}",
                             "falls" if crossing.falling else "rises"] for crossing in report.listed], left=0))
    if report.sensed is not None:
        lines.append(f"sensing instant {ps(report.sensed.time)} ps, reference current "
                     f"{report.sensed.current * 1e6:.3f} uA")
    if report.window is not None and report.window.first is not None:
        window_ = report.window
        lines.append(f"window: data from {ps(window_.first)} ps to {ps(window_.last)} ps about the clock edge "
                     f"({ps(window_.last - window_.first)} ps wide), that is setup {ps(-window_.first)} ps and hold "
                     f"{ps(window_.last)} ps, against {ps(report.setup)} ps and {ps(report.hold)} ps by search")
        for open_, end in ((window_.open_early, "first"), (window_.open_late, "last")):
            if open_:
                lines.append(f"the window reaches the sweep's {end} offset, so it may reach past it")
    else:
        lines.append(f"no window: {report.reason}")
    if report.window is not None and (report.window.pieces > 1 or report.window.first is None and
                                      report.window.spans):
        lines.append(f"the offsets above the reference lie in {report.window.pieces} "
                     f"piece{'s' if report.window.pieces > 1 else ''}: "
                     + ", ".join(f"{ps(first)} ps to {ps(last)} ps" for first, last in report.window.spans))
    lines.append(f"the document's figures, 0.25 um CMOS at 2.5 V, for comparison only: reference current "
                 f"{DOCUMENT['reference_ua']} uA, sensing delay {DOCUMENT['sensing_ns']} ns, setup and hold "
                 f"{DOCUMENT['setup_hold_ns']} ns")
    return "\n".join(lines)


def data_of(report):
    case = report.case
    window_ = report.window
    return {
        "cell": case.cell.name, "pin": case.pin, "edge": case.edge, "corner": case.corner.name,
        "clock_slew_ps": case.clock_slew * 1e12, "data_slew_ps": case.data_slew * 1e12,
        "setup_ps": report.setup * 1e12, "hold_ps": report.hold * 1e12,
        "quiescent_na": None if report.quiescent is None else report.quiescent * 1e9,
        "clock_to_q_ps": None if report.clock_to_q is None else report.clock_to_q * 1e12,
        "crossings": [{"time_ps": crossing.time * 1e12, "current_ua": crossing.current * 1e6,
                       "setup_run_falls": crossing.falling} for crossing in report.listed],
        "sensing_ps": None if report.sensed is None else report.sensed.time * 1e12,
        "reference_ua": None if report.sensed is None else report.sensed.current * 1e6,
        "window_first_ps": None if window_ is None or window_.first is None else window_.first * 1e12,
        "window_last_ps": None if window_ is None or window_.last is None else window_.last * 1e12,
        "window_spans_ps": [] if window_ is None else [[first * 1e12, last * 1e12] for first, last in window_.spans],
        "window_open_early": bool(window_ and window_.open_early),
        "window_open_late": bool(window_ and window_.open_late),
        "reason": report.reason, "sweep_runs": len(report.offsets), "cpu_seconds": report.cpu_seconds,
        "document": DOCUMENT,
    }


def write(report, folder):
    """report.txt, window.json, waves.csv (both threshold runs, every supply pin), sweep.csv and window.png."""
    folder.mkdir(parents=True, exist_ok=True)
    text = text_of(report)
    (folder / "report.txt").write_text(text + "\n")
    (folder / "window.json").write_text(json.dumps(data_of(report), indent=1) + "\n")
    if not report.runs:
        return text
    clock_at = report.moment.clock_at
    setup_run, hold_run = report.runs[:2]
    pins = list(setup_run.currents)
    with open(folder / "waves.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ps"] + [f"setup_{pin}_ua" for pin in pins] + [f"hold_{pin}_ua" for pin in pins]
                        + ["setup_drawn_ua", "hold_drawn_ua"])
        for number, time in enumerate(setup_run.grid):
            writer.writerow([f"{(time - clock_at) * 1e12:.1f}"] + [f"{setup_run.currents[pin][number] * 1e6:.6g}" for pin in pins]
                            + [f"{hold_run.currents[pin][number] * 1e6:.6g}" for pin in pins]
                            + [f"{setup_run.drawn[number] * 1e6:.6g}", f"{hold_run.drawn[number] * 1e6:.6g}"])
    with open(folder / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["data_offset_ps", "current_at_sensing_ua", "stored_bit"])
        for number, offset in enumerate(report.offsets):
            current = report.sensed_currents[number] if report.sensed_currents else None
            stored = report.stored[number]
            writer.writerow([f"{offset * 1e12:.2f}", "" if current is None else f"{current * 1e6:.6g}",
                             "" if stored is None else stored])
    plotted(report, folder, clock_at)
    return text


def plotted(report, folder, clock_at):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    case = report.case
    setup_run, hold_run = report.runs[:2]
    grid = (setup_run.grid - clock_at) * 1e12
    start = min(-report.setup, report.hold) * 1e12 - 100
    stop = max(-report.setup, report.hold, report.clock_to_q or 0) * 1e12 + 100
    shown = (grid >= start) & (grid <= stop)
    figure, axes = pyplot.subplots(figsize=(8, 4))
    axes.plot(grid[shown], setup_run.drawn[shown] * 1e6, label=f"data at the setup threshold ({ps(-report.setup)} ps)")
    axes.plot(grid[shown], hold_run.drawn[shown] * 1e6, label=f"data at the hold threshold ({ps(report.hold)} ps)")
    axes.axvline(0, color="grey", linewidth=0.8)
    if report.sensed is not None:
        axes.plot([report.sensed.time * 1e12], [report.sensed.current * 1e6], "o", color="black",
                  label=f"sensing instant {ps(report.sensed.time)} ps, {report.sensed.current * 1e6:.2f} uA")
    axes.set_xlabel("time from the clock edge (ps)")
    axes.set_ylabel("supply current (uA)")
    axes.set_title(f"{case.cell.name} {case.pin} {case.edge}, {case.corner.name}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "window.png", dpi=100)
    pyplot.close(figure)
