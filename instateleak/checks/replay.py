# ------------------------------------------------------------------
# replay.py: written leakage states against plain operating points
# ------------------------------------------------------------------
import argparse
import json
import math
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from instateleak import characterise, kit as kits, models, netlist, spice
from instateleak.kit import InputError
from instateleak.liberty.header import unit_scale
from instateleak.measure import leakage
from instateleak.states import ExpressionError, combinational, evaluate, parse, pins_of, sequential
from instateleak.text import table

SHARE       = 0.05
FLOOR_WATTS = 0.5e-12
RAIL_SHARE  = 0.10
CACHE       = Path("build") / "cache"
LIBRARY     = "instateleak_*.lib"


class Unreadable(Exception):
    """A folder whose run.json or Liberty cannot be read at all."""


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def figure(value):
    """A plain number attribute. A number with a unit suffix (0.0x) or any other text is refused, because
    liberty-parser would give its number alone."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    return float(str(value).strip().strip('"'))


def number(value):
    return f"{value:.10g}"


# ------------------------------------------------------------------
# pass rule
# ------------------------------------------------------------------

@dataclass
class Check:
    written: float
    replayed: float
    bound: float

    @property
    def error(self):
        return abs(self.replayed - self.written)

    @property
    def percent(self):
        if self.written == 0:
            return 0.0 if self.error == 0 else math.inf
        return self.error / abs(self.written) * 100

    @property
    def share(self):
        return self.error / self.bound if math.isfinite(self.error) else math.inf

    @property
    def passed(self):
        return self.error <= self.bound


def compare(written, replayed, floor):
    """Agreement within 5 % of the written figure or the floor, whichever is larger."""
    return Check(written, replayed, max(SHARE * abs(written), floor))


# ------------------------------------------------------------------
# written states
# ------------------------------------------------------------------

@dataclass
class WrittenState:
    when: str
    levels: dict                  # input pin, and a flip-flop's stored bit: 0 or 1
    power: float                  # watts, as written
    currents: dict                # pg pin: amperes into the cell, as written


@dataclass
class WrittenCell:
    name: str
    inputs: list
    pg_pins: list
    states: list                  # WrittenState, in the order written
    failures: list = field(default_factory=list)
    replayable: bool = True
    three_state: dict = field(default_factory=dict)   # output: condition in which it floats
    stored: str = ""              # output of function IQ, which names a flip-flop's stored bit in when strings
    inverted: list = field(default_factory=list)      # outputs of function IQN


@dataclass
class Library:
    path: Path
    corner: dict                  # process, temp and vdd of run.json's corner record
    cells: list


def pin_names(group, direction):
    return [text_of(name) for pin in group.get_groups("pin") if text_of(pin.get("direction")) == direction
            for name in pin.args]


def fixed_levels(when, inputs, pins, stored=""):
    """The one level of every input, and of a flip-flop's stored bit, that a when string holds, or the reason it
    names no single state."""
    fixed = inputs + [stored] if stored else inputs
    try:
        tree = parse(when)
    except ExpressionError as error:
        return None, str(error)
    stray = sorted(pins_of(tree) - set(pins))
    if stray:
        return None, f"names {', '.join(stray)}, which the cell does not have"
    others = sorted(pins_of(tree) - set(fixed))
    if others:
        kind = f"an input or the stored bit {stored}" if stored else "an input"
        return None, f"names {', '.join(others)}, which is not {kind}"
    holding = [state.levels for state in combinational(fixed) if evaluate(tree, state.levels)]
    if not holding:
        return None, "holds in no state"
    free = [pin for pin in fixed if len({levels[pin] for levels in holding}) > 1]
    if free:
        return None, f"leaves {', '.join(free)} free"
    return holding[0], None


def read_currents(group, pg_pins, current_unit):
    currents, problems = {}, []
    for entry in group.get_groups("pg_current"):
        pin = text_of(entry.args[0]) if entry.args else ""
        if pin not in pg_pins:
            problems.append(f"pg_current ({pin}) names no pg_pin of the cell")
            continue
        if pin in currents:
            problems.append(f"pg_current ({pin}) is written twice")
            continue
        try:
            currents[pin] = figure(entry.get("value")) * current_unit
        except (TypeError, ValueError):
            problems.append(f"pg_current ({pin}) has no readable value")
    problems += [f"no pg_current ({pin})" for pin in pg_pins if pin not in currents]
    return currents, problems


def stored_states(group, inputs, functions, failed):
    """(stored bit, IQN outputs, every state the ff group can hold) of a flip-flop, ("", [], None) of any other
    cell, or None after a failure."""
    flops = group.get_groups("ff")
    follows = [pin for pin, function in functions.items() if function == "IQ"]
    inverse = [pin for pin, function in functions.items() if function == "IQN"]
    if not flops:
        if follows or inverse:
            failed("", f"outputs {', '.join(follows + inverse)} of function IQ or IQN, but no ff group")
            return None
        return "", [], None
    if len(flops) > 1:
        failed("", f"{len(flops)} ff groups")
        return None
    if len(follows) != 1:
        failed("", f"ff group with {len(follows) or 'no'} outputs of function IQ, where one must name the stored bit")
        return None
    flop = flops[0]
    try:
        found = sequential(inputs, follows[0], text_of(flop.get("clear") or "") or None,
                           text_of(flop.get("preset") or "") or None)
    except ExpressionError as error:
        failed("", f"ff group: {error}")
        return None
    return follows[0], inverse, found


def read_cell(group, path, power_unit, current_unit):
    name = text_of(group.args[0]) if group.args else "?"
    inputs, outputs = pin_names(group, "input"), pin_names(group, "output")
    pg_pins = [text_of(pin.args[0]) for pin in group.get_groups("pg_pin") if pin.args]
    cell = WrittenCell(name, inputs, pg_pins, [])

    def failed(when, message):
        cell.failures.append(f"{path}: {name} {when}: {message}" if when else f"{path}: {name}: {message}")

    # flip-flop
    functions = {text_of(label): text_of(pin.get("function") or "") for pin in group.get_groups("pin")
                 if text_of(pin.get("direction")) == "output" for label in pin.args}
    found = stored_states(group, inputs, functions, failed)
    if found is None:
        cell.replayable = False
        return cell
    cell.stored, cell.inverted, expected = found
    fixed = inputs + [cell.stored] if cell.stored else inputs
    expected = expected or combinational(inputs)
    holdable = {tuple(bit for _, bit in state.values) for state in expected}

    for pin in group.get_groups("pin"):
        if pin.get("three_state") is None:
            continue
        condition = text_of(pin.get("three_state"))
        try:
            stray = sorted(pins_of(parse(condition)) - set(inputs))
        except ExpressionError as error:
            stray = [str(error)]
        if stray:
            failed("", f"three_state \"{condition}\" of {', '.join(map(text_of, pin.args))} is no function of the "
                       f"inputs ({', '.join(stray)})")
            cell.replayable = False
            continue
        cell.three_state.update({text_of(name): condition for name in pin.args})

    # leakage_power groups
    seen, named = {}, set()
    for entry in group.get_groups("leakage_power"):
        when = text_of(entry.get("when") or "")
        named.add(when)
        if not when:
            failed("", "leakage_power group without a when")
            continue
        levels, problem = fixed_levels(when, inputs, inputs + outputs, cell.stored)
        if problem:
            failed(when, f"when {problem}")
            continue
        key = tuple(levels[pin] for pin in fixed)
        if key not in holdable:
            failed(when, f"when sets {cell.stored} against the clear or preset of the ff group")
            continue
        if key in seen:
            failed(when, f"second leakage_power group of the state, after {seen[key]!r}")
            continue
        try:
            power = figure(entry.get("value")) * power_unit
        except (TypeError, ValueError):
            failed(when, f"leakage_power value {str(entry.get('value'))!r} cannot be read")
            continue
        seen[key] = when
        cell.states.append(WrittenState(when, levels, power, {}))
    for state in expected:
        if tuple(bit for _, bit in state.values) not in seen:
            failed(state.when, "no leakage_power group")

    # leakage_current groups, by the same when text
    groups = {}
    for entry in group.get_groups("leakage_current"):
        when = text_of(entry.get("when") or "")
        if when in groups:
            failed(when, "second leakage_current group of the when")
        groups.setdefault(when, entry)
    for when in groups:
        if when not in named:
            failed(when, "leakage_current group with no leakage_power group of the same when")
    complete = []
    for state in cell.states:
        if state.when not in groups:
            failed(state.when, "no leakage_current group")
            continue
        state.currents, problems = read_currents(groups[state.when], pg_pins, current_unit)
        for problem in problems:
            failed(state.when, problem)
        if not problems:
            complete.append(state)
    cell.states = complete
    return cell


def read_folder(folder):
    folder = Path(folder)
    record = folder / "run.json"
    if not record.is_file():
        raise Unreadable(f"{record}: missing")
    try:
        corner = json.loads(record.read_text())["corner"]
        corner = {"process": str(corner["process"]), "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    except (ValueError, KeyError, TypeError) as error:
        raise Unreadable(f"{record}: no readable corner record ({error})") from None

    found = sorted(folder.glob(LIBRARY))
    if len(found) != 1:
        raise Unreadable(f"{folder / LIBRARY}: {'missing' if not found else f'{len(found)} libraries match'}")
    path = found[0]
    try:
        top = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise Unreadable(f"{path}: liberty-parser cannot read it: {first}") from None
    try:
        power_unit = unit_scale(text_of(top.get("leakage_power_unit")))
        current_unit = unit_scale(text_of(top.get("current_unit")))
    except InputError as error:
        raise Unreadable(f"{path}: {error}") from None

    cells = [read_cell(group, path, power_unit, current_unit) for group in top.get_groups("cell")]
    if not cells:
        raise Unreadable(f"{path}: no cell group")
    return Library(path, corner, cells)


# ------------------------------------------------------------------
# deck and reduction
# ------------------------------------------------------------------

@dataclass
class Outcome:
    cell: str
    when: str
    power: float                  # watts replayed
    figures: list                 # (label, Check, volts): the power at 1 V, each pg_pin current at the supply
    faults: list = field(default_factory=list)        # a flip-flop's stored bit that was not held

    def worst(self):
        return max(self.figures, key=lambda figure: figure[1].share)

    @property
    def share(self):
        return math.inf if self.faults else self.worst()[1].share

    @property
    def passed(self):
        return not self.faults and all(check.passed for _, check, _ in self.figures)


@dataclass
class Job:
    library: Library
    written: WrittenCell
    kit: object = None
    corner: object = None
    cell: object = None
    decks: list = field(default_factory=list)         # (deck, states)
    outcomes: list = field(default_factory=list)


def floating(three_state, levels):
    """Three-state outputs whose condition holds at the levels."""
    return [pin for pin, condition in three_state.items() if evaluate(parse(condition), levels)]


def held_rails(corner):
    return [("low", 0.0), ("high", corner.vdd)]


def deck(kit, cell, corner, states, three_state=None, name="replay", nodeset=(), probes=()):
    """A floating state is held at either rail: three_state gives each output's condition. nodeset gives the
    (node, bit) of a flip-flop's storage nodes, and probes the outputs whose voltage is printed."""
    three_state = three_state or {}
    rows = [{"index": index, "when": state.when,
             "levels": [(spice.node(pin), number(state.levels[pin] * corner.vdd)) for pin in cell.inputs],
             "rails": [(rail, number(volts)) for rail, volts in held_rails(corner)]
             if floating(three_state, state.levels) else []}
            for index, state in enumerate(states)]
    held = [spice.node(pin) for pin in three_state]
    text = spice.render(
        "replay.sp", cell=cell, corner=corner, netlist=kit.netlist, models=models.source(kit, corner),
        supplies=leakage.supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        ports=[spice.node(port) for port in cell.ports], states=rows, held=held,
        sources=[spice.node(pin) for pin in kit.supply_pins + cell.inputs],
        nodeset=[(spice.node(node), number(bit * corner.vdd)) for node, bit in nodeset],
        probes=[spice.node(pin) for pin in probes])
    return spice.Deck(f"{cell.name}.{name}.{corner.name}", text, kit)


def stored_groups(flop, states):
    """[(nodeset, states)] of a flip-flop: the states by stored bit and by the storage nodes that hold it."""
    groups = {}
    for state in states:
        bit = state.levels[flop.stored]
        nodeset = tuple((node, bit if polarity else 1 - bit) for node, polarity in flop.holding(state.levels))
        groups.setdefault(nodeset, []).append(state)
    return sorted(groups.items())


def decks(kit, cell, corner, written):
    """[(deck, states)]: one deck of a combinational or three-state cell, one a nodeset of a flip-flop. A nodeset
    holds for every op of its deck, so the states that need another one go in a deck of their own."""
    if not written.stored:
        return [(deck(kit, cell, corner, written.states, written.three_state), written.states)]
    probes = [written.stored] + written.inverted
    return [(deck(kit, cell, corner, group, written.three_state, f"replay-{count}", nodeset, probes), group)
            for count, (nodeset, group) in enumerate(stored_groups(cell.flop, written.states), 1)]


def flop_problem(job):
    """The cell with its storage nodes from the cell descriptions, or why a written flip-flop has none."""
    written = job.written
    try:
        job.cell = characterise.with_flop(job.cell, characterise.descriptions(job.kit).get(written.name, {}))
    except InputError as error:
        return str(error)
    flop = job.cell.flop
    if flop is None:
        return "ff group written, but the cell descriptions give the cell no ff group and storage nodes"
    if flop.stored != written.stored:
        return f"stored bit {written.stored} written, {flop.stored} in the cell descriptions"
    missing = [pin for pin in [written.stored] + written.inverted if pin not in job.cell.outputs]
    if missing:
        return f"outputs {', '.join(missing)} of function IQ or IQN are no outputs of the netlist"
    return None


def prepare(job):
    """Kit, corner, netlist cell and deck of a written cell, or the failure line of what is missing."""
    written, path = job.written, job.library.path
    try:
        job.kit = kits.for_cell(written.name)
        record = job.library.corner
        job.corner = job.kit.corner(record["process"], record["temp"], record["vdd"])
        job.cell = netlist.read(job.kit, written.name)
    except InputError as error:
        return f"{path}: {written.name}: {error}"
    if set(job.cell.inputs) != set(written.inputs):
        return (f"{path}: {written.name}: inputs {', '.join(written.inputs) or 'none'} written, "
                f"{', '.join(job.cell.inputs) or 'none'} in the netlist")
    stray = sorted(set(written.pg_pins) - set(job.kit.supply_pins))
    if stray:
        return f"{path}: {written.name}: pg_pin {', '.join(stray)} is no supply of kit {job.kit.name}"
    problem = flop_problem(job) if written.stored else None
    if problem:
        return f"{path}: {written.name}: {problem}"
    if written.replayable and written.states:
        job.decks = decks(job.kit, job.cell, job.corner, written)
    return None


def larger(held):
    """The (power, currents) of the rail that draws more; the holding source is no supply, so a floating
    state's written figure is that of the worse rail."""
    if not held:
        raise ValueError("no operating point to pick from")
    return max(held, key=lambda entry: entry[0])


def stored_faults(written, bit, volts, vdd):
    """The IQ output must sit within 10 % of the supply of the stored bit's rail, and every IQN output of the
    other rail."""
    faults = []
    for pin, level in [(written.stored, bit)] + [(pin, 1 - bit) for pin in written.inverted]:
        rail = level * vdd
        if not abs(volts[pin] - rail) <= RAIL_SHARE * vdd:
            faults.append(f"{pin} sits at {volts[pin]:.4f} V, more than 10 % of the supply from the {rail:.4g} V "
                          f"of the stored {bit}, so the bit was not held")
    return faults


def reduce(job, results, states=None):
    """Outcomes of the states of one deck, by default every written state."""
    kit, corner, cell, written = job.kit, job.corner, job.cell, job.written
    for index, state in enumerate(written.states if states is None else states):
        levels = {supply["pin"]: kit.level(supply, corner.vdd) for supply in kit.supplies}
        levels.update({pin: bit * corner.vdd for pin, bit in state.levels.items() if pin in cell.inputs})
        prefixes = ([f"r{index}_{rail}_" for rail, _ in held_rails(corner)]
                    if floating(written.three_state, state.levels) else [f"r{index}_"])
        held, faults = [], []
        for prefix in prefixes:
            currents = {pin: -results.need(f"{prefix}i_{spice.node(pin)}") for pin in kit.supply_pins + cell.inputs}
            held.append((sum(levels[pin] * currents[pin] for pin in levels), currents))
            if written.stored:
                volts = {pin: results.need(f"{prefix}v_{spice.node(pin)}")
                         for pin in [written.stored] + written.inverted}
                faults += stored_faults(written, state.levels[written.stored], volts, corner.vdd)
        power, currents = larger(held)
        figures = [("power", compare(state.power, power, FLOOR_WATTS), 1.0)]
        figures += [(f"I({pin})", compare(amperes, currents[pin], FLOOR_WATTS / corner.vdd), corner.vdd)
                    for pin, amperes in state.currents.items()]
        job.outcomes.append(Outcome(cell.name, state.when, power, figures, faults))


# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------

@dataclass
class Report:
    jobs: list
    failures: list                # one line each
    unreadable: bool

    @property
    def outcomes(self):
        return [outcome for job in self.jobs for outcome in job.outcomes]

    @property
    def code(self):
        if self.unreadable:
            return 2
        return 1 if self.failures else 0


def worst(outcomes):
    return max(outcomes, key=lambda outcome: outcome.share) if outcomes else None


def replay(folders, jobs=None, cells=None):
    """Every written state of every folder's library replayed; cells limits the replay to the cells named."""
    failures, unreadable, planned = [], False, []
    for folder in folders:
        try:
            library = read_folder(folder)
        except Unreadable as error:
            failures.append(str(error))
            unreadable = True
            continue
        chosen = [cell for cell in library.cells if cells is None or cell.name in cells]
        for name in sorted(set(cells or ()) - {cell.name for cell in library.cells}):
            failures.append(f"{library.path}: {name}: no cell group")
        for written in chosen:
            failures += written.failures
            job = Job(library, written)
            planned.append(job)
            problem = prepare(job)
            if problem:
                failures.append(problem)
            elif not written.states and not written.failures:
                failures.append(f"{library.path}: {written.name}: no state to replay")

    runnable = [(job, made, group) for job in planned for made, group in job.decks]
    with tempfile.TemporaryDirectory(prefix="replay_") as work:
        results = spice.run([made for _, made, _ in runnable], work, CACHE, jobs, keep_going=True)
    for (job, _, group), result in zip(runnable, results):
        before = len(job.outcomes)
        try:
            reduce(job, spice.raised(result), group)
        except spice.DeckError as error:
            del job.outcomes[before:]
            failures += [f"{job.library.path}: {job.written.name} {state.when}: {error}" for state in group]
            continue
        failures += [failure_line(job, outcome) for outcome in job.outcomes[before:] if not outcome.passed]
    for job in planned:
        order = {state.when: number for number, state in enumerate(job.written.states)}
        job.outcomes.sort(key=lambda outcome: order[outcome.when])
    if not planned and not unreadable:
        failures.append("no cell to replay")
    return Report(planned, failures, unreadable)


# ------------------------------------------------------------------
# printing
# ------------------------------------------------------------------

def failure_line(job, outcome):
    """One line of a failed state: a stored bit that was not held first, then the figure furthest past its bound."""
    label, check, _ = outcome.worst()
    unit = "pW" if label == "power" else "pA"
    parts = list(outcome.faults)
    if not check.passed:
        line = (f"{label} {check.replayed * 1e12:.4g} {unit} replayed against {check.written * 1e12:.4g} {unit} "
                f"written, {check.percent:.3g} % and {check.share:.2f} of the bound")
        others = [name for name, figure, _ in outcome.figures if not figure.passed and name != label]
        parts.append(line + (f", {', '.join(others)} past the bound as well" if others else ""))
    return f"{job.library.path}: {outcome.cell} {outcome.when}: {'; '.join(parts)}"


def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def rows_of(report):
    rows = []
    for job in report.jobs:
        corner = job.corner.name if job.corner else "-"
        found = worst(job.outcomes)
        if found is None:
            rows.append([job.written.name, corner, str(len(job.written.states)), "-", "-", "-", "-", "-"])
            continue
        label, check, volts = found.worst()
        rows.append([job.written.name, corner, str(len(job.outcomes)), found.when, label, f"{check.percent:.3g}",
                     f"{check.error * volts * 1e12:.3g}", f"{check.share:.2g}"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m instateleak.checks.replay",
                                     description="every written leakage state against a plain operating point")
    parser.add_argument("folders", nargs="+", metavar="DIR", help="run folder with run.json and instateleak_*.lib")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: every core)")
    arguments = parser.parse_args(argv)

    report = replay(arguments.folders, arguments.jobs)
    rows = rows_of(report)
    if rows:
        print(table(["cell", "corner", "states", "worst state", "figure", "error (%)", "error (pW)", "of bound"],
                    rows, left=5))
    for failure in report.failures:
        print(f"FAIL {failure}")
    outcomes = report.outcomes
    missed = sum(not outcome.passed for outcome in outcomes)
    lost = sum(bool(outcome.faults) for outcome in outcomes)
    if report.code == 0:
        print(f"replay: PASS, {counted(len(outcomes), 'state')} of {counted(len(report.jobs), 'cell')} "
              f"within 5 % or 0.5 pW")
    elif lost:
        print(f"replay: FAIL, {missed} of {counted(len(outcomes), 'replayed state')} failed, {lost} of them with the "
              f"stored bit lost, {counted(len(report.failures) - missed, 'other failure')}")
    else:
        print(f"replay: FAIL, {missed} of {counted(len(outcomes), 'replayed state')} past the bound, "
              f"{counted(len(report.failures) - missed, 'other failure')}")
    return report.code


if __name__ == "__main__":
    sys.exit(main())
