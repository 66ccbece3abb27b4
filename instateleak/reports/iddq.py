# ------------------------------------------------------------------
# iddq.py: lowest and highest quiescent current of every cell
# ------------------------------------------------------------------
import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from instateleak.kit import InputError
from instateleak.liberty.header import unit_scale
from instateleak.text import table

POWER_TYPES = ("primary_power", "nwell")      # pg_pin types drawn from the supplies at the supply level
# Totals this close are one tie: sky130 buf_1's two states differ by 0.002 % (1.55044 pA against 1.55047 pA at
# 25 C), below what the operating point resolves, and their order turns between 25 C and 125 C.
TIE         = 1e-3
COLD, HOT   = 25.0, 125.0
WITHIN_C    = 2.0
FOLDER      = "iddq"
PICO        = 1e12


class IddqError(Exception):
    """An input that is missing or cannot be read, or a state that gives no ratio."""


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def picoamps(amperes):
    value = amperes * PICO
    return f"{value:.1f}" if abs(value) >= 1e4 else f"{value:.4g}"


# ------------------------------------------------------------------
# states of one cell
# ------------------------------------------------------------------

@dataclass
class State:
    when: str
    currents: dict                # pg pin: amperes into the cell, in the Liberty's order
    total: float                  # amperes drawn at the power-level pins
    carrier: str                  # power-level pin with the largest share of the total
    share: float                  # of the total, as a fraction


@dataclass
class Cell:
    name: str
    pins: dict                    # pg pin: pg_type, in the Liberty's order
    states: list

    @property
    def lowest(self):
        return extremes(self.states)[0]

    @property
    def highest(self):
        return extremes(self.states)[1]

    @property
    def ratio(self):
        return self.highest.total / self.lowest.total


def extremes(states):
    """The states of lowest and of highest total current. States within TIE of the least (or the greatest) total
    are one tie, and the first of them in the Liberty's order is taken, for the lowest and for the highest
    alike."""
    lowest, highest = tied(states)
    return lowest[0], highest[0]


def tied(states):
    """([states within TIE of the least total], [states within TIE of the greatest]), each in the Liberty's
    order."""
    if not states:
        raise IddqError("no state to pick the lowest and highest from")
    least = min(state.total for state in states)
    most = max(state.total for state in states)
    return ([state for state in states if state.total <= least * (1 + TIE)],
            [state for state in states if state.total >= most * (1 - TIE)])


def state_of(when, currents, power_pins, where):
    total = sum(currents[pin] for pin in power_pins)
    if not total > 0:
        raise IddqError(f"{where}: state {when!r} draws {picoamps(total)} pA in total at "
                        f"{' and '.join(power_pins)}, so it gives no ratio")
    carrier = power_pins[0]
    for pin in power_pins[1:]:
        if currents[pin] > currents[carrier]:
            carrier = pin
    return State(when, currents, total, carrier, currents[carrier] / total)


def number_of(value, where):
    # A number with a unit suffix comes back with its suffix, so float() refuses it.
    try:
        found = float(text_of(value))
    except (TypeError, ValueError):
        raise IddqError(f"{where}: cannot read value {value!r}") from None
    if not math.isfinite(found):
        raise IddqError(f"{where}: value {found!r} is not a finite number")
    return found


def read_cell(path):
    """One cell library of a run folder, its currents in amperes."""
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise IddqError(f"{path}: liberty-parser cannot read it: {first}") from None

    unit = library.get("current_unit")
    if unit is None:
        raise IddqError(f"{path} has no current_unit")
    try:
        scale = unit_scale(text_of(unit))
    except InputError as error:
        raise IddqError(f"{path}: current_unit: {error}") from None

    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise IddqError(f"{path} holds {len(groups)} cell groups, not one")
    group = groups[0]
    name = text_of(group.args[0])
    if name != path.stem:
        raise IddqError(f"{path} holds cell {name}, not {path.stem}")

    # supply pins
    pins = {}
    for pg_pin in group.get_groups("pg_pin"):
        pins[text_of(pg_pin.args[0])] = text_of(pg_pin.get("pg_type", ""))
    power_pins = [pin for pin, pg_type in pins.items() if pg_type in POWER_TYPES]
    if not power_pins:
        raise IddqError(f"{path}: {name} has no pg_pin of pg_type {' or '.join(POWER_TYPES)}")

    # states
    leakage = group.get_groups("leakage_current")
    if not leakage:
        raise IddqError(f"{path}: {name} has no leakage_current group")
    states, seen = [], set()
    for number, entry in enumerate(leakage, 1):
        when = entry.get("when")
        if when is None:
            raise IddqError(f"{path}: {name} leakage_current group {number} has no when")
        when = text_of(when)
        if when in seen:
            raise IddqError(f"{path}: {name} lists state {when!r} twice")
        seen.add(when)
        currents = {}
        for pg_current in entry.get_groups("pg_current"):
            pin = text_of(pg_current.args[0]) if pg_current.args else ""
            where = f"{path}: {name} state {when!r} pg_current ({pin})"
            if pin not in pins:
                raise IddqError(f"{where} names no pg_pin of the cell")
            if pin in currents:
                raise IddqError(f"{where} is given twice")
            value = pg_current.get("value")
            if value is None:
                raise IddqError(f"{where} has no value")
            currents[pin] = number_of(value, where) * scale
        missing = [pin for pin in pins if pin not in currents]
        if missing:
            raise IddqError(f"{path}: {name} state {when!r} gives no pg_current at {', '.join(missing)}")
        states.append(state_of(when, currents, power_pins, f"{path}: {name}"))
    return Cell(name, pins, states)


# ------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------

@dataclass
class Library:
    folder: Path
    kit: str
    corner: str
    process: str
    vdd: float
    temp: float
    cells: list
    left_out: dict = field(default_factory=dict)    # cell: reason, from run.json

    @property
    def label(self):
        return f"{self.kit} at {self.corner}"

    @property
    def pins(self):
        found = {}
        for cell in self.cells:
            for pin, pg_type in cell.pins.items():
                found.setdefault(pin, pg_type)
        return list(found)


def read_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise IddqError(f"{folder} is missing")
    run = folder / "run.json"
    if not run.is_file():
        raise IddqError(f"{run} is missing")
    try:
        data = json.loads(run.read_text())
        kit, corner = str(data["kit"]), data["corner"]
        name, process = str(corner["name"]), str(corner["process"])
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        left_out = dict(data.get("left_out") or {})
        listed = list(data.get("cells") or [])
    except (ValueError, KeyError, TypeError) as error:
        raise IddqError(f"{run} cannot be read: {type(error).__name__} {error}") from None

    paths = sorted((folder / "cells").glob("*.lib"))
    if not paths:
        raise IddqError(f"{folder / 'cells'} holds no cell library")
    absent = [cell for cell in listed if not (folder / "cells" / f"{cell}.lib").is_file()]
    if absent:
        raise IddqError(f"{run} lists {', '.join(absent)}, and {folder / 'cells'} holds no library of it")
    return Library(folder, kit, name, process, vdd, temp, [read_cell(path) for path in paths],
                   {str(cell): str(reason) for cell, reason in left_out.items()})


# ------------------------------------------------------------------
# two temperatures of one kit
# ------------------------------------------------------------------

def near(temp, target):
    return abs(temp - target) <= WITHIN_C


def paired(libraries):
    """(cold, hot) of each kit and process given at 25 C and at 125 C."""
    groups = {}
    for library in libraries:
        groups.setdefault((library.kit, library.process), []).append(library)
    pairs = []
    for (kit, process), members in groups.items():
        cold = [library for library in members if near(library.temp, COLD)]
        hot = [library for library in members if near(library.temp, HOT)]
        for found, target in ((cold, COLD), (hot, HOT)):
            if len(found) > 1:
                raise IddqError(f"{', '.join(str(library.folder) for library in found)} are all {kit} {process} "
                                f"at {target:g} C, so the temperatures cannot be paired")
        if cold and hot:
            pairs.append((cold[0], hot[0]))
    return pairs


@dataclass
class Comparison:
    cold: Library
    hot: Library
    rows: list = field(default_factory=list)        # (cell, when, cold amperes, hot amperes)
    cells: list = field(default_factory=list)       # (cell, cold Cell, hot Cell)
    alone: list = field(default_factory=list)       # lines naming what only one temperature has


def compared(cold, hot):
    comparison = Comparison(cold, hot)
    cold_cells = {cell.name: cell for cell in cold.cells}
    hot_cells = {cell.name: cell for cell in hot.cells}
    for name in sorted(set(cold_cells) | set(hot_cells)):
        if name not in hot_cells or name not in cold_cells:
            present, other = (cold, hot) if name in cold_cells else (hot, cold)
            reason = other.left_out.get(name)
            comparison.alone.append(f"{name} is written at {present.temp:g} C only"
                                    + (f" (left out at {other.corner}: {reason})" if reason else ""))
            continue
        low, high = cold_cells[name], hot_cells[name]
        comparison.cells.append((name, low, high))
        high_states = {state.when: state for state in high.states}
        low_states = {state.when: state for state in low.states}
        for state in low.states:
            match = high_states.get(state.when)
            if match is None:
                comparison.alone.append(f"{name} state {state.when!r} is written at {cold.temp:g} C only")
            else:
                comparison.rows.append((name, state.when, state.total, match.total))
        for state in high.states:
            if state.when not in low_states:
                comparison.alone.append(f"{name} state {state.when!r} is written at {hot.temp:g} C only")
    return comparison


# ------------------------------------------------------------------
# printed report
# ------------------------------------------------------------------

def extreme_rows(library):
    return [[cell.name, cell.lowest.when, picoamps(cell.lowest.total), cell.highest.when,
             picoamps(cell.highest.total), f"{cell.ratio:.4g}"] for cell in library.cells]


def split_rows(library, pins):
    rows = []
    for cell in library.cells:
        for label, state in (("lowest", cell.lowest), ("highest", cell.highest)):
            rows.append([cell.name, label, state.when, picoamps(state.total)]
                        + [picoamps(state.currents[pin]) if pin in state.currents else "-" for pin in pins]
                        + [state.carrier, f"{state.share * 100:.1f}"])
    return rows


def print_library(library):
    pins = library.pins
    print(f"{library.folder}: {library.label} ({library.temp:g} C, {library.vdd:g} V), "
          f"{len(library.cells)} {'cell' if len(library.cells) == 1 else 'cells'}")
    print(table(["cell", "lowest state", "(pA)", "highest state", "(pA)", "ratio"], extreme_rows(library), left=2))
    print()
    print("current into each pg_pin of the lowest and the highest state, and the power-level pin that carries "
          "most of the total")
    print(table(["cell", "", "state", "total (pA)"] + [f"{pin} (pA)" for pin in pins] + ["carried by", "share (%)"],
                split_rows(library, pins), left=3))
    for cell in library.cells:
        for label, group in zip(("lowest", "highest"), tied(cell.states)):
            if len(group) > 1:
                print(f"{cell.name}: the {label} state ties within {TIE * 100:g} % with "
                      + ", ".join(state.when for state in group[1:]))
    for name, reason in sorted(library.left_out.items()):
        print(f"left out of the library by run: {name}: {reason}")


def same_text(cold_state, hot_state, cold, hot, cold_ties=(), hot_ties=()):
    """Whether the lowest (or highest) state stays: the same state, or one tied with it within TIE at the other
    temperature."""
    if cold_state.when == hot_state.when:
        return "same"
    if cold_state.when in {state.when for state in hot_ties} or hot_state.when in {state.when for state in cold_ties}:
        return f"same within {TIE * 100:g} % ({cold_state.when} at {cold.temp:g} C, {hot_state.when} at {hot.temp:g} C)"
    return f"moves ({cold_state.when} at {cold.temp:g} C, {hot_state.when} at {hot.temp:g} C)"


def print_comparison(comparison):
    cold, hot = comparison.cold, comparison.hot
    print(f"{cold.kit} {cold.process}: {cold.folder} ({cold.corner}) against {hot.folder} ({hot.corner})")
    if abs(cold.vdd - hot.vdd) > 1e-6:
        print(f"note that the supplies differ: {cold.vdd:g} V at {cold.temp:g} C and {hot.vdd:g} V at {hot.temp:g} C")
    ratio_heading = f"{hot.temp:g} C / {cold.temp:g} C"
    print(table(["cell", "state", f"{cold.temp:g} C (pA)", f"{hot.temp:g} C (pA)", ratio_heading],
                [[cell, when, picoamps(low), picoamps(high), f"{high / low:.4g}"]
                 for cell, when, low, high in comparison.rows], left=2))
    print()
    print(table(["cell", "lowest state", "highest state"],
                [[name, same_text(low.lowest, high.lowest, cold, hot, tied(low.states)[0], tied(high.states)[0]),
                  same_text(low.highest, high.highest, cold, hot, tied(low.states)[1], tied(high.states)[1])]
                 for name, low, high in comparison.cells], left=3))
    for line in comparison.alone:
        print(f"not compared: {line}")


# ------------------------------------------------------------------
# files
# ------------------------------------------------------------------

def extreme_of(cell, state):
    marks = [label for label, found in (("lowest", cell.lowest), ("highest", cell.highest)) if found is state]
    return " ".join(marks)


def write_csv(path, library):
    pins = library.pins
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "cell", "state", "total_pA"] + [f"{pin}_pA" for pin in pins]
                        + ["carried_by", "share_percent", "extreme"])
        for cell in library.cells:
            for state in cell.states:
                writer.writerow([library.corner, cell.name, state.when, f"{state.total * PICO:.6g}"]
                                + [f"{state.currents[pin] * PICO:.6g}" if pin in state.currents else ""
                                   for pin in pins]
                                + [state.carrier, f"{state.share * 100:.4g}", extreme_of(cell, state)])


def write_png(path, library):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import FuncFormatter, NullFormatter

    plain = FuncFormatter(lambda value, _: f"{value:g}")
    heights = [len(cell.states) + 2 for cell in library.cells]
    figure, axes = pyplot.subplots(len(library.cells), 1, squeeze=False,
                                   figsize=(8, 0.6 + 0.17 * sum(heights)),
                                   gridspec_kw={"height_ratios": heights})
    for panel, cell in zip(axes[:, 0], library.cells):
        colours = ["#55a868" if state is cell.lowest else "#c44e52" if state is cell.highest else "#8c8c8c"
                   for state in cell.states]
        places = range(len(cell.states))
        panel.barh(places, [state.total * PICO for state in cell.states], color=colours)
        panel.set_xscale("log")

        # Whole decades as limits, so that every bar starts at the same power of ten and its length reads as
        # a logarithm.
        low = math.floor(math.log10(cell.lowest.total * PICO))
        high = max(math.ceil(math.log10(cell.highest.total * PICO)), low + 1)
        panel.set_xlim(10.0 ** low, 10.0 ** high)
        panel.xaxis.set_major_formatter(plain)
        panel.xaxis.set_minor_formatter(plain if high - low == 1 else NullFormatter())
        panel.set_yticks(places, [state.when for state in cell.states], fontsize=6)
        panel.invert_yaxis()
        panel.set_title(f"{cell.name}, ratio {cell.ratio:.3g}", fontsize=8)
        panel.tick_params(axis="x", which="both", labelsize=7)
        panel.set_xlabel("pA", fontsize=7)
    figure.suptitle(f"quiescent current of every state, {library.label} (lowest in green, highest in red)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def command(folders):
    """Prints the report of the run folders given and writes iddq/iddq.csv and iddq/iddq.png in each.
    Every folder is read before anything is printed or written, and an input that fails raises IddqError."""
    if not folders:
        raise IddqError("iddq needs one or more run folders")
    folders = [Path(folder) for folder in folders]
    seen = {}
    for folder in folders:
        key = folder.resolve()
        if key in seen:
            raise IddqError(f"{folder} is given twice (also as {seen[key]})")
        seen[key] = folder

    libraries = [read_folder(folder) for folder in folders]
    comparisons = [compared(cold, hot) for cold, hot in paired(libraries)]

    for library in libraries:
        print_library(library)
        out = library.folder / FOLDER
        out.mkdir(exist_ok=True)
        write_csv(out / "iddq.csv", library)
        write_png(out / "iddq.png", library)
        print(f"written to {out}")
        print()
    for comparison in comparisons:
        print_comparison(comparison)
        print()
    return 0

