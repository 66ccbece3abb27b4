# ------------------------------------------------------------------
# constraints.py: constraint searches on a clock-to-Q pushout
# ------------------------------------------------------------------
import dataclasses
import itertools
import math
import sys
from dataclasses import dataclass, field

from .. import models, spice, states as logic
from .delay import clear_pin, ramp_time
from .leakage import supply_sources

PUSHOUT    = 0.10                 # clock-to-Q may grow by a tenth over the relaxed figure
BRACKET    = 20e-12               # first bracket, either side of the neighbouring point's value
RESOLUTION = 0.5e-12              # a search ends when its bracket is narrower
MOST_STEPS = 24                   # deck steps a search may take before it fails
RELAXED_OFFSET = 1e-9             # data this far from the clock edge gives the relaxed clock-to-Q
FARTHEST   = 5e-9                 # a bracket is never widened past this offset either way
SETTLED    = 0.10                 # Q within a tenth of the supply of its rail counts as captured
OPENING    = 2e-12                # least half-width of a first bracket about a predicted value
STRADDLE   = 0.24e-12             # half the spacing of the two probes placed about an estimated root
FLAT       = 0.05                 # a pushout under this share of the allowed one gives no interpolation point
NEAR       = 0.3                  # an estimate from a point this close in log pushout is probed either side
FAR        = 1.5                  # points farther from the root in log pushout give no slope
BASELINE   = 1e-12                # two points closer than this give no slope where a neighbour's is known
CREEP      = 2                    # moves toward estimates that leave a bracket open before it is widened instead

SETUP, HOLD, RECOVERY, REMOVAL, PULSE = "setup", "hold", "recovery", "removal", "pulse"
LIBERTY = {SETUP: "setup_rising", HOLD: "hold_rising", RECOVERY: "recovery_rising", REMOVAL: "removal_rising",
           PULSE: "min_pulse_width"}


class SearchError(Exception):
    pass


# ------------------------------------------------------------------
# one probe
# ------------------------------------------------------------------

@dataclass
class Probe:
    offset: float                 # seconds of data ahead of the clock edge (setup), held after it (hold), or a
                                  # pulse's width
    captured: bool                # the stored bit is the expected one, and a removal left Q undisturbed
    clock_to_q: float = None      # None where the bit was not captured, or where the kind has no pushout

    def passes(self, relaxed):
        """Captured, with a clock-to-Q within the pushout of the relaxed figure (the bound itself passes)."""
        if not self.captured:
            return False
        return self.clock_to_q is None or self.clock_to_q <= relaxed * (1 + PUSHOUT) * (1 + 1e-12)


PUSHOUT_RULE = "pushout"          # captured, with clock-to-Q within the pushout
HELD_RULE    = "held"             # Q kept within a tenth of the supply of its rail from the first probe edge on
END_RULE     = "end"              # Q at the expected rail at the end


def judged(results, prefix, offset, expected, vdd, rule=PUSHOUT_RULE):
    """A probe from its printed values. Capture is read from Q's level at the end, which every transient has.
    A removal probe must also keep Q within a tenth of the supply of the expected rail from its first edge on,
    and a clear pulse is judged by the end alone. Only a probe that did not capture may lose its clock-to-Q
    measure; any other lost value fails the deck."""
    final = results.need(prefix + "end")
    captured = abs(final - expected * vdd) <= SETTLED * vdd
    if rule == END_RULE:
        return Probe(offset, captured)
    if rule == HELD_RULE:
        farthest = vdd - results.need(prefix + "lowest") if expected else results.need(prefix + "highest")
        return Probe(offset, captured and farthest <= SETTLED * vdd)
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
    first step measures it, at RELAXED_OFFSET past the floor (or from zero). An untimed search has no pushout
    and takes relaxed = 0. A pulse's width is never probed below its floor, where the pulse no longer reaches
    the rails; a pass at the floor ends the search there."""
    table: str                    # names the table and point in a failure
    relaxed: float                # clock-to-Q with the data far from the edge, or None
    start: float                  # the neighbouring point's value, or a first guess
    floor: float = None           # least offset a probe can take
    relaxed_at: float = None      # offset of the relaxed probe, (floor or 0) + RELAXED_OFFSET unless given
    low: float = None             # failing offset
    high: float = None            # passing offset
    steps: int = 0
    probes: list = field(default_factory=list)

    @property
    def done(self):
        if self.floor is not None and self.high is not None and self.high <= self.floor:
            return True
        return self.low is not None and self.high is not None and self.high - self.low < RESOLUTION

    @property
    def value(self):
        if not self.done:
            raise SearchError(f"{self.table}: the search has not ended")
        return self.high

    def within_steps(self):
        if self.steps >= MOST_STEPS:
            raise SearchError(f"{self.table}: no value within {RESOLUTION * 1e12:.1f} ps after {MOST_STEPS} steps "
                              f"(bracket {self.bracket_text()})")

    def next_offsets(self):
        """The offsets of the next deck step: both ends of the first bracket, then one midpoint."""
        if self.done:
            return []
        self.within_steps()
        if self.low is None and self.high is None:
            first = sorted({self.clamped(self.start - BRACKET), self.clamped(self.start + BRACKET)})
            if self.relaxed is not None:
                return first
            relaxed = self.relaxed_at if self.relaxed_at is not None else (self.floor or 0.0) + RELAXED_OFFSET
            return [relaxed] + first
        if self.low is None:
            return self.bounded(self.clamped(self.high - 2 * self.width()))
        if self.high is None:
            return self.bounded(self.low + 2 * self.width())
        return [(self.low + self.high) / 2]

    def clamped(self, offset):
        return offset if self.floor is None else max(offset, self.floor)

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
            self.relaxed = relaxed.clock_to_q or 0.0
        for probe in probes:
            if probe.passes(self.relaxed):
                self.high = probe.offset if self.high is None else min(self.high, probe.offset)
            else:
                self.low = probe.offset if self.low is None else max(self.low, probe.offset)
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SearchError(f"{self.table}: a pass at {self.high * 1e12:.2f} ps and a failure at "
                              f"{self.low * 1e12:.2f} ps, so the pushout is not monotonic in the offset")


@dataclass(eq=False)
class RootSearch(Search):
    """The least passing offset of one table point, found by interpolation within a bracket (Brent's method)
    where Q crosses its 50 % level exactly (1 + PUSHOUT) times the relaxed clock-to-Q after the clock edge.

    Q's level at that instant saturates at the rails within a few picoseconds of the bound (dfxtp_1's D hold at
    100 ps slews reads 1.80 V 4 ps early and 0.88 V at the bound), so the quantity interpolated is the pushout
    of each captured probe on a log scale, log(pushout / allowed pushout), which is near linear in the offset
    over tens of picoseconds and zero exactly there. Probes that did not capture, or whose pushout is under
    FLAT of the allowed one, only move the bracket. An estimate from two points is probed at two offsets
    STRADDLE either side of it, so that one step can close the bracket. An estimate outside the bracket, or a
    bracket that did not halve in two steps, gives a bisection instead. The result is the passing end of a
    bracket narrower than RESOLUTION, so the pass rule decides as in bisection.

    A search may start from a predicted value, with the slope of its neighbour's pushout (slope, per second),
    and then opens with one probe there; without a slope it opens with two probes `opening` either side."""
    opening: float = BRACKET      # half-width of the first bracket
    slope: float = None           # d log(pushout) / d offset of a solved neighbour, per second
    widths: list = field(default_factory=list)
    expansions: int = 0
    creeping: int = 0             # moves toward estimates since the bracket was last widened

    def logged(self, probe):
        """log(pushout / allowed pushout) of a probe, or None where it did not capture or barely pushed out."""
        if not probe.captured or probe.clock_to_q is None or not self.relaxed:
            return None
        allowed = PUSHOUT * self.relaxed
        pushout = probe.clock_to_q - self.relaxed
        if pushout <= FLAT * allowed:
            return None
        return math.log(pushout / allowed)

    def points(self):
        return sorted((probe.offset, value) for probe in self.probes if (value := self.logged(probe)) is not None)

    def local_slope(self):
        """d log(pushout) / d offset between the two interpolation points nearest the root, or None."""
        found = sorted(self.points(), key=lambda point: abs(point[1]))[:2]
        if len(found) < 2 or found[0][0] == found[1][0] or found[0][1] == found[1][1]:
            return None
        (x0, y0), (x1, y1) = found
        slope = (y1 - y0) / (x1 - x0)
        return slope if slope < 0 else None

    def estimate(self):
        """The offset at which the interpolated log pushout is zero: inverse quadratic through three points
        about the root, a secant through two, or a step along a neighbour's slope from one; None without."""
        found = self.points()
        if not found:
            return None
        above = [point for point in found if point[1] > 0]          # pushed out past the bound
        below = [point for point in found if point[1] <= 0]
        if above and below:
            chosen = [max(above), min(below)]
            rest = sorted([point for point in found if point not in chosen], key=lambda point: abs(point[1]))
            if rest:
                chosen.append(rest[0])
        else:
            # the nearest point and the farthest one still near the root, for a slope over a useful baseline
            nearest = min(found, key=lambda point: abs(point[1]))
            others = [point for point in found if point != nearest and abs(point[1]) <= FAR]
            partner = max(others, key=lambda point: abs(point[0] - nearest[0]), default=None)
            chosen = [nearest] if partner is None else [nearest, partner]
            if partner is not None and abs(partner[0] - nearest[0]) < BASELINE and self.slope:
                chosen = [nearest]
        values = [value for _, value in chosen]
        if len(chosen) == 3 and len(set(values)) == 3:
            (x0, y0), (x1, y1), (x2, y2) = chosen
            return (x0 * y1 * y2 / ((y0 - y1) * (y0 - y2)) + x1 * y0 * y2 / ((y1 - y0) * (y1 - y2))
                    + x2 * y0 * y1 / ((y2 - y0) * (y2 - y1)))
        if len(chosen) >= 2 and chosen[0][1] != chosen[1][1]:
            (x0, y0), (x1, y1) = chosen[:2]
            if (y1 - y0) / (x1 - x0) < 0:
                return x0 - y0 * (x1 - x0) / (y1 - y0)
        if self.slope:
            x0, y0 = chosen[0]
            return x0 - y0 / self.slope
        return None

    def next_offsets(self):
        if self.done:
            return []
        self.within_steps()
        if self.relaxed is None:
            return Search.next_offsets(self)
        if self.low is None and self.high is None and not self.probes:
            if self.slope:
                return [self.clamped(self.start)]
            return sorted({self.clamped(self.start - self.opening), self.clamped(self.start + self.opening)})

        guess = self.estimate()
        if self.low is not None and self.high is not None:
            width = self.high - self.low
            stalled = len(self.widths) >= 3 and width > 0.5 * self.widths[-3]
            if guess is None or not self.low < guess < self.high or stalled:
                return [(self.low + self.high) / 2]
            return self.placed(guess)
        # A move toward an estimate is capped at twice the step, and a capped move doubles the step, because an
        # estimate from points far from the root, where the log pushout is flat, lies far beyond it: sdfxtp_1's
        # SCE setup at 1.10 ns by 1.23 ns, started 96 ps above its root, crept down 4 ps a step and ran out of
        # steps with the bracket still open.
        # Where the pushout levels off just past its bound, every estimate lies a little ahead of the last probe,
        # so CREEP moves toward estimates that leave the bracket open widen it instead: dfxtp_1's D setup fall at
        # 3 ns by 10 ps moved about 1 ps a step from 58 ps to 74 ps, its clock-to-Q within 1 % of the bound.
        step = max(self.opening, OPENING) * 2 ** self.expansions
        if self.low is None:
            if guess is None or guess > self.high or self.creeping >= CREEP:
                return self.widened(self.clamped(self.high - step))
            if guess < self.high - 2 * step:
                self.expansions += 1
                return self.placed(self.high - 2 * step)
            self.creeping += 1
            return self.placed(guess)
        if guess is None or guess < self.low or self.creeping >= CREEP:
            return self.widened(self.low + step)
        if guess > self.low + 2 * step:
            self.expansions += 1
            return self.placed(self.low + 2 * step)
        self.creeping += 1
        return self.placed(guess)

    def widened(self, offset):
        self.expansions += 1
        self.creeping = 0
        return self.bounded(offset)

    def placed(self, guess):
        """Two probes about an estimate from a point within NEAR of the root in log pushout, where one step can
        close the bracket, or one probe at an estimate from points farther away."""
        nearest = min(abs(value) for _, value in self.points())
        if nearest <= NEAR or (self.low is not None and self.high is not None and
                               self.high - self.low <= 4 * STRADDLE + RESOLUTION):
            return self.straddled(guess)
        offset = self.clamped(guess)
        if (self.low is not None and offset <= self.low) or (self.high is not None and offset >= self.high):
            return self.straddled(guess)
        return self.bounded(offset)

    def straddled(self, guess):
        """Two probes about an estimated root, each kept strictly inside the bracket as far as it is known."""
        offsets = []
        for offset in (guess - STRADDLE, guess + STRADDLE):
            offset = self.clamped(offset)
            if (self.low is None or offset > self.low) and (self.high is None or offset < self.high):
                offsets.append(offset)
        if not offsets:
            return [(self.low + self.high) / 2]
        for offset in offsets:
            self.bounded(offset)
        return sorted(set(offsets))

    def take(self, probes):
        Search.take(self, probes)
        if self.low is not None and self.high is not None:
            self.widths.append(self.high - self.low)


def advance(searches, run_step, started=None):
    """Step every search together until each has ended: run_step(pending) gets {search: offsets} of one deck
    step and returns {search: [Probe]}. started(search) may return searches that can begin once that one has
    ended (the next table points), which then join the following step."""
    active, values = list(searches), {}
    while True:
        for search in [search for search in active if search.done and search not in values]:
            values[search] = search.value
            if started:
                active += started(search)
        pending = {search: search.next_offsets() for search in active if not search.done}
        if not pending:
            return values
        found = run_step(pending)
        for search, offsets in pending.items():
            probes = found.get(search)
            if probes is None or [probe.offset for probe in probes] != offsets:
                raise spice.DeckError(f"{search.table}: the deck step returned no probe for every offset")
            search.take(probes)


# ------------------------------------------------------------------
# table points
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    kind: str                     # setup, hold, recovery, removal or pulse
    pin: str                      # constrained pin, or the pulsed pin
    edge: str                     # its edge (rise or fall); a pulse's first edge (rise: a high pulse)
    clock_slew: float             # the clock's slew, or the pulsed pin's
    data_slew: float              # the constrained pin's slew (a pulse repeats its own)
    bit: int = None               # the bit the probe stores, where the pin can store either (a select pin, a
                                  # clock pulse), or a clear pulse's clock level; None where there is one only

    def table(self, cell, corner):
        return (f"{cell.name} {self.pin} {self.kind} {self.edge}, clock {self.clock_slew * 1e12:.4g} ps, "
                f"data {self.data_slew * 1e12:.4g} ps, {corner.name}")


def rule_for(cell, point):
    """How a point's probes pass: by the clock-to-Q pushout, except a removal, whose reset must hold Q where it
    is, and a pulse of the clear, which must leave the forced bit."""
    if point.kind == REMOVAL:
        return HELD_RULE
    if point.kind == PULSE and point.pin != cell.flop.clock:
        return END_RULE
    return PUSHOUT_RULE


def sensitizing(cell, pin, kind=SETUP, edge="rise", bit=None):
    """Levels of the other inputs at which the pin alone sets the next state, the first such in input order
    whose captured bit is the one asked for (any where bit is None)."""
    flop = cell.flop
    others = [other for other in cell.inputs if other not in (pin, flop.clock)]
    tree = logic.parse(flop.next_state)
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values), **{flop.clock: 0})
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        if flop.forced(low) is None and flop.forced(high) is None and logic.evaluate(tree, low) != logic.evaluate(tree, high):
            if bit is None or captured_bit(cell, side, pin, kind, edge) == bit:
                return dict(zip(others, values))
    raise logic.ExpressionError(f"{pin} of {cell.name} never sets the next state alone"
                                + ("" if bit is None else f" to {bit}"))


def captured_bit(cell, side, pin, kind, edge):
    """The bit that a setup probe (the pin's level after its edge) or a hold probe (before it) stores."""
    data = (edge == "rise") if kind != HOLD else (edge != "rise")
    return logic.evaluate(logic.parse(cell.flop.next_state), dict(side, **{pin: int(data), cell.flop.clock: 0}))


def variants(cell, point):
    """The points a table point is searched as, one for each bit that the pin can store where it can store
    either: a select pin (sdfxtp_1's SCE stores D or SCD) and a clock pulse. The table takes the largest."""
    flop = cell.flop
    if point.kind in (SETUP, HOLD):
        bits = []
        for bit in (0, 1):
            try:
                sensitizing(cell, point.pin, point.kind, point.edge, bit)
            except logic.ExpressionError:
                continue
            bits.append(bit)
        if len(bits) == 1:
            return [point]
        return [dataclasses.replace(point, bit=bit) for bit in bits]
    if point.kind == PULSE:
        # a pulse of the clear is taken at either clock level, which bit then names: with the clock high
        # sg13g2_dfrbp_1's slave is open and a short clear left Q at 1 that cleared it with the clock low
        return [dataclasses.replace(point, bit=bit) for bit in (0, 1)]
    return [point]


def releasing(cell):
    """(clear pin, its releasing edge, levels of the other inputs but the clock) at which a clock edge stores the
    bit that the clear does not force."""
    flop = cell.flop
    pin, asserting = clear_pin(flop)
    inactive = 1 if asserting == "fall" else 0
    others = [other for other in cell.inputs if other not in (pin, flop.clock)]
    tree = logic.parse(flop.next_state)
    forced = flop.forced({other: 0 for other in cell.inputs} | {pin: 1 - inactive})
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values), **{pin: inactive, flop.clock: 0})
        if flop.forced(levels) is None and logic.evaluate(tree, levels) != forced:
            return pin, "rise" if inactive else "fall", dict(zip(others, values))
    raise logic.ExpressionError(f"no levels of {cell.name} store the bit that {flop.clear} does not force")


def points_of(cell, clock_slews, data_slews):
    """{(kind, pin, edge, bit): [[Point]]} of every constraint table of a flip-flop: setup and hold of each data
    pin, recovery and removal of a clear pin, and pulse widths of the clock (high and low) and of the clear (its
    asserted level), the last as one row of points. A pin that can store either bit has a table of each, and
    the written table is their larger value point by point (bit is None where there is one)."""
    flop = cell.flop
    found = {}
    rows = []
    for pin in cell.inputs:
        if pin == flop.clock or (flop.clear and pin == clear_pin(flop)[0]):
            continue
        rows += [(kind, pin, edge, clock_slews, data_slews) for kind in (SETUP, HOLD) for edge in ("rise", "fall")]
    if flop.clear:
        pin, release, _ = releasing(cell)
        rows += [(kind, pin, release, clock_slews, data_slews) for kind in (RECOVERY, REMOVAL)]
        rows.append((PULSE, pin, "fall" if release == "rise" else "rise", None, data_slews))
    rows += [(PULSE, flop.clock, edge, None, clock_slews) for edge in ("rise", "fall")]
    for kind, pin, edge, clocks, datas in rows:
        if clocks is None:
            grid = [[Point(kind, pin, edge, slew, slew) for slew in datas]]
        else:
            grid = [[Point(kind, pin, edge, clock, data) for data in datas] for clock in clocks]
        for variant in variants(cell, grid[0][0]):
            found[kind, pin, edge, variant.bit] = [[dataclasses.replace(point, bit=variant.bit) for point in row]
                                                   for row in grid]
    return found


# ------------------------------------------------------------------
# probe decks
# ------------------------------------------------------------------

LOAD       = 5e-15                # on every output of a constraint probe
HISTORY    = (0.05e-9, 0.55e-9)   # clock pulse that stores the other bit
PRESET_END = 0.6e-9               # the inputs take their first levels then
HISTORY_EDGE = 50e-12
START      = 1.8e-9               # first probe edge
SETTLE     = 1e-9                 # after the later of the clock and data edges


def crossing_start(at, ramp, share, edge):
    """Start of a linear ramp whose threshold crossing is at the given time."""
    return at - (share if edge == "rise" else 1 - share) * ramp


def ramp_wave(first, edges, vdd):
    """pwl text from a first level and (start, ramp, level after) of each edge in time order."""
    points, level = [f"0 {first * vdd}"], first
    for start, ramp, after in edges:
        points.append(f"{start:.6g} {level * vdd} {start + ramp:.6g} {after * vdd}")
        level = after
    return " ".join(points)


def history(flop, pins, levels, old):
    """(pin: [(start, ramp, level after)], first level of each pin) of the clocked history of a probe: a clock
    pulse stores the other bit with the nearest levels that store it, and the inputs then take their first
    levels. A clock that starts the probe high keeps its first edge, so that no second edge stores a new bit."""
    loading = flop.loading(pins, levels, old)
    edges = {pin: [(PRESET_END, HISTORY_EDGE, levels[pin])] for pin in pins if pin != flop.clock}
    first, last = HISTORY
    edges[flop.clock] = [(first, HISTORY_EDGE, 1)]
    if not levels[flop.clock]:
        edges[flop.clock].append((last, HISTORY_EDGE, 0))
    return edges, {pin: 0 if pin == flop.clock else loading[pin] for pin in pins}


def pulse_floor(header, slew, edge):
    """Least width of a pulse whose two ramps do not overlap, between their threshold crossings."""
    second = "fall" if edge == "rise" else "rise"
    first_ramp = ramp_time(slew, header.thresholds, header.slew_derate, edge)
    second_ramp = ramp_time(slew, header.thresholds, header.slew_derate, second)
    share = lambda edge: header.thresholds[f"input_threshold_pct_{edge}"] / 100
    after = (1 - share(edge)) * first_ramp if edge == "rise" else share(edge) * first_ramp
    before = share(second) * second_ramp if second == "rise" else (1 - share(second)) * second_ramp
    return after + before


def probe_row(cell, corner, header, point, offset, index):
    """One probe: the other bit stored by a clock pulse and every input at its first level, then the pin's edge
    at the offset from the measured clock edge (ahead of it for setup and recovery, after it for hold and
    removal) or a pulse of that width, and the bit that must be stored at the end.

    A preset by .ic alone was tried and left. It moved dfxtp_1's D hold by 5 ps against a clocked history at
    100 ps slews (13 % pushout in a plain transient at the value it found), because the nodes between two off
    devices then start from their leakage levels rather than from the charge their last edge left."""
    flop, vdd, thresholds = cell.flop, corner.vdd, header.thresholds
    share = lambda edge: thresholds[f"input_threshold_pct_{edge}"] / 100
    clock_ramp = ramp_time(point.clock_slew, thresholds, header.slew_derate, "rise")
    tree = logic.parse(flop.next_state)
    other = "fall" if point.edge == "rise" else "rise"
    measured = None
    waves = {}

    if point.kind == PULSE:
        ramps = (ramp_time(point.clock_slew, thresholds, header.slew_derate, point.edge),
                 ramp_time(point.clock_slew, thresholds, header.slew_derate, other))
        first_at = START + max(ramps)
        second_at = first_at + offset
        first_level = 0 if point.edge == "rise" else 1
        edges = [(crossing_start(first_at, ramps[0], share(point.edge), point.edge), ramps[0], 1 - first_level),
                 (crossing_start(second_at, ramps[1], share(other), other), ramps[1], first_level)]
        if point.pin == flop.clock:
            expected = 1 if point.bit is None else point.bit
            old = 1 - expected
            side = flop.loading(cell.inputs, {pin: 0 for pin in cell.inputs}, expected)
            side.pop(flop.clock)
            measured = edges[0][0] if point.edge == "rise" else edges[1][0]
        else:
            _, release, side = releasing(cell)
            side = dict(side, **{flop.clock: point.bit or 0})
            expected = flop.forced(dict(side, **{point.pin: 1 - first_level}))
            old = 1 - expected
        levels = dict(side, **{point.pin: first_level})
        waves[point.pin] = edges
        stop = edges[1][0] + edges[1][1] + SETTLE
    else:
        data_ramp = ramp_time(point.data_slew, thresholds, header.slew_derate, point.edge)
        before, after = (0, 1) if point.edge == "rise" else (1, 0)
        if point.kind in (SETUP, HOLD):
            side = sensitizing(cell, point.pin, point.kind, point.edge, point.bit)
            data = before if point.kind == HOLD else after
            expected = logic.evaluate(tree, dict(side, **{point.pin: data, flop.clock: 0}))
            old = 1 - expected
        else:
            _, _, side = releasing(cell)
            released = 1 - flop.forced(dict(side, **{point.pin: before, flop.clock: 0}))
            expected = released if point.kind == RECOVERY else 1 - released
            # A removal probe stores the released bit, which the reset then clears. With the forced bit stored,
            # sky130_fd_sc_hd__dfrbp_1's master keeper stack kept 0.85 V through the reset, and the clock edge
            # shared it into the master on the reset's side, which put the removal 58 ps early at 428.6 ps.
            old = 1 - expected
        lead = offset if point.kind in (SETUP, RECOVERY) else -offset
        clock_at = START + max(lead, 0.0) + data_ramp + clock_ramp
        data_at = clock_at - lead
        clock_start = crossing_start(clock_at, clock_ramp, share("rise"), "rise")
        levels = dict(side, **{point.pin: before, flop.clock: 0})
        waves[flop.clock] = [(clock_start, clock_ramp, 1)]
        waves[point.pin] = [(crossing_start(data_at, data_ramp, share(point.edge), point.edge), data_ramp, after)]
        measured = clock_start
        data_start = crossing_start(data_at, data_ramp, share(point.edge), point.edge)
        stop = max(clock_start + clock_ramp, data_start + data_ramp) + SETTLE
    past, firsts = history(flop, cell.inputs, levels, old)
    waves = {pin: ramp_wave(firsts[pin], past[pin] + waves.get(pin, []), vdd) for pin in cell.inputs}

    rule = rule_for(cell, point)
    fastest = min(clock_ramp, ramp_time(point.data_slew, thresholds, header.slew_derate, point.edge))
    step = max(STEP, fastest * SLOW_SHARE)
    if rule == END_RULE:
        step = min(step, CLEAR_STEP)
    return {"index": index, "label": f"{point.table(cell, corner)}, offset {offset * 1e12:.4g} ps",
            "levels": [(spice.node(pin), waves[pin]) for pin in cell.inputs], "step": f"{step:.4g}",
            "stop": f"{stop:.6g}", "output": spice.node(flop.stored), "clock": spice.node(flop.clock),
            "clock_mid": f"{share('rise') * vdd:.6g}", "output_mid": f"{vdd / 2:.6g}",
            "output_edge": "rise" if expected else "fall", "captured": ">" if expected else "<",
            "after": f"{measured:.6g}" if measured is not None else "", "rule": rule, "bit": expected,
            "watch": f"{START:.6g}",
            "settle": settled_condition(point, spice.node(flop.stored), expected, vdd, measured)}


def settled_condition(point, output, expected, vdd, after):
    """ngspice conditions, both to hold, on which a setup or recovery probe may stop: past the start of the
    measured clock edge, Q within half the capture band of the expected rail. Its data moved before the clock
    edge, so nothing can disturb Q once it gets there; a hold, removal or pulse probe runs to its end, because
    a late data edge or a short pulse can still turn Q back."""
    if point.kind not in (SETUP, RECOVERY):
        return ""
    level = f"v({output}) > {vdd * (1 - SETTLED / 2):.6g}" if expected else f"v({output}) < {vdd * SETTLED / 2:.6g}"
    return f"time > {after:.6g} when {level}"


# Near its bound clock-to-Q grows by 5 % a picosecond of hold, so the step must place the bound within half
# a picosecond. Steps of 5 ps put dfxtp_1's D hold at 100 ps slews 0.6 ps from a plain transient of 1 ps steps,
# where 10 ps put it 1.3 ps away (11 % pushout in that transient), and at 10 ps slews moved no setup or hold
# by more than 0.31 ps against steps of a twentieth of the ramp. Past 500 ps ramps the step grows with the
# ramp, because the values there are hundreds of picoseconds: 20 ps moved them by under 0.7 % at 1 ns slews,
# and 25 ps moved dfxtp_1's D hold fall at 1.5 ns slews by 5.3 ps (1.3 %, early).
STEP       = 5e-12
SLOW_SHARE = 0.01

# A clear pulse is judged on the level it leaves, which turns within a picosecond of width: at 5 ps steps
# sg13g2_dfrbp_1's pulse at 20 ps with the clock high passed at 99.27 ps, where steps of 2.5 ps to 0.5 ps and a
# hand-written transient at 1 ps leave Q uncleared.
CLEAR_STEP = 1e-12


def decks(kit, cell, corner, header, probes, name="constraint", parts=1):
    """[(deck, [(probe number, bit, rule)])] of probes [(Point, offset)], in `parts` decks of about equal size
    (one where parts is 1), the probes numbered across all of them."""
    rows = [probe_row(cell, corner, header, point, offset, index) for index, (point, offset) in enumerate(probes)]
    parts = max(1, min(parts, len(rows)))
    size = -(-len(rows) // parts) if rows else 0
    made = []
    for part in range(parts):
        chosen = rows[part * size:(part + 1) * size]
        if not chosen and rows:
            continue
        text = spice.render(
            "constraint.sp", cell=cell, corner=corner, kit=kit, netlist=kit.netlist,
            models=models.source(kit, corner), supplies=supply_sources(kit, cell, corner),
            inputs=[spice.node(pin) for pin in cell.inputs], outputs=[spice.node(pin) for pin in cell.outputs],
            ports=[spice.node(port) for port in cell.ports], load=f"{LOAD:.6g}", probes=chosen)
        suffix = f"-part{part + 1}" if parts > 1 else ""
        made.append((spice.Deck(f"{cell.name}.{name}{suffix}.{corner.name}", text, kit),
                     [(row["index"], row["bit"], row["rule"]) for row in chosen]))
    return made


PROBES_A_PART = 40                # probes of a deck step that make one deck of its own where jobs allow


def stepper(kit, cell, corner, header, runner, name="constraint", progress=None, jobs=1):
    """run_step for advance: each step's probes in decks of their own, run by runner([deck]) -> [Results], and
    split into up to `jobs` decks of at least PROBES_A_PART probes. With a spice.Progress each step prints one
    line, unless it is quiet."""
    counter = itertools.count(1)

    def run_step(pending):
        number = next(counter)
        probes = [(search, offset) for search, offsets in pending.items() for offset in offsets]
        parts = max(1, min(jobs, len(probes) // PROBES_A_PART))
        made = decks(kit, cell, corner, header, [(search.point, offset) for search, offset in probes],
                     name=f"{name}-step{number}", parts=parts)
        results = runner([deck for deck, _ in made])
        if progress is not None:
            step_line(progress, f"{name} step {number} of {cell.name} at {corner.name}: {len(pending)} searches "
                                f"open, {len(probes)} probes, {outcome(results)}")
        found = {}
        for (_, rows), result in zip(made, results):
            result = spice.raised(result)
            for index, bit, rule in rows:
                search, offset = probes[index]
                found.setdefault(search, {})[index] = judged(result, f"c{index}_", offset, bit, corner.vdd, rule)
        return {search: [probes_of[index] for index in sorted(probes_of)] for search, probes_of in found.items()}
    return run_step


def outcome(results):
    if any(isinstance(result, spice.DeckError) for result in results):
        return "failed"
    if all(result.cached for result in results):
        return "from the cache"
    return f"{sum(result.get('cpu_seconds', 0.0) for result in results):.1f} s CPU"


def step_line(progress, text):
    with progress.lock:
        if not progress.quiet:
            print(text, file=sys.stderr, flush=True)


BRENT, BISECTION = "brent", "bisection"


def relaxed_offset(header, point):
    """Offset of a point's relaxed probe. It keeps both ramps RELAXED_OFFSET apart, because with 1.5 ns slews a
    data edge 1 ns from the clock's threshold still overlaps the clock's 2.5 ns ramp, which pushed dfxtp_1's
    relaxed clock-to-Q out and moved its setup by 35 ps."""
    if point.kind == PULSE:
        return pulse_floor(header, point.clock_slew, point.edge) + RELAXED_OFFSET
    return (ramp_time(point.clock_slew, header.thresholds, header.slew_derate, "rise")
            + ramp_time(point.data_slew, header.thresholds, header.slew_derate, point.edge) + RELAXED_OFFSET)


def rooted(cell, point, method=BRENT):
    """Whether a point is searched by interpolation: setup, hold and recovery, whose Q moves continuously with
    the offset near the bound. Removal and the pulses keep bisection, because the levels they are judged on
    jump (Q's end level moves from 0 V to 1.8 V within 2 ps)."""
    return method == BRENT and point.kind in (SETUP, HOLD, RECOVERY) and rule_for(cell, point) == PUSHOUT_RULE


def first_search(cell, corner, header, point, start, relaxed=None, slope=None, opening=None, method=BRENT):
    """A point's search, given its relaxed clock-to-Q where a shared probe measured it."""
    floor = pulse_floor(header, point.clock_slew, point.edge) if point.kind == PULSE else None
    if rule_for(cell, point) != PUSHOUT_RULE:
        relaxed = 0.0
    table = point.table(cell, corner)
    if rooted(cell, point, method):
        search = RootSearch(table, relaxed, start, None, relaxed_offset(header, point),
                            opening=opening or BRACKET, slope=slope)
    else:
        search = Search(table, relaxed, start if floor is None else max(start, floor), floor,
                        relaxed_offset(header, point))
    search.point = point
    return search


# ------------------------------------------------------------------
# shared relaxed probes
# ------------------------------------------------------------------

@dataclass(eq=False)
class Relaxed:
    point: Point
    table: str


def relaxed_partner(cell, point):
    """The point whose relaxed probe serves this one: a hold shares the probe of the setup of the same pin, bit
    and slews whose data edge leaves the level that the hold keeps, where both store that bit from the same
    side state; any other point has its own."""
    if point.kind != HOLD:
        return point
    partner = dataclasses.replace(point, kind=SETUP, edge="fall" if point.edge == "rise" else "rise")
    try:
        side = sensitizing(cell, point.pin, HOLD, point.edge, point.bit)
        other = sensitizing(cell, partner.pin, SETUP, partner.edge, partner.bit)
    except logic.ExpressionError:
        return point
    if side != other or captured_bit(cell, side, point.pin, HOLD, point.edge) != \
            captured_bit(cell, other, partner.pin, SETUP, partner.edge):
        return point
    return partner


def relaxed_values(cell, corner, header, points, run_step):
    """({Point: relaxed clock-to-Q}, {Point: reason}) of every point searched by interpolation, one probe for
    each partner, all in one deck step."""
    partners = {}
    for point in points:
        partners.setdefault(relaxed_partner(cell, point), []).append(point)
    holders = {Relaxed(partner, partner.table(cell, corner)): served for partner, served in partners.items()}
    if not holders:
        return {}, {}
    pending = {holder: [relaxed_offset(header, holder.point)] for holder in holders}
    found = run_step(pending)
    values, failed = {}, {}
    for holder, served in holders.items():
        probes = found.get(holder)
        if not probes or probes[0].offset != pending[holder][0]:
            raise spice.DeckError(f"{holder.table}: the deck step returned no relaxed probe")
        for point in served:
            if probes[0].captured and probes[0].clock_to_q:
                values[point] = probes[0].clock_to_q
            else:
                failed[point] = (f"{holder.table}: the bit was not captured with the data "
                                 f"{RELAXED_OFFSET * 1e9:.1f} ns from the clock edge")
    return values, failed


def searched(kit, cell, corner, header, points, runner, start=0.0, starts=None, method=BRENT, parts=1):
    """{Point: least passing offset} of every point, each step of every search in one deck. runner(deck) ->
    Results; starts: {Point: first guess} in place of the one start. A point searched by interpolation opens
    OPENING either side of its guess, after the shared relaxed probes."""
    starts = starts or {}
    run_step = stepper(kit, cell, corner, header, lambda made: spice_parallel(runner, made, parts), jobs=parts)
    relaxed, failed = relaxed_values(cell, corner, header, [point for point in points if rooted(cell, point, method)],
                                     run_step)
    if failed:
        raise SearchError(next(iter(failed.values())))
    searches = [first_search(cell, corner, header, point, starts.get(point, start), relaxed.get(point),
                             opening=OPENING if point in starts else None, method=method) for point in points]
    values = advance(searches, run_step)
    return {search.point: value for search, value in values.items()}


def spice_parallel(runner, made, parts):
    """runner(deck) on every deck of a step, up to `parts` at once."""
    if parts <= 1 or len(made) <= 1:
        return [runner(deck) for deck in made]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=parts) as pool:
        return list(pool.map(runner, made))


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def tabulate(kit, cell, corner, header, tables, runner, progress=None, method=BRENT, jobs=1, name="constraint",
             starts=None):
    """({table key: [[seconds]]}, {table key: reason}) of every table of points_of. The first point of each
    table is searched from zero (a pulse from its floor). A point searched by interpolation begins once its
    neighbours before it on both axes have ended and starts from their prediction (predicted); a bisected
    point starts from the value of the point before it in its row (the first of a row from the row above), so
    that each bracket starts near its value. A table whose search fails is given with its reason and left
    out. starts: {Point: first guess} in place of the predictions, each probed there first where its nearest
    solved neighbour gives a slope, else OPENING either side of it."""
    searches, failed = {}, {}
    starts = starts or {}
    index = {}
    for key, rows in tables.items():
        for row_number, row in enumerate(rows):
            for column, point in enumerate(row):
                index[point] = (key, row_number, column)
    run_step = stepper(kit, cell, corner, header, runner, name, progress, jobs)

    relaxed = {}
    if method == BRENT:
        relaxed, lost = relaxed_values(cell, corner, header, [point for point in index if rooted(cell, point)],
                                       run_step)
        for point, reason in lost.items():
            failed.setdefault(index[point][0], reason)

    def solved(key, row_number, column):
        rows = tables[key]
        if row_number < 0 or column < 0 or row_number >= len(rows) or column >= len(rows[row_number]):
            return None
        search = searches.get(rows[row_number][column])
        return search if search is not None and search.done else None

    def begin(point, start):
        if rooted(cell, point, method):
            start, slope, opening = predicted(tables, index, point, solved)
            if point in starts:
                start, opening = starts[point], OPENING
            search = first_search(cell, corner, header, point, start, relaxed.get(point), slope, opening, method)
        else:
            search = first_search(cell, corner, header, point, starts.get(point, start), method=method)
        searches[point] = search
        return search

    def ready(key, row_number, column):
        rows = tables[key]
        if row_number >= len(rows) or column >= len(rows[row_number]) or rows[row_number][column] in searches:
            return False
        if not rooted(cell, rows[row_number][column], method):
            return True
        return all(solved(key, row, col) is not None or row < 0 or col < 0
                   for row, col in ((row_number - 1, column), (row_number, column - 1)))

    def following(search):
        key, row_number, column = index[search.point]
        if key in failed:
            return []
        rows = tables[key]
        started = []
        if rooted(cell, search.point, method):
            for row, col in ((row_number, column + 1), (row_number + 1, column)):
                if ready(key, row, col):
                    started.append(begin(rows[row][col], search.value))
            return started
        if column + 1 < len(rows[row_number]):
            started.append(begin(rows[row_number][column + 1], search.value))
        if column == 0 and row_number + 1 < len(rows):
            started.append(begin(rows[row_number + 1][0], search.value))
        return started

    firsts = [begin(rows[0][0], 0.0) for key, rows in tables.items() if key not in failed]
    values = advance_tables(firsts, run_step, following, index, failed)
    found = {}
    for key, rows in tables.items():
        if key in failed:
            continue
        found[key] = [[values[searches[point]] for point in row] for row in rows]
    return found, failed


def searched_grid(kit, cell, corner, header, starts, runner, parts=1):
    """{Point: least passing offset} of points given with their first guesses {Point: start}, searched as tables
    (one for each kind, pin, edge and bit over the slews that its points hold), so that each point also has its
    solved neighbours' slope. A search that fails raises SearchError."""
    values, failed = searched_tables(kit, cell, corner, header, starts, runner, parts)
    if failed:
        raise SearchError(next(iter(failed.values())))
    return values


def searched_tables(kit, cell, corner, header, starts, runner, parts=1):
    """({Point: least passing offset}, {Point: reason}) as searched_grid, a search that fails taking only the
    points of its own table out, with the reason."""
    grids = {}
    for point in starts:
        grids.setdefault((point.kind, point.pin, point.edge, point.bit), []).append(point)
    tables, missing = {}, []
    for key, points in grids.items():
        clocks = sorted({point.clock_slew for point in points})
        datas = sorted({point.data_slew for point in points})
        if key[0] == PULSE:
            tables[key] = [sorted(points, key=lambda point: point.clock_slew)]
            continue
        rows = [[Point(key[0], key[1], key[2], clock, data, key[3]) for data in datas] for clock in clocks]
        missing += [point for row in rows for point in row if point not in starts]
        tables[key] = rows
    if missing:
        raise SearchError(f"{missing[0].table(cell, corner)}: the points asked for do not fill a grid")
    values, failed = tabulate(kit, cell, corner, header, tables, lambda made: spice_parallel(runner, made, parts),
                              jobs=parts, starts=starts)
    found, lost = {}, {}
    for key, rows in tables.items():
        for row, points in enumerate(rows):
            for column, point in enumerate(points):
                if key in failed:
                    lost[point] = failed[key]
                else:
                    found[point] = values[key][row][column]
    return found, lost


def search_points(kit, cell, corner, header, wanted, runner, progress=None, jobs=1, name="constraint-points"):
    """({Point: least passing offset}, {table key: reason}) of points [(Point, start)] searched each from its
    own start, OPENING either side where it is searched by interpolation. A search that fails takes only its
    own table (kind, pin, edge, bit) out."""
    run_step = stepper(kit, cell, corner, header, runner, name, progress, jobs)
    index = {point: ((point.kind, point.pin, point.edge, point.bit),) for point, _ in wanted}
    failed = {}
    relaxed, lost = relaxed_values(cell, corner, header, [point for point, _ in wanted if rooted(cell, point)],
                                   run_step)
    for point, reason in lost.items():
        failed.setdefault(index[point][0], reason)
    searches = [first_search(cell, corner, header, point, start, relaxed.get(point), opening=OPENING)
                for point, start in wanted if index[point][0] not in failed]
    values = advance_tables(searches, run_step, lambda search: [], index, failed)
    return ({search.point: value for search, value in values.items() if index[search.point][0] not in failed},
            failed)


def predicted(tables, index, point, solved):
    """(start, slope, opening) of a point from its solved neighbours: the plane through the three before it on
    both axes, else the line through the two before it on one axis, else the value of the one before it; the
    slope of the log pushout of the nearest, and an opening of half the step that the prediction makes."""
    key, row_number, column = index[point]
    rows = tables[key]
    value = lambda search: search.value
    left, farther_left = solved(key, row_number, column - 1), solved(key, row_number, column - 2)
    up, farther_up = solved(key, row_number - 1, column), solved(key, row_number - 2, column)
    diagonal = solved(key, row_number - 1, column - 1)
    nearest = left or up
    if nearest is None:
        return 0.0, None, None
    data = lambda col: rows[row_number][col].data_slew
    clock = lambda row: rows[row][column].clock_slew
    if left and up and diagonal:
        start = value(left) + value(up) - value(diagonal)
    elif left and farther_left:
        return extrapolated(value(left), value(farther_left), data(column), data(column - 1), data(column - 2),
                            slope_of(nearest))
    elif up and farther_up:
        return extrapolated(value(up), value(farther_up), clock(row_number), clock(row_number - 1),
                            clock(row_number - 2), slope_of(nearest))
    else:
        return value(nearest), slope_of(nearest), None
    return start, slope_of(nearest), max(OPENING, abs(start - value(nearest)) / 2)


def extrapolated(near, far, slew, near_slew, far_slew, slope):
    """(start, slope, opening) of a point past two solved ones on one axis: the mean of the straight line in slew
    and in log slew, which bound a constraint that bends toward a line in slew at large slews, and an opening of
    half their spread."""
    in_slew = near + (near - far) * (slew - near_slew) / (near_slew - far_slew)
    in_log = near + (near - far) * math.log(slew / near_slew) / math.log(near_slew / far_slew)
    return (in_slew + in_log) / 2, slope, max(OPENING, abs(in_slew - in_log) / 2)


def slope_of(search):
    return search.local_slope() if isinstance(search, RootSearch) else None


def advance_tables(firsts, run_step, following, index, failed):
    """advance, with a search that fails taking only its own table out."""
    active, values = list(firsts), {}
    while True:
        for search in [search for search in active if search.done and search not in values]:
            values[search] = search.value
            active += following(search)
        pending = {}
        for search in active:
            key = index[search.point][0]
            if search.done or key in failed:
                continue
            try:
                pending[search] = search.next_offsets()
            except SearchError as error:
                failed[key] = str(error)
        if not pending:
            return values
        found = run_step(pending)
        for search, offsets in pending.items():
            probes = found.get(search)
            if probes is None or [probe.offset for probe in probes] != offsets:
                raise spice.DeckError(f"{search.table}: the deck step returned no probe for every offset")
            try:
                search.take(probes)
            except SearchError as error:
                failed[index[search.point][0]] = str(error)


# ------------------------------------------------------------------
# pulse widths, refined on their one axis
# ------------------------------------------------------------------

def refine_pulses(kit, cell, corner, header, tables, values, failed, runner, most=None, progress=None):
    """{pin: (index, {(edge, bit): values})} of every pulse-width table that was found, refined on its axis.
    Each round searches the midpoint of every interval afresh for every edge and bit of the pin, and the
    midpoint joins the index wherever the larger over bits misses linear interpolation by more than 2.5 % or
    1 ps, until nothing misses or the index holds `most` points. A pulse width bends where the pulse reaches
    the width at which its two ramps meet (dfxtp_1's high pulse at 35 ps and 122 ps slews sits at 99.6 ps and
    on the 204 ps floor), so five points miss it by 16 % between. A search that fails adds its pin to failed."""
    from .tables import MOST_POINTS, linear, misses
    most = most or MOST_POINTS
    pins = {}
    for key, rows in tables.items():
        kind, pin, edge, bit = key
        if kind != PULSE or key not in values or any(other[:2] == (PULSE, pin) for other in failed):
            continue
        index = [point.clock_slew for point in rows[0]]
        pins.setdefault(pin, (index, {}))[1][edge, bit] = list(values[key][0])
    counter = itertools.count(1)
    passed = set()                # (pin, low, high) of intervals whose midpoint held, never searched again
    while True:
        wanted = {}
        for pin, (index, curves) in pins.items():
            if len(index) >= most:
                continue
            for number, (low, high) in enumerate(zip(index, index[1:])):
                if (pin, low, high) in passed:
                    continue
                middle = (low + high) / 2
                for (edge, bit), curve in curves.items():
                    point = Point(PULSE, pin, edge, middle, middle, bit)
                    wanted[point] = (pin, number, linear(index, curve, middle))
        if not wanted:
            return pins
        searches = [first_search(cell, corner, header, point, start) for point, (_, _, start) in wanted.items()]
        try:
            found = advance(searches, stepper(kit, cell, corner, header, runner, f"pulse-round{next(counter)}",
                                              progress))
        except SearchError as error:
            for pin in list(pins):
                for edge, bit in pins[pin][1]:
                    failed[PULSE, pin, edge, bit] = str(error)
            return {}
        by_search = {search.point: value for search, value in found.items()}
        added = False
        for pin, (index, curves) in list(pins.items()):
            inserts = []
            for number, (low, high) in enumerate(zip(index, index[1:])):
                middle = (low + high) / 2
                if (pin, low, high) in passed or Point(PULSE, pin, next(iter(curves))[0], middle, middle,
                                                       next(iter(curves))[1]) not in by_search:
                    continue
                searched = {(edge, bit): by_search[Point(PULSE, pin, edge, middle, middle, bit)]
                            for edge, bit in curves}
                edges = {edge for edge, _ in curves}
                missed = False
                for edge in edges:
                    largest = max(value for (side, _), value in searched.items() if side == edge)
                    table = [max(values) for values in zip(*[curve for (side, _), curve in curves.items()
                                                              if side == edge])]
                    missed |= misses(largest, linear(index, table, middle))
                if missed:
                    inserts.append((number, middle, searched))
                else:
                    passed.add((pin, low, high))
            if not inserts or len(index) >= most:
                continue
            for number, middle, searched in sorted(inserts, reverse=True)[:most - len(index)]:
                index.insert(number + 1, middle)
                for key, curve in curves.items():
                    curve.insert(number + 1, searched[key])
            added = True
        if not added:
            return pins
