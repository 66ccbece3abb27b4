# ------------------------------------------------------------------
# bridge.py: drain-source bridges and the states that detect them
# ------------------------------------------------------------------
import csv
import dataclasses
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.kit import InputError
from instateleak.measure import leakage
from instateleak.text import table

OHMS        = 1e3
DETECT      = 10.0                # a state detects a bridge when its supply current rises more than this
RAIL_SHARE  = leakage.RAIL_SHARE  # a bridged output this far from both rails is reported
MOST_INPUTS = 4                   # the smallest detecting set is searched exactly up to this many inputs
FOLDER      = Path("build") / "iddq" / "bridge"
RESISTOR    = "Rbridge"

# instance models that are transistors, by kit
MOS_MODELS = {
    "sky130_fd_sc_hd": re.compile(r"sky130_fd_pr__(?:special_)?[np]fet_\w+"),
    "sg13g2_stdcell":  re.compile(r"sg13_(?:lv|hv)_[np]mos"),
}


class BridgeError(InputError):
    """A bridging study refused before any simulation."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    source: str
    model: str


@dataclass
class Bridged:
    transistor: Transistor
    netlist: Path
    rows: list                    # leakage.StateResult of every state
    totals: list                  # amperes from the supplies at the supply level, in state order
    rises: list                   # bridged over unbridged, in state order
    cpu: float = 0.0
    cached: bool = False

    @property
    def detecting(self):
        return [row.state for row, rise in zip(self.rows, self.rises) if detects(rise)]


@dataclass
class Study:
    kit: object
    cell: object
    corner: object
    ohms: float
    folder: Path                  # OUT/CELL_CORNER
    states: list                  # the cell's states in its own order
    reference: list               # leakage.StateResult of the unbridged cell
    totals: list                  # unbridged supply current of every state
    bridged: list                 # Bridged, in the cell's transistor order
    smallest: list
    cpu: float = 0.0              # ngspice CPU of the unbridged deck
    cached: bool = False
    supplies: list = field(default_factory=list)

    @property
    def undetected(self):
        return [entry.transistor for entry in self.bridged if not entry.detecting]


# ------------------------------------------------------------------
# the cell's subcircuit
# ------------------------------------------------------------------

def cell_lines(path, name):
    """The lines of a netlist file from `.subckt NAME` to its `.ends`, as written."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        raise BridgeError(f"netlist {path} cannot be read")
    found = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                found = [line]
            continue
        found.append(line)
        if keyword == ".ends":
            return found
    if found is None:
        raise BridgeError(f"cell {name} is not in {path}")
    raise BridgeError(f"cell {name} in {path} has no .ends")


def transistors(kit, lines):
    """Every instance of the subcircuit lines whose model is a MOS device of the kit, drain first node and
    source third."""
    pattern = MOS_MODELS.get(kit.name)
    if pattern is None:
        raise BridgeError(f"kit {kit.name}: its transistor models are not known to the bridging study")
    found = []
    for words in netlist.logical_lines("\n".join(lines[1:-1])):
        words = words.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        part = netlist.device(words)
        if len(part.nodes) != 4:
            continue
        # a four-terminal device of a model the study does not know would be left unbridged without a word
        if not pattern.fullmatch(part.model):
            raise BridgeError(f"{part.name} of the subcircuit is a {part.model}, which the bridging study does not "
                              f"know as a transistor of kit {kit.name}")
        found.append(Transistor(part.name, part.nodes[0], part.nodes[2], part.model))
    return found


def bridged_text(lines, transistor, ohms, origin):
    """The subcircuit with one resistor from the transistor's drain to its source before `.ends`."""
    head = f"* {lines[0].split()[1]} from {origin}, {transistor.name} bridged drain to source by {ohms:g} ohm"
    resistor = f"{RESISTOR} {transistor.drain} {transistor.source} {ohms:g}"
    return "\n".join([head] + lines[:-1] + [resistor, lines[-1]]) + "\n"


def written(path, text):
    """Write the file only where its text changes, because the deck cache keys on an included file's size
    and modification time. True where it was written."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


# ------------------------------------------------------------------
# detection
# ------------------------------------------------------------------

def supply_total(kit, row):
    """Amperes drawn from the supplies at the supply level (VPWR and VPB, or VDD)."""
    return sum(row.currents[supply["pin"]] for supply in kit.supplies if supply["level"] == "vdd")


def rise_of(unbridged, bridged):
    return bridged / unbridged


def detects(rise):
    """A rise of exactly DETECT does not detect."""
    return rise > DETECT


def smallest_set(detecting, order):
    """The smallest set of states that holds a detecting state of every detected bridge.

    detecting maps each transistor to the states that detect its bridge, and order is every state of the cell
    in its own order. Sets are tried by increasing size, and those of one size in the order of their sorted
    state indices, so the first set found is the same whatever order the transistors and their states are
    given in. A bridge that no state detects is left out, and where none is detected the set is empty.
    """
    index = {state: number for number, state in enumerate(order)}
    stray = [state for states in detecting.values() for state in states if state not in index]
    if stray:
        raise ValueError(f"states {stray} are not among the cell's")
    needs = {frozenset(index[state] for state in states) for states in detecting.values() if states}
    if not needs:
        return []
    for size in range(1, len(order) + 1):
        for chosen in itertools.combinations(range(len(order)), size):
            if all(need.intersection(chosen) for need in needs):
                return [order[number] for number in chosen]


def off_rails(vdd, outputs):
    """{pin: volts} of the outputs more than RAIL_SHARE of the supply from both rails."""
    return {pin: volts for pin, volts in outputs.items()
            if leakage.past(min(abs(volts), abs(vdd - volts)), RAIL_SHARE * vdd)}


# ------------------------------------------------------------------
# the study
# ------------------------------------------------------------------

def prepared(cell_name, process=None, temp=None, ohms=OHMS, transistor=None, netlist_file=None):
    """(kit, cell, corner, subcircuit lines, transistors to bridge), every refusal made before simulation.
    netlist_file: a netlist that holds the cell in place of the kit's."""
    if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
        raise BridgeError(f"bridge value {ohms} ohm: it must be a positive, finite resistance")
    kit = kits.for_cell(cell_name)
    kit.check_files()
    table_of_cells = characterise.descriptions(kit)
    if netlist_file is not None:
        kit = dataclasses.replace(kit, netlist=Path(netlist_file).resolve())
    lines = cell_lines(kit.netlist, cell_name)
    every = transistors(kit, lines)
    if not every:
        raise BridgeError(f"cell {cell_name} in {kit.netlist} holds no transistor to bridge")
    if transistor is not None:
        chosen = [part for part in every if part.name == transistor]
        if not chosen:
            raise BridgeError(f"transistor {transistor} is not in {cell_name} "
                              f"({', '.join(part.name for part in every)})")
        every = chosen

    described = table_of_cells.get(cell_name, {})
    cell = characterise.with_three_state(netlist.read(kit, cell_name), described)
    refusal = characterise.static_refusal(cell, described)
    if refusal:
        raise BridgeError(f"{cell_name}: {refusal}")
    if "ff" in described or cell.three_state:
        raise BridgeError(f"{cell_name}: the bridging study takes combinational cells without three-state outputs")
    if len(cell.inputs) > MOST_INPUTS:
        raise BridgeError(f"{cell_name} has {len(cell.inputs)} inputs, and the smallest detecting set is searched "
                          f"exactly for cells of up to {MOST_INPUTS}")
    nominal = kit.nominal
    corner = kit.corner(process or nominal["process"], nominal["temp"] if temp is None else temp)
    return kit, cell, corner, lines, every


def checked(found, label):
    """Any fault of a reduced deck ends the study: a failed check never gives a default."""
    if found.faults:
        raise spice.DeckError(f"{label}: {found.faults[0]}")
    return found.states


def study(cell_name, process=None, temp=None, ohms=OHMS, out=FOLDER, cache=None, transistor=None, netlist_file=None,
          jobs=None):
    """The unbridged cell's leakage deck and one deck for each bridged copy, every state in its control loop.

    The bridged decks are reduced without the level and settle checks, so an output that a bridge pulls off
    the rails is recorded, while the current balance and gmin checks still hold.
    """
    kit, cell, corner, lines, chosen = prepared(cell_name, process, temp, ohms, transistor, netlist_file)
    folder = Path(out) / f"{cell.name}_{corner.name}"
    work = folder / "decks"
    states = leakage.cell_states(cell)

    # bridged copies
    copies = []
    for part in chosen:
        path = (folder / "netlists" / f"{part.name}.spice").resolve()
        written(path, bridged_text(lines, part, ohms, kit.netlist))
        copies.append(path)

    made = [leakage.deck(kit, cell, corner, states)]
    made += [leakage.deck(kit, cell, corner, states, netlist=path, name=f"bridge-{part.name}")
             for part, path in zip(chosen, copies)]
    results = spice.run(made, work, cache, jobs)

    # unbridged reference with every check of a written library
    reference = checked(leakage.reduce(kit, cell, corner, results[0], states), f"unbridged {cell.name}")
    totals = [supply_total(kit, row) for row in reference]
    for row, total in zip(reference, totals):
        if not total > 0:
            raise spice.DeckError(f"unbridged {cell.name} state {row.state.when}: supply current "
                                  f"{total * 1e12:.4g} pA, so no rise can be taken over it")

    bridged = []
    for part, path, found in zip(chosen, copies, results[1:]):
        rows = checked(leakage.reduce(kit, cell, corner, found, states, enforce_levels=False),
                       f"{cell.name} with {part.name} bridged")
        currents = [supply_total(kit, row) for row in rows]
        bridged.append(Bridged(part, path, rows, currents,
                               [rise_of(before, after) for before, after in zip(totals, currents)],
                               found.get("cpu_seconds", 0.0), found.cached))
    smallest = smallest_set({entry.transistor.name: entry.detecting for entry in bridged}, states)
    supplies = [supply["pin"] for supply in kit.supplies if supply["level"] == "vdd"]
    return Study(kit, cell, corner, ohms, folder, states, reference, totals, bridged, smallest,
                 results[0].get("cpu_seconds", 0.0), results[0].cached, supplies)


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

PREFIXES = ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"))


def amperes(value):
    scale, unit = next(((scale, unit) for scale, unit in PREFIXES if abs(value) >= scale), (1e-15, "fA"))
    return f"{value / scale:.4g} {unit}"


def times(rise):
    """A rise as a short factor: x19.2, x1.52e8."""
    mantissa, _, exponent = f"{rise:.3g}".partition("e")
    return f"x{mantissa}" + (f"e{int(exponent)}" if exponent else "")


def listed(items):
    return leakage.listed(items) if items else "none"


def text_of(found):
    vdd = found.corner.vdd
    lines = [f"{found.cell.name} at {found.corner.name}: {found.ohms:g} ohm from drain to source of each of "
             f"{len(found.bridged)} transistors in turn, {len(found.states)} states each",
             f"A state detects a bridge where its supply current ({' and '.join(found.supplies)}) rises more than "
             f"{DETECT:g} times over the same state of the unbridged cell. Outputs are listed where they sit more "
             f"than {RAIL_SHARE * 100:g} % of the supply ({RAIL_SHARE * vdd:.3g} V) from both rails.",
             ""]

    # detecting states of each transistor
    rows = []
    for entry in found.bridged:
        part = entry.transistor
        detected = [f"{row.state.when} {times(rise)}" for row, rise in zip(entry.rows, entry.rises) if detects(rise)]
        levels = [f"{row.state.when} {pin} {volts:.3f}" for row in entry.rows
                  for pin, volts in off_rails(vdd, row.outputs).items()]
        rows.append([part.name, part.drain, part.source, ", ".join(detected) or "none", ", ".join(levels) or "none"])
    lines.append(table(["transistor", "drain", "source", "detecting states and rise", "outputs off the rails (V)"],
                       rows, left=5))

    # supply current of every state
    lines += ["", "Supply current of every state, unbridged and with each transistor bridged:", ""]
    headings = ["state", "unbridged"] + [entry.transistor.name for entry in found.bridged]
    rows = [[state.when, amperes(total)] + [amperes(entry.totals[number]) for entry in found.bridged]
            for number, (state, total) in enumerate(zip(found.states, found.totals))]
    lines.append(table(headings, rows))

    lines.append("")
    undetected = found.undetected
    if undetected:
        lines.append(f"Undetected: {listed([part.name for part in undetected])}, whose bridge no state raises more "
                     f"than {DETECT:g} times.")
    else:
        lines.append("Undetected: none, every bridge is detected in some state.")
    if found.smallest:
        lines.append(f"Smallest detecting set, by exact search ({len(found.smallest)} of {len(found.states)} "
                     f"states): {listed([state.when for state in found.smallest])}")
    else:
        lines.append("Smallest detecting set: none, because no bridge is detected.")

    decks = 1 + len(found.bridged)
    cached = int(found.cached) + sum(entry.cached for entry in found.bridged)
    cpu = found.cpu + sum(entry.cpu for entry in found.bridged)
    lines.append(f"Decks: {decks}, one model load each, {cached} of them from the cache, and {cpu:.1f} s of "
                 f"ngspice CPU as they were run.")
    return "\n".join(lines)


def write_csv(found, path):
    """Every transistor and state: unbridged and bridged supply current, rise and bridged output levels."""
    pins = found.cell.outputs
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["transistor", "drain", "source", "state", "unbridged_pa", "bridged_pa", "rise", "detects"]
                        + [f"bridged_{pin}_v" for pin in pins])
        for entry in found.bridged:
            part = entry.transistor
            for row, before, after, rise in zip(entry.rows, found.totals, entry.totals, entry.rises):
                writer.writerow([part.name, part.drain, part.source, row.state.when, f"{before * 1e12:.6g}",
                                 f"{after * 1e12:.6g}", f"{rise:.6g}", int(detects(rise))]
                                + [f"{row.outputs[pin]:.6g}" for pin in pins])


def command(cell_name, process=None, temp=None, ohms=OHMS, out=FOLDER, cache=None, transistor=None, netlist_file=None,
            jobs=None):
    """Run the study, print its report and write bridge.csv and report.txt to OUT/CELL_CORNER."""
    found = study(cell_name, process, temp, ohms, out, cache, transistor, netlist_file, jobs)
    folder = found.folder
    text = text_of(found)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(found, folder / "bridge.csv")
    (folder / "report.txt").write_text(text + "\n")
    print(text)
    print(f"written to {folder}")
    return 0
