# ------------------------------------------------------------------
# constraint_refine.py: constraint table indices refined on both axes
# ------------------------------------------------------------------
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import constraints, tables
from .constraints import HOLD, RECOVERY, REMOVAL, SETUP, Point

TWO_AXES = (SETUP, HOLD, RECOVERY, REMOVAL)
CLOCK, DATA = "clock", "data"


@dataclass
class Refinement:
    """The shared clock and data slews of a flip-flop's two-axis constraint tables at every refine corner. Every
    value searched is kept, so no point is searched twice."""
    cell: object
    corners: list
    headers: dict                 # corner name: header
    clock: list                   # seconds
    data: list
    kinds: tuple = TWO_AXES
    most: int = tables.MOST_POINTS
    values: dict = field(default_factory=dict)      # (corner name, table key, clock, data): seconds
    failed: dict = field(default_factory=dict)      # table key: reason
    rounds: int = 0
    misses: list = field(default_factory=list)      # refine-rule misses left where an axis is full
    worst: dict = field(default_factory=dict)       # (table key, corner name): worst midpoint item
    complete: bool = False        # no midpoint misses, or both axes are full

    def keys(self):
        found = constraints.points_of(self.cell, self.clock, self.data)
        return [key for key in found if key[0] in self.kinds and key[0] in TWO_AXES and key not in self.failed]

    def value(self, corner, key, clock, data):
        return self.values.get((corner.name, key, clock, data))

    def grid_values(self, corner, key):
        return [[self.value(corner, key, clock, data) for data in self.data] for clock in self.clock]


def point_of(key, clock, data):
    kind, pin, edge, bit = key
    return Point(kind, pin, edge, clock, data, bit)


def midpoints(index):
    return [(earlier + later) / 2 for earlier, later in zip(index, index[1:])]


def edge_points(state):
    """{(axis, interval number, other slew): (clock, data)} of every midpoint of an interval on one axis at a
    grid slew of the other. The centres of the cells, where both axes sit between grid points, are left to the
    off-grid check."""
    found = {}
    for number, middle in enumerate(midpoints(state.clock)):
        for data in state.data:
            found[CLOCK, number, data] = (middle, data)
    for number, middle in enumerate(midpoints(state.data)):
        for clock in state.clock:
            found[DATA, number, clock] = (clock, middle)
    return found


def start_of(state, corner, key, clock, data):
    """A first guess: the interpolation between the searched grid values about the point, or the nearest one."""
    known = [(abs(math.log(other_clock / clock)) + abs(math.log(other_data / data)), value)
             for (name, other_key, other_clock, other_data), value in state.values.items()
             if name == corner.name and other_key == key]
    if clock not in state.clock and data in state.data:
        number = tables.interval(state.clock, clock)
        ends = [state.value(corner, key, state.clock[number + side], data) for side in (0, 1)]
        if None not in ends:
            return tables.linear(state.clock[number:number + 2], ends, clock)
    if data not in state.data and clock in state.clock:
        number = tables.interval(state.data, data)
        ends = [state.value(corner, key, clock, state.data[number + side]) for side in (0, 1)]
        if None not in ends:
            return tables.linear(state.data[number:number + 2], ends, data)
    return min(known)[1] if known else 0.0


# ------------------------------------------------------------------
# one round
# ------------------------------------------------------------------

def missing_grid(state, corner):
    return {key: [(clock, data) for clock in state.clock for data in state.data
                  if state.value(corner, key, clock, data) is None] for key in state.keys()}


def missing_edges(state, corner):
    return [point_of(key, clock, data) for key in state.keys() for clock, data in edge_points(state).values()
            if state.value(corner, key, clock, data) is None]


def search_round(state, corner, searcher):
    """Searches the grid points not searched yet at a corner, a table that has none by the table search with
    its predictions, and then every edge midpoint from the interpolation between its ends. searcher.tables(
    corner, keys, clock, data) and searcher.points(corner, [(Point, start)]) each give ({key or Point: value},
    {table key: reason})."""
    def keep(found):
        for point, value in found.items():
            state.values[corner.name, (point.kind, point.pin, point.edge, point.bit), point.clock_slew,
                         point.data_slew] = value

    def fail(failed):
        for key, reason in failed.items():
            state.failed.setdefault(key, reason)

    grid = missing_grid(state, corner)
    whole = [key for key, points in grid.items() if len(points) == len(state.clock) * len(state.data)]
    if whole:
        found, failed = searcher.tables(corner, whole, state.clock, state.data)
        fail(failed)
        for key, rows in found.items():
            keep({point_of(key, clock, data): rows[row][column] for row, clock in enumerate(state.clock)
                  for column, data in enumerate(state.data)})
    some = [point_of(key, clock, data) for key, points in grid.items() if key not in whole and key in state.keys()
            for clock, data in points]
    for points in (some, None):
        points = points if points is not None else missing_edges(state, corner)
        if not points:
            continue
        found, failed = searcher.points(corner, [(point, start_of(state, corner, (point.kind, point.pin, point.edge,
                                                                                  point.bit),
                                                                   point.clock_slew, point.data_slew))
                                                 for point in points])
        fail(failed)
        keep(found)


def judged(state):
    """({axis: {interval number: largest excess over the refine rule}}, worst items) of the edge midpoints of
    every table at every corner: an excess over 1 misses the rule of 2.5 % or 1 ps."""
    failing = {CLOCK: {}, DATA: {}}
    worst = {}
    for corner in state.corners:
        for key in state.keys():
            for (axis, number, other), (clock, data) in edge_points(state).items():
                measured = state.value(corner, key, clock, data)
                if axis == CLOCK:
                    ends = (state.value(corner, key, state.clock[number], data),
                            state.value(corner, key, state.clock[number + 1], data))
                else:
                    ends = (state.value(corner, key, clock, state.data[number]),
                            state.value(corner, key, clock, state.data[number + 1]))
                if measured is None or None in ends:
                    continue
                interpolated = (ends[0] + ends[1]) / 2
                excess = excess_over(measured, interpolated, tables.REFINE_PERCENT, tables.REFINE_SECONDS)
                if excess > 1 + 1e-9:
                    failing[axis][number] = max(failing[axis].get(number, 0.0), excess)
                accuracy = excess_over(measured, interpolated, tables.BOUND_PERCENT, tables.BOUND_SECONDS)
                held = worst.get((key, corner.name))
                if held is None or accuracy > held["excess"]:
                    worst[key, corner.name] = {"table": table_name(key), "corner": corner.name, "clock": clock,
                                               "data": data, "measured": measured, "interpolated": interpolated,
                                               "excess": accuracy}
    return failing, worst


def excess_over(measured, interpolated, percent, floor):
    return abs(measured - interpolated) / max(percent / 100 * abs(measured), floor)


def table_name(key):
    kind, pin, edge, bit = key
    return f"{kind} {pin} {edge}" + ("" if bit is None else f" bit{bit}")


def inserted(index, failing, most):
    """The index with the midpoint of each failing interval, worst first, up to `most` points."""
    room = most - len(index)
    ranked = sorted(failing, key=lambda number: -failing[number])[:max(room, 0)]
    return sorted(list(index) + [(index[number] + index[number + 1]) / 2 for number in ranked])


def refine(state, search, log=print, judged_round=None):
    """Rounds until no edge midpoint misses the refine rule or both axes hold `most` points; the worst midpoint
    of each table and corner against 5 % or 2 ps is kept for run, which leaves out a table that misses it.
    judged_round(state) is called after every round that adds points, with the judged grid, its worst and
    the axes that still miss, so that a refinement stopped later leaves that round's grid behind."""
    while True:
        # the corners are searched side by side, each on its own values
        with ThreadPoolExecutor(max_workers=max(1, len(state.corners))) as pool:
            list(pool.map(lambda corner: search_round(state, corner, search), state.corners))
        failing, worst = judged(state)
        state.rounds += 1
        clock = inserted(state.clock, failing[CLOCK], state.most) if failing[CLOCK] else state.clock
        data = inserted(state.data, failing[DATA], state.most) if failing[DATA] else state.data
        log(f"{state.cell.name} constraint round {state.rounds}: {len(state.clock)} clock by {len(state.data)} data "
            f"slews, {sum(map(len, failing.values()))} intervals miss the refine rule")
        state.worst = worst
        state.misses = [axis for axis in (CLOCK, DATA) if failing[axis]]
        if clock == state.clock and data == state.data:
            state.complete = True
            return state
        if judged_round:
            judged_round(state)
        state.clock, state.data = clock, data


# ------------------------------------------------------------------
# committed block
# ------------------------------------------------------------------

def block_text(name, state, notes):
    clock = ", ".join(f"{value * 1e9:.6g}" for value in state.clock)
    data = ", ".join(f"{value * 1e9:.6g}" for value in state.data)
    lines = [f"[constraint_grid.{name}]"] + [f"# {note}" for note in notes]
    lines += [f"clock_slews_ns = [{clock}]", f"data_slews_ns  = [{data}]", "worst = ["]
    lines += [f"    {{ table = \"{item['table']}\", corner = \"{item['corner']}\", clock_ns = {item['clock'] * 1e9:.6g}, "
              f"data_ns = {item['data'] * 1e9:.6g}, measured_ps = {item['measured'] * 1e12:.4f}, "
              f"interpolated_ps = {item['interpolated'] * 1e12:.4f} }},"
              for _, item in sorted(state.worst.items(), key=lambda entry: (entry[0][1], entry[1]["table"]))]
    lines.append("]")
    if state.failed:
        lines.append("failed = [")
        lines += [f"    {{ table = \"{table_name(key)}\", reason = {json.dumps(reason)} }},"
                  for key, reason in sorted(state.failed.items(), key=lambda entry: table_name(entry[0]))]
        lines.append("]")
    return "\n".join(lines + [""])
