# ------------------------------------------------------------------
# slewfit.py: setup and hold against clock slew, two-point fit
# ------------------------------------------------------------------
import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

from instateleak.checks import constraints as check
from instateleak.text import table

KINDS      = {"setup_rising": "setup", "hold_rising": "hold"}
SMALL      = 10e-12               # a measured value under this in magnitude is judged by its absolute error
FOLDER     = "slewfit"

# the second reference document's figures (section 3, Table 1), printed beside the project's
DOCUMENT = (("largest, 0.8 um", 14.0), ("largest, 0.6 um", 15.0), ("mean", 2.5))

# the document's own clock slews for the fresh fit, 0.2 ns and 3 ns as ends
DOCUMENT_SLEWS = (0.2e-9, 0.5e-9, 1.0e-9, 2.0e-9, 3.0e-9)


class SlewfitError(Exception):
    """A library or table that cannot be fitted."""


# ------------------------------------------------------------------
# the fit
# ------------------------------------------------------------------

def line(first, last, slew):
    """The straight line through (slew, value) pairs `first` and `last`, at `slew`."""
    (low, low_value), (high, high_value) = first, last
    if not high > low:
        raise SlewfitError(f"a fit needs two distinct slews, not {low} and {high}")
    return low_value + (high_value - low_value) * (slew - low) / (high - low)


@dataclass(frozen=True)
class Fitted:
    cell: str
    pin: str
    kind: str                     # setup or hold
    edge: str                     # of the constrained pin
    data_slew: float              # seconds
    clock_slew: float
    measured: float
    fit: float
    end: bool = False             # an end of the line, which the fit passes through

    @property
    def absolute(self):
        return abs(self.fit - self.measured)

    @property
    def small(self):
        """Measured under SMALL in magnitude, so judged by the absolute error alone."""
        return abs(self.measured) < SMALL

    @property
    def relative(self):
        return None if self.small else self.absolute / abs(self.measured)

    @property
    def arc(self):
        return f"{self.cell} {self.pin} {self.kind} {self.edge}"


def fitted(cell, pin, kind, edge, clock_slews, data_slews, values):
    """Every point of a [clock][data] table against the line through the values at its smallest and its largest
    clock slew, for each data slew: the two ends (marked, on the line) and every interior clock slew."""
    if len(clock_slews) < 3:
        raise SlewfitError(f"{cell} {pin} {kind} {edge}: {len(clock_slews)} clock slews leave no interior point "
                           f"to judge a two-point fit by; three or more are needed")
    found = []
    for column, data_slew in enumerate(data_slews):
        first = (clock_slews[0], values[0][column])
        last = (clock_slews[-1], values[-1][column])
        for row, clock_slew in enumerate(clock_slews):
            end = row in (0, len(clock_slews) - 1)
            found.append(Fitted(cell, pin, kind, edge, data_slew, clock_slew, values[row][column],
                                values[row][column] if end else line(first, last, clock_slew), end))
    return found


def interior(points):
    return [point for point in points if not point.end]


@dataclass
class Summary:
    largest: Fitted = None        # of the points judged by their relative error
    mean: float = None            # relative, of the same points
    counted: int = 0
    largest_small: Fitted = None  # of the points judged by their absolute error alone
    small: int = 0


def summary(points):
    """The largest and the mean relative error, and apart from them the largest absolute error of the points
    under SMALL. The first of equal errors is taken."""
    result = Summary()
    points = interior(points)
    judged = [point for point in points if not point.small]
    for point in judged:
        if result.largest is None or point.relative > result.largest.relative:
            result.largest = point
    if judged:
        result.mean = statistics.fmean(point.relative for point in judged)
        result.counted = len(judged)
    for point in points:
        if point.small and (result.largest_small is None or point.absolute > result.largest_small.absolute):
            result.largest_small = point
    result.small = len(points) - len(judged)
    return result


# ------------------------------------------------------------------
# written libraries
# ------------------------------------------------------------------

def left_out_of(folder):
    """{cell: {table: reason}} of the constraint tables that run left out, from run.json."""
    import json
    try:
        cells = json.loads((Path(folder) / "run.json").read_text()).get("cells", {})
        return {name: dict(entry.get("constraints_left_out", {})) for name, entry in cells.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SlewfitError(f"{Path(folder) / 'run.json'}: no cells with their left-out tables ({error})")


def read(folder):
    """(library, [Fitted], [(cell, table, reason)]) of every setup and hold table of every flip-flop in a run
    folder, with the tables that run left out. A flip-flop with neither a written nor a left-out setup or hold
    table, or a table that cannot be read, fails."""
    try:
        library = check.read_folder(folder)
    except check.CheckError as error:
        raise SlewfitError(str(error))
    paths = sorted((library.folder / "cells").glob("*.lib"))
    if not paths:
        raise SlewfitError(f"{library.folder / 'cells'} holds no cell library")
    left_out = left_out_of(library.folder)
    points, dropped, flops = [], [], 0
    for path in paths:
        text = path.read_text(errors="replace")
        if "ff (" not in text and "ff(" not in text:
            continue
        try:
            tables, failures = check.read_cell(path)
        except check.CheckError as error:
            raise SlewfitError(str(error))
        if failures:
            raise SlewfitError(failures[0])
        flops += 1
        cell = path.stem
        recorded = {name: reason for name, reason in left_out.get(cell, {}).items()
                    if name.split(" ")[0] in KINDS.values()}
        # every constrained pin has setup and hold of both edges, each written or left out by name
        pins = {found.pin for found in tables if found.kind in KINDS} | {name.split(" ")[1] for name in recorded}
        if not pins:
            raise SlewfitError(f"{path}: the flip-flop has no setup_rising or hold_rising table, written or left "
                               f"out by run")
        for pin in sorted(pins):
            for kind_name, kind in KINDS.items():
                for edge in ("rise", "fall"):
                    written = any((found.kind, found.pin, found.edge) == (kind_name, pin, edge) for found in tables)
                    named = any(name.split(" ")[:3] == [kind, pin, edge] for name in recorded)
                    if not written and not named:
                        raise SlewfitError(f"{path}: {pin} has no {kind} {edge} table ({kind_name} "
                                           f"{'rise' if edge == 'rise' else 'fall'}_constraint), written or left "
                                           f"out by run")
        dropped += [(cell, name, reason) for name, reason in sorted(recorded.items())]
        for found in tables:
            if found.kind in KINDS:
                points += fitted(found.cell, found.pin, KINDS[found.kind], found.edge, found.clock_slews,
                                 found.data_slews, found.values)
    if not flops:
        raise SlewfitError(f"{library.folder}: no flip-flop in the written library")
    return library, points, dropped


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def ps(seconds):
    return f"{seconds * 1e12:.2f}"


def error_text(point):
    return "" if point.end or point.relative is None else f"{point.relative * 100:.2f}"


def point_rows(points):
    return [[point.cell, point.pin, point.kind, point.edge, ps(point.data_slew), ps(point.clock_slew),
             ps(point.measured), ps(point.fit), error_text(point), ps(point.absolute),
             "end" if point.end else "abs" if point.small else ""] for point in points]


HEADINGS = ["cell", "pin", "kind", "edge", "data (ps)", "clock (ps)", "measured (ps)", "fit (ps)", "error (%)",
            "error (ps)", "judged"]


def summary_text(name, result):
    lines = [f"{name}: {result.counted} interior points judged by relative error, {result.small} under "
             f"{SMALL * 1e12:g} ps judged by absolute error"]
    if result.largest is not None:
        worst = result.largest
        lines.append(f"  largest error {worst.relative * 100:.2f} % ({ps(worst.absolute)} ps) at {worst.arc}, data "
                     f"{ps(worst.data_slew)} ps, clock {ps(worst.clock_slew)} ps; mean error {result.mean * 100:.2f} %")
    if result.largest_small is not None:
        worst = result.largest_small
        lines.append(f"  largest absolute error under {SMALL * 1e12:g} ps: {ps(worst.absolute)} ps at {worst.arc}, "
                     f"data {ps(worst.data_slew)} ps, clock {ps(worst.clock_slew)} ps (measured {ps(worst.measured)} ps)")
    lines.append("  the document's: " + ", ".join(f"{label} {value:g} %" for label, value in DOCUMENT))
    return "\n".join(lines)


def write_csv(path, points, corner):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "cell", "pin", "kind", "edge", "data_slew_ps", "clock_slew_ps", "measured_ps",
                         "fit_ps", "error_percent", "error_ps", "judged_by"])
        for point in points:
            writer.writerow([corner, point.cell, point.pin, point.kind, point.edge, ps(point.data_slew),
                             ps(point.clock_slew), f"{point.measured * 1e12:.4f}", f"{point.fit * 1e12:.4f}",
                             "" if point.end or point.relative is None else f"{point.relative * 100:.4f}",
                             f"{point.absolute * 1e12:.4f}",
                             "end" if point.end else "absolute" if point.small else "relative"])


def plotted(folder, cell, points, title):
    """A PNG of one flip-flop: a panel for each kind, pin and edge, measured points and fit against clock slew
    at every data slew."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = sorted({(point.kind, point.pin, point.edge) for point in points})
    columns = min(4, len(panels))
    rows = -(-len(panels) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.4 * columns, 2.8 * rows), squeeze=False)
    for number, (kind, pin, edge) in enumerate(panels):
        panel = axes[number // columns][number % columns]
        chosen = [point for point in points if (point.kind, point.pin, point.edge) == (kind, pin, edge)]
        for data_slew in sorted({point.data_slew for point in chosen}):
            line_points = sorted((point for point in chosen if point.data_slew == data_slew),
                                 key=lambda point: point.clock_slew)
            slews = [point.clock_slew * 1e12 for point in line_points]
            shown = panel.plot(slews, [point.measured * 1e12 for point in line_points], "o", markersize=2.5)
            panel.plot(slews, [point.fit * 1e12 for point in line_points], "-", linewidth=0.8,
                       color=shown[0].get_color())
        panel.set_title(f"{pin} {kind} {edge}", fontsize=9)
        panel.set_xlabel("clock slew (ps)", fontsize=8)
        panel.set_ylabel("ps", fontsize=8)
        panel.tick_params(labelsize=7)
    for number in range(len(panels), rows * columns):
        axes[number // columns][number % columns].axis("off")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(folder / f"{cell}.png", dpi=90)
    pyplot.close(figure)


def report(folder):
    """The fit of one run folder, printed, with slewfit.csv and a PNG per flip-flop in FOLDER/slewfit."""
    library, points, dropped = read(folder)
    out = library.folder / FOLDER
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "slewfit.csv", points, library.corner.name)
    for cell in sorted({point.cell for point in points}):
        plotted(out, cell, [point for point in points if point.cell == cell], f"{cell}, {library.corner.name}")
    printed(f"{library.folder} ({library.corner.name}): interior points of every setup and hold table against "
            f"the line through its smallest and largest clock slew", points,
            f"{library.kit.name} at {library.corner.name}", out)
    for cell, name, reason in dropped:
        print(f"not fitted, left out of the library by run: {cell} {name}: {reason}")
    return points


def printed(title, points, name, folder):
    print(title)
    print(table(HEADINGS, point_rows(points), left=4))
    print(summary_text(name, summary(points)))
    print(f"written to {folder}")


# ------------------------------------------------------------------
# fresh searches at the document's clock slews
# ------------------------------------------------------------------

def fresh(cell_name, pin, process=None, temp=None, data_slew=None, out=Path("build") / "slewfit-fresh", cache=None,
          described=None):
    """Setup and hold of a pin, both edges, searched afresh by the Liberty tables' own search at the document's
    five clock slews and one data slew (the smallest of the cell's constraint grid unless given), and fitted
    as the written tables are."""
    from instateleak import characterise, spice
    from instateleak.liberty import header as headers
    from instateleak.measure import constraints
    from instateleak.measure.constraints import HOLD, SETUP, Point
    from instateleak.reports.window import data_pin

    kit, descriptions, cell, _ = data_pin(cell_name, pin, described=described)
    nominal = kit.nominal
    corner = kit.corner(process or nominal["process"], nominal["temp"] if temp is None else temp)
    if data_slew is None:
        data_slew = characterise.constraint_grid_of(kit, descriptions, cell.name)[1][0]
    header = headers.read(kit, corner)
    folder = Path(out) / f"{cell.name}_{pin}_{corner.name}"
    tables = {(kind, pin, edge, None): [[Point(kind, pin, edge, clock, data_slew)] for clock in DOCUMENT_SLEWS]
              for kind in (SETUP, HOLD) for edge in ("rise", "fall")}
    values, failed = constraints.tabulate(kit, cell, corner, header, tables,
                                          lambda made: [spice.run_one(deck, folder / "decks", cache)
                                                        for deck in made],
                                          name="slewfit")
    if failed:
        raise SlewfitError(next(iter(failed.values())))
    points = []
    for (kind, _, edge, _), rows in values.items():
        points += fitted(cell.name, pin, kind, edge, DOCUMENT_SLEWS, [data_slew], rows)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "slewfit.csv", points, corner.name)
    plotted(folder, cell.name, points, f"{cell.name} {pin}, {corner.name}, fresh searches")
    printed(f"{cell.name} {pin} at {corner.name}, data slew {ps(data_slew)} ps: setup and hold searched afresh at "
            f"the document's clock slews ({', '.join(f'{slew * 1e9:g}' for slew in DOCUMENT_SLEWS)} ns)", points,
            f"{cell.name} {pin} at {corner.name}, fresh", folder)
    return points
