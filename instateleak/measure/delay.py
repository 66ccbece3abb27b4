# ------------------------------------------------------------------
# delay.py: delay, slew and internal energy tables of every arc
# ------------------------------------------------------------------
import itertools
import math
from dataclasses import dataclass

from .. import models, spice
from .leakage import supply_sources

EDGE_START = 50e-12
SELF_LOAD  = 2e-15
SETTLED    = 0.01
EDGES      = ("fall", "rise")


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple                   # (pin, bit) of every other input
    sense: str                    # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(pin if bit else f"!{pin}" for pin, bit in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{bit}" for pin, bit in self.side)

    def input_edge(self, output_edge):
        if self.sense == "positive_unate":
            return output_edge
        return "rise" if output_edge == "fall" else "fall"

    @property
    def label(self):
        return f"{self.pin} to {self.output} when {self.when or '1'}"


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


def arcs(cell, bits):
    """One arc for every input, output and side state in which the output follows the input."""
    found = []
    for output in cell.outputs:
        table = bits[output]
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = table[index_of(cell.inputs, dict(side, **{pin: 0}))]
                high = table[index_of(cell.inputs, dict(side, **{pin: 1}))]
                if low != high:
                    sense = "positive_unate" if high > low else "negative_unate"
                    found.append(Arc(pin, output, tuple(side.items()), sense))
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


def grid_points(arc_list, grid):
    """Every arc, output edge, slew and load of a grid, in the order of the tables."""
    return [Point(arc, edge, slew, load) for arc, edge in itertools.product(arc_list, EDGES)
            for slew, load in itertools.product(grid.slews, grid.loads)]


def point_rows(cell, corner, header, points, grid):
    vdd, thresholds = corner.vdd, header.thresholds
    rows, keys = [], []
    for point in points:
        arc, edge = point.arc, point.edge
        in_edge = arc.input_edge(edge)
        ramp = ramp_time(point.slew, thresholds, header.slew_derate, in_edge)
        stop, step = timing(point.slew, point.load, grid, ramp)
        start_level, end_level = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        levels = [(spice.node(arc.pin), start_level, end_level)]
        levels += [(spice.node(pin), bit * vdd, bit * vdd) for pin, bit in arc.side]
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        rows.append({
            "index": len(rows), "label": f"{arc.label}, {arc.output} {edge}, slew {point.slew * 1e12:.4g} ps, "
                                         f"load {point.load * 1e15:.4g} fF",
            "levels": levels, "loads": [(spice.node(out), f"{point.load:.6g}") for out in cell.outputs],
            "start": f"{EDGE_START:.6g}", "end": f"{EDGE_START + ramp:.6g}", "stop": f"{stop:.6g}",
            "step": f"{step:.4g}", "max_step": f"{step:.4g}",
            "pin": spice.node(arc.pin), "output": spice.node(arc.output),
            "input_edge": in_edge, "output_edge": edge,
            "input_mid": f"{thresholds[f'input_threshold_pct_{in_edge}'] / 100 * vdd:.6g}",
            "output_mid": f"{thresholds[f'output_threshold_pct_{edge}'] / 100 * vdd:.6g}",
            "slew_from": f"{(lower if edge == 'rise' else upper):.6g}",
            "slew_to": f"{(upper if edge == 'rise' else lower):.6g}",
        })
        keys.append((point, EDGE_START, stop, step))
    return rows, keys


def deck(kit, cell, corner, header, points, grid, netlist=None, name="delay"):
    rows, keys = point_rows(cell, corner, header, points, grid)
    text = spice.render(
        "delay.sp", cell=cell, corner=corner, kit=kit, netlist=netlist or kit.netlist,
        models=models.source(kit, corner, netlist),
        supplies=supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        outputs=[spice.node(pin) for pin in cell.outputs], ports=[spice.node(port) for port in cell.ports],
        points=rows)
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


def internal_energy(kit, corner, charges, load, edge, static):
    """Supply energy of one edge less the static energy of the window and, for a rising output, the load's
    C V^2."""
    levels = {supply["pin"]: kit.level(supply, corner.vdd) for supply in kit.supplies}
    drawn = sum(levels[pin] * -charges[pin] for pin in kit.supply_pins)
    energy = drawn - static
    if edge == "rise":
        energy -= load * corner.vdd ** 2
    return energy


def input_crossing(point, header, start):
    """Time at which a linear input ramp crosses its delay threshold."""
    in_edge = point.arc.input_edge(point.edge)
    ramp = ramp_time(point.slew, header.thresholds, header.slew_derate, in_edge)
    share = header.thresholds[f"input_threshold_pct_{in_edge}"] / 100
    return start + ramp * (share if in_edge == "rise" else 1 - share)


def reduce(kit, cell, corner, header, results, keys, leakage_of):
    """{Point: Measured} of every point of a deck; leakage_of(levels) gives the power that a state draws from
    the supply and bias pins."""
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
        slew = abs(results.need(prefix + "slew")) / derate
        final = results.need(prefix + "end")
        target = corner.vdd if edge == "rise" else 0.0
        if abs(final - target) > SETTLED * corner.vdd * (1 + 1e-9):
            raise spice.DeckError(f"deck {results.deck}: {where} ends at {final:.4f} V, not settled")
        charges = {pin: results.need(f"{prefix}q_{spice.node(pin)}") for pin in kit.supply_pins}
        in_edge = arc.input_edge(edge)
        before = dict(arc.side, **{arc.pin: 0 if in_edge == "rise" else 1})
        after = dict(arc.side, **{arc.pin: 1 if in_edge == "rise" else 0})
        switch = input_crossing(point, header, start) + delay
        static = static_energy(leakage_of(before), leakage_of(after), start, switch, stop)
        energy = internal_energy(kit, corner, charges, point.load, edge, static)
        found[point] = Measured(delay, slew, energy)
    return found


def tabulate(measured, arc_list, grid):
    """{(arc, edge): Tables} on a grid, from the measured points; a point not measured is an error."""
    tables = {}
    for arc, edge in itertools.product(arc_list, EDGES):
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
    merged = Tables(Arc(first.arc.pin, first.arc.output, (), first.arc.sense), first.edge,
                    [[None] * shape[1] for _ in range(shape[0])], [[None] * shape[1] for _ in range(shape[0])],
                    [[None] * shape[1] for _ in range(shape[0])])
    for i, j in itertools.product(range(shape[0]), range(shape[1])):
        for field in ("delay", "slew", "energy"):
            getattr(merged, field)[i][j] = max(getattr(table, field)[i][j] for table in tables)
    return merged


def grouped(tables):
    """{(pin, output, sense, edge): [tables of each side state]}."""
    groups = {}
    for (arc, edge), table in tables.items():
        groups.setdefault((arc.pin, arc.output, arc.sense, edge), []).append(table)
    return groups
