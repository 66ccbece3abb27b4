# ------------------------------------------------------------------
# builds.py: written figures of two builds, point by point
# ------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

from instateleak.kit import InputError
from instateleak.liberty.header import unit_scale
from instateleak.text import table

DELAY_PERCENT  = 0.5
DELAY_PS       = 0.2
ENERGY_PERCENT = 1.0
SHOWN          = 20                 # failing points and mismatches printed in full

KINDS  = ("delay", "slew", "energy", "toggle")
TABLE_KINDS = ("delay", "slew", "energy")   # toggle is derived from the energy tables
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
          "rise_power": "energy", "fall_power": "energy"}
SHOWN_UNITS = {"delay": ("ps", 1e-12), "slew": ("ps", 1e-12), "energy": ("fJ", 1e-15), "toggle": ("fJ", 1e-15)}
TOGGLE      = "rise_power+fall_power"
HEADINGS = ["cell", "pin", "group", "table", "index_1", "index_2", "old", "new", "error (%)", "error", "share"]


class ReadError(Exception):
    pass


class Key(NamedTuple):
    cell: str
    pin: str
    group: tuple                    # group name and its identifying attributes
    table: str
    index: tuple                    # (index_1, index_2) as written


@dataclass(frozen=True)
class Bounds:
    delay_percent: float = DELAY_PERCENT
    delay_ps: float = DELAY_PS
    energy_percent: float = ENERGY_PERCENT

    def allowed(self, kind, old):
        """Largest change of one point that passes, in seconds or joules."""
        if kind in ("energy", "toggle"):
            return self.energy_percent / 100 * abs(old)
        return max(self.delay_percent / 100 * abs(old), self.delay_ps * 1e-12)

    def text(self, kind):
        if kind in ("energy", "toggle"):
            return f"{self.energy_percent:g} %"
        return f"{self.delay_percent:g} %, {self.delay_ps:g} ps"


@dataclass
class Point:
    kind: str
    key: Key
    old: float                      # seconds or joules
    new: float
    share: float                    # of the allowed change

    @property
    def percent(self):
        if self.old == 0:
            return 0.0 if self.new == 0 else math.inf
        return abs(self.new - self.old) / abs(self.old) * 100


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def group_text(group):
    *names, when = group
    return " ".join([name for name in names if name] + ([f"when {when}"] if when else []))


def table_text(key):
    return f"{key.cell} pin {key.pin} {group_text(key.group)} {key.table}"


def index_text(values):
    return ", ".join(f"{value:g}" for value in values)


# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------

def numbers(text, where):
    try:
        values = [float(item) for item in text_of(text).split(",")]
    except ValueError:
        raise ReadError(f"{where}: cannot read {text_of(text)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ReadError(f"{where}: {text_of(text)!r} holds a value that is not finite")
    return values


def index_of(lut, name, where):
    found = lut.get(name)
    if not isinstance(found, list) or len(found) != 1:
        raise ReadError(f"{where}: no single {name}")
    values = numbers(found[0], f"{where} {name}")
    if len(set(values)) != len(values):
        raise ReadError(f"{where}: {name} repeats a value")
    return values


def points(lut, where):
    """Values of one table keyed by (index_1, index_2), in the library's units; a scalar table (a disable arc's
    transition) is one value keyed by ()."""
    if lut.args and text_of(lut.args[0]) == "scalar":
        if lut.get("index_1") is not None or lut.get("index_2") is not None:
            raise ReadError(f"{where}: a scalar table with an index")
        rows = lut.get("values")
        values = numbers(rows[0], f"{where} values") if isinstance(rows, list) and len(rows) == 1 else []
        if len(values) != 1:
            raise ReadError(f"{where}: a scalar table must hold exactly one value")
        return {(): values[0]}
    first, second = index_of(lut, "index_1", where), index_of(lut, "index_2", where)
    rows = lut.get("values")
    if not isinstance(rows, list):
        raise ReadError(f"{where}: no values")
    rows = [numbers(row, f"{where} values") for row in rows]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise ReadError(f"{where}: {sum(map(len, rows))} values in {len(rows)} rows "
                        f"for a {len(first)} by {len(second)} table")
    return {(slew, load): value for slew, row in zip(first, rows) for load, value in zip(second, row)}


def scales(top, path):
    """Seconds of one time unit and joules of one energy unit, as the writer sets them."""
    try:
        seconds = unit_scale(text_of(top.get("time_unit")))
        load_value, load_unit = top.get("capacitive_load_unit")
        farads = float(load_value) * unit_scale("1" + text_of(load_unit))
        joules = farads * unit_scale(text_of(top.get("voltage_unit"))) ** 2
    except (InputError, TypeError, ValueError) as error:
        raise ReadError(f"{path}: cannot read the units: {error}") from None
    return seconds, joules


def identity(group):
    """Group name and the attributes that tell it from its neighbours on the same pin."""
    names = ("related_pin", "timing_sense", "timing_type", "when") if group.group_name == "timing" else \
            ("related_pin", "when")
    return (group.group_name,) + tuple(text_of(group.get(name) or "") for name in names)


def read_cell(path):
    """The cell name of one Liberty file and its figures per kind, in seconds and joules."""
    try:
        top = parse_liberty(path.read_text())
    except Exception as error:
        message = str(error).strip().splitlines() or [type(error).__name__]
        raise ReadError(f"{path}: liberty-parser cannot read it: {message[0]}") from None
    seconds, joules = scales(top, path)
    groups = top.get_groups("cell")
    if len(groups) != 1:
        raise ReadError(f"{path}: {len(groups)} cell groups, not one")
    if not groups[0].args:
        raise ReadError(f"{path}: cell group without a name")
    cell = groups[0]
    name = text_of(cell.args[0])

    figures = {kind: {} for kind in KINDS}
    for pin in cell.get_groups("pin"):
        for pin_name in map(text_of, pin.args):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for lut in group.groups:
                    kind = TABLES.get(lut.group_name)
                    if kind is None:
                        continue
                    key = Key(name, pin_name, identity(group), lut.group_name, ())
                    scale = joules if kind == "energy" else seconds
                    for index, value in points(lut, f"{path}: {table_text(key)}").items():
                        if key._replace(index=index) in figures[kind]:
                            raise ReadError(f"{path}: {table_text(key)} is written twice")
                        figures[kind][key._replace(index=index)] = value * scale
    return name, figures


def read_build(folder):
    """Cell names of one build and its figures as {kind: {Key: value}}, in seconds and joules."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReadError(f"{folder}: no such folder")
    cells = folder / "cells"
    if not cells.is_dir():
        raise ReadError(f"{cells}: no such folder")
    paths = sorted(cells.glob("*.lib"))
    if not paths:
        raise ReadError(f"{cells}: no Liberty files, the build is empty")

    names, figures = set(), {kind: {} for kind in KINDS}
    for path in paths:
        name, found = read_cell(path)
        if name in names:
            raise ReadError(f"{path}: cell {name} is written by a second file")
        names.add(name)
        for kind in KINDS:
            figures[kind].update(found.get(kind, {}))
    figures["toggle"] = toggles(figures["energy"])
    return names, figures


def toggles(energy):
    """Rise plus fall energy of every group and point that holds both: the energy of one toggle of the
    pin, which stays meaningful where one of the two is near zero."""
    found = {}
    for key, rise in energy.items():
        fall = energy.get(key._replace(table="fall_power"))
        if key.table == "rise_power" and fall is not None:
            found[key._replace(table=TOGGLE)] = rise + fall
    return found


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def compare(kind, old, new, bounds=Bounds()):
    """Points of one kind held by both builds.

    Returns the number compared, the worst point by share of its own bound (None when
    nothing was compared) and the points past their bound, worst first.
    """
    worst, failures, count = None, [], 0
    for key in sorted(old.keys() & new.keys()):
        allowed = bounds.allowed(kind, old[key])
        difference = abs(new[key] - old[key])
        share = difference / allowed if allowed else (0.0 if difference == 0 else math.inf)
        point = Point(kind, key, old[key], new[key], share)
        count += 1
        if worst is None or share > worst.share:
            worst = point

        # A share is allowed 1e-9 past one, so that figures held in seconds and joules
        # cannot fail a point that was written exactly at its bound.
        if share > 1 + 1e-9:
            failures.append(point)
    failures.sort(key=lambda point: -point.share)
    return count, worst, failures


def unmatched(old_cells, old, new_cells, new):
    """One message for each cell, group, table or point that only one build holds."""
    messages = []
    for cell in sorted(old_cells - new_cells):
        messages.append(f"cell {cell}: only in the old build")
    for cell in sorted(new_cells - old_cells):
        messages.append(f"cell {cell}: only in the new build")

    # keys of the shared cells, by table
    tables = ({}, {})
    for side, figures in zip(tables, (old, new)):
        for kind in TABLE_KINDS:
            for key in figures[kind]:
                if key.cell in old_cells & new_cells:
                    side.setdefault(key._replace(index=()), set()).add(key.index)
    old_tables, new_tables = tables
    old_groups = {key[:3] for key in old_tables}
    new_groups = {key[:3] for key in new_tables}

    # groups, then tables, then points
    for groups, others, side in ((old_groups, new_groups, "old"), (new_groups, old_groups, "new")):
        for cell, pin, group in sorted(groups - others):
            messages.append(f"{cell} pin {pin} {group_text(group)}: only in the {side} build")
    for mine, others, side in ((old_tables, new_tables, "old"), (new_tables, old_tables, "new")):
        for key in sorted(mine.keys() - others.keys()):
            if key[:3] in old_groups & new_groups:
                messages.append(f"{table_text(key)}: only in the {side} build")
    for key in sorted(old_tables.keys() & new_tables.keys()):
        message = grid_message(key, old_tables[key], new_tables[key])
        if message:
            messages.append(message)
    return messages


def grid_text(indices):
    if any(not index for index in indices):
        return "scalar" if all(not index for index in indices) else "scalar and indexed values"
    first = sorted({index[0] for index in indices})
    second = sorted({index[1] for index in indices})
    return f"index_1 ({index_text(first)}) index_2 ({index_text(second)})"


def grid_message(key, old_points, new_points):
    """What tells the points of one table in the two builds apart, or None."""
    only_old, only_new = old_points - new_points, new_points - old_points
    if only_old and only_new:
        return (f"{table_text(key)}: index values differ, {grid_text(old_points)} in the old build, "
                f"{grid_text(new_points)} in the new build")
    if only_old or only_new:
        extra, side = (only_old, "old") if only_old else (only_new, "new")
        return (f"{table_text(key)}: {len(extra)} points only in the {side} build, at "
                + " ".join(f"({index_text(index)})" for index in sorted(extra)))
    return None


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def row(point):
    unit, scale = SHOWN_UNITS[point.kind]
    key = point.key
    first, second = (f"{key.index[0]:g}", f"{key.index[1]:g}") if key.index else ("scalar", "scalar")
    return [key.cell, key.pin, group_text(key.group), key.table, first, second,
            f"{point.old / scale:.6g} {unit}", f"{point.new / scale:.6g} {unit}", f"{point.percent:.4g}",
            f"{abs(point.new - point.old) / scale:.4g} {unit}", f"{point.share:.3f}"]


def report(old_folder, new_folder, bounds=Bounds()):
    """Prints the comparison of two build folders and returns the exit code."""
    builds, errors = [], []
    for folder in (old_folder, new_folder):
        try:
            builds.append(read_build(folder))
        except ReadError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"FAIL {error}")
        print("builds differ")
        return 2
    (old_cells, old), (new_cells, new) = builds

    messages = unmatched(old_cells, old, new_cells, new)
    summary, failures = [], []
    for kind in KINDS:
        count, worst, past = compare(kind, old[kind], new[kind], bounds)
        if worst is None:
            messages.append(f"{kind}: no points to compare")
            summary.append([kind, 0, bounds.text(kind)] + ["-"] * len(HEADINGS))
            continue
        summary.append([kind, count, bounds.text(kind)] + row(worst))
        failures += past

    # worst point of each kind
    print(f"old  {old_folder}, cells {len(old_cells)}")
    print(f"new  {new_folder}, cells {len(new_cells)}")
    print(table(["kind", "points", "bound"] + HEADINGS, summary, left=7))

    # points past their bound and mismatches
    failures.sort(key=lambda point: -point.share)
    if failures:
        print(f"points past their bound: {len(failures)}")
        print(table(["kind"] + HEADINGS, [[point.kind] + row(point) for point in failures[:SHOWN]], left=5))
        if len(failures) > SHOWN:
            print(f"and {len(failures) - SHOWN} more")
    for message in messages[:SHOWN]:
        print(f"FAIL {message}")
    if len(messages) > SHOWN:
        print(f"FAIL and {len(messages) - SHOWN} more")

    print("builds differ" if failures or messages else "builds agree")
    return 1 if failures or messages else 0


def bound(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text!r} must be zero or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m instateleak.checks.builds",
                                     description="Compares the written figures of two builds point by point.")
    parser.add_argument("old", metavar="OLD", help="build folder written before the change")
    parser.add_argument("new", metavar="NEW", help="build folder written after the change")
    parser.add_argument("--delay-percent", type=bound, default=DELAY_PERCENT, metavar="PERCENT",
                        help="allowed delay and slew change in percent of the old value (default %(default)g)")
    parser.add_argument("--delay-ps", type=bound, default=DELAY_PS, metavar="PS",
                        help="allowed delay and slew change in ps when the percentage is smaller "
                             "(default %(default)g)")
    parser.add_argument("--energy-percent", type=bound, default=ENERGY_PERCENT, metavar="PERCENT",
                        help="allowed internal energy change in percent of the old value (default %(default)g)")
    arguments = parser.parse_args(argv)
    bounds = Bounds(arguments.delay_percent, arguments.delay_ps, arguments.energy_percent)
    return report(arguments.old, arguments.new, bounds)


if __name__ == "__main__":
    sys.exit(main())
