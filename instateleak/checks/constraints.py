# ------------------------------------------------------------------
# constraints.py: constraint tables against fresh searches
# ------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import joblib
from liberty.parser import parse_liberty

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.liberty import header as headers
from instateleak.liberty.header import unit_scale
from instateleak.measure import constraints as searches, tables
from instateleak.text import table

SHARE_PERCENT = 5.0
FLOOR_SECONDS = 2e-12
BOUND         = f"{SHARE_PERCENT:g} % or {FLOOR_SECONDS * 1e12:g} ps"
WORK          = Path("checks") / "constraints"

SEARCHED    = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
               "removal_rising": "removal", "min_pulse_width": "pulse"}
ONE_AXIS    = {"min_pulse_width"}
EDGES       = {"rise_constraint": "rise", "fall_constraint": "fall"}
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "preset", "clear", "three_state_enable", "three_state_disable", "three_state_enable_rise",
               "three_state_enable_fall", "three_state_disable_rise", "three_state_disable_fall"}
PIN_CONSTRAINTS = ("min_pulse_width", "minimum_period")
PIN_LIMITS      = ("min_pulse_width_high", "min_pulse_width_low", "min_period")


class CheckError(Exception):
    """A folder or library that cannot be checked at all."""


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def picoseconds(seconds):
    return f"{seconds * 1e12:.2f}"


# ------------------------------------------------------------------
# one table
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    cell: str
    pin: str                      # constrained pin
    kind: str                     # timing_type
    edge: str                     # rise or fall of the constrained pin
    clock_slews: tuple            # seconds, index_1
    data_slews: tuple             # seconds, index_2, or None for a pulse width's one axis
    values: tuple                 # [clock][data] seconds, or [[seconds]] of one axis
    chosen: int = -1              # lower end of the interval searched on a pulse width's axis
    centre: tuple = (-2, -2)      # lower ends of the clock and data intervals whose centre is searched

    @property
    def slews(self):
        """The clock and data slews of the centre of the chosen intervals of both axes (the last by default), or
        of a pulse width's chosen interval (its own slew twice)."""
        if self.data_slews is None:
            low, high = self.clock_slews[self.chosen - 1 if self.chosen < 0 else self.chosen], \
                self.clock_slews[self.chosen if self.chosen < 0 else self.chosen + 1]
            return (low + high) / 2, (low + high) / 2
        row, column = self.centre
        return ((self.clock_slews[row] + self.clock_slews[row + 1]) / 2,
                (self.data_slews[column] + self.data_slews[column + 1]) / 2)

    def centres(self):
        """The table at the centre of every interval of both axes, the last included; a pulse width as it is."""
        if self.data_slews is None:
            return [self]
        return [dataclasses.replace(self, centre=(row, column)) for row in range(len(self.clock_slews) - 1)
                for column in range(len(self.data_slews) - 1)]

    def at(self, clock_slew, data_slew):
        if self.data_slews is None:
            return tables.linear(self.clock_slews, self.values[0], clock_slew)
        return tables.bilinear(self.clock_slews, self.data_slews, self.values, clock_slew, data_slew)

    @property
    def interpolated(self):
        return self.at(*self.slews)

    @property
    def point(self):
        return searches.Point(SEARCHED[self.kind], self.pin, self.edge, *self.slews)

    @property
    def name(self):
        return f"{self.cell} {self.pin} {self.kind} {self.edge}"


@dataclass
class Check:
    written: float                # interpolated from the table
    searched: float

    @property
    def error(self):
        return abs(self.written - self.searched)

    @property
    def percent(self):
        if self.searched == 0:
            return 0.0 if self.error == 0 else math.inf
        return self.error / abs(self.searched) * 100

    @property
    def passed(self):
        return math.isfinite(self.written) and math.isfinite(self.searched) and not tables.misses(
            self.searched, self.written, SHARE_PERCENT, FLOOR_SECONDS)


def compare(written, searched):
    """Agreement within 5 % of the searched value or 2 ps, whichever is larger."""
    return Check(written, searched)


# ------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------

@dataclass
class Library:
    folder: Path
    kit: object
    corner: kits.Corner


def read_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder} is missing")
    run = folder / "run.json"
    if not run.is_file():
        raise CheckError(f"{run} is missing")
    try:
        data = json.loads(run.read_text())
        kit_name = str(data["kit"])
        entry = data["corner"]
        name, process, section = str(entry["name"]), str(entry["process"]), str(entry["section"])
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except KeyError as error:
        raise CheckError(f"{run} has no {error.args[0]!r}") from None
    except (ValueError, TypeError) as error:
        raise CheckError(f"{run} cannot be read: {error}") from None

    try:
        kit = kits.load(kit_name)
        corner = kit.corner(process, temp, vdd)
    except kits.InputError as error:
        raise CheckError(f"{run}: {error}") from None
    if (corner.name, corner.section) != (name, section):
        raise CheckError(f"{run}: corner {name} ({section}) is {corner.name} ({corner.section}) in kit {kit.name}")
    if not (folder / "cells").is_dir():
        raise CheckError(f"{folder / 'cells'} is missing")
    return Library(folder, kit, corner)


# ------------------------------------------------------------------
# constraint tables of one cell library
# ------------------------------------------------------------------

def numbers(text, where):
    try:
        values = [float(item) for item in text_of(text).split(",")]
    except ValueError:
        raise CheckError(f"{where}: cannot read {text_of(text)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"{where}: {text_of(text)!r} holds a value that is not finite")
    return values


def index_of(group, name, where):
    found = group.get(name)
    if not isinstance(found, list) or len(found) != 1:
        raise CheckError(f"{where}: no {name} of its own")
    values = numbers(found[0], f"{where} {name}")
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CheckError(f"{where}: {name} ({text_of(found[0])}) does not hold two or more increasing slews, "
                         f"so no point lies off its grid")
    return values


def read_table(group, scale, where, one_axis=False):
    clock = index_of(group, "index_1", where)
    rows = group.get("values")
    if not isinstance(rows, list):
        raise CheckError(f"{where}: no values")
    rows = [numbers(row, f"{where} values") for row in rows]
    if one_axis:
        if group.get("index_2") is not None or len(rows) != 1 or len(rows[0]) != len(clock):
            raise CheckError(f"{where}: a pulse width must be one row over index_1 ({len(clock)} values)")
        return (tuple(value * scale for value in clock), None, (tuple(value * scale for value in rows[0]),))
    data = index_of(group, "index_2", where)
    if len(rows) != len(clock) or any(len(row) != len(data) for row in rows):
        raise CheckError(f"{where}: {sum(map(len, rows))} values in {len(rows)} rows for a {len(clock)} by "
                         f"{len(data)} table")
    return (tuple(value * scale for value in clock), tuple(value * scale for value in data),
            tuple(tuple(value * scale for value in row) for row in rows))


def constraint_groups(pin):
    """Timing groups of a pin that constrain it rather than time a path to it."""
    for group in pin.get_groups("timing"):
        kind = text_of(group.get("timing_type", "combinational"))
        if kind not in DELAY_TYPES or any(group.get_groups(name) for name in EDGES):
            yield kind, group


def read_cell(path):
    """The cell's constraint tables, and the groups that cannot be checked."""
    try:
        top = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise CheckError(f"{path}: liberty-parser cannot read it: {first}") from None
    unit = top.get("time_unit")
    if unit is None:
        raise CheckError(f"{path} has no time_unit")
    try:
        scale = unit_scale(text_of(unit))
    except kits.InputError as error:
        raise CheckError(f"{path}: time_unit: {error}") from None

    found, failures = [], []
    for cell in top.get_groups("cell"):
        name = text_of(cell.args[0])
        flops = cell.get_groups("ff")
        clock = text_of(flops[0].get("clocked_on", "")) if flops else None
        for pin in cell.get_groups("pin"):
            for pin_name in map(text_of, pin.args):
                # pulse width and period limits
                for group_name in PIN_CONSTRAINTS:
                    if pin.get_groups(group_name):
                        failures.append(f"{name} {pin_name}: {group_name} cannot be searched yet")
                for attribute in PIN_LIMITS:
                    if pin.get(attribute) is not None:
                        failures.append(f"{name} {pin_name}: {attribute} cannot be searched yet")

                # setup and hold tables
                for kind, group in constraint_groups(pin):
                    where = f"{name} {pin_name} {kind}"
                    if not flops:
                        failures.append(f"{where}: a constraint in a cell without an ff group")
                        continue
                    if kind not in SEARCHED:
                        failures.append(f"{where}: timing_type {kind} cannot be searched yet")
                        continue
                    related = text_of(group.get("related_pin", ""))
                    expected = pin_name if kind in ONE_AXIS else clock
                    if related != expected:
                        failures.append(f"{where}: related_pin {related or 'missing'} is not "
                                        f"{expected or 'the clock (no clocked_on)'}")
                        continue
                    if group.get("when") is not None or group.get("sdf_cond") is not None:
                        failures.append(f"{where}: a when condition cannot be searched, because the search "
                                        f"sets the other inputs itself")
                        continue
                    if not any(group.get_groups(table_name) for table_name in EDGES):
                        failures.append(f"{where}: neither rise_constraint nor fall_constraint")
                    for table_name, edge in EDGES.items():
                        for lut in group.get_groups(table_name):
                            try:
                                found.append(Table(name, pin_name, kind, edge,
                                                   *read_table(lut, scale, f"{path.name}: {where} {table_name}",
                                                               kind in ONE_AXIS)))
                            except CheckError as error:
                                failures.append(str(error))
    return found, failures


def read_library(library):
    """Constraint tables of every cell library in the folder, and the failures found while reading."""
    found, failures = [], []
    paths = sorted((library.folder / "cells").glob("*.lib"))
    if not paths:
        raise CheckError(f"{library.folder / 'cells'} holds no cell library")
    for path in paths:
        try:
            cell_tables, cell_failures = read_cell(path)
        except CheckError as error:
            failures.append(str(error))
            continue
        found += cell_tables
        failures += cell_failures
    if not found and not failures:
        failures.append(f"{library.folder}: no flip-flop constraint tables to check")
    return found, failures


# ------------------------------------------------------------------
# fresh searches
# ------------------------------------------------------------------

def running_in(folder):
    return lambda made: spice.run_one(made, folder / made.name, None)


def ngspice_search(library, name, wanted, work, parts=1):
    """{Point: seconds} of one cell, each point searched from its own start, every search of the cell in one
    deck a step; wanted is [(Point, start)]."""
    kit, corner = library.kit, library.corner
    described = characterise.descriptions(kit)
    if name not in described:
        raise CheckError(f"{name} is not in the cell descriptions of {kit.name}")
    cell = characterise.with_flop(netlist.read(kit, name), described[name])
    if getattr(cell, "flop", None) is None:
        raise CheckError(f"{name} has no ff group in the cell descriptions of {kit.name}")
    header = headers.read(kit, corner)
    # a pin that can store either bit is searched for each, and the table holds the larger
    expanded = {point: searches.variants(cell, point) for point, _ in wanted}
    starts = {variant: start for point, start in wanted for variant in expanded[point]}
    # A search that fails takes only its own table's points, so that one stuck search leaves the cell's
    # other tables judged: sdfxtp_1's SCE setup at 1.10 ns by 1.23 ns found no value in 24 steps, and the
    # whole cell's 1,197 centres failed with it.
    found, lost = searches.searched_tables(kit, cell, corner, header, starts, running_in(work), parts)
    values = {}
    for point, variants in expanded.items():
        reasons = [lost[variant] for variant in variants if variant in lost]
        values[point] = f"search failed: {reasons[0]}" if reasons else max(found[variant] for variant in variants)
    return values


def search_cell(library, name, cell_tables, search, parts=1):
    """Searched seconds of each table of one cell, in order, or the text of what went wrong, for the cell or
    for a point."""
    work = library.folder / WORK / name
    try:
        work.mkdir(parents=True, exist_ok=True)
        wanted = list(dict.fromkeys((item.point, item.interpolated) for item in cell_tables))
        found = search(library, name, wanted, work, parts=parts)
    except Exception as error:
        text = str(error) if isinstance(error, CheckError) else f"{type(error).__name__}: {error}"
        return [f"search failed: {text}"] * len(cell_tables)
    return [found.get(item.point, "the search gave no value") for item in cell_tables]


def searched(library, found, jobs, search):
    """Searched seconds of every table, in order, the cells spread over jobs threads."""
    by_cell = {}
    for index, item in enumerate(found):
        by_cell.setdefault(item.cell, []).append(index)
    parts = max(1, jobs // max(len(by_cell), 1))
    tasks = [joblib.delayed(search_cell)(library, name, [found[index] for index in indices], search, parts)
             for name, indices in by_cell.items()]
    results = [None] * len(found)
    parts = joblib.Parallel(n_jobs=max(1, min(jobs, len(tasks))), prefer="threads")(tasks)
    for indices, part in zip(by_cell.values(), parts):
        for index, result in zip(indices, part):
            results[index] = result
    return results


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

FLOOR_SECONDS_NEAR = 0.5e-12     # a pulse width this close to its floor sits on it


def off_the_floor(table, header):
    """A pulse width at every interval whose two ends do not both sit on the width at which the pulse's ramps
    meet: there the table is that floor, linear in slew, and a search there can never miss."""
    floors = [searches.pulse_floor(header, slew, table.edge) for slew in table.clock_slews]
    found = [dataclasses.replace(table, chosen=number) for number in range(len(table.clock_slews) - 1)
             if any(abs(table.values[0][end] - floors[end]) > FLOOR_SECONDS_NEAR for end in (number, number + 1))]
    if not found:
        raise CheckError(f"{table.name}: every point sits on its floor, so no interval can be checked")
    return found


def check(folder, jobs=1, search=ngspice_search):
    """Prints the tables of one library folder against fresh searches and returns its failures."""
    try:
        library = read_folder(folder)
        found, failures = read_library(library)
        if any(item.data_slews is None for item in found):
            header = headers.read(library.kit, library.corner)
            found = [interval for item in found
                     for interval in (off_the_floor(item, header) if item.data_slews is None else [item])]
    except (CheckError, kits.InputError) as error:
        print(f"{folder}: FAIL {error}")
        return [str(error)]

    found = [centre for item in found for centre in item.centres()]
    results = searched(library, found, jobs, search) if found else []
    rows, worst = [], {}
    for item, result in zip(found, results):
        clock, data = item.slews
        if isinstance(result, str) or not isinstance(result, (int, float)) or not math.isfinite(result):
            failures.append(f"{item.name} at clock {picoseconds(clock)} ps, data {picoseconds(data)} ps: {result}")
            worst[item.name] = (math.inf, [item.cell, item.pin, item.kind, item.edge, picoseconds(clock),
                                           picoseconds(data), picoseconds(item.interpolated), "-", "-", "-", "FAIL"])
            continue
        compared = compare(item.interpolated, result)
        if not compared.passed:
            failures.append(f"{item.name} at clock {picoseconds(clock)} ps, data {picoseconds(data)} ps: the table "
                            f"gives {picoseconds(item.interpolated)} ps against {picoseconds(result)} ps searched, "
                            f"{picoseconds(compared.error)} ps ({compared.percent:.2f} %) is past {BOUND}")
        excess = compared.error / max(SHARE_PERCENT / 100 * abs(result), FLOOR_SECONDS)
        if item.name not in worst or excess > worst[item.name][0]:
            worst[item.name] = (excess, [item.cell, item.pin, item.kind, item.edge, picoseconds(clock),
                                         picoseconds(data), picoseconds(item.interpolated), picoseconds(result),
                                         picoseconds(compared.error), f"{compared.percent:.2f}",
                                         "PASS" if compared.passed else "FAIL"])
    rows = [row for _, row in worst.values()]

    tables_found = len(worst)
    print(f"{folder}: {library.kit.name} {library.corner.name}, {counted(tables_found, 'table')} of "
          f"{counted(len({item.cell for item in found}), 'cell')} searched at {counted(len(found), 'point')} "
          f"between grid points, the worst of each table below, bound {BOUND}")
    if rows:
        print(table(["cell", "pin", "kind", "edge", "clock (ps)", "data (ps)", "table (ps)", "searched (ps)",
                     "error (ps)", "error (%)", "result"], rows, left=4))
    for failure in failures:
        print(f"FAIL {failure}")
    return failures


def main(argv=None, search=ngspice_search):
    parser = argparse.ArgumentParser(prog="python -m instateleak.checks.constraints",
                                     description="Setup and hold tables against fresh searches off the grid.")
    parser.add_argument("--jobs", type=int, default=1, help="cells searched at once, one ngspice each")
    parser.add_argument("folders", nargs="+", metavar="DIR")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    failed = False
    for index, folder in enumerate(arguments.folders):
        if index:
            print()
        try:
            failed |= bool(check(folder, arguments.jobs, search))
        except Exception as error:
            print(f"{folder}: FAIL the check stopped: {type(error).__name__}: {error}")
            failed = True
    print(f"constraints: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
