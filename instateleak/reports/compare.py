# ------------------------------------------------------------------
# compare.py: written leakage and timing against shipped tables
# ------------------------------------------------------------------
import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from instateleak import kit as kits
from instateleak.kit import Corner, InputError
from instateleak.liberty.header import unit_scale
from instateleak.states import ExpressionError, combinational, evaluate, parse, pins_of
from instateleak.text import table

LIMIT        = 0.50                 # leakage median, as a fraction
FACTOR       = 3.0                  # outlier ratio of written to shipped
WITHIN_C     = 2.0
EDGES        = (0, 5, 10, 20, 50, 100, 200, 500)
BAR          = 40
TIMING_NAMES = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
BOUND_TABLES = ("rise_constraint", "fall_constraint")
KIT_FLOOR_PS = 1e-3                 # signoff's least kit value in the divisor, 1e-15 s
ROUNDING     = 1e-5                 # largest shift of an error e over (1 + e), from values of six digits
GATE_TEXT    = re.compile(r"\(at most ([-+0-9.eE]+)\), the median of (\d+) entries")

CELL_START = re.compile(r'(?m)^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{')
TOKEN      = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.S)


class ReadError(Exception):
    """An input that is missing or cannot be read."""


class Refusal(Exception):
    """Nothing that belongs to the folder to compare against."""


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


# ------------------------------------------------------------------
# Liberty cut by text
# ------------------------------------------------------------------

def group_end(text, brace, path, name):
    depth = 0
    for match in TOKEN.finditer(text, brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise ReadError(f"{path}: cell {name} has no closing brace")


def cut(text, path, wanted=None):
    """The header closed as a library, and the text of each cell group wanted."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        raise ReadError(f"{path} holds no cell group")
    header = text[:starts[0].start()] + "}\n"
    cells = {}
    for match in starts:
        name = match.group(1)
        if wanted is None or name in wanted:
            cells[name] = text[match.start():group_end(text, match.end() - 1, path, name)]
    return header, cells


def parse_text(text, path, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise ReadError(f"{path}: liberty-parser cannot read {what}: {first}") from None


# ------------------------------------------------------------------
# cells and their leakage states
# ------------------------------------------------------------------

@dataclass
class Leakage:
    when: str
    watts: float
    key: frozenset = frozenset()    # combinational indices in which the when string holds


@dataclass
class Cell:
    name: str
    inputs: list
    functions: dict                 # output pin: function text
    states: list = field(default_factory=list)


def read_cell(group, scale, path):
    name = text_of(group.args[0])
    inputs, functions = [], {}
    for pin in group.get_groups("pin"):
        direction = text_of(pin.get("direction", ""))
        for pin_name in map(text_of, pin.args):
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                functions[pin_name] = text_of(pin.get("function", ""))
    cell = Cell(name, inputs, functions)
    for leakage in group.get_groups("leakage_power"):
        when = text_of(leakage.get("when", ""))
        # A number with a unit suffix comes back as its number alone, so the whole text is read to refuse it.
        try:
            value = float(str(leakage.get("value")).strip().strip('"'))
        except (TypeError, ValueError):
            raise ReadError(f"{path}: {name} when {when!r}: cannot read value {leakage.get('value')!r}") from None
        cell.states.append(Leakage(when, value * scale))
    return cell


def read_library(path, wanted=None):
    """The cells wanted, each parsed on its own, with leakage in watts."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    text = path.read_text(errors="replace")
    header, texts = cut(text, path, wanted)

    library = parse_text(header, path, "the header")
    unit = library.get("leakage_power_unit")
    if unit is None:
        raise ReadError(f"{path} has no leakage_power_unit")
    try:
        scale = unit_scale(text_of(unit))
    except InputError as error:
        raise ReadError(f"{path}: leakage_power_unit: {error}") from None

    cells = {}
    for name, cell_text in texts.items():
        top = parse_text(f"library (cut) {{\n{cell_text}\n}}\n", path, f"cell {name}")
        cells[name] = read_cell(top.get_groups("cell")[0], scale, path)
    return cells


# ------------------------------------------------------------------
# state matching
# ------------------------------------------------------------------

def substitute(tree, functions, variables, depth=0):
    """Output pins replaced by their functions, and Q_N by !Q."""
    if depth > len(functions) + 1:
        raise ExpressionError("output functions name each other in a loop")
    kind = tree[0]
    if kind == "const":
        return tree
    if kind != "pin":
        return (kind,) + tuple(substitute(part, functions, variables, depth) for part in tree[1:])
    name = tree[1]
    if name in variables:
        return tree
    if name == "Q_N":
        return ("not", substitute(("pin", "Q"), functions, variables, depth + 1))
    if functions.get(name):
        return substitute(parse(functions[name]), functions, variables, depth + 1)
    return tree


def holding(tree, variables):
    stray = pins_of(tree) - set(variables)
    if stray:
        raise ExpressionError(f"names {', '.join(sorted(stray))}, "
                              f"which are not among the inputs {', '.join(variables)}")
    return frozenset(index for index, state in enumerate(combinational(variables)) if evaluate(tree, state.levels))


@dataclass
class Row:
    cell: str
    state: str
    written: float                  # watts
    shipped: float
    key: frozenset

    @property
    def error(self):
        return abs(self.written - self.shipped) / self.shipped

    @property
    def factor(self):
        if self.written <= 0:
            return math.inf
        return max(self.written / self.shipped, self.shipped / self.written)


@dataclass
class Absent:
    cell: str
    state: str
    written: float                  # watts


def match(written, shipped, shipped_name):
    """Rows of every written state that has one shipped state of the same Boolean function, and the written
    states that have none."""
    rows, absent, failures = [], [], []
    for name, cell in written.items():
        # a flip-flop's states also name the stored bit, by the output of function IQ
        variables = cell.inputs + [pin for pin, function in cell.functions.items() if function.strip('"') == "IQ"]
        for state in cell.states:
            try:
                state.key = holding(parse(state.when), variables)
            except ExpressionError as error:
                raise ReadError(f"{name}: written when {state.when!r}: {error}") from None

        reference = shipped.get(name)
        if reference is None:
            failures.append(f"{name}: not in {shipped_name}, so none of its {len(cell.states)} states is matched")
            continue
        if not cell.states:
            failures.append(f"{name}: the written cell has no leakage_power group")
            continue
        if not reference.states:
            failures.append(f"{name}: the shipped cell has no leakage_power group, so none of its "
                            f"{len(cell.states)} written states is compared")
            continue

        by_key = {}
        for state in reference.states:
            try:
                state.key = holding(substitute(parse(state.when), reference.functions, variables), variables)
            except ExpressionError as error:
                failures.append(f"{name}: shipped state {state.when!r} cannot be matched: {error}")
                continue
            if state.key in by_key:
                failures.append(f"{name}: shipped states {by_key[state.key].when!r} and {state.when!r} "
                                f"hold in the same input states")
                continue
            by_key[state.key] = state

        keys = {state.key for state in cell.states}
        for state in by_key.values():
            if state.key not in keys:
                failures.append(f"{name}: shipped state {state.when!r} matches no written state")

        # A kit's table may list fewer states than the cell has (sg13g2_einvn_2 lists only its driven
        # states), so a written state without a shipped one is named and left out of the median.
        for state in cell.states:
            found = by_key.get(state.key)
            if found is None:
                absent.append(Absent(name, state.when, state.watts))
            elif found.watts <= 0:
                failures.append(f"{name}: shipped state {found.when!r} is {found.watts:.6g} W, "
                                f"so the error of {state.when!r} is undefined")
            else:
                rows.append(Row(name, state.when, state.watts, found.watts, state.key))
    return rows, absent, failures


def absent_text(state, shipped_name):
    return (f"{state.cell}: written state {state.state!r} matches no shipped state, so it is not in the table "
            f"of {shipped_name} and is left out of the median")


def judge(rows):
    """The median error and the failures of the gate."""
    if not rows:
        return None, ["no leakage state was compared"]
    median = statistics.median(row.error for row in rows)
    if median > LIMIT:
        return median, [f"leakage median {median * 100:.4g} % is past {LIMIT * 100:g} %"]
    return median, []


def neighbour(row, rows):
    """The one-pin neighbour whose shipped value is nearest the written one in ratio."""
    if len(row.key) != 1 or row.written <= 0:
        return None
    (index,) = row.key
    candidates = [other for other in rows if other.cell == row.cell and len(other.key) == 1
                  and bin(next(iter(other.key)) ^ index).count("1") == 1]
    if not candidates:
        return None
    return min(candidates, key=lambda other: abs(math.log(other.shipped / row.written)))


# ------------------------------------------------------------------
# timing from signoff
# ------------------------------------------------------------------

def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def shown(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def report_of(folder, root, corner, library):
    """The first signoff report that read the folder's files as they are now, its data and its reference CSV."""
    folder, root = Path(folder).resolve(), Path(root).resolve()
    reports = sorted(root.glob("build/signoff/*/report.json"))
    reasons, named = [], False
    for report in reports:
        try:
            data = json.loads(report.read_text())
            inputs = dict(data["inputs"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReadError(f"{shown(report, root)} cannot be read: {error}") from None

        own = {key: value for key, value in inputs.items() if (root / key).resolve().is_relative_to(folder)}
        if not own:
            continue
        named = True
        stale = []
        for key, value in sorted(own.items()):
            path = root / key
            now = sha256(path) if path.is_file() else None
            if now != value:
                stale.append(f"{shown(report, root)} lists {key} at sha256 {value}, "
                             f"and the file is now {'missing' if now is None else f'at sha256 {now}'}")
        if stale:
            reasons += stale
            continue

        # A reference CSV outlives a signoff run that skipped the check, so the report must hold
        # the check at this corner.
        items = reference_items(data, shown(report, root))
        if not any(str(item.get("name", "")).split("/")[0] == corner for item in items):
            reasons.append(f"{shown(report, root)} holds no reference check at {corner}")
            continue
        path = report.parent / "models" / f"reference.{corner}.csv"
        if path.is_file():
            return report, data, path
        reasons.append(f"{shown(report, root)} reads {', '.join(sorted(own))}, but {shown(path, root)} is missing")

    if not named:
        read = ", ".join(shown(report, root) for report in reports) or "none"
        reasons = [f"no build/signoff/*/report.json lists a file of {shown(folder, root)} (read: {read}), "
                   f"and {shown(library, root)} is at sha256 {sha256(library)}"]
    raise Refusal("; ".join(reasons))


def read_timing(path, cells, root):
    """(table, error) of every reference entry, the error as a fraction of the kit value."""
    entries = []
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != TIMING_NAMES:
                raise ReadError(f"{shown(path, root)}: columns {reader.fieldnames}, not {', '.join(TIMING_NAMES)}")
            for line, entry in enumerate(reader, 2):
                if entry["cell"] not in cells:
                    raise Refusal(f"{shown(path, root)}:{line} holds cell {entry['cell']}, which the folder does not")
                if entry["table"] not in DELAY_TABLES + BOUND_TABLES:
                    raise ReadError(f"{shown(path, root)}:{line}: table {entry['table']!r} is no delay, slew "
                                    f"or constraint table")
                try:
                    own, reference = float(entry["own_ps"]), float(entry["kit_ps"])
                except (TypeError, ValueError):
                    raise ReadError(f"{shown(path, root)}:{line}: cannot read {entry['own_ps']!r}, "
                                    f"{entry['kit_ps']!r}") from None
                if not (math.isfinite(own) and math.isfinite(reference)):
                    raise ReadError(f"{shown(path, root)}:{line}: {own!r} against kit value {reference!r} "
                                    f"gives no error")
                # Negative delays are kept and measured against the size of the kit value, as signoff does.
                entries.append((entry["table"], abs(own - reference) / max(abs(reference), KIT_FLOOR_PS)))
    except csv.Error as error:
        raise ReadError(f"{shown(path, root)}: {error}") from None
    if not entries:
        raise ReadError(f"{shown(path, root)} holds no entry")
    return entries


@dataclass
class Figure:
    label: str
    name: str                       # in report.json
    percent: float
    entries: int
    limit: str
    gated: bool = True


def reference_items(data, report):
    """Items of signoff's reference check, none where the run left the check out."""
    found = data
    for key, empty in (("checks", {}), ("reference", {}), ("items", [])):
        found = found.get(key, empty) if isinstance(found, dict) else None
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise ReadError(f"{report}: the items of its reference check cannot be read")
    return found


def figure_of(data, name, report):
    figures = data.get("figures")
    value = figures.get(name) if isinstance(figures, dict) else None
    if value is None:
        raise ReadError(f"{report} holds no figure {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadError(f"{report}: figure {name} is {value!r}, not a number")
    return float(value)


def agree(errors, figure, what, report, source):
    """Refuses a figure that the CSV's own entries do not give, within the rounding of its values."""
    median = statistics.median(errors)
    if abs(median - figure.percent / 100) > ROUNDING * (1 + max(median, figure.percent / 100)):
        raise ReadError(f"{source}: the median of its {len(errors)} {what} entries is {median * 100:.6g} %, "
                        f"and {report} gives {figure.name} = {figure.percent:.6g} %")


def timing_figures(entries, data, corner, report, source):
    """The entries that signoff gates, and signoff's figures of the corner, each checked against the CSV."""
    delays = [error for table, error in entries if table in DELAY_TABLES]
    bounds = [error for table, error in entries if table in BOUND_TABLES]

    # signoff gates the constraint entries only where it compared no delay or slew
    gated, what = (delays, "delay and slew") if delays else (bounds, "constraint")
    figures = []
    for item in reference_items(data, report):
        name = str(item.get("name", ""))
        if not (item.get("gate") and name.startswith(f"{corner}/")):
            continue
        kind = name.partition("/")[2]
        text = str(item.get("text", ""))
        found = GATE_TEXT.search(text)
        if found is None:
            raise ReadError(f"{report}: reference item {name} gives no bound and count of entries ({text!r})")
        figure_name = f"kit_median_error_{corner}_{kind}_pct"
        figures.append(Figure(f"timing, {kind}", figure_name, figure_of(data, figure_name, report),
                              int(found[2]), f"at most {float(found[1]):g} % in signoff, {item.get('status')}"))
    if not figures:
        raise ReadError(f"{report}: the reference check holds no gated item at {corner}")
    counted = sum(figure.entries for figure in figures)
    if counted != len(gated):
        raise ReadError(f"{source} holds {len(gated)} {what} entries, and signoff's gate at {corner} "
                        f"is taken over {counted}")
    # The CSV does not say which cells are extracted, so figures of two kinds are checked by count alone.
    if len(figures) == 1:
        agree(gated, figures[0], what, report, source)

    if delays and bounds:
        name = f"kit_median_error_{corner}_constraints_pct"
        figure = Figure("constraints", name, figure_of(data, name, report), len(bounds), "not gated", False)
        agree(bounds, figure, "constraint", report, source)
        figures.append(figure)
    return gated, what, figures


# ------------------------------------------------------------------
# histograms
# ------------------------------------------------------------------

def bins(errors):
    labels = [f"{low}-{high}" for low, high in zip(EDGES, EDGES[1:])] + [f"{EDGES[-1]}+"]
    counts = [0] * len(labels)
    for error in errors:
        percent = error * 100
        index = sum(percent >= edge for edge in EDGES[1:])
        counts[index] += 1
    return labels, counts


def histogram_text(title, errors):
    labels, counts = bins(errors)
    most = max(counts) or 1
    label_width, count_width = max(map(len, labels)), max(len(str(count)) for count in counts)
    lines = [title]
    for label, count in zip(labels, counts):
        bar = "#" * max(round(count / most * BAR), 1 if count else 0)
        lines.append(f"  {label.rjust(label_width)} %  {str(count).rjust(count_width)}  {bar}".rstrip())
    return "\n".join(lines)


def histogram_png(path, title, errors, unit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    labels, counts = bins(errors)
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    axes.bar(range(len(labels)), counts, color="#4c72b0")
    axes.set_xticks(range(len(labels)), labels)
    axes.set_xlabel("error (%)")
    axes.set_ylabel(unit)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ------------------------------------------------------------------
# outcome
# ------------------------------------------------------------------

def read_run(folder):
    run = folder / "run.json"
    if not folder.is_dir():
        raise ReadError(f"{folder} is missing")
    if not run.is_file():
        raise ReadError(f"{run} is missing")
    try:
        data = json.loads(run.read_text())
        corner = Corner(**{key: data["corner"][key] for key in ("name", "process", "section", "vdd", "temp")})
        return data["kit"], corner, data["library"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReadError(f"{run} cannot be read: {type(error).__name__} {error}") from None


def picowatts(watts):
    return f"{watts * 1e12:.4g}"


@dataclass
class Outcome:
    folder: Path
    title: str
    shipped: str                    # name of the shipped library
    rows: list
    absent: list
    failures: list
    median: float | None
    outliers: list
    timing: list | None = None      # errors of the entries that signoff gates
    gated: str = ""                 # what those entries are
    figures: list = field(default_factory=list)
    entries: int = 0                # of the reference CSV
    report: Path | None = None
    source: Path | None = None
    refusal: str | None = None
    unreadable: str | None = None

    @property
    def problems(self):
        return self.failures + ([self.unreadable] if self.unreadable else [])

    @property
    def code(self):
        if self.unreadable:
            return 2
        if self.failures:
            return 1
        return 3 if self.refusal else 0

    @property
    def verdict(self):
        return {0: "PASS", 1: "FAIL", 2: "FAIL", 3: "INCOMPLETE"}[self.code]


OUTLIER_HEADINGS = ["cell", "state", "written (pW)", "shipped (pW)", "factor", "one-pin neighbour", "its shipped (pW)"]


def outlier_rows(rows):
    found = []
    for row in rows:
        if row.factor <= FACTOR:
            continue
        near = neighbour(row, rows)
        found.append([row.cell, row.state, picowatts(row.written), picowatts(row.shipped), f"{row.factor:.3g}",
                      near.state if near else "-", picowatts(near.shipped) if near else "-"])
    return found


def medians(outcome):
    rows = [["leakage", f"{outcome.median * 100:.4g} %" if outcome.rows else "-",
             f"{len(outcome.rows)} states", f"at most {LIMIT * 100:g} %"],
            ["not in the kit's table", "-", f"{len(outcome.absent)} states", "left out"]]
    rows += [[figure.label, f"{figure.percent:.5g} %", f"{figure.entries} entries", figure.limit]
             for figure in outcome.figures]
    if not outcome.figures:
        rows.append(["timing", "-", "-", "not compared"])
    return table(["", "median error", "of", "limit"], rows, left=1)


def absent_lines(outcome):
    return [absent_text(state, outcome.shipped) for state in outcome.absent]


def timing_note(outcome, root):
    if not outcome.figures:
        return f"timing not compared: {outcome.refusal or outcome.unreadable}"
    lines = [f"timing figures from {shown(outcome.report, root)}, each checked against the "
             f"{outcome.entries} entries of {shown(outcome.source, root)}",
             f"signoff gates the median of the {len(outcome.timing)} {outcome.gated} entries"]
    if outcome.entries > len(outcome.timing):
        lines[-1] += f" and reports the other {outcome.entries - len(outcome.timing)} apart, ungated"
    return "\n".join(lines)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def compare(folder, root):
    """Raises ReadError for an unreadable input and Refusal where the kit ships no table at the corner."""
    kit_name, corner, library = read_run(folder)
    try:
        kit = kits.load(kit_name)
    except InputError as error:
        raise ReadError(f"{folder / 'run.json'}: {error}") from None
    entry = kit.shipped_at(corner, within=WITHIN_C)
    if entry is None:
        raise Refusal(f"kit {kit.name} ships no Liberty at {corner.process}, {corner.vdd:g} V, "
                      f"{corner.temp:g} C (within {WITHIN_C:g} C), so there is nothing to compare")

    # leakage
    path = folder / f"{library}.lib"
    written = read_library(path)
    if not written:
        raise ReadError(f"{path} holds no cell")
    shipped_path = Path(entry["lib"])
    reference = read_library(shipped_path, set(written))
    rows, absent, failures = match(written, reference, shipped_path.name)
    median, gate = judge(rows)
    outcome = Outcome(folder, f"{library} against {shipped_path.name} at {corner.name}", shipped_path.name,
                      rows, absent, failures + gate, median, outlier_rows(rows))

    # timing
    try:
        outcome.report, data, outcome.source = report_of(folder, root, corner.name, path)
        entries = read_timing(outcome.source, set(written), root)
        timing, gated, figures = timing_figures(entries, data, corner.name, shown(outcome.report, root),
                                                shown(outcome.source, root))
        outcome.timing, outcome.gated, outcome.figures, outcome.entries = timing, gated, figures, len(entries)
    except Refusal as error:
        outcome.refusal = str(error)
    except ReadError as error:
        outcome.unreadable = str(error)
    return outcome


def print_report(outcome, root):
    print(f"{outcome.folder}: {outcome.title}")
    print(table(["cell", "state", "written (pW)", "shipped (pW)", "error (%)"],
                [[row.cell, row.state, picowatts(row.written), picowatts(row.shipped), f"{row.error * 100:.4g}"]
                 for row in outcome.rows], left=2))
    if outcome.absent:
        print(f"\nwritten states not in the kit's table: {len(outcome.absent)}")
        for line in absent_lines(outcome):
            print(f"  {line}")
    if outcome.outliers:
        print(f"\nstates past a factor of {FACTOR:g}, each beside the one-pin neighbour "
              f"whose shipped value is nearest the written one")
        print(table(OUTLIER_HEADINGS, outcome.outliers, left=2))
    print()
    print(histogram_text(f"leakage error, {len(outcome.rows)} states", [row.error for row in outcome.rows]))
    print()
    if outcome.figures:
        print(histogram_text(f"{outcome.gated} error gated by signoff, {len(outcome.timing)} entries of "
                             f"{shown(outcome.source, root)}", outcome.timing))
        print()
    print(timing_note(outcome, root))
    print()
    print(medians(outcome))
    for problem in outcome.problems:
        print(f"FAIL {problem}")
    print(f"{outcome.folder}: {outcome.verdict}")


def write_files(outcome, root):
    out = outcome.folder / "compare"
    out.mkdir(exist_ok=True)
    with open(out / "leakage.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "state", "written", "shipped", "error"])
        for row in outcome.rows:
            writer.writerow([row.cell, row.state, f"{row.written:.6g}", f"{row.shipped:.6g}", f"{row.error:.6g}"])

    lines = [outcome.title,
             "The written and shipped values of leakage.csv are in watts, "
             "and its error is a fraction of the shipped value.",
             "", medians(outcome), "", timing_note(outcome, root), "",
             f"written states not in the kit's table: {len(outcome.absent)}"] + absent_lines(outcome) + \
            ["", f"outliers past a factor of {FACTOR:g}: {len(outcome.outliers)}"]
    if outcome.outliers:
        lines.append(table(OUTLIER_HEADINGS, outcome.outliers, left=2))
    lines += [""] + [f"FAIL {problem}" for problem in outcome.problems] + [f"verdict {outcome.verdict}"]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")

    leakage = [row.error for row in outcome.rows]
    title = f"leakage error of {len(leakage)} states" + (f", median {outcome.median * 100:.3g} %" if leakage else "")
    histogram_png(out / "leakage.png", title, leakage, "states")
    if outcome.figures:
        title = f"{outcome.gated} error of {len(outcome.timing)} entries gated by signoff"
        gated = [figure for figure in outcome.figures if figure.gated]
        if len(gated) == 1:
            title += f", median {gated[0].percent:.5g} %"
        histogram_png(out / "timing.png", title, outcome.timing, "entries")
    else:
        (out / "timing.png").unlink(missing_ok=True)


def command(folder, shipped=True, root=Path(".")):
    folder, root = Path(folder), Path(root)
    if not shipped:
        print("compare: only --shipped is built, so there is nothing to compare")
        return 3
    try:
        outcome = compare(folder, root)
    except ReadError as error:
        print(f"{folder}: FAIL {error}")
        return 2
    except Refusal as error:
        print(f"{folder}: {error}")
        return 3
    print_report(outcome, root)
    write_files(outcome, root)
    return outcome.code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m instateleak.reports.compare",
                                     description="written leakage and timing against the kit's shipped tables")
    parser.add_argument("folder", type=Path, help="a written library folder such as build/hd_tt_025")
    parser.add_argument("--shipped", action="store_true", help="compare against the kit's shipped Liberty")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root, where build/signoff is")
    arguments = parser.parse_args(argv)
    return command(arguments.folder, shipped=arguments.shipped, root=arguments.root)


if __name__ == "__main__":
    sys.exit(main())
