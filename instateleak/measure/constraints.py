# ------------------------------------------------------------------
# constraints.py: setup and hold searches on a clock-to-Q pushout
# ------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from .. import models, spice, states as logic
from .delay import ramp_time
from .leakage import supply_sources

PUSHOUT    = 0.10                 # clock-to-Q may grow by a tenth over the relaxed figure
BRACKET    = 20e-12               # first bracket, either side of the neighbouring point's value
RESOLUTION = 0.5e-12              # a search ends when its bracket is narrower
MOST_STEPS = 24                   # deck steps a search may take before it fails
RELAXED_OFFSET = 1e-9             # data this far from the clock edge gives the relaxed clock-to-Q
FARTHEST   = 5e-9                 # a bracket is never widened past this offset either way
SETTLED    = 0.10                 # Q within a tenth of the supply of its rail counts as captured


class SearchError(Exception):
    pass


# ------------------------------------------------------------------
# one probe
# ------------------------------------------------------------------

@dataclass
class Probe:
    offset: float                 # seconds of data ahead of the clock edge (setup) or held after it (hold)
    captured: bool
    clock_to_q: float = None      # None where the data came too late to be captured

    def passes(self, relaxed):
        """Captured, with a clock-to-Q within the pushout of the relaxed figure (the bound itself passes)."""
        return self.captured and self.clock_to_q <= relaxed * (1 + PUSHOUT) * (1 + 1e-12)


def judged(results, prefix, offset, expected, vdd):
    """A probe from its printed values. Capture is read from Q's level at the end, which every transient has.
    Only a probe that did not capture may lose its clock-to-Q measure; any other lost value fails the deck."""
    final = results.need(prefix + "end")
    captured = abs(final - expected * vdd) <= SETTLED * vdd
    if not captured:
        return Probe(offset, False)
    return Probe(offset, True, results.need(prefix + "clock_to_q"))


# ------------------------------------------------------------------
# one search
# ------------------------------------------------------------------

@dataclass(eq=False)
class Search:
    """The least passing offset of one table point, found by bracket and bisection. Larger offsets give the
    flip-flop more time, so a pass at an offset holds at every larger one. Without a relaxed clock-to-Q the
    first step measures it, with the data RELAXED_OFFSET from the clock edge."""
    table: str                    # names the table and point in a failure
    relaxed: float                # clock-to-Q with the data far from the edge, or None
    start: float                  # the neighbouring point's value, or a first guess
    low: float = None             # failing offset
    high: float = None            # passing offset
    steps: int = 0
    probes: list = field(default_factory=list)

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low < RESOLUTION

    @property
    def value(self):
        if not self.done:
            raise SearchError(f"{self.table}: the search has not ended")
        return self.high

    def next_offsets(self):
        """The offsets of the next deck step: both ends of the first bracket, then one midpoint."""
        if self.done:
            return []
        if self.steps >= MOST_STEPS:
            raise SearchError(f"{self.table}: no value within {RESOLUTION * 1e12:.1f} ps after {MOST_STEPS} steps "
                              f"(bracket {self.bracket_text()})")
        if self.low is None and self.high is None:
            first = [self.start - BRACKET, self.start + BRACKET]
            return first if self.relaxed is not None else [RELAXED_OFFSET] + first
        if self.low is None:
            return self.bounded(self.high - 2 * self.width())
        if self.high is None:
            return self.bounded(self.low + 2 * self.width())
        return [(self.low + self.high) / 2]

    def bounded(self, offset):
        if abs(offset) > FARTHEST:
            raise SearchError(f"{self.table}: no bracket within {FARTHEST * 1e9:.0f} ns (bracket "
                              f"{self.bracket_text()})")
        return [offset]

    def width(self):
        if self.low is not None and self.high is not None:
            return self.high - self.low
        return 2 * BRACKET * 2 ** max(self.steps - 1, 0)

    def bracket_text(self):
        show = lambda value: "open" if value is None else f"{value * 1e12:.2f} ps"
        return f"{show(self.low)} to {show(self.high)}"

    def take(self, probes):
        """Results of the offsets that next_offsets gave, in the same order."""
        self.steps += 1
        self.probes += probes
        if self.relaxed is None:
            relaxed, probes = probes[0], probes[1:]
            if not relaxed.captured:
                raise SearchError(f"{self.table}: the bit was not captured with the data "
                                  f"{RELAXED_OFFSET * 1e9:.1f} ns from the clock edge")
            self.relaxed = relaxed.clock_to_q
        for probe in probes:
            if probe.passes(self.relaxed):
                self.high = probe.offset if self.high is None else min(self.high, probe.offset)
            else:
                self.low = probe.offset if self.low is None else max(self.low, probe.offset)
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SearchError(f"{self.table}: a pass at {self.high * 1e12:.2f} ps and a failure at "
                              f"{self.low * 1e12:.2f} ps, so the pushout is not monotonic in the offset")


def advance(searches, run_step):
    """Step every search together until each has ended: run_step(pending) gets {search: offsets} of one deck
    step and returns {search: [Probe]}."""
    while True:
        pending = {search: search.next_offsets() for search in searches if not search.done}
        if not pending:
            return {search: search.value for search in searches}
        found = run_step(pending)
        for search, offsets in pending.items():
            probes = found.get(search)
            if probes is None or [probe.offset for probe in probes] != offsets:
                raise spice.DeckError(f"{search.table}: the deck step returned no probe for every offset")
            search.take(probes)


# ------------------------------------------------------------------
# probe decks
# ------------------------------------------------------------------

LOAD       = 5e-15                # on every output of a constraint probe
PRESET_END = 0.6e-9               # a first clock pulse stores the other bit by then
MARGIN     = 0.2e-9
SETTLE     = 3e-9                 # after the later of the clock and data edges


@dataclass(frozen=True)
class Point:
    kind: str                     # setup or hold
    pin: str                      # constrained pin
    edge: str                     # its edge, rise or fall
    clock_slew: float
    data_slew: float

    def table(self, cell, corner):
        return (f"{cell.name} {self.pin} {self.kind} {self.edge}, clock {self.clock_slew * 1e12:.4g} ps, "
                f"data {self.data_slew * 1e12:.4g} ps, {corner.name}")


def sensitizing(cell, pin):
    """Levels of the other inputs at which the pin alone sets the next state, the first such in input order."""
    flop = cell.flop
    others = [other for other in cell.inputs if other not in (pin, flop.clock)]
    tree = logic.parse(flop.next_state)
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values), **{flop.clock: 0})
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        if flop.forced(low) is None and flop.forced(high) is None and logic.evaluate(tree, low) != logic.evaluate(tree, high):
            return dict(zip(others, values))
    raise logic.ExpressionError(f"{pin} of {cell.name} never sets the next state alone")


def probe_row(cell, corner, header, point, offset, index):
    """A probe: the other bit stored by a first clock pulse, the pin's edge at the offset from the measured clock
    edge (ahead of it for setup, after it for hold), and the bit that must be captured."""
    flop, vdd, thresholds = cell.flop, corner.vdd, header.thresholds
    side = sensitizing(cell, point.pin)
    before, after = (0, 1) if point.edge == "rise" else (1, 0)
    data = before if point.kind == "hold" else after
    levels = dict(side, **{point.pin: data, flop.clock: 0})
    captured = logic.evaluate(logic.parse(flop.next_state), levels)
    clock_ramp = ramp_time(point.clock_slew, thresholds, header.slew_derate, "rise")
    data_ramp = ramp_time(point.data_slew, thresholds, header.slew_derate, point.edge)
    lead = offset if point.kind == "setup" else -offset
    clock_at = PRESET_END + MARGIN + max(lead, 0.0) + data_ramp / 2 + clock_ramp / 2
    data_at = clock_at - lead
    stop = max(clock_at, data_at) + max(clock_ramp, data_ramp) + SETTLE
    store = flop.loading(cell.inputs, dict(side, **{point.pin: before, flop.clock: 0}), 1 - captured)
    clock_share = thresholds["input_threshold_pct_rise"] / 100
    clock_start = clock_at - clock_share * clock_ramp
    data_share = thresholds[f"input_threshold_pct_{point.edge}"] / 100
    data_start = data_at - (data_share if point.edge == "rise" else 1 - data_share) * data_ramp
    waves = {flop.clock: f"0 0 5e-11 0 1e-10 {vdd} 5e-10 {vdd} 5.5e-10 0 {clock_start:.6g} 0 "
                         f"{clock_start + clock_ramp:.6g} {vdd}"}
    for pin in cell.inputs:
        if pin == flop.clock:
            continue
        first = store[pin] * vdd
        final = (side[pin] if pin != point.pin else before) * vdd
        wave = f"0 {first} {PRESET_END:.6g} {first} {PRESET_END + 0.05e-9:.6g} {final}"
        if pin == point.pin:
            wave += f" {data_start:.6g} {before * vdd} {data_start + data_ramp:.6g} {after * vdd}"
        waves[pin] = wave
    edge = "rise" if captured else "fall"
    step = min(max(min(clock_ramp, data_ramp) / 20, 0.5e-12), 5e-12)
    return {"index": index, "label": f"{point.table(cell, corner)}, offset {offset * 1e12:.4g} ps",
            "levels": [(spice.node(pin), waves[pin]) for pin in cell.inputs], "step": f"{step:.4g}",
            "stop": f"{stop:.6g}", "output": spice.node(flop.stored), "clock": spice.node(flop.clock),
            "clock_mid": f"{clock_share * vdd:.6g}", "output_mid": f"{vdd / 2:.6g}", "output_edge": edge,
            "captured": ">" if captured else "<", "after": f"{clock_start:.6g}", "bit": captured}


def deck(kit, cell, corner, header, probes, name="constraint"):
    """probes: [(Point, offset)]; returns the deck and the bit each probe must capture."""
    rows = [probe_row(cell, corner, header, point, offset, index) for index, (point, offset) in enumerate(probes)]
    text = spice.render(
        "constraint.sp", cell=cell, corner=corner, kit=kit, netlist=kit.netlist, models=models.source(kit, corner),
        supplies=supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        outputs=[spice.node(pin) for pin in cell.outputs], ports=[spice.node(port) for port in cell.ports],
        load=f"{LOAD:.6g}", probes=rows)
    return spice.Deck(f"{cell.name}.{name}.{corner.name}", text, kit), [row["bit"] for row in rows]


def searched(kit, cell, corner, header, points, runner, start=0.0):
    """{Point: least passing offset} of every point, each step of every search in one deck."""
    searches = {Search(point.table(cell, corner), None, start): point for point in points}
    counter = itertools.count(1)

    def run_step(pending):
        probes = [(search, searches[search], offset) for search, offsets in pending.items() for offset in offsets]
        made, bits = deck(kit, cell, corner, header, [(point, offset) for _, point, offset in probes],
                          name=f"constraint-step{next(counter)}")
        results = runner(made)
        found = {}
        for index, ((search, _, offset), bit) in enumerate(zip(probes, bits)):
            found.setdefault(search, []).append(judged(results, f"c{index}_", offset, bit, corner.vdd))
        return found
    values = advance(list(searches), run_step)
    return {searches[search]: value for search, value in values.items()}
