# ------------------------------------------------------------------
# three_state.py: enable and disable tables between grid points
# ------------------------------------------------------------------
import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from liberty.parser import parse_liberty

from instateleak import characterise, kit as kits, netlist, spice, states as logic
from instateleak.checks.constraints import CheckError, numbers, read_folder, text_of
from instateleak.liberty import header as headers
from instateleak.liberty.header import unit_scale
from instateleak.measure import delay, tables
from instateleak.text import table

BOUND = f"{tables.BOUND_PERCENT:g} % or {tables.BOUND_SECONDS * 1e12:g} ps"
WORK  = Path("checks") / "three_state"
KINDS = {"three_state_enable": delay.ENABLE, "three_state_disable": delay.DISABLE}
NAMES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"), "rise_transition": ("slew", "rise"),
         "fall_transition": ("slew", "fall")}
WORST, LAST = "worst refine point", "last interval"


# ------------------------------------------------------------------
# one table and its points
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    cell: str
    kind: str                     # three_state_enable or three_state_disable
    pin: str                      # related pin
    output: str
    name: str                     # cell_rise, fall_transition and so on
    slews: tuple                  # seconds
    loads: tuple                  # farads
    values: tuple                 # [slew][load] seconds

    @property
    def label(self):
        return f"{self.kind} {self.pin} {self.output} {self.name}"

    @property
    def field(self):
        return NAMES[self.name][0]

    @property
    def edge(self):
        return NAMES[self.name][1]

    def at(self, slew, load):
        return tables.bilinear(self.slews, self.loads, self.values, slew, load)

    @property
    def last_interval(self):
        return (self.slews[-2] + self.slews[-1]) / 2, (self.loads[-2] + self.loads[-1]) / 2


@dataclass(frozen=True)
class Check:
    table: Table
    where: str                    # WORST or LAST
    slew: float
    load: float
    simulated: float

    @property
    def written(self):
        return self.table.at(self.slew, self.load)

    @property
    def error(self):
        return abs(self.written - self.simulated)

    @property
    def percent(self):
        return math.inf if self.simulated == 0 and self.error else 100 * self.error / abs(self.simulated or 1)

    @property
    def excess(self):
        """Miss as a share of the bound, over 1 failing."""
        return self.error / max(tables.BOUND_PERCENT / 100 * abs(self.simulated), tables.BOUND_SECONDS)

    def within(self, written):
        return math.isfinite(written) and math.isfinite(self.simulated) and not tables.misses(
            self.simulated, written, tables.BOUND_PERCENT, tables.BOUND_SECONDS)

    @property
    def passed(self):
        return self.within(self.written)


def worst_of(checks):
    """The check of largest excess, the first of equal ones."""
    if not checks:
        raise CheckError("no point to judge")
    return max(checks, key=lambda item: item.excess)


# ------------------------------------------------------------------
# written tables
# ------------------------------------------------------------------

def read_index(lut, name, where):
    found = lut.get(name)
    if not isinstance(found, list) or len(found) != 1:
        raise CheckError(f"{where}: no {name} of its own")
    values = numbers(found[0], f"{where} {name}")
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CheckError(f"{where}: {name} does not hold two or more increasing values")
    return values


def read_lut(lut, seconds, farads, where):
    slews = read_index(lut, "index_1", where)
    loads = read_index(lut, "index_2", where)
    rows = lut.get("values")
    if not isinstance(rows, list):
        raise CheckError(f"{where}: no values")
    rows = [numbers(row, f"{where} values") for row in rows]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"{where}: {sum(map(len, rows))} values in {len(rows)} rows for a {len(slews)} by "
                         f"{len(loads)} table")
    return (tuple(value * seconds for value in slews), tuple(value * farads for value in loads),
            tuple(tuple(value * seconds for value in row) for row in rows))


@dataclass
class Written:
    cell: str
    inputs: list
    functions: dict               # output: function
    conditions: dict              # output: three_state condition
    tables: list


def read_cell(path):
    """The three-state tables of one cell library, with its pins and functions."""
    try:
        top = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise CheckError(f"{path}: liberty-parser cannot read it: {first}") from None
    try:
        seconds = unit_scale(text_of(top["time_unit"]))
        value, unit = top["capacitive_load_unit"]
        farads = float(value) * unit_scale("1" + text_of(unit))
    except (KeyError, TypeError, ValueError, kits.InputError) as error:
        raise CheckError(f"{path}: time_unit or capacitive_load_unit cannot be read: {error}") from None

    found = []
    for cell in top.get_groups("cell"):
        name = text_of(cell.args[0])
        inputs, functions, conditions, cell_tables = [], {}, {}, []
        for pin in cell.get_groups("pin"):
            pin_name = text_of(pin.args[0])
            direction = text_of(pin.get("direction", ""))
            if direction == "input":
                inputs.append(pin_name)
                continue
            functions[pin_name] = text_of(pin.get("function", ""))
            if pin.get("three_state") is not None:
                conditions[pin_name] = text_of(pin.get("three_state"))
            for group in pin.get_groups("timing"):
                kind = text_of(group.get("timing_type", "combinational"))
                if kind not in KINDS:
                    continue
                related = text_of(group.get("related_pin", ""))
                where = f"{path.name}: {name} {related} to {pin_name} {kind}"
                if pin_name not in conditions:
                    raise CheckError(f"{where}: a three-state table on an output with no three_state condition")
                for table_name in NAMES:
                    for lut in group.get_groups(table_name):
                        if kind == "three_state_disable" and NAMES[table_name][0] == "slew":
                            continue
                        cell_tables.append(Table(name, kind, related, pin_name, table_name,
                                                 *read_lut(lut, seconds, farads, f"{where} {table_name}")))
        if cell_tables:
            found.append(Written(name, inputs, functions, conditions, cell_tables))
    return found


def read_library(library):
    """The three-state cells of the per-cell files, which must equal those of the merged library."""
    paths = sorted((library.folder / "cells").glob("*.lib"))
    if not paths:
        raise CheckError(f"{library.folder / 'cells'} holds no cell library")
    found = [written for path in paths for written in read_cell(path)]
    if not found:
        raise CheckError(f"{library.folder}: no three-state enable or disable table to check")
    named = library.folder / "library.txt"
    if not named.is_file():
        raise CheckError(f"{named} is missing, so the merged library cannot be found")
    merged = library.folder / f"{named.read_text().strip()}.lib"
    if not merged.is_file():
        raise CheckError(f"{merged} is missing")
    if {written.cell: written.tables for written in read_cell(merged)} != \
            {written.cell: written.tables for written in found}:
        raise CheckError(f"{merged}: its three-state tables differ from those of the per-cell files")
    return found


# ------------------------------------------------------------------
# points of each table
# ------------------------------------------------------------------

def close(first, second):
    return len(first) == len(second) and all(abs(a - b) <= 1e-6 * max(abs(a), abs(b)) for a, b in zip(first, second))


def edge_of(label):
    """(kind, pin, output, edge) of a committed table name such as 'three_state_enable TE_B Z cell_rise'."""
    parts = label.split()
    if len(parts) != 4 or parts[0] not in KINDS or parts[3] not in NAMES:
        raise CheckError(f"committed worst point of {label!r} does not name a three-state table")
    return (*parts[:3], NAMES[parts[3]][1])


def expected_tables(written):
    """Labels of every enable and disable table that the cell's function and three_state condition give."""
    cell = SimpleNamespace(inputs=written.inputs, outputs=list(written.functions))
    found = set()
    for arc in delay.three_state_arcs(cell, bits_of(written)):
        kind = next(name for name, value in KINDS.items() if value == arc.kind)
        found.add(f"{kind} {arc.pin} {arc.output} cell_{arc.edge}")
        if arc.kind == delay.ENABLE:
            found.add(f"{kind} {arc.pin} {arc.output} {arc.edge}_transition")
    return found


def between(value, index):
    """A value that lies strictly inside the index's range and on none of its points."""
    return index[0] < value < index[-1] and not any(abs(value - point) <= 1e-6 * abs(point) for point in index)


def points_of(written, committed, corner_name, described=None):
    """[(Table, where, slew, load)]: the worst refine point of every table at this corner and the centre of
    its last interval on both axes. The tables must sit on the grid of their kind that refine committed, and
    every table that the cell's function gives is either held or left out where refine found it missing or
    the cell descriptions leave its edge out (described: {(kind, pin, output, edge): reason})."""
    if not committed:
        raise CheckError(f"{written.cell}: no enable or disable grid committed in the cell descriptions")
    worst = [entry for kind in committed for entry in committed[kind][1]]
    visited = sorted({entry["corner"] for entry in worst})
    if corner_name not in visited:
        raise CheckError(f"{written.cell}: refine committed no worst point at {corner_name} (it visited "
                         f"{', '.join(visited) or 'no corner'}), so its tables cannot be judged between grid points "
                         f"here")
    here = [entry for entry in worst if entry["corner"] == corner_name]
    for entry in here:
        edge_of(entry["table"])
    held = {item.label for item in written.tables}
    expected = expected_tables(written)
    for label in sorted(held - expected):
        raise CheckError(f"{written.cell} {label}: the cell's function and three_state condition give no such table")
    for label in sorted(expected - {entry["table"] for entry in here}):
        raise CheckError(f"{written.cell} {label}: refine committed no worst point of it at {corner_name}")

    # run leaves out both tables of an edge whose delay or transition missed in refine
    missed = {edge_of(entry["table"]) for entry in here
              if tables.misses(entry["measured"], entry["interpolated"], tables.BOUND_PERCENT, tables.BOUND_SECONDS)}
    for label in sorted(expected):
        if edge_of(label) in (described or {}) and label in held:
            raise CheckError(f"{written.cell} {label}: the cell descriptions leave its edge out at {corner_name}, "
                             f"but the library holds it")
        if edge_of(label) in (described or {}):
            continue
        if edge_of(label) in missed and label in held:
            raise CheckError(f"{written.cell} {label}: refine found its edge past {BOUND} at {corner_name}, so run "
                             f"must leave it out, but the library holds it")
        if edge_of(label) not in missed and label not in held:
            raise CheckError(f"{written.cell} {label}: refine found it within {BOUND} at {corner_name}, but the "
                             f"library does not hold it")
    wanted = []
    for item in written.tables:
        kind = KINDS[item.kind]
        if kind not in committed:
            raise CheckError(f"{item.cell} {item.label}: no {item.kind} grid committed in the cell descriptions")
        grid = committed[kind][0]
        if not close(item.slews, grid.slews) or not close(item.loads, grid.loads):
            raise CheckError(f"{item.cell} {item.label}: its indices are not the committed {item.kind} grid")
        points = [entry for entry in here if entry["table"] == item.label]
        if len(points) != 1:
            raise CheckError(f"{item.cell} {item.label}: {len(points)} committed worst points at {corner_name}, "
                             f"not one")
        slew, load = points[0]["slew"], points[0]["load"]
        if not (between(slew, grid.slews) or between(load, grid.loads)) or not \
                (grid.slews[0] <= slew <= grid.slews[-1] and grid.loads[0] <= load <= grid.loads[-1]):
            raise CheckError(f"{item.cell} {item.label}: its committed worst point ({slew * 1e12:.4g} ps, "
                             f"{load * 1e15:.4g} fF) does not lie between grid points")
        wanted.append((item, WORST, slew, load))
        wanted.append((item, LAST, *item.last_interval))
    return wanted


def bits_of(written):
    """{output: levels in the order of the inputs}, None where the output floats."""
    trees = {output: logic.parse(function) for output, function in written.functions.items()}
    floats = {output: logic.parse(condition) for output, condition in written.conditions.items()}
    found = {output: [] for output in written.functions}
    for values in itertools.product((0, 1), repeat=len(written.inputs)):
        levels = dict(zip(written.inputs, values))
        for output, tree in trees.items():
            off = output in floats and logic.evaluate(floats[output], levels)
            found[output].append(None if off else logic.evaluate(tree, levels))
    return found


# ------------------------------------------------------------------
# fresh simulation
# ------------------------------------------------------------------

def ngspice_simulate(library, written, wanted, work):
    """{(table label, slew, load): seconds} of every wanted point, each the slowest of the side states that the
    table holds, by the decks that wrote it."""
    kit, corner = library.kit, library.corner
    described = characterise.descriptions(kit)
    grid = characterise.grid_of(described, written.cell)
    if grid is None:
        raise CheckError(f"{written.cell}: no committed grid in the cell descriptions")
    cell = netlist.read(kit, written.cell)
    if sorted(cell.inputs) != sorted(written.inputs):
        raise CheckError(f"{written.cell}: the library's inputs {written.inputs} are not the netlist's {cell.inputs}")
    cell.three_state = dict(written.conditions)
    written.inputs = list(cell.inputs)
    arcs = delay.three_state_arcs(cell, bits_of(written))
    header = headers.read(kit, corner)

    points, members = [], {}
    for item, _, slew, load in wanted:
        sides = [arc for arc in arcs if (arc.kind, arc.pin, arc.output, arc.edge) ==
                 (KINDS[item.kind], item.pin, item.output, item.edge)]
        if not sides:
            raise CheckError(f"{written.cell} {item.label}: the function and condition give no such arc")
        members[item.label, slew, load] = [delay.Point(arc, arc.edge, slew, load) for arc in sides]
        points += members[item.label, slew, load]
    points = list(dict.fromkeys(points))
    measured = {}
    for made, keys in delay.decks(kit, cell, corner, header, points, grid, name="three-state-check"):
        result = spice.run_one(made, work, None)
        measured.update(delay.reduce(kit, cell, corner, header, result, keys, lambda levels: 0.0))
    field = {item.label: item.field for item, _, _, _ in wanted}
    return {key: max(getattr(measured[point], field[key[0]]) for point in group) for key, group in members.items()}


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def picoseconds(seconds):
    return f"{seconds * 1e12:.2f}"


def check(folder, simulate=ngspice_simulate, described=None):
    """Prints every three-state table of one library folder against fresh runs and returns its failures;
    described stands in for the kit's cell descriptions."""
    try:
        library = read_folder(folder)
        found = read_library(library)
        described = characterise.descriptions(library.kit) if described is None else described
        plans = [(written, points_of(written, characterise.three_state_grid_of(described, written.cell),
                                     library.corner.name,
                                     characterise.described_left_out(described, written.cell, library.corner.name)))
                 for written in found]
    except (CheckError, kits.InputError) as error:
        print(f"{folder}: FAIL {error}")
        return [str(error)]

    failures, rows, count = [], [], 0
    for written, wanted in plans:
        work = Path(folder) / WORK / written.cell
        work.mkdir(parents=True, exist_ok=True)
        try:
            values = simulate(library, written, wanted, work)
        except (CheckError, spice.DeckError, kits.InputError, KeyError) as error:
            failures.append(f"{written.cell}: {error}")
            continue
        checks = {}
        for item, where, slew, load in wanted:
            value = values.get((item.label, slew, load))
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                failures.append(f"{written.cell} {item.label} at {where}: no simulated value")
                continue
            checks.setdefault(item.label, []).append(Check(item, where, slew, load, value))
        for label, judged in checks.items():
            count += 1
            for item in judged:
                rows.append([written.cell, label, item.where, f"{item.slew * 1e12:.4g}", f"{item.load * 1e15:.4g}",
                             picoseconds(item.written), picoseconds(item.simulated), picoseconds(item.error),
                             f"{item.percent:.2f}", "PASS" if item.passed else "FAIL"])
            worst = worst_of(judged)
            if not worst.passed:
                failures.append(f"{written.cell} {label} at its {worst.where} ({worst.slew * 1e12:.4g} ps, "
                                f"{worst.load * 1e15:.4g} fF): the table gives {picoseconds(worst.written)} ps "
                                f"against {picoseconds(worst.simulated)} ps simulated, {picoseconds(worst.error)} ps "
                                f"({worst.percent:.2f} %) is past {BOUND}")

    print(f"{folder}: {library.kit.name} {library.corner.name}, {count} three-state tables, bound {BOUND}")
    if rows:
        print(table(["cell", "table", "point", "slew (ps)", "load (fF)", "table (ps)", "simulated (ps)",
                     "error (ps)", "error (%)", "result"], rows, left=3))
    for failure in failures:
        print(f"FAIL {failure}")
    return failures


def main(argv=None, simulate=ngspice_simulate, described=None):
    parser = argparse.ArgumentParser(prog="python -m instateleak.checks.three_state",
                                     description="Enable and disable tables against fresh runs between grid points.")
    parser.add_argument("folders", nargs="+", metavar="DIR")
    arguments = parser.parse_args(argv)
    failed = False
    for index, folder in enumerate(arguments.folders):
        if index:
            print()
        try:
            failed |= bool(check(folder, simulate, described))
        except Exception as error:
            print(f"{folder}: FAIL the check stopped: {type(error).__name__}: {error}")
            failed = True
    print(f"three-state: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
