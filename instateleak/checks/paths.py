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

POINTS     = ((50e-12, 10e-15), (400e-12, 50e-15))    # input or clock slew (s), load at out or Q (F)
EDGES      = ("rise", "fall")
EDGE_START = 100e-12
SETTLE     = 5e-9
MAX_STEP   = 1e-12
PERIOD     = 20e-9                # OpenSTA clock, far past every arrival

# registered path transients
PULSE           = 0.5e-9          # clock high, and data setup before the measured edge
REGISTER_SETTLE = 2e-9

# Registered transients step at most 5 ps. That moves their delays by 0.12 % at most from a
# 1 ps step, and takes a fifth of its CPU on sg13g2 and half on sky130.
REGISTER_STEP   = 5e-12

REGISTERED = "registered"
RESULT     = re.compile(r"^(PATH|REGISTERED) (rise|fall) (rise|fall) (\S+)$")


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


def instance(index, group="u"):
    return f"{group}{index + 1}"


def side_port(index, pin, group="u"):
    return f"{instance(index, group)}_{pin}"


def held_ports(group="u"):
    return [(side_port(index, pin, group), bit) for index, stage in enumerate(CHAIN) for pin, bit in stage.held]


def arriving(edge):
    """Edge at out for an edge at in, through the senses of the chain."""
    for stage in CHAIN:
        if stage.sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
    return edge


def point_label(slew, load):
    return f"slew {slew * 1e12:g} ps, load {load * 1e15:g} fF"


def starting(lead):
    """The first edge of a path: an edge at in, or (REGISTERED, edge) for the launching flip-flop's Q."""
    if isinstance(lead, tuple):
        return f"registered path with Q {lead[1]}"
    return f"{lead} at in"


def point_key(lead, slew, load):
    return (*lead, slew, load) if isinstance(lead, tuple) else (lead, slew, load)


def label(key):
    if key[0] == REGISTERED:
        _, _, slew, load = key
        return f"{starting(key[:2])}, clock slew {slew * 1e12:g} ps, load {load * 1e15:g} fF on Q"
    edge, slew, load = key
    return f"{starting(edge)}, {point_label(slew, load)}"


# ------------------------------------------------------------------
# registered path
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Register:
    cell: str                     # name without the kit prefix
    clock: str
    data: str
    output: str
    held: tuple = ()              # (pin, bit) of a clear or preset, held inactive


# A launching flip-flop drives the chain from its Q and a capturing one of the same kind takes
# the chain's end on its D, so that D pin is the only load at the end. The point's load is
# placed on the launching Q instead, so that the flip-flop's clock-to-Q tables are read at
# two loads.
REGISTERS = {
    "sky130_fd_sc_hd": Register("dfxtp_1", "CLK", "D", "Q"),
    "sg13g2_stdcell":  Register("dfrbp_1", "CLK", "D", "Q", (("RESET_B", 1),)),
}
LAUNCH        = "launch"
CAPTURE       = "capture"
CLOCK         = "clk"
LAUNCH_DATA   = "d"
REGISTER_NETS = ("q", "m1", "m2", "m3", "m4")    # launching Q to capturing D


def register_held(register):
    return held_ports("r") + list(register.held)


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def error_percent(simulated, reported):
    if simulated == 0:
        return 0.0 if reported == 0 else math.inf
    return abs(reported - simulated) / abs(simulated) * 100


def compare(simulated, reported, limit=LIMIT_PERCENT):
    """Path delays keyed by (edge at in, slew, load) or (REGISTERED, edge at Q, slew, load), both in seconds.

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
    """PATH and REGISTERED lines of one sta run in seconds, keyed by the edge at in or by (REGISTERED, edge
    at Q)."""
    reported, failures = {}, []
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        if not text.startswith(("PATH", "REGISTERED")):
            failures.append(f"unexpected OpenSTA line {text!r}")
            continue
        match = RESULT.match(text)
        try:
            value = float(match[4]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            failures.append(f"cannot read OpenSTA line {text!r}")
            continue

        edge, output_edge = match[2], match[3]
        lead, end = (edge, "out") if match[1] == "PATH" else ((REGISTERED, edge), "D")
        if lead in reported:
            failures.append(f"{starting(lead)}: reported twice by OpenSTA")
            continue
        if output_edge != arriving(edge):
            failures.append(f"{starting(lead)}: OpenSTA's path arrives as a {output_edge} at {end}, "
                            f"not a {arriving(edge)}")
            continue
        reported[lead] = value * time_scale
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
    register: Register = None


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def read_folder(folder, registered=True):
    """The written library of a run folder; registered=False times the gate chain alone, for a library that
    is written without its flip-flop."""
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

    # timing of the chain cells and the flip-flop
    register = REGISTERS.get(kit.name)
    if register is None and registered:
        raise CheckError(f"{run}: no flip-flop of the registered path is named for kit {kit.name}")
    if not registered:
        register = None
    timed = {text_of(group.args[0]) for group in top.get_groups("cell")
             if any(pin.get_groups("timing") for pin in group.get_groups("pin"))}
    untimed = [kit.prefix + cell for cell in [stage.cell for stage in CHAIN] + ([register.cell] if register else [])
               if kit.prefix + cell not in timed]
    if untimed:
        raise CheckError(f"{path} has no timing groups for {', '.join(untimed)} "
                         f"(the grids of cells/{kit.name}.toml are needed)")
    return Library(path, kit, corner, time_scale, load_scale, thresholds, derate, register)


# ------------------------------------------------------------------
# OpenSTA run
# ------------------------------------------------------------------

def chain_instances(prefix, nets, group):
    lines = []
    for index, stage in enumerate(CHAIN):
        connections = [f".{stage.pin}({nets[index]})"]
        connections += [f".{pin}({side_port(index, pin, group)})" for pin, _ in stage.held]
        connections += [f".{stage.output}({nets[index + 1]})"]
        lines.append(f"  {prefix}{stage.cell} {instance(index, group)} ({', '.join(connections)});")
    return lines


def verilog(prefix, register=None):
    """The chain from in to out and, with a register, the registered path from clk beside it."""
    inputs = ["in"] + [port for port, _ in held_ports()]
    outputs, wires = ["out"], list(NETS[1:-1])
    if register:
        inputs += [CLOCK, LAUNCH_DATA] + [port for port, _ in register_held(register)]
        outputs += [REGISTER_NETS[0]]
        wires += REGISTER_NETS[1:]
    lines = [f"module {TOP} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};",
             f"  wire {', '.join(wires)};"]
    lines += chain_instances(prefix, NETS, "u")
    if register:
        held = [f".{pin}({pin})" for pin, _ in register.held]
        for name, data, output in ((LAUNCH, LAUNCH_DATA, REGISTER_NETS[0]), (CAPTURE, REGISTER_NETS[-1], "")):
            connections = [f".{register.clock}({CLOCK})", f".{register.data}({data})", *held,
                           f".{register.output}({output})"]
            lines.append(f"  {prefix}{register.cell} {name} ({', '.join(connections)});")
        lines += chain_instances(prefix, REGISTER_NETS, "r")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sta(library, work):
    """OpenSTA's path delays at every point in seconds, keyed by (edge at in, slew, load) and, with a
    register, by (REGISTERED, edge at Q, slew, load)."""
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta is not on PATH")
    if not SCRIPT.is_file():
        raise CheckError(f"{SCRIPT} is missing")

    register = library.register
    design = Path(work) / "chain.v"
    design.write_text(verilog(library.kit.prefix, register))
    held = held_ports() + (register_held(register) if register else [])
    reported, failures, seconds = {}, [], 0.0
    for slew, load in POINTS:
        environment = dict(os.environ,
                           CHAIN_LIBERTY=str(library.path.resolve()),
                           CHAIN_VERILOG=str(design),
                           CHAIN_TOP=TOP,
                           CHAIN_HELD=" ".join(f"{port} {bit}" for port, bit in held),
                           CHAIN_SLEW=f"{slew / library.time_scale:.9g}",
                           CHAIN_LOAD=f"{load / library.load_scale:.9g}")
        if register:
            environment.update(REGISTER_CLOCK=CLOCK,
                               REGISTER_FROM=f"{LAUNCH}/{register.clock}",
                               REGISTER_THROUGH=f"{LAUNCH}/{register.output}",
                               REGISTER_TO=f"{CAPTURE}/{register.data}",
                               REGISTER_LOAD=REGISTER_NETS[0],
                               REGISTER_PERIOD=f"{PERIOD / library.time_scale:.9g}")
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
        reported.update({point_key(lead, slew, load): value for lead, value in found.items()})
    return reported, failures, seconds


# ------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------

def stage_nodes(kit, index, stage, nets=NETS, group="u"):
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
            nodes.append(nets[index])
        elif port == stage.output:
            nodes.append(nets[index + 1])
        elif port in held:
            nodes.append(spice.node(side_port(index, port, group)))
        else:
            nodes.append(spice.node(port))
    return {"instance": f"x{instance(index, group)}", "nodes": nodes, "cell": name}


def register_nodes(kit, register, name, data, output):
    full = kit.prefix + register.cell
    cell = netlist.read(kit, full)
    if cell.unsupported:
        raise CheckError(f"{full}: {cell.unsupported}")
    held = dict(register.held)
    if register.output not in cell.outputs or sorted(cell.inputs) != sorted([register.clock, register.data, *held]):
        raise CheckError(f"{full} has inputs {', '.join(cell.inputs)} and outputs {', '.join(cell.outputs)}, "
                         f"not the pins of the registered path")
    nodes = []
    for port in cell.ports:
        if port == register.clock:
            nodes.append(CLOCK)
        elif port == register.data:
            nodes.append(data)
        elif port == register.output:
            nodes.append(output)
        elif port in cell.outputs:
            nodes.append(spice.node(f"{name}_{port}"))
        else:
            nodes.append(spice.node(port))
    return {"instance": f"x{name}", "nodes": nodes, "cell": full}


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


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def register_rows(library):
    """One transient for each Q edge at every point. A first clock pulse stores the opposite bit, the
    launching D turns while the clock is low, and the second rising clock edge is measured."""
    vdd, thresholds, derate = library.corner.vdd, library.thresholds, library.slew_derate
    rows, keys = [], []
    for slew, load in POINTS:
        rise = delay.ramp_time(slew, thresholds, derate, "rise")
        fall = delay.ramp_time(slew, thresholds, derate, "fall")
        for edge in EDGES:
            output_edge = arriving(edge)
            before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            data_ramp = rise if edge == "rise" else fall

            # clock and data times
            high = EDGE_START + rise
            low = high + PULSE + fall
            turn = low + PULSE / 2
            measured = turn + data_ramp + PULSE
            stop = measured + rise + REGISTER_SETTLE

            key = (REGISTERED, edge, slew, load)
            rows.append({
                "index": len(rows), "label": label(key), "load": f"{load:.6g}",
                "clock": pwl([(0, 0), (EDGE_START, 0), (high, vdd), (high + PULSE, vdd), (low, 0),
                              (measured, 0), (measured + rise, vdd)]),
                "data": pwl([(0, before), (turn, before), (turn + data_ramp, after)]),
                "measured": f"{measured:.6g}", "settled": f"{stop - REGISTER_SETTLE / 10:.6g}",
                "before": f"{before:.6g}", "after": f"{after:.6g}",
                "step": f"{REGISTER_STEP:.4g}", "stop": f"{stop:.6g}", "max_step": f"{REGISTER_STEP:.4g}",
                "output_edge": output_edge,
                "clock_mid": f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
                "output_mid": f"{thresholds[f'output_threshold_pct_{output_edge}'] / 100 * vdd:.6g}",
            })
            keys.append(key)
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


def registered_deck(library):
    kit, corner, register = library.kit, library.corner, library.register
    rows, keys = register_rows(library)
    held = [(spice.node(port), f"{bit * corner.vdd:.6g}") for port, bit in register_held(register)]
    stages = [register_nodes(kit, register, LAUNCH, LAUNCH_DATA, REGISTER_NETS[0]),
              register_nodes(kit, register, CAPTURE, REGISTER_NETS[-1], spice.node(f"{CAPTURE}_{register.output}"))]
    stages += [stage_nodes(kit, index, stage, REGISTER_NETS, "r") for index, stage in enumerate(CHAIN)]
    text = spice.render(
        "path.sp", kit=kit, corner=corner, netlist=kit.netlist, models=whole_library(kit, corner),
        supplies=supply_sources(kit, None, corner), register=register.cell,
        nets={"clock": CLOCK, "data": LAUNCH_DATA, "q": REGISTER_NETS[0], "end": REGISTER_NETS[-1]},
        held=held, stages=stages, points=rows)
    return spice.Deck(f"registered.{corner.name}", text, kit), keys


def launched(results, key, row, vdd):
    """The launching Q at the opposite rail before the measured clock edge, and at its own after it."""
    index = row["index"]
    for moment, wanted in (("before", float(row["before"])), ("after", float(row["after"]))):
        volts = results.need(f"p{index}_q_{moment}")
        if abs(volts - wanted) > 0.1 * vdd:
            raise CheckError(f"deck {results.deck}: {label(key)} has Q at {volts:.4g} V {moment} the measured "
                             f"clock edge, not at {wanted:g} V")


def run_spice(library, work, builders=None):
    """ngspice's path delays keyed as OpenSTA's, with the wall and CPU seconds of the decks, by default
    those of the chain and the registered path."""
    made = [builder(library) for builder in builders or (deck, registered_deck)]
    start = time.monotonic()
    simulated, cpu = {}, 0.0
    try:
        found = spice.run([built for built, _ in made], work, None, jobs=2)
        limit = library.kit.bench["max_points"]
        for (built, keys), results in zip(made, found):
            for index, key in enumerate(keys):
                points = results.need(f"p{index}_points")
                if points > limit:
                    raise CheckError(f"deck {built.name}: {label(key)} took {points:.0f} time points, over {limit}")
            simulated.update({key: results.need(f"p{index}_delay") for index, key in enumerate(keys)})
            cpu += results.get("cpu_seconds", 0.0)
            if keys[0][0] == REGISTERED:
                for key, row in zip(keys, register_rows(library)[0]):
                    launched(results, key, row, library.corner.vdd)
    except spice.DeckError as error:
        raise CheckError(str(error)) from None
    seconds = time.monotonic() - start
    return simulated, seconds, cpu


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def check(folder, work, registered=True):
    """Rows, worst error and failures of one run folder."""
    try:
        library = read_folder(folder, registered)
        reported, failures, sta_seconds = run_sta(library, work)
        simulated, spice_seconds, spice_cpu = run_spice(library, work, None if registered else (deck,))
    except (CheckError, kits.InputError, spice.DeckError) as error:
        return [], None, [f"{folder}: {error}"]

    compared, worst = compare(simulated, reported)
    failures += compared
    if worst is None:
        failures.append("no path was compared")
    name = library.corner.name
    rows = []
    for key, value in simulated.items():
        *lead, slew, load = key
        found = reported.get(key)
        if lead[0] == REGISTERED:
            path, edges = f"{library.register.cell} to {library.register.cell}", f"Q {lead[1]} to D {arriving(lead[1])}"
        else:
            path, edges = "in to out", f"{lead[0]} to {arriving(lead[0])}"
        rows.append([name, path, edges, f"{slew * 1e12:g}", f"{load * 1e15:g}",
                     "-" if found is None else f"{found * 1e12:.2f}", f"{value * 1e12:.2f}",
                     "-" if found is None else f"{error_percent(value, found):.2f}"])
    print(f"{folder}: {library.path.name}, sta {sta_seconds:.1f} s, "
          f"ngspice {spice_seconds:.1f} s ({spice_cpu:.1f} s CPU)")
    return rows, (worst[0], name, worst[1]) if worst else None, [f"{folder}: {failure}" for failure in failures]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    # --chain-only DIR: a library written without its flip-flop, timed on the gate chain alone
    chain_only = {arguments[index + 1] for index, argument in enumerate(arguments[:-1]) if argument == "--chain-only"}
    folders = [argument for index, argument in enumerate(arguments)
               if argument != "--chain-only" and (index == 0 or arguments[index - 1] != "--chain-only")] + sorted(chain_only)
    if not folders or arguments[-1:] == ["--chain-only"]:
        print("usage: python -m instateleak.checks.paths [--chain-only DIR] DIR [DIR ...]", file=sys.stderr)
        return 2

    start = time.monotonic()
    work = tempfile.mkdtemp(prefix="paths_")
    rows, worst, failures = [], None, []
    for folder in folders:
        found, folder_worst, folder_failures = check(folder, work, folder not in chain_only)
        rows += found
        failures += folder_failures
        if folder_worst and (worst is None or folder_worst[0] > worst[0]):
            worst = folder_worst

    # table and verdict
    if rows:
        print()
        print(table(["corner", "path", "edge", "slew (ps)", "load (fF)", "OpenSTA (ps)", "ngspice (ps)",
                     "error (%)"], rows, left=3))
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
