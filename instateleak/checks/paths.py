# ------------------------------------------------------------------
# paths.py: whole timed paths, OpenSTA against ngspice
# ------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from instateleak import kit as kits, netlist, spice
from instateleak.liberty.header import THRESHOLDS, unit_scale
from instateleak.measure import delay
from instateleak.measure.leakage import supply_sources
from instateleak.text import table

LIMIT_PERCENT = 10.0
SCRIPT        = Path(__file__).resolve().parents[2] / "tcl" / "path.tcl"
TOP           = "path_top"
STA_SECONDS   = 300

POINTS     = ((50e-12, 10e-15), (400e-12, 50e-15))    # input slew (s), load at out (F)
EDGES      = ("rise", "fall")
EDGE_START = 100e-12
SETTLE     = 5e-9
MAX_STEP   = 1e-12

RESULT = re.compile(r"^PATH (rise|fall) (rise|fall) (\S+)$")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------
# chain
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    cell: str                     # name without the kit prefix
    pin: str
    output: str
    sense: str
    held: tuple = ()              # (pin, bit) of every other input


CHAIN = (
    Stage("buf_1",   "A",  "X", "positive_unate"),
    Stage("inv_8",   "A",  "Y", "negative_unate"),
    Stage("a21oi_1", "B1", "Y", "negative_unate", (("A1", 1), ("A2", 0))),
    Stage("nand2_1", "A",  "Y", "negative_unate", (("B", 1),)),
)
NETS = ("in", "n1", "n2", "n3", "out")


def instance(index):
    return f"u{index + 1}"


def side_port(index, pin):
    return f"{instance(index)}_{pin}"


def held_ports():
    return [(side_port(index, pin), bit) for index, stage in enumerate(CHAIN) for pin, bit in stage.held]


def arriving(edge):
    """Edge at out for an edge at in, through the senses of the chain."""
    for stage in CHAIN:
        if stage.sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
    return edge


def point_label(slew, load):
    return f"slew {slew * 1e12:g} ps, load {load * 1e15:g} fF"


def label(key):
    edge, slew, load = key
    return f"{edge} at in, {point_label(slew, load)}"


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def error_percent(simulated, reported):
    if simulated == 0:
        return 0.0 if reported == 0 else math.inf
    return abs(reported - simulated) / abs(simulated) * 100


def compare(simulated, reported, limit=LIMIT_PERCENT):
    """Path delays keyed by (edge at in, slew, load), both in seconds.

    Returns the failures and the worst error as (percent, key), or None when nothing
    was compared.
    """
    failures, worst = [], None
    for key, value in simulated.items():
        if key not in reported:
            failures.append(f"{label(key)}: no path from OpenSTA")
            continue
        found = reported[key]
        if not (math.isfinite(found) and math.isfinite(value) and value > 0):
            failures.append(f"{label(key)}: {found:.6g} s from OpenSTA against {value:.6g} s from ngspice")
            continue

        # Percentages are rounded to 1e-9 % before the limit is applied, so that the
        # rounding of delays held in seconds cannot fail a path exactly at the limit.
        percent = error_percent(value, found)
        if worst is None or percent > worst[0]:
            worst = (percent, key)
        if round(percent, 9) > limit:
            failures.append(f"{label(key)}: {found * 1e12:.4f} ps from OpenSTA against {value * 1e12:.4f} ps "
                            f"from ngspice, {percent:.4g} % is past {limit:g} %")

    for key in reported:
        if key not in simulated:
            failures.append(f"{label(key)}: reported by OpenSTA but not simulated")
    return failures, worst


def read_report(output, time_scale):
    """PATH lines of one sta run, keyed by the edge at in, in seconds."""
    reported, failures = {}, []
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        if not text.startswith("PATH"):
            failures.append(f"unexpected OpenSTA line {text!r}")
            continue
        match = RESULT.match(text)
        try:
            value = float(match[3]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            failures.append(f"cannot read OpenSTA line {text!r}")
            continue

        edge, output_edge = match[1], match[2]
        if edge in reported:
            failures.append(f"{edge} at in: reported twice by OpenSTA")
            continue
        if output_edge != arriving(edge):
            failures.append(f"{edge} at in: OpenSTA's path arrives as a {output_edge} at out, "
                            f"not a {arriving(edge)}")
            continue
        reported[edge] = value * time_scale
    return reported, failures


# ------------------------------------------------------------------
# run folder and library
# ------------------------------------------------------------------

@dataclass
class Library:
    path: Path
    kit: object
    corner: kits.Corner
    time_scale: float             # seconds in one library time unit
    load_scale: float             # farads in one library capacitance unit
    thresholds: dict
    slew_derate: float


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def read_folder(folder):
    # run.json
    folder = Path(folder)
    run = folder / "run.json"
    if not run.is_file():
        raise CheckError(f"{run} is missing")
    try:
        data = json.loads(run.read_text())
        path = folder / f"{data['library']}.lib"
        corner = data["corner"]
        corner = kits.Corner(str(corner["name"]), str(corner["process"]), str(corner["section"]),
                             float(corner["vdd"]), float(corner["temp"]))
        kit_name = data["kit"]
    except KeyError as error:
        raise CheckError(f"{run} has no {error.args[0]!r}") from None
    except (ValueError, TypeError) as error:
        raise CheckError(f"{run} cannot be read: {error}") from None
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        kit = kits.load(kit_name)
    except kits.InputError as error:
        raise CheckError(f"{run}: {error}") from None

    # header
    try:
        top = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path}: liberty-parser cannot read it: {error}") from None
    attributes = {attribute.name: attribute.value for attribute in top.attributes}
    missing = [key for key in ("time_unit", "capacitive_load_unit", "slew_derate_from_library") + THRESHOLDS
               if key not in attributes]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    try:
        time_scale = unit_scale(text_of(attributes["time_unit"]))
        value, unit = attributes["capacitive_load_unit"]
        load_scale = float(value) * unit_scale("1" + text_of(unit))
        thresholds = {key: float(text_of(attributes[key])) for key in THRESHOLDS}
        derate = float(text_of(attributes["slew_derate_from_library"]))
    except (kits.InputError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: cannot read its units or thresholds: {error}") from None
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if key in attributes and abs(float(text_of(attributes[key])) - value) > 1e-6:
            raise CheckError(f"{path}: {key} is {text_of(attributes[key])}, but run.json gives {value:g}")

    # timing of the chain cells
    timed = {text_of(group.args[0]) for group in top.get_groups("cell")
             if any(pin.get_groups("timing") for pin in group.get_groups("pin"))}
    untimed = [kit.prefix + stage.cell for stage in CHAIN if kit.prefix + stage.cell not in timed]
    if untimed:
        raise CheckError(f"{path} has no timing groups for {', '.join(untimed)} "
                         f"(the grids of cells/{kit.name}.toml are needed)")
    return Library(path, kit, corner, time_scale, load_scale, thresholds, derate)


# ------------------------------------------------------------------
# OpenSTA run
# ------------------------------------------------------------------

def verilog(prefix):
    sides = [port for port, _ in held_ports()]
    lines = [f"module {TOP} ({', '.join(['in'] + sides + ['out'])});",
             f"  input {', '.join(['in'] + sides)};",
             "  output out;",
             f"  wire {', '.join(NETS[1:-1])};"]
    for index, stage in enumerate(CHAIN):
        connections = [f".{stage.pin}({NETS[index]})"]
        connections += [f".{pin}({side_port(index, pin)})" for pin, _ in stage.held]
        connections += [f".{stage.output}({NETS[index + 1]})"]
        lines.append(f"  {prefix}{stage.cell} {instance(index)} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sta(library, work):
    """OpenSTA's path delays at every point, keyed by (edge at in, slew, load) in seconds."""
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta is not on PATH")
    if not SCRIPT.is_file():
        raise CheckError(f"{SCRIPT} is missing")

    design = Path(work) / "chain.v"
    design.write_text(verilog(library.kit.prefix))
    reported, failures, seconds = {}, [], 0.0
    for slew, load in POINTS:
        environment = dict(os.environ,
                           CHAIN_LIBERTY=str(library.path.resolve()),
                           CHAIN_VERILOG=str(design),
                           CHAIN_TOP=TOP,
                           CHAIN_HELD=" ".join(f"{port} {bit}" for port, bit in held_ports()),
                           CHAIN_SLEW=f"{slew / library.time_scale:.9g}",
                           CHAIN_LOAD=f"{load / library.load_scale:.9g}")
        start = time.monotonic()
        try:
            done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work,
                                  env=environment, capture_output=True, text=True, timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise CheckError(f"sta did not finish in {STA_SECONDS} s") from None
        seconds += time.monotonic() - start

        # diagnostics on either stream
        output = done.stdout + done.stderr
        failures += [f"sta printed: {line.strip()}" for line in output.splitlines()
                     if line.strip().startswith(("Warning", "Error"))]
        if done.returncode != 0:
            failures.append(f"sta exited with {done.returncode} at {point_label(slew, load)}")
        found, unread = read_report(done.stdout, library.time_scale)
        failures += unread
        reported.update({(edge, slew, load): value for edge, value in found.items()})
    return reported, failures, seconds


# ------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------

def stage_nodes(kit, index, stage):
    name = kit.prefix + stage.cell
    cell = netlist.read(kit, name)
    if cell.unsupported:
        raise CheckError(f"{name}: {cell.unsupported}")
    held = dict(stage.held)
    if cell.outputs != [stage.output] or sorted(cell.inputs) != sorted([stage.pin, *held]):
        raise CheckError(f"{name} has inputs {', '.join(cell.inputs)} and outputs {', '.join(cell.outputs)}, "
                         f"not the pins of the chain")
    nodes = []
    for port in cell.ports:
        if port == stage.pin:
            nodes.append(NETS[index])
        elif port == stage.output:
            nodes.append(NETS[index + 1])
        elif port in held:
            nodes.append(spice.node(side_port(index, port)))
        else:
            nodes.append(spice.node(port))
    return {"instance": f"x{instance(index)}", "nodes": nodes, "cell": name}


def point_rows(library):
    vdd, thresholds = library.corner.vdd, library.thresholds
    rows, keys = [], []
    for slew, load in POINTS:
        for edge in EDGES:
            output_edge = arriving(edge)
            ramp = delay.ramp_time(slew, thresholds, library.slew_derate, edge)
            before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            rows.append({
                "index": len(rows), "label": label((edge, slew, load)),
                "before": f"{before:.6g}", "after": f"{after:.6g}",
                "start": f"{EDGE_START:.6g}", "end": f"{EDGE_START + ramp:.6g}", "load": f"{load:.6g}",
                "step": f"{MAX_STEP:.4g}", "stop": f"{EDGE_START + ramp + SETTLE:.6g}", "max_step": f"{MAX_STEP:.4g}",
                "input_edge": edge, "output_edge": output_edge,
                "input_mid": f"{thresholds[f'input_threshold_pct_{edge}'] / 100 * vdd:.6g}",
                "output_mid": f"{thresholds[f'output_threshold_pct_{output_edge}'] / 100 * vdd:.6g}",
            })
            keys.append((edge, slew, load))
    return rows, keys


def whole_library(kit, corner):
    """The kit's whole model library, not the cut one of the characterisation decks, so that the path stands
    as a second simulation."""
    return {"include": None, "lib": str(kit.models), "section": corner.section}


def deck(library):
    kit, corner = library.kit, library.corner
    rows, keys = point_rows(library)
    held = [(spice.node(port), f"{bit * corner.vdd:.6g}") for port, bit in held_ports()]
    text = spice.render(
        "path.sp", kit=kit, corner=corner, netlist=kit.netlist, models=whole_library(kit, corner),
        supplies=supply_sources(kit, None, corner),
        held=held, stages=[stage_nodes(kit, index, stage) for index, stage in enumerate(CHAIN)], points=rows)
    return spice.Deck(f"path.{corner.name}", text, kit), keys


def run_spice(library, work):
    made, keys = deck(library)
    start = time.monotonic()
    try:
        results = spice.run_one(made, work, None)
        limit = library.kit.bench["max_points"]
        for index, key in enumerate(keys):
            points = results.need(f"p{index}_points")
            if points > limit:
                raise CheckError(f"deck {made.name}: {label(key)} took {points:.0f} time points, over {limit}")
        simulated = {key: results.need(f"p{index}_delay") for index, key in enumerate(keys)}
    except spice.DeckError as error:
        raise CheckError(str(error)) from None
    seconds = time.monotonic() - start
    return simulated, seconds


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def check(folder, work):
    """Rows, worst error and failures of one run folder."""
    try:
        library = read_folder(folder)
        reported, failures, sta_seconds = run_sta(library, work)
        simulated, spice_seconds = run_spice(library, work)
    except (CheckError, kits.InputError, spice.DeckError) as error:
        return [], None, [f"{folder}: {error}"]

    compared, worst = compare(simulated, reported)
    failures += compared
    if worst is None:
        failures.append("no path was compared")
    name = library.corner.name
    rows = []
    for key, value in simulated.items():
        edge, slew, load = key
        found = reported.get(key)
        rows.append([name, f"{edge} to {arriving(edge)}", f"{slew * 1e12:g}", f"{load * 1e15:g}",
                     "-" if found is None else f"{found * 1e12:.2f}", f"{value * 1e12:.2f}",
                     "-" if found is None else f"{error_percent(value, found):.2f}"])
    print(f"{folder}: {library.path.name}, sta {sta_seconds:.1f} s, ngspice {spice_seconds:.1f} s")
    return rows, (worst[0], name, worst[1]) if worst else None, [f"{folder}: {failure}" for failure in failures]


def main(argv=None):
    folders = sys.argv[1:] if argv is None else list(argv)
    if not folders:
        print("usage: python -m instateleak.checks.paths DIR [DIR ...]", file=sys.stderr)
        return 2

    start = time.monotonic()
    work = tempfile.mkdtemp(prefix="paths_")
    rows, worst, failures = [], None, []
    for folder in folders:
        found, folder_worst, folder_failures = check(folder, work)
        rows += found
        failures += folder_failures
        if folder_worst and (worst is None or folder_worst[0] > worst[0]):
            worst = folder_worst

    # table and verdict
    if rows:
        print()
        print(table(["corner", "edge", "slew (ps)", "load (fF)", "OpenSTA (ps)", "ngspice (ps)", "error (%)"],
                    rows, left=2))
    if worst:
        print(f"worst error {worst[0]:.3g} % ({worst[1]}, {label(worst[2])}), "
              f"limit {LIMIT_PERCENT:g} % over whole timed paths")
    for failure in failures:
        print(f"FAIL {failure}")
    if failures and any(Path(work).iterdir()):
        print(f"decks and logs kept in {work}")
    else:
        shutil.rmtree(work, ignore_errors=True)
    counted = f"{len(folders)} run folder{'s' if len(folders) > 1 else ''}"
    print(f"{counted} in {time.monotonic() - start:.1f} s: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
