# ------------------------------------------------------------------
# input_power.py: energy of input edges that move no output
# ------------------------------------------------------------------
import itertools
from dataclasses import dataclass

from .. import models, spice, states as logic
from . import delay
from .leakage import supply_sources

MOVED = 0.5                       # share of the supply past which an output has switched


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str                     # the pin's own edge
    state: tuple                  # (pin, bit) of the other inputs and a flip-flop's stored bit
    slew: float
    held: tuple = ()              # (output, bit) of each floating output, held at that rail through 1 ohm

    @property
    def when(self):
        return logic.State(self.state).when

    def levels(self, bit):
        return dict(self.state, **{self.pin: bit})

    @property
    def before(self):
        return self.levels(0 if self.edge == "rise" else 1)

    @property
    def after(self):
        return self.levels(1 if self.edge == "rise" else 0)


@dataclass
class InputPower:
    """One internal_power group of an input pin: the energy of each of its edges at each slew in one state, None
    for an edge that moves an output there (its energy is in that output's groups) or cannot start there."""
    pin: str
    when: str
    slews: list
    rise: list = None
    fall: list = None


# ------------------------------------------------------------------
# edges that move no output
# ------------------------------------------------------------------

def next_bit(flop, before, after):
    """The stored bit after an input edge of a flip-flop."""
    forced = flop.forced(after)
    if forced is not None:
        return forced
    if before[flop.clock] == 0 and after[flop.clock] == 1:
        return logic.evaluate(logic.parse(flop.next_state), before)
    return before[flop.stored]


def quiet_edges(cell, outputs_of):
    """(pin, edge, state) of every input edge that moves no output, in every state that the cell can hold."""
    named = cell.inputs + ([cell.flop.stored] if cell.flop else [])
    found = []
    for pin in cell.inputs:
        others = [name for name in named if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, values))
            for edge in ("rise", "fall"):
                point = Point(pin, edge, state, 0.0)
                before, after = point.before, point.after
                if cell.flop:
                    forced = cell.flop.forced(before)
                    if forced is not None and forced != before[cell.flop.stored]:
                        continue
                    if next_bit(cell.flop, before, after) != before[cell.flop.stored]:
                        continue
                elif outputs_of(before) != outputs_of(after):
                    continue
                found.append((pin, edge, state))
    return found


def points_of(edges, grid, outputs_of):
    """Every edge at every slew; an edge whose output floats is taken with the output held at each rail in
    turn, as another driver on the bus would hold it."""
    found = []
    for pin, edge, state in edges:
        floating = [output for output, level in outputs_of(Point(pin, edge, state, 0.0).before).items()
                    if level is None]
        rails = [tuple((output, bit) for output in floating) for bit in (0, 1)] if floating else [()]
        found += [Point(pin, edge, state, slew, held) for slew in grid.slews for held in rails]
    return found


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def preset(cell, point, vdd):
    """(storage node, volts) of a flip-flop's stored bit at the point's first levels; () for a gate."""
    if not cell.flop:
        return ()
    before = point.before
    bit = before[cell.flop.stored]
    return tuple((node, f"{(bit if polarity else 1 - bit) * vdd:.6g}")
                 for node, polarity in cell.flop.holding(before))


def held_text(point):
    return "".join(f", {output} held at {bit}" for output, bit in point.held)


def point_rows(cell, corner, header, points, grid, outputs_of):
    """Rows of the deck template and keys (point, start, stop, step)."""
    vdd, thresholds = corner.vdd, header.thresholds
    rows, keys = [], []
    for point in points:
        ramp = delay.ramp_time(point.slew, thresholds, header.slew_derate, point.edge)
        stop, step = delay.timing(point.slew, grid.loads[0], grid, ramp)
        if cell.flop:
            step = max(step, delay.FLOP_STEP)
        start = delay.EDGE_START
        first, last = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
        levels = [(spice.node(point.pin), f"0 {first} {start:.6g} {first} {start + ramp:.6g} {last}")]
        levels += [(spice.node(pin), f"0 {bit * vdd} {stop:.6g} {bit * vdd}") for pin, bit in point.state
                   if pin in cell.inputs]
        driven = [pin for pin, level in outputs_of(point.before).items() if level is not None]
        held = dict(point.held)
        holds = [(spice.node(pin), f"{held.get(pin, 0) * vdd:.6g}", 1 if pin in held else 0)
                 for pin in cell.three_state]
        rows.append({
            "index": len(rows), "label": f"{point.pin} {point.edge} when {point.when}, slew "
                                         f"{point.slew * 1e12:.4g} ps{held_text(point)}",
            "levels": levels, "watched": [spice.node(pin) for pin in driven], "holds": holds,
            "start": f"{start:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.4g}", "max_step": f"{step:.4g}",
        })
        keys.append((point, start, stop, step))
    return rows, keys


def decks(kit, cell, corner, header, points, grid, outputs_of, netlist=None):
    """[(deck, keys)]: one deck for each preset of the stored bit, because .ic holds for a whole deck."""
    groups = {}
    for point in points:
        groups.setdefault(preset(cell, point, corner.vdd), []).append(point)
    found = []
    for number, (stored, group) in enumerate(groups.items(), 1):
        rows, keys = point_rows(cell, corner, header, group, grid, outputs_of)
        text = spice.render(
            "input_power.sp", cell=cell, corner=corner, netlist=netlist or kit.netlist,
            models=models.source(kit, corner, netlist), supplies=supply_sources(kit, cell, corner),
            inputs=[spice.node(pin) for pin in cell.inputs],
            loads=[(spice.node(pin), f"{grid.loads[0]:.6g}") for pin in cell.outputs],
            ports=[spice.node(port) for port in cell.ports], points=rows, preset=stored,
            holds=[spice.node(pin) for pin in cell.three_state])
        name = "input-power" if len(groups) == 1 else f"input-power-ic{number}"
        found.append((spice.Deck(f"{cell.name}.{name}.{corner.name}", text, kit), keys))
    return found


# ------------------------------------------------------------------
# reduction
# ------------------------------------------------------------------

def reduce(kit, cell, corner, header, results, keys, leakage_of, outputs_of):
    """{Point: joules}: the supply energy of each edge less the static energy of its window; an output that
    moves past half the supply fails the deck."""
    limit = kit.bench["max_points"]
    found = {}
    for number, (point, start, stop, _) in enumerate(keys):
        where = f"{point.pin} {point.edge} when {point.when}, slew {point.slew * 1e12:.4g} ps{held_text(point)}"
        prefix = f"p{number}_"
        points = results.need(prefix + "points")
        if points > limit:
            raise spice.DeckError(f"deck {results.deck}: {where} took {points:.0f} time points, over {limit}")
        for pin, level in outputs_of(point.before).items():
            if level is None:
                continue
            low, high = (results.need(f"{prefix}{side}_{spice.node(pin)}") for side in ("low", "high"))
            if max(abs(low - level * corner.vdd), abs(high - level * corner.vdd)) > MOVED * corner.vdd:
                raise spice.DeckError(f"deck {results.deck}: {where} moves {pin} between {low:.4g} V and "
                                      f"{high:.4g} V from {level * corner.vdd:.4g} V")
        charges = {pin: results.need(f"{prefix}q_{spice.node(pin)}") for pin in kit.supply_pins}
        ramp = delay.ramp_time(point.slew, header.thresholds, header.slew_derate, point.edge)
        share = header.thresholds[f"input_threshold_pct_{point.edge}"] / 100
        crossing = start + ramp * (share if point.edge == "rise" else 1 - share)
        static = delay.static_energy(leakage_of(point.before), leakage_of(point.after), start, crossing, stop)
        found[point] = delay.internal_energy(kit, corner, charges, 0.0, static)
    return found


def groups(measured, edges, grid):
    """InputPower groups, one for each pin and state in which one of its edges moves no output; an edge whose
    output floats takes the larger energy of the two held rails."""
    found = {}
    for pin, edge, state in edges:
        group = found.setdefault((pin, state), InputPower(pin, logic.State(state).when, list(grid.slews)))
        values = []
        for slew in grid.slews:
            held = [value for point, value in measured.items()
                    if (point.pin, point.edge, point.state, point.slew) == (pin, edge, state, slew)]
            if not held:
                raise KeyError(f"{pin} {edge} when {group.when}, slew {slew * 1e12:.4g} ps was not measured")
            values.append(max(held))
        setattr(group, edge, values)
    return list(found.values())
