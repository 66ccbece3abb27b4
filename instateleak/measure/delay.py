# ------------------------------------------------------------------
# delay.py: delay, slew and internal energy tables of every arc
# ------------------------------------------------------------------
import itertools
import math
from dataclasses import dataclass

from .. import models, spice, states as logic
from .leakage import supply_sources

EDGE_START = 50e-12
SELF_LOAD  = 2e-15
SETTLED    = 0.01
EARLY      = 0.5                  # share of the settle bound at which a transient without energy may stop
EDGES      = ("fall", "rise")


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
CLOCK = "rising_edge"
CLEAR = "clear"


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple                   # (pin, bit) of every other input
    sense: str                    # positive_unate or negative_unate
    kind: str = COMBINATIONAL     # or ENABLE, DISABLE
    edge: str = ""                # output edge of an enable or disable arc (rise: to 1 or from 0)
    from_edge: str = ""           # input edge of an enable or disable arc

    @property
    def when(self):
        return "&".join(pin if bit else f"!{pin}" for pin, bit in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{bit}" for pin, bit in self.side)

    @property
    def edges(self):
        return (self.edge,) if self.edge else EDGES

    def input_edge(self, output_edge):
        if self.from_edge:
            return self.from_edge
        if self.sense == "positive_unate":
            return output_edge
        return "rise" if output_edge == "fall" else "fall"

    @property
    def label(self):
        kind = "" if self.kind == COMBINATIONAL else f"{self.kind.replace('_', ' ')} "
        return f"{kind}{self.pin} to {self.output} when {self.when or '1'}"


@dataclass
class Grid:
    slews: list                   # seconds, 20 % to 80 % (as the thresholds say)
    loads: list                   # farads
    drive: float                  # delay slope of the strongest arc, ohms
    weakest: float = 0.0          # delay slope of the weakest arc, ohms


@dataclass(frozen=True)
class Point:
    arc: Arc
    edge: str                     # output edge
    slew: float
    load: float


@dataclass
class Measured:
    delay: float
    slew: float
    energy: float


@dataclass
class Tables:
    arc: Arc
    edge: str                     # output edge
    delay: list                   # [slew][load], seconds
    slew: list
    energy: list                  # joules, internal


def flips(cell, bits):
    """(pin, output, side, output with pin low, output with pin high) of every input, output and side state;
    None is a floating output."""
    for output in cell.outputs:
        table = bits[output]
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = table[index_of(cell.inputs, dict(side, **{pin: 0}))]
                high = table[index_of(cell.inputs, dict(side, **{pin: 1}))]
                yield pin, output, tuple(side.items()), low, high


def arcs(cell, bits):
    """One arc for every input, output and side state in which the output follows the input."""
    found = []
    for pin, output, side, low, high in flips(cell, bits):
        if None not in (low, high) and low != high:
            sense = "positive_unate" if high > low else "negative_unate"
            found.append(Arc(pin, output, side, sense))
    return found


def three_state_arcs(cell, bits):
    """Enable and disable arcs of every input that moves an output between high impedance (None in the truth
    table) and a level, one per side state. An enable arc's output edge is the level it drives to; a disable
    arc's is rise from 0 and fall from 1, as Liberty reads three_state_disable tables."""
    found = []
    for pin, output, side, low, high in flips(cell, bits):
        if (low is None) == (high is None):
            continue
        level, driving = (high, 1) if low is None else (low, 0)
        enabling = "rise" if driving else "fall"
        disabling = "fall" if driving else "rise"
        found.append(Arc(pin, output, side, "positive_unate" if driving else "negative_unate", ENABLE,
                         "rise" if level else "fall", enabling))
        found.append(Arc(pin, output, side, "negative_unate" if driving else "positive_unate", DISABLE,
                         "fall" if level else "rise", disabling))
    return found


def index_of(pins, levels):
    number = 0
    for pin in pins:
        number = 2 * number + levels[pin]
    return number


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def ramp_time(slew, thresholds, derate, edge):
    span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * derate / span


def timing(slew, load, grid, ramp):
    """Stop time from the weakest arc, so that every output and its supply charge settle before the
    transient ends, and maximum step from the strongest arc's output edge.

    A stop from each arc's own delay slope was tried and left. It moved the fall energy of a21oi_1's A1 and
    A2 arcs by about -0.045 fJ on both kits, well past 1 % of those near-zero figures, because a stack node
    of the pull-up drifts below threshold for microseconds and draws n-well charge all the while. A step from
    the geometric mean of the strongest and the arc's own slope moved sg13g2 buf_1's rise energy by 9 %, and
    one of at least a 400th of the input ramp moved sky130 buf_1's rise slew by 1.5 %, because its second
    stage gives a sharp output edge after the slowest ramp. The ramp's corners are breakpoints and need no
    step of their own.
    """
    weakest = max(grid.weakest, grid.drive)
    stop = EDGE_START + ramp + 12 * weakest * (load + SELF_LOAD) + 0.2e-9
    step = min(max(2.2 * grid.drive * (load + SELF_LOAD) / 20, 0.5e-12), 20e-12)
    return stop, step


def clock_arcs(cell, functions):
    """Clock-to-output arcs of a flip-flop, one per output edge and per side state of the other inputs that
    stores the new bit (clear and preset inactive). functions: output pin to IQ or IQN."""
    flop = cell.flop
    others = [pin for pin in cell.inputs if pin != flop.clock]
    found = []
    for output, function in sorted(functions.items()):
        for bit in (0, 1):
            level = bit if function == "IQ" else 1 - bit
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                trial = dict(side, **{flop.clock: 0})
                if flop.forced(trial) is not None or logic.evaluate(logic.parse(flop.next_state), trial) != bit:
                    continue
                found.append(Arc(flop.clock, output, tuple(side.items()), "non_unate", CLOCK,
                                 "rise" if level else "fall", "rise"))
    return found


def clear_pin(flop):
    """(pin, asserting edge) of a one-pin clear, as in !RESET_B."""
    pins = sorted(logic.pins_of(logic.parse(flop.clear)))
    if len(pins) != 1:
        raise logic.ExpressionError(f"clear {flop.clear!r} must name exactly one pin")
    low = logic.evaluate(logic.parse(flop.clear), {pins[0]: 0})
    return pins[0], "fall" if low else "rise"


def clear_arcs(cell, functions):
    """Clear-to-output arcs of a flip-flop, one per output and side state of the other inputs, from a stored 1."""
    flop = cell.flop
    if not flop.clear:
        return []
    if flop.preset:
        raise logic.ExpressionError(f"{cell.name}: arcs of a preset are not built yet")
    pin, edge = clear_pin(flop)
    others = [other for other in cell.inputs if other != pin]
    found = []
    for output, function in sorted(functions.items()):
        level = 0 if function == "IQ" else 1
        sense = "positive_unate" if (edge == "rise") == bool(level) else "negative_unate"
        for values in itertools.product((0, 1), repeat=len(others)):
            found.append(Arc(pin, output, tuple(zip(others, values)), sense, CLEAR, "rise" if level else "fall",
                             edge))
    return found


def every_arc(cell, bits, functions):
    """Arcs of every kind: a flip-flop's clock and clear arcs, a gate's combinational and three-state ones."""
    if cell.flop:
        return clock_arcs(cell, functions) + clear_arcs(cell, functions)
    return arcs(cell, bits) + three_state_arcs(cell, bits)


def scan_points(arc_list, grid):
    """Points at the four corners and the centre of a grid of every flip-flop arc that shares its pin, output
    and edge with another side state, to find the slowest."""
    shared = {}
    for arc in arc_list:
        if arc.kind in (CLOCK, CLEAR):
            shared.setdefault((arc.kind, arc.pin, arc.output, arc.edge), []).append(arc)
    places = {(grid.slews[i], grid.loads[j]) for i in (0, len(grid.slews) // 2, -1)
              for j in (0, len(grid.loads) // 2, -1) if (i == len(grid.slews) // 2) == (j == len(grid.loads) // 2)}
    return [Point(arc, arc.edge, slew, load) for arcs in shared.values() if len(arcs) > 1 for arc in arcs
            for slew, load in sorted(places)]


def representatives(arc_list, scanned):
    """The arcs to tabulate: every gate arc, and of the flip-flop arcs that share pin, output and edge only the
    side states that are slowest at one scan point at least (scanned: {Point: Measured}), the first of equal
    ones. A clock or clear arc has no when, so its written table is the slowest of these point by point, as a
    gate's unconditional arc is. dfrbp_1's clear to Q_N is slowest with CLK low at some points and with CLK high
    at others (268.9 ps against 252.9 ps at 48.8 ps and 10.9 fF, typ_1p20V_125C), so one state will not do."""
    chosen, shared = [], {}
    for arc in arc_list:
        if arc.kind in (CLOCK, CLEAR):
            shared.setdefault((arc.kind, arc.pin, arc.output, arc.edge), []).append(arc)
        else:
            chosen.append(arc)
    for arcs in shared.values():
        if len(arcs) == 1:
            chosen.append(arcs[0])
            continue
        by_place = {}
        for point, measured in scanned.items():
            if point.arc in arcs:
                by_place.setdefault((point.slew, point.load), {})[point.arc] = measured.delay
        if not by_place or any(set(delays) != set(arcs) for delays in by_place.values()):
            missing = [arc.label for arc in arcs if not by_place or any(arc not in delays for delays in by_place.values())]
            raise KeyError(f"{', '.join(missing)} not scanned at every point")
        winners = set()
        for delays in by_place.values():
            slowest = max(delays[arc] for arc in arcs)
            winners.add(next(arc for arc in arcs if delays[arc] == slowest))
        chosen += [arc for arc in arcs if arc in winners]
    return chosen


def stored_bits(cell, arc):
    """(stored bit before, stored bit after) of a clock or clear edge."""
    flop = cell.flop
    if arc.kind == CLEAR:
        return 1, 0
    new = logic.evaluate(logic.parse(flop.next_state), dict(arc.side, **{flop.clock: 0}))
    return 1 - new, new


def grid_points(arc_list, grid):
    """Every arc, output edge, slew and load of a grid, in the order of the tables."""
    return [Point(arc, edge, slew, load) for arc in arc_list for edge in arc.edges
            for slew, load in itertools.product(grid.slews, grid.loads)]


def settle_condition(output, edge, vdd):
    """ngspice condition that holds once the output is within half the settle bound of its final rail."""
    if edge == "rise":
        return f"v({output}) > {vdd * (1 - EARLY * SETTLED):.6g}"
    return f"v({output}) < {vdd * EARLY * SETTLED:.6g}"


HOLD_RELEASE = 1e-12
FLOOR_AMPS   = 1e-6               # least current of a driver held at half supply before it is disabled
# A disable ends when the holding current has fallen to a tenth. At half of it the release of a high output
# came 24 to 427 ps ahead of both kits' tables for ebufn_2 at 25 C, because TE_B turns the pull-up off directly.
RELEASED     = 0.1
DISABLE_TAIL = 1e-9               # from the end of a disable ramp to the end of its transient


def disable_timing(ramp):
    """Stop time and maximum step of a disable point, from its input ramp alone.

    The output is held through 1 ohm, so its load does not set the time scale. A step from the load reached
    20 ps at 74 fF, and sky130_fd_sc_hd__ebufn_2's release of a high output at 25.6 ps slews then read
    32.5 ps to 35.6 ps across loads that move it by 0.1 ps at 2 ps steps.
    """
    return EDGE_START + ramp + DISABLE_TAIL, min(max(ramp / 50, 0.5e-12), 5e-12)


def holds(cell, arc, edge, vdd, start, stop):
    """(output, volts, switch control) of every three-state output of a point. An enable edge's output is held
    at the other rail from the operating point on and released as the input ramp starts; a disable edge holds
    the output at half supply throughout and is timed by the holding current; every other point leaves the
    switch open."""
    found = []
    for pin in cell.three_state:
        volts, close = 0.0, f"0 0 {stop:.6g} 0"
        if pin == arc.output and arc.kind == ENABLE:
            volts = 0.0 if edge == "rise" else vdd
            close = f"0 1 {start:.6g} 1 {start + HOLD_RELEASE:.6g} 0 {stop:.6g} 0"
        elif pin == arc.output and arc.kind == DISABLE:
            volts, close = vdd / 2, f"0 1 {stop:.6g} 1"
        found.append((spice.node(pin), f"{volts:.6g}", close))
    return found


def point_rows(cell, corner, header, points, grid, early=False):
    """Rows of the deck template and keys (point, start, stop, step) of the points.

    early: the transient stops once the output has settled to half the settle bound, so that a point whose
    energy is not wanted does not run on to the weakest arc's stop time. The supply charge of such a point
    covers only part of the window and must not be used; refine measures delay and slew alone.
    """
    vdd, thresholds = corner.vdd, header.thresholds
    rows, keys = [], []
    for point in points:
        arc, edge = point.arc, point.edge
        in_edge = arc.input_edge(edge)
        ramp = ramp_time(point.slew, thresholds, header.slew_derate, in_edge)
        stop, step = timing(point.slew, point.load, grid, ramp)
        if arc.kind in (CLOCK, CLEAR):
            step = max(step, FLOP_STEP)
        if arc.kind == DISABLE:
            stop, step = disable_timing(ramp)
        start = EDGE_START
        start_level, end_level = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        if arc.kind in (CLOCK, CLEAR):
            levels = stored_levels(cell, arc, vdd, start, ramp)
        else:
            # An enable edge starts from the disabled cell's operating point with its output held, as a bus
            # driver long off. This is its slowest start, as the stack nodes have settled towards the held level.
            levels = [(spice.node(arc.pin), f"0 {start_level} {start:.6g} {start_level} {start + ramp:.6g} {end_level}")]
        if arc.kind not in (CLOCK, CLEAR):
            levels += [(spice.node(pin), f"0 {bit * vdd} {start:.6g} {bit * vdd} {start + ramp:.6g} {bit * vdd}")
                       for pin, bit in arc.side]
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        rows.append({
            "index": len(rows), "label": f"{arc.label}, {arc.output} {edge}, slew {point.slew * 1e12:.4g} ps, "
                                         f"load {point.load * 1e15:.4g} fF",
            # the other outputs of a multi-output cell stay at the grid's least load, as each table is indexed by
            # its own output's load alone (dfrbp_1's Q_N was 10 % fast with Q also at 200 fF)
            "levels": levels, "loads": [(spice.node(out), f"{point.load if out == arc.output else grid.loads[0]:.6g}")
                                        for out in cell.outputs],
            "start": f"{start:.6g}", "end": f"{start + ramp:.6g}", "stop": f"{stop:.6g}",
            "step": f"{step:.4g}", "max_step": f"{step:.4g}",
            "pin": spice.node(arc.pin), "output": spice.node(arc.output),
            "input_edge": in_edge, "output_edge": edge,
            "input_mid": f"{thresholds[f'input_threshold_pct_{in_edge}'] / 100 * vdd:.6g}",
            "output_mid": f"{thresholds[f'output_threshold_pct_{edge}'] / 100 * vdd:.6g}",
            "slew_from": f"{(lower if edge == 'rise' else upper):.6g}",
            "slew_to": f"{(upper if edge == 'rise' else lower):.6g}",
            # an enable edge's output is held until its edge, and a disabled one throughout
            "settle": settle_condition(spice.node(arc.output), edge, vdd) if early and arc.kind == COMBINATIONAL else "",
            "holds": holds(cell, arc, edge, vdd, start, stop), "release": "",
            "after": f" td={start:.6g}" if arc.kind in (CLOCK, CLEAR) else "",
        })
        if arc.kind == DISABLE:
            rows[-1]["release"] = f"{RELEASED:.6g}"
        keys.append((point, start, stop, step))
    return rows, keys


# A flip-flop's output edge comes after its internal stages, so its least step may be longer than a gate's:
# on sg13g2_dfrbp_1 at typ_1p20V_25C, 2 ps moved no delay or slew of 162 points by more than 0.08 ps and 5 ps by
# 0.58 ps (a slew of 15 ps, inside the 2 ps bound), against the gate rule's 0.5 ps to 1 ps, and took 72 % and
# 49 % of its CPU.
FLOP_STEP = 5e-12


def initial_levels(cell, arc):
    """Input levels of a clock or clear point before its edge, at which the stored bit is preset."""
    in_edge = arc.input_edge(arc.edge)
    return dict(arc.side, **{arc.pin: 0 if in_edge == "rise" else 1})


def stored_levels(cell, arc, vdd, start, ramp):
    """Waves of a clock or clear point: every input at its side level from the start, and the edge."""
    in_edge = arc.input_edge(arc.edge)
    first, last = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    levels = [(spice.node(arc.pin), f"0 {first} {start:.6g} {first} {start + ramp:.6g} {last}")]
    levels += [(spice.node(pin), f"0 {bit * vdd} {start:.6g} {bit * vdd}") for pin, bit in arc.side]
    return levels


def preset(cell, arc, vdd):
    """(storage node, volts) that a flip-flop's point starts from: the old bit held by every node that holds it
    at the point's first levels. None for a gate."""
    if arc.kind not in (CLOCK, CLEAR):
        return ()
    old, _ = stored_bits(cell, arc)
    return tuple((node, f"{(old if polarity else 1 - old) * vdd:.6g}")
                 for node, polarity in cell.flop.holding(initial_levels(cell, arc)))


def decks(kit, cell, corner, header, points, grid, netlist=None, name="delay", early=False):
    """[(deck, keys)]: one deck for each preset of the stored bit, because .ic holds for a whole deck."""
    groups = {}
    for point in points:
        groups.setdefault(preset(cell, point.arc, corner.vdd), []).append(point)
    if len(groups) == 1:
        return [deck(kit, cell, corner, header, points, grid, netlist, name, early)]
    return [deck(kit, cell, corner, header, group, grid, netlist, f"{name}-ic{number}", early)
            for number, group in enumerate(groups.values(), 1)]


def deck(kit, cell, corner, header, points, grid, netlist=None, name="delay", early=False):
    presets = {preset(cell, point.arc, corner.vdd) for point in points}
    if len(presets) > 1:
        raise ValueError(f"{cell.name}: points of one deck start from {len(presets)} stored states")
    rows, keys = point_rows(cell, corner, header, points, grid, early)
    text = spice.render(
        "delay.sp", cell=cell, corner=corner, kit=kit, netlist=netlist or kit.netlist,
        models=models.source(kit, corner, netlist),
        supplies=supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        outputs=[spice.node(pin) for pin in cell.outputs], ports=[spice.node(port) for port in cell.ports],
        points=rows, holds=[spice.node(pin) for pin in cell.three_state], preset=next(iter(presets), ()))
    return spice.Deck(f"{cell.name}.{name}.{corner.name}", text, kit), keys


def cost(key):
    """Time points that a point's transient takes at its maximum step, to balance decks."""
    _, start, stop, step = key
    return (stop - start) / step


def parts(keys, budget):
    """Contiguous runs of points, each costing about the budget, the last one perhaps less."""
    total = sum(cost(key) for key in keys)
    count = max(1, math.ceil(total / budget)) if budget > 0 else 1
    share, runs, current, spent = total / count, [], [], 0.0
    for key in keys:
        current.append(key)
        spent += cost(key)
        if spent >= share * (len(runs) + 1) and len(runs) < count - 1:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


# ------------------------------------------------------------------
# reduction
# ------------------------------------------------------------------

def static_energy(before, after, start, switch, stop):
    """Leakage energy of a window: the state before the edge up to the output's crossing, the one after it
    from there. The mean of the two over the whole window was 0.065 fJ off for sg13g2_nand2_1 at 125 C,
    whose states leak 1.4 nW and 7.0 nW."""
    switch = min(max(switch, start), stop)
    return before * (switch - start) + after * (stop - switch)


def internal_energy(kit, corner, charges, charged, static):
    """Supply energy of one edge less the static energy of the window and the C V^2 of every load that the
    supply charges (charged: farads of the outputs that rise)."""
    levels = {supply["pin"]: kit.level(supply, corner.vdd) for supply in kit.supplies}
    drawn = sum(levels[pin] * -charges[pin] for pin in kit.supply_pins)
    return drawn - static - charged * corner.vdd ** 2


def input_crossing(point, header, start):
    """Time at which a linear input ramp crosses its delay threshold."""
    in_edge = point.arc.input_edge(point.edge)
    ramp = ramp_time(point.slew, header.thresholds, header.slew_derate, in_edge)
    share = header.thresholds[f"input_threshold_pct_{in_edge}"] / 100
    return start + ramp * (share if in_edge == "rise" else 1 - share)


def rising_outputs(arc, edge, outputs_of, before, after):
    """Outputs that rise in an edge: the arc's own, and any other whose level outputs_of(levels) gives."""
    rising = {arc.output} if edge == "rise" else set()
    if outputs_of:
        low, high = outputs_of(before), outputs_of(after)
        rising |= {pin for pin in low if pin != arc.output and low[pin] == 0 and high[pin] == 1}
    return rising


def switching_outputs(arc, outputs_of, before, after):
    """Outputs that share an edge's energy: the arc's own, and any other whose level outputs_of(levels) gives in
    both states and differs. An output that floats in either state does not switch."""
    switching = {arc.output}
    if outputs_of:
        old, new = outputs_of(before), outputs_of(after)
        switching |= {pin for pin in old if pin != arc.output and None not in (old[pin], new[pin])
                      and old[pin] != new[pin]}
    return switching


def reduce(kit, cell, corner, header, results, keys, leakage_of, outputs_of=None, other_load=None):
    """{Point: Measured} of every point of a deck; leakage_of(levels) gives the power that a state draws from
    the supply and bias pins, outputs_of(levels) the level of every output (multi-output cells), and other_load
    the load of the outputs that an arc does not time (the grid's least). An edge that switches several outputs
    has its energy divided among them."""
    limit = kit.bench["max_points"]
    derate = header.slew_derate
    found = {}
    for number, (point, start, stop, _) in enumerate(keys):
        arc, edge = point.arc, point.edge
        where = f"{arc.label}, {arc.output} {edge}, slew {point.slew * 1e12:.4g} ps, load {point.load * 1e15:.4g} fF"
        prefix = f"p{number}_"
        points = results.need(prefix + "points")
        if points > limit:
            raise spice.DeckError(f"deck {results.deck}: {where} took {points:.0f} time points, over {limit}")
        delay = results.need(prefix + "delay")
        final = results.need(prefix + "end")
        if arc.kind == DISABLE:
            # the output floats, so neither a slew nor an energy of its own exists
            held = results.need(prefix + "before")
            if abs(held) < FLOOR_AMPS or abs(final) > SETTLED * abs(held) * (1 + 1e-9):
                raise spice.DeckError(f"deck {results.deck}: {where} holds {held:.4g} A before the edge and "
                                      f"{final:.4g} A at the end, not released")
            found[point] = Measured(delay, None, None)
            continue
        slew = abs(results.need(prefix + "slew")) / derate
        target = corner.vdd if edge == "rise" else 0.0
        if abs(final - target) > SETTLED * corner.vdd * (1 + 1e-9):
            raise spice.DeckError(f"deck {results.deck}: {where} ends at {final:.4f} V, not settled")
        charges = {pin: results.need(f"{prefix}q_{spice.node(pin)}") for pin in kit.supply_pins}
        in_edge = arc.input_edge(edge)
        before = dict(arc.side, **{arc.pin: 0 if in_edge == "rise" else 1})
        after = dict(arc.side, **{arc.pin: 1 if in_edge == "rise" else 0})
        if arc.kind in (CLOCK, CLEAR):
            old, new = stored_bits(cell, arc)
            before[cell.flop.stored], after[cell.flop.stored] = old, new
        switch = input_crossing(point, header, start) + delay
        static = static_energy(leakage_of(before), leakage_of(after), start, switch, stop)
        rising = rising_outputs(arc, edge, outputs_of, before, after)
        other = point.load if other_load is None else other_load
        charged = sum(point.load if pin == arc.output else other for pin in rising)
        # OpenSTA adds the internal_power groups of every output that switches, so each carries its share
        shared = len(switching_outputs(arc, outputs_of, before, after))
        energy = internal_energy(kit, corner, charges, charged, static) / shared
        found[point] = Measured(delay, slew, energy)
    return found


def tabulate(measured, arc_list, grid):
    """{(arc, edge): Tables} on a grid, from the measured points; a point not measured is an error."""
    tables = {}
    for arc, edge in [(arc, edge) for arc in arc_list for edge in arc.edges]:
        table = Tables(arc, edge, *([[None] * len(grid.loads) for _ in grid.slews] for _ in range(3)))
        for (i, slew), (j, load) in itertools.product(enumerate(grid.slews), enumerate(grid.loads)):
            point = Point(arc, edge, slew, load)
            if point not in measured:
                raise KeyError(f"{arc.label}, {arc.output} {edge}, slew {slew * 1e12:.4g} ps, "
                               f"load {load * 1e15:.4g} fF was not measured")
            value = measured[point]
            table.delay[i][j], table.slew[i][j], table.energy[i][j] = value.delay, value.slew, value.energy
        tables[arc, edge] = table
    return tables


def slowest(tables):
    """The arc that holds every side state: point by point, the largest delay, slew and energy of any state."""
    if not tables:
        raise ValueError("no side state to pick from")
    first = tables[0]
    shape = (len(first.delay), len(first.delay[0]))
    if any((len(table.delay), len(table.delay[0])) != shape or table.edge != first.edge for table in tables):
        raise ValueError("side states of one arc differ in edge or grid")
    merged = Tables(Arc(first.arc.pin, first.arc.output, (), first.arc.sense, first.arc.kind), first.edge,
                    [[None] * shape[1] for _ in range(shape[0])], [[None] * shape[1] for _ in range(shape[0])],
                    [[None] * shape[1] for _ in range(shape[0])])
    for i, j in itertools.product(range(shape[0]), range(shape[1])):
        for field in ("delay", "slew", "energy"):
            values = [getattr(table, field)[i][j] for table in tables]
            getattr(merged, field)[i][j] = None if None in values else max(values)
    return merged


def grouped(tables):
    """{(pin, output, sense, edge): [tables of each side state]}."""
    groups = {}
    for (arc, edge), table in tables.items():
        groups.setdefault((arc.pin, arc.output, arc.sense, edge), []).append(table)
    return groups
