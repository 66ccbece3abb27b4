# ------------------------------------------------------------------
# characterise.py: one corner of a cell list, from decks to Liberty
# ------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits, netlist, spice, states as logic
from .kit import InputError
from .liberty import header as headers, writer
from .measure import capacitance, constraints, delay, input_power, leakage, refine

MERGE = Path(__file__).resolve().parent.parent / "make" / "merge.mk"


@dataclass
class Plan:
    kit: object
    corner: object
    cells: list                   # netlist.Cell of the cells to build
    left_out: dict                # cell: reason, before simulation
    header: object
    out: Path
    grids: dict                   # cell: delay.Grid
    shapes: list                  # table shapes of the kit's committed grids
    constraint_grids: dict = field(default_factory=dict)   # flip-flop: (clock slews, data slews)
    constraint_worst: dict = field(default_factory=dict)   # flip-flop: refine's worst edge midpoints
    constraint_committed: set = field(default_factory=set)  # flip-flops with a committed constraint grid
    three_state_grids: dict = field(default_factory=dict)  # cell: {enable or disable: (delay.Grid, worst)}
    tables_left_out: dict = field(default_factory=dict)    # cell: {Liberty table: reason}
    described_left_out: dict = field(default_factory=dict)  # cell: {three-state edge: reason} from the descriptions
    input_power: dict = field(default_factory=dict)        # cell: [input_power.InputPower]
    not_judged: dict = field(default_factory=dict)         # cell: why its three-state tables are not judged here
    constraints: dict = field(default_factory=dict)        # flip-flop: (tables, failed tables)
    constraint_kinds: tuple = ()                           # kinds of constraint table to search
    usage: list = field(default_factory=list)


# ------------------------------------------------------------------
# checks before simulation
# ------------------------------------------------------------------

CELLS = Path(__file__).resolve().parent.parent / "cells"


def descriptions(kit, path=None):
    """The cell descriptions. Every entry must name a cell of the kit and hold only keys that are read, because
    a misspelt cell or key would otherwise be passed over without a word."""
    path = Path(path) if path else CELLS / f"{kit.name}.toml"
    if not path.is_file():
        raise InputError(f"cell descriptions {path} are missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"cell descriptions {path}: {error}")

    # keys of a cell entry and what each must hold
    known = {"three_state": (str, "a condition string"), "ff": (dict, "an inline table"),
             "storage": (dict, "a table of node names"), "latch": (object, ""),
             "left_out": (dict, "a table of corner names and the reasons"),
             "tables_left_out": (dict, "a table of corner names, each a table of three-state edges and reasons")}
    group_keys = ("clocked_on", "next_state", "clear", "preset")
    generated = ("grid", "enable_grid", "disable_grid", "constraint_grid")

    cells = netlist.subcircuits(str(kit.netlist))
    for name, entry in table.items():
        where = f"cell descriptions {path}: [{name}]"
        if not isinstance(entry, dict):
            raise InputError(f"cell descriptions {path}: {name} = {entry!r} stands outside a [cell] entry")
        if name in generated:
            continue
        if name not in cells:
            raise InputError(f"{where} names no cell of kit {kit.name}")
        for key, value in entry.items():
            if key not in known:
                raise InputError(f"{where}: unknown key {key}; the keys read are {', '.join(known)}")
            kind, text = known[key]
            if not isinstance(value, kind):
                raise InputError(f"{where}: {key} must be {text}, not {value!r}")
        for key, value in entry.get("ff", {}).items():
            if key not in group_keys:
                raise InputError(f"{where}: unknown key {key} in ff; the keys read are {', '.join(group_keys)}")
            if not isinstance(value, str):
                raise InputError(f"{where}: {key} of ff must be a pin or condition string, not {value!r}")
        for corner, reason in entry.get("left_out", {}).items():
            if not isinstance(reason, str) or not reason.strip():
                raise InputError(f"{where}: left_out.{corner} must be the reason, a string, not {reason!r}")
        for corner, edges in entry.get("tables_left_out", {}).items():
            if not isinstance(edges, dict) or not edges:
                raise InputError(f"{where}: tables_left_out.{corner} must be a table of edges and reasons, "
                                 f"not {edges!r}")
            for edge, reason in edges.items():
                parts = edge.split()
                if len(parts) != 4 or parts[0] not in THREE_STATE_TABLES or parts[3] not in ("rise", "fall"):
                    raise InputError(f"{where}: tables_left_out.{corner} names {edge!r}, not an edge such as "
                                     f"\"three_state_enable TE_B Z rise\"")
                if not isinstance(reason, str) or not reason.strip():
                    raise InputError(f"{where}: tables_left_out.{corner} must give the reason for {edge!r} as a "
                                     f"string, not {reason!r}")
        for node, text in entry.get("storage", {}).items():
            if not isinstance(text, str):
                raise InputError(f"{where}: storage node {node} must map to a string such as \"Q\" or "
                                 f"\"!Q when CLK\", not {text!r}")
    return table


def grid_of(table, name):
    entry = table.get("grid", {}).get(name)
    if entry is None:
        return None
    try:
        return delay.Grid([value * 1e-9 for value in entry["slews_ns"]], [value * 1e-12 for value in entry["loads_pf"]],
                          float(entry["drive_ohms"]), float(entry["weakest_ohms"]))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"grid of {name} in the cell descriptions cannot be read: {error}")


THREE_STATE_SECTIONS = {delay.ENABLE: "enable_grid", delay.DISABLE: "disable_grid"}
THREE_STATE_TABLES = {delay.ENABLE: ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                      delay.DISABLE: ("cell_rise", "cell_fall")}


def three_state_grid_of(table, name, cell=None):
    """{enable or disable: (grid, worst)} of a cell's three-state tables: the grid that refine committed for each
    kind and the worst point between grid points of each table at each refine corner; None where refine
    committed none. With the cell, the pins that each worst table names are checked against it."""
    found = {}
    for kind, section in THREE_STATE_SECTIONS.items():
        entry = table.get(section, {}).get(name)
        if entry is None:
            continue
        where = f"[{section}.{name}] in the cell descriptions"
        try:
            grid = delay.Grid([value * 1e-9 for value in entry["slews_ns"]],
                              [value * 1e-12 for value in entry["loads_pf"]],
                              float(entry["drive_ohms"]), float(entry["weakest_ohms"]))
            worst = [{"table": str(item["table"]), "corner": str(item["corner"]), "slew": item["slew_ns"] * 1e-9,
                      "load": item["load_pf"] * 1e-12, "measured": item["measured_ps"] * 1e-12,
                      "interpolated": item["interpolated_ps"] * 1e-12} for item in entry["worst"]]
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{where} cannot be read: {error}")
        for item in worst:
            parts = item["table"].split()
            if len(parts) != 4 or parts[0] != kind or parts[3] not in THREE_STATE_TABLES[kind]:
                raise InputError(f"{where}: worst table {item['table']!r} is not '{kind} PIN OUTPUT TABLE' with "
                                 f"TABLE one of {', '.join(THREE_STATE_TABLES[kind])}")
            if cell is not None and (parts[1] not in cell.inputs or parts[2] not in cell.outputs):
                raise InputError(f"{where}: worst table {item['table']!r} names pins that {name} does not have")
            if not all(math.isfinite(item[key]) for key in ("slew", "load", "measured", "interpolated")):
                raise InputError(f"{where}: worst table {item['table']!r} holds a value that is not finite")
        found[kind] = (grid, worst)
    return found or None


CONSTRAINT_POINTS = 5
TWO_AXIS_KINDS    = (constraints.SETUP, constraints.HOLD, constraints.RECOVERY, constraints.REMOVAL)
CONSTRAINT_KINDS  = {"all": (constraints.SETUP, constraints.HOLD, constraints.RECOVERY, constraints.REMOVAL,
                             constraints.PULSE),
                     "pulse": (constraints.PULSE,), "none": ()}


def constraint_grid_of(kit, table, name):
    """(clock slews, data slews) in seconds of a flip-flop's constraint tables: the committed ones, or five
    by five between the kit's least and greatest slews."""
    entry = table.get("constraint_grid", {}).get(name)
    if entry is None:
        settings = kit.grid
        low, high = settings["slew_min_ns"] * 1e-9, settings["slew_max_ns"] * 1e-9
        slews = [low * (high / low) ** (number / (CONSTRAINT_POINTS - 1)) for number in range(CONSTRAINT_POINTS)]
        return slews, list(slews)
    try:
        clock = [float(value) * 1e-9 for value in entry["clock_slews_ns"]]
        data = [float(value) * 1e-9 for value in entry["data_slews_ns"]]
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"constraint grid of {name} in the cell descriptions cannot be read: {error}")
    for axis in (clock, data):
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise InputError(f"constraint grid of {name} in the cell descriptions: {axis} is not two or more "
                             f"increasing slews")
    return clock, data


def constraint_worst_of(table, name):
    """[{key, corner, clock, data, measured, interpolated}] of the worst edge midpoint of each constraint table at
    each refine corner, and [{key, table, reason}] of each table that refine could not search, as refine
    committed them; empty where nothing was committed."""
    entry = table.get("constraint_grid", {}).get(name)
    if entry is None:
        return []
    where = f"[constraint_grid.{name}] in the cell descriptions"
    found = []
    try:
        for item in entry.get("worst", []):
            parts = str(item["table"]).split()
            if len(parts) not in (3, 4) or parts[0] not in (constraints.SETUP, constraints.HOLD, constraints.RECOVERY,
                                                             constraints.REMOVAL) \
                    or parts[2] not in ("rise", "fall") or (len(parts) == 4 and parts[3] not in ("bit0", "bit1")):
                raise InputError(f"{where}: worst table {item['table']!r} is not 'KIND PIN EDGE' or 'KIND PIN EDGE "
                                 f"bitN' with KIND setup, hold, recovery or removal")
            key = (parts[0], parts[1], parts[2], int(parts[3][3]) if len(parts) == 4 else None)
            found.append({"key": key, "table": str(item["table"]), "corner": str(item["corner"]),
                          "clock": float(item["clock_ns"]) * 1e-9, "data": float(item["data_ns"]) * 1e-9,
                          "measured": float(item["measured_ps"]) * 1e-12,
                          "interpolated": float(item["interpolated_ps"]) * 1e-12})
        for item in entry.get("failed", []):
            parts = str(item["table"]).split()
            if len(parts) not in (3, 4) or parts[2] not in ("rise", "fall"):
                raise InputError(f"{where}: failed table {item['table']!r} is not 'KIND PIN EDGE' or 'KIND PIN EDGE "
                                 f"bitN'")
            key = (parts[0], parts[1], parts[2], int(parts[3][3]) if len(parts) == 4 else None)
            found.append({"key": key, "table": str(item["table"]), "reason": str(item["reason"])})
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{where} cannot be read: {error}")
    for item in found:
        if "reason" in item:
            continue
        if not all(math.isfinite(item[field]) for field in ("clock", "data", "measured", "interpolated")):
            raise InputError(f"{where}: worst table {item['table']!r} holds a value that is not finite")
    return found


def constraint_misses(plan, name):
    """{table key: reason} of the constraint tables whose worst edge midpoint, as refine committed it at this
    corner (at every refine corner where it did not visit this one), misses 5 % or 2 ps."""
    worst = [item for item in plan.constraint_worst.get(name, []) if "reason" not in item]
    here = [item for item in worst if item["corner"] == plan.corner.name] or worst
    found = {item["key"]: f"left out: {item['table']} could not be judged between grid points by instateleak refine "
                          f"--constraints-only: {item['reason']}"
             for item in plan.constraint_worst.get(name, []) if "reason" in item}
    for item in here:
        if refine.accuracy_excess(item["measured"], item["interpolated"]) <= 1 + 1e-9:
            continue
        error = abs(item["measured"] - item["interpolated"])
        found.setdefault(item["key"], (
            f"left out: {item['table']} misses 5 % or 2 ps between grid points: {item['measured'] * 1e12:.2f} ps "
            f"searched against {item['interpolated'] * 1e12:.2f} ps interpolated ({error * 1e12:.2f} ps, "
            f"{100 * error / max(abs(item['measured']), 1e-15):.2f} %) at clock {item['clock'] * 1e12:.4g} ps and "
            f"data {item['data'] * 1e12:.4g} ps, {item['corner']} (instateleak refine --constraints-only)"))
    return found


def shape_of(grid):
    return [len(grid.slews), len(grid.loads)] if grid else None


def shapes_of(table):
    return sorted({(len(entry["slews_ns"]), len(entry["loads_pf"]))
                   for section in ("grid",) + tuple(THREE_STATE_SECTIONS.values())
                   for entry in table.get(section, {}).values()})


def static_refusal(cell, description):
    """Why the states of a cell cannot be found, or None."""
    if cell.unsupported:
        return cell.unsupported
    if "latch" in description:
        return "latches are not built yet"
    if "ff" in description:
        return None
    if cell.feedback:
        try:
            file = f"cells/{kits.for_cell(cell.name).name}.toml"
        except InputError:
            file = "the cell descriptions"
        return ("the netlist holds a feedback loop and the cell descriptions give it no ff or latch entry, "
                f"so its states cannot be found from a truth table; a flip-flop needs ff and storage in its entry "
                f"of {file}")
    return None


def unbuilt_kind(cell, description):
    return static_refusal(cell, description)


def with_flop(cell, description):
    """The cell with the ff group and storage nodes of its descriptions."""
    group = description.get("ff")
    if not group:
        return cell
    storage = {node: text.partition(" when ") for node, text in description.get("storage", {}).items()}
    stored = next((polarity.strip().lstrip("!") for polarity, _, _ in storage.values()), "Q")
    try:
        flop = logic.Flop(group["clocked_on"], stored, group["next_state"], group.get("clear", ""),
                          group.get("preset", ""),
                          tuple((node, 0 if polarity.strip().startswith("!") else 1, condition.strip())
                                for node, (polarity, _, condition) in storage.items()))
        for text in (flop.next_state, flop.clear, flop.preset) + tuple(entry[2] for entry in flop.storage):
            if text:
                logic.truth(text, cell.inputs)
        if {polarity.strip().lstrip("!") for polarity, _, _ in storage.values()} != {stored}:
            raise logic.ExpressionError(f"storage nodes must each follow {stored} or !{stored}")
    except (KeyError, logic.ExpressionError) as error:
        raise InputError(f"ff group of {cell.name} in the cell descriptions: {error}")
    missing = [node for node, _, _ in flop.storage if node not in cell.internal]
    if flop.clock not in cell.inputs or stored not in cell.outputs or missing or not flop.storage:
        raise InputError(f"ff group of {cell.name}: clock {flop.clock}, stored bit {stored} and storage nodes "
                         f"{', '.join(node for node, _, _ in flop.storage) or 'none'} must be the cell's "
                         f"({', '.join(missing) or 'all found'} missing)")
    cell.flop = flop
    return cell


def with_three_state(cell, description):
    """The cell with the three_state condition of its descriptions on every output."""
    condition = description.get("three_state")
    if condition:
        try:
            logic.truth(condition, cell.inputs)
        except logic.ExpressionError as error:
            raise InputError(f"three_state of {cell.name} in the cell descriptions: {error}")
        cell.three_state = {pin: condition for pin in cell.outputs}
    return cell


def plan(kit_name, process, temp, cell_list, out, vdd=None, described=None, constraint_kinds=None):
    kit = kits.load(kit_name)
    kit.check_files()
    corner = kit.corner(process, temp, vdd)
    names = kits.read_cell_list(cell_list)
    table = descriptions(kit, described)
    cells, left_out, grids, constraint_grids, three_state_grids, constraint_worst = [], {}, {}, {}, {}, {}
    left_edges = {}
    constraint_committed = set()
    for name in names:
        cell = with_flop(with_three_state(netlist.read(kit, name), table.get(name, {})), table.get(name, {}))
        kits.area(kit, name)
        reason = unbuilt_kind(cell, table.get(name, {})) or table.get(name, {}).get("left_out", {}).get(corner.name)
        if reason:
            left_out[name] = reason
            continue
        grids[name] = grid_of(table, name)
        if cell.three_state and three_state_grid_of(table, name, cell):
            three_state_grids[name] = three_state_grid_of(table, name, cell)
        left_edges[name] = described_left_out(table, name, corner.name)
        for kind, pin, output, edge in left_edges[name]:
            if pin not in cell.inputs or output not in cell.three_state:
                raise InputError(f"[{name}] in the cell descriptions leaves out {kind} {pin} {output} {edge}, but "
                                 f"{pin} is not an input or {output} not a three-state output of the cell")
        if cell.flop:
            constraint_grids[name] = constraint_grid_of(kit, table, name)
            constraint_worst[name] = constraint_worst_of(table, name)
            if name in table.get("constraint_grid", {}):
                constraint_committed.add(name)
        cells.append(cell)
    out = Path(out)
    record = out / "run.json"
    header = headers.read(kit, corner)
    if record.is_file():
        earlier = json.loads(record.read_text())
        now = {"kit": kit.name, "corner": corner_record(corner), "header_from": str(header.source)}
        if any(earlier.get(key) != value for key, value in now.items()):
            raise InputError(f"{out} holds {earlier.get('kit')} at {earlier.get('corner')}, "
                             f"not {kit.name} at {now['corner']}")
    return Plan(kit, corner, cells, left_out, header, out, grids, shapes_of(table), constraint_grids,
                constraint_worst=constraint_worst, constraint_committed=constraint_committed,
                three_state_grids=three_state_grids, described_left_out=left_edges,
                constraint_kinds=CONSTRAINT_KINDS["all"] if constraint_kinds is None else constraint_kinds)


def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "section": corner.section,
            "vdd": corner.vdd, "temp": corner.temp}


# ------------------------------------------------------------------
# simulation and reduction
# ------------------------------------------------------------------

USAGE_KEYS = ("load_seconds", "analysis_seconds", "transient_seconds", "time_points", "rejected_points")


def account(plan, decks, results):
    for made, result in zip(decks, results):
        if not isinstance(result, spice.DeckError):
            entry = {"deck": made.name, "cpu_seconds": result.get("cpu_seconds", 0.0),
                     "transients": made.text.count("\ntran "), "model_loads": 1}
            entry.update({key: result[key] for key in USAGE_KEYS if key in result})
            plan.usage.append(entry)


def delay_decks(plan, timed, jobs):
    """(cell name, deck, keys) of every delay deck, a cell's points split where its deck would outlast the
    others: no deck is given much more than the run's share of one worker."""
    costs = {name: sum(delay.cost(key) for key in keys) for name, _, keys in timed}
    budget = sum(costs.values()) / max(jobs or os.cpu_count() or 1, 1)
    decks = []
    for name, points, keys in timed:
        cell = next(cell for cell in plan.cells if cell.name == name)
        runs = delay.parts(keys, budget)
        for number, run in enumerate(runs, 1):
            family = "delay" if len(runs) == 1 else f"delay-{number}of{len(runs)}"
            decks += [(name, made, part_keys) for made, part_keys in
                      delay.decks(plan.kit, cell, plan.corner, plan.header, [key[0] for key in run],
                                  plan.grids[name], name=family)]
    return decks


def measure(plan, jobs=None, cache=None, progress=None):
    kit, corner = plan.kit, plan.corner
    work = plan.out / "work"
    decks, shares = [], []
    for cell in plan.cells:
        parts = leakage.decks(kit, cell, corner)
        decks += [made for made, _ in parts] + [capacitance.deck(kit, cell, corner, plan.header.thresholds)]
        shares.append([states for _, states in parts])
    if progress:
        progress.expect(len(decks) + sum(1 for cell in plan.cells if plan.grids[cell.name] is not None))
    results = spice.run(decks, work, cache, jobs, keep_going=True, progress=progress)
    account(plan, decks, results)

    static, left_out = {}, dict(plan.left_out)
    position = 0
    for cell, groups in zip(plan.cells, shares):
        own = results[position:position + len(groups) + 1]
        position += len(groups) + 1
        try:
            found = leakage.combined(kit, cell, corner, [(spice.raised(result), states)
                                                         for result, states in zip(own, groups)])
            pins = capacitance.reduce(kit, cell, corner, spice.raised(own[-1]))
        except spice.DeckError as error:
            left_out[cell.name] = f"deck failed: {error}"
            continue
        if found.faults:
            left_out[cell.name] = "settle check failed: " + "; ".join(found.faults)
            continue
        static[cell.name] = (cell, found, pins)

    for name in [name for name in static if plan.grids[name] is None]:
        left_out[name] = "no committed grid in the cell descriptions; run instateleak refine"
        del static[name]
    arcs_of = chosen_arcs(plan, static, work, cache, jobs, left_out)

    timed = []
    for name, (cell, found, pins) in static.items():
        if name not in arcs_of:
            continue
        points = points_of(plan, name, arcs_of[name])
        _, keys = delay.point_rows(cell, corner, plan.header, points, plan.grids[name])
        timed.append((name, points, keys))
    parted = delay_decks(plan, timed, jobs)

    # input edges that move no output, whose energy goes on the input pin itself
    quiet = {}
    for name, (cell, found, pins) in static.items():
        if name in arcs_of:
            edges = input_power.quiet_edges(cell, outputs_of(cell, found))
            points = input_power.points_of(edges, plan.grids[name], outputs_of(cell, found))
            quiet[name] = edges
            parted += [(name, made, keys) for made, keys in
                       input_power.decks(kit, cell, corner, plan.header, points, plan.grids[name],
                                         outputs_of(cell, found))]
    if progress:
        progress.expect(len(parted) - sum(1 for cell in plan.cells if plan.grids[cell.name] is not None))

    # A flip-flop's searches step one deck at a time, so they run beside the delay decks, one thread a
    # flip-flop, rather than leave workers idle at the end of the run.
    flops = [cell for cell in plan.cells if cell.name in static and cell.name in arcs_of
             and cell.name in plan.constraint_grids and plan.constraint_kinds]
    pool = ThreadPoolExecutor(max_workers=max(1, len(flops)))
    futures = {cell.name: pool.submit(constraint_tables, plan, cell, work, cache, progress, jobs or 1)
               for cell in flops}
    try:
        results = spice.run([made for _, made, _ in parted], work, cache, jobs, keep_going=True, progress=progress)
    finally:
        pool.shutdown(wait=True)
    account(plan, [made for _, made, _ in parted], results)

    measured, energies, failed = {}, {}, {}
    for (name, made, keys), result in zip(parted, results):
        cell, found, pins = static[name]
        try:
            if keys and isinstance(keys[0][0], input_power.Point):
                energies.setdefault(name, {}).update(input_power.reduce(
                    kit, cell, corner, plan.header, spice.raised(result), keys, power_of(plan, cell, found),
                    outputs_of(cell, found)))
                continue
            measured.setdefault(name, {}).update(delay.reduce(kit, cell, corner, plan.header, spice.raised(result),
                                                              keys, power_of(plan, cell, found),
                                                              outputs_of(cell, found), plan.grids[name].loads[0]))
        except spice.DeckError as error:
            failed.setdefault(name, f"deck failed: {error}")

    built = {}
    for name, points, _ in timed:
        if name in failed:
            left_out[name] = failed[name]
            continue
        cell, found, pins = static[name]
        tables = tabulated(plan, name, measured[name], arcs_of[name])
        dropped = missed_between_points(plan, name)
        # an edge that the descriptions leave out keeps its energy, which is not in dispute
        untimed = {(kind, pin, output, edge): [(f"{kind} {pin} to {output} {table}", reason)
                                               for table in edge_tables(kind, edge)]
                   for (kind, pin, output, edge), reason in plan.described_left_out.get(name, {}).items()}
        plan.tables_left_out[name] = {table: reason for reasons in [*dropped.values(), *untimed.values()]
                                      for table, reason in reasons}
        if three_state_not_judged(plan, name):
            plan.not_judged[name] = three_state_not_judged(plan, name)
        tables = {(arc, edge): table for (arc, edge), table in tables.items()
                  if (arc.kind, arc.pin, arc.output, edge) not in dropped}
        plan.input_power[name] = input_power.groups(energies.get(name, {}), quiet.get(name, []), plan.grids[name])
        built[name] = (found, pins, tables)

    for name, future in futures.items():
        if name not in built:
            continue
        try:
            plan.constraints[name] = future.result()
        except spice.DeckError as error:
            left_out[name] = f"deck failed: {error}"
            del built[name]
    return built, left_out


# ------------------------------------------------------------------
# three-state tables on their own grid
# ------------------------------------------------------------------

THREE_STATE_KINDS = (delay.ENABLE, delay.DISABLE)


def three_state_grid(plan, name, kind):
    """The grid of a cell's enable or disable tables: refine's own, or the cell's where refine committed none."""
    entry = (plan.three_state_grids.get(name) or {}).get(kind)
    return entry[0] if entry else plan.grids[name]


def split_arcs(arc_list):
    """(other arcs, {enable or disable: arcs})."""
    return ([arc for arc in arc_list if arc.kind not in THREE_STATE_KINDS],
            {kind: [arc for arc in arc_list if arc.kind == kind] for kind in THREE_STATE_KINDS})


def points_of(plan, name, arc_list):
    others, three_state = split_arcs(arc_list)
    points = delay.grid_points(others, plan.grids[name])
    for kind, arcs in three_state.items():
        points += delay.grid_points(arcs, three_state_grid(plan, name, kind))
    return points


def tabulated(plan, name, measured, arc_list):
    others, three_state = split_arcs(arc_list)
    found = delay.tabulate(measured, others, plan.grids[name])
    for kind, arcs in three_state.items():
        found.update(delay.tabulate(measured, arcs, three_state_grid(plan, name, kind)))
    return found


def miss_reason(item):
    error = abs(item["measured"] - item["interpolated"])
    return (f"{item['table'].split()[3]} misses 5 % or 2 ps between grid points: {item['measured'] * 1e12:.2f} ps "
            f"simulated against {item['interpolated'] * 1e12:.2f} ps interpolated ({error * 1e12:.2f} ps, "
            f"{100 * error / abs(item['measured']):.2f} %) at {item['slew'] * 1e12:.4g} ps and "
            f"{item['load'] * 1e15:.4g} fF, {item['corner']} (instateleak refine)")


def described_left_out(table, name, corner_name):
    """{(kind, pin, output, edge): reason} of the three-state edges that the cell descriptions leave out at this
    corner."""
    edges = table.get(name, {}).get("tables_left_out", {}).get(corner_name, {})
    return {tuple(edge.split()): reason for edge, reason in edges.items()}


def edge_tables(kind, edge):
    """Liberty tables of one three-state edge."""
    return [name for name in THREE_STATE_TABLES[kind] if name.startswith(("cell_" + edge, edge + "_"))]


def missed_between_points(plan, name):
    """{(kind, pin, output, edge): [(Liberty table, reason)]} of the three-state tables whose worst point between
    grid points, as refine committed it at this corner, misses 5 % or 2 ps. At a corner that refine did not
    visit, a table that missed at any refine corner is left out, and the others are kept unjudged
    (three_state_not_judged)."""
    entries = plan.three_state_grids.get(name)
    if not entries:
        return {}
    worst = [item for _, items in entries.values() for item in items]
    here = [item for item in worst if item["corner"] == plan.corner.name] or worst
    found = {}
    for item in here:
        if refine.accuracy_excess(item["measured"], item["interpolated"]) <= 1 + 1e-9:
            continue
        kind, pin, output, table = item["table"].split()
        edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
        found.setdefault((kind, pin, output, edge), []).append((f"{kind} {pin} to {output} {table}",
                                                                miss_reason(item)))
    return found


def three_state_not_judged(plan, name):
    """Why a cell's kept three-state tables have no judgement between grid points at this corner, or ''."""
    entries = plan.three_state_grids.get(name)
    if not entries:
        return ""
    visited = sorted({item["corner"] for _, items in entries.values() for item in items})
    if plan.corner.name in visited:
        return ""
    return (f"its enable and disable tables are not judged between grid points at {plan.corner.name}, which "
            f"instateleak refine did not visit ({', '.join(visited) or 'no corner'}), so make check cannot pass here")


def power_of(plan, cell, found):
    """levels -> power that the state draws from the supply and bias pins; a flip-flop's levels name Q too."""
    kit = plan.kit
    levels = {supply["pin"]: kit.level(supply, plan.corner.vdd) for supply in kit.supplies}
    power = {row.state.values: sum(levels[pin] * row.currents[pin] for pin in kit.supply_pins) for row in found.states}
    named = cell.inputs + ([cell.flop.stored] if cell.flop else [])
    return lambda levels: power[tuple((pin, levels[pin]) for pin in named)]


def chosen_arcs(plan, static, work, cache, jobs, left_out):
    """{cell: arcs to tabulate}: a flip-flop's clock and clear arcs of several side states are first scanned at
    the corners of its grid and only the slowest is kept."""
    chosen, scans = {}, []
    for name, (cell, found, _) in static.items():
        arcs = every_arc(cell, found)
        points = delay.scan_points(arcs, plan.grids[name])
        if not points:
            chosen[name] = arcs
            continue
        scans += [(name, arcs, made, keys) for made, keys in delay.decks(plan.kit, cell, plan.corner, plan.header,
                                                                         points, plan.grids[name], name="scan")]
    results = spice.run([made for _, _, made, _ in scans], work, cache, jobs, keep_going=True)
    account(plan, [made for _, _, made, _ in scans], results)
    scanned = {}
    for (name, arcs, _, keys), result in zip(scans, results):
        cell, found, _ = static[name]
        try:
            scanned.setdefault(name, (arcs, {}))[1].update(
                delay.reduce(plan.kit, cell, plan.corner, plan.header, spice.raised(result), keys,
                             power_of(plan, cell, found), outputs_of(cell, found), plan.grids[name].loads[0]))
        except spice.DeckError as error:
            left_out[name] = f"deck failed: {error}"
    for name, (arcs, found) in scanned.items():
        if name not in left_out:
            chosen[name] = delay.representatives(arcs, found)
    return chosen


def constraint_tables(plan, cell, work, cache, progress=None, jobs=1):
    """(values, failed) of a flip-flop's constraint tables, a search step in up to `jobs` decks, and one progress
    line a step."""
    clock_slews, data_slews = plan.constraint_grids[cell.name]

    def runner(decks):
        results = spice.run(decks, work, cache, jobs, keep_going=True)
        account(plan, decks, results)
        return results
    missed = constraint_misses(plan, cell.name)
    tables = {key: points for key, points in constraints.points_of(cell, clock_slews, data_slews).items()
              if key[0] in plan.constraint_kinds and key[0] != constraints.PULSE and key not in missed}
    # a pulse width starts from five slews of its own and is refined on its axis below, because the refined
    # grid of setup and hold already holds twelve clock slews, which would leave no room for the pulse's bend
    starting = constraint_grid_of(plan.kit, {}, cell.name)
    tables.update({key: points for key, points in constraints.points_of(cell, *starting).items()
                   if key[0] == constraints.PULSE and key[0] in plan.constraint_kinds})
    values, failed = constraints.tabulate(plan.kit, cell, plan.corner, plan.header, tables, runner, progress,
                                          jobs=jobs)
    failed.update({key: reason for key, reason in missed.items() if key[0] in plan.constraint_kinds})
    pulses = constraints.refine_pulses(plan.kit, cell, plan.corner, plan.header, tables, values, failed, runner,
                                       progress=progress)
    return values, failed, pulses


def constraint_groups(plan, cell):
    """Liberty groups of a flip-flop's constraint tables that were found, rise and fall of a pin together."""
    if cell.name not in plan.constraints:
        return []
    values, failed, pulses = plan.constraints[cell.name]
    clock_slews, data_slews = plan.constraint_grids[cell.name]
    merged = {}
    for (kind, pin, edge, _), table in values.items():
        if kind != constraints.PULSE:
            merged.setdefault((kind, pin, edge), []).append(table)
    paired = {}
    for (kind, pin, edge), tables in merged.items():
        if any(key[:3] == (kind, pin, edge) for key in failed):
            continue
        paired.setdefault((kind, pin), {})[edge] = [[max(values) for values in zip(*rows)] for rows in zip(*tables)]
    groups = [writer.ConstraintGroup(pin, cell.flop.clock, constraints.LIBERTY[kind], clock_slews, data_slews,
                                     edges.get("rise"), edges.get("fall"))
              for (kind, pin), edges in sorted(paired.items())]
    for pin, (index, curves) in sorted(pulses.items()):
        by_edge = {}
        for (edge, _), curve in curves.items():
            by_edge.setdefault(edge, []).append(curve)
        rise, fall = [[max(values) for values in zip(*by_edge[edge])] if edge in by_edge else None
                      for edge in ("rise", "fall")]
        groups.append(writer.ConstraintGroup(pin, pin, constraints.LIBERTY[constraints.PULSE], index, None, rise, fall))
    return groups


def every_arc(cell, found):
    return delay.every_arc(cell, found.bits, found.functions)


def outputs_of(cell, found):
    """levels of the inputs (and a flip-flop's stored bit) -> {output: bit}, for the loads that an edge
    charges."""
    if cell.flop:
        def stored_levels(levels):
            bit = levels[cell.flop.stored]
            return {pin: bit if function == "IQ" else 1 - bit for pin, function in found.functions.items()}
        return stored_levels

    def levels_of(levels):
        index = delay.index_of(cell.inputs, levels)
        return {pin: found.bits[pin][index] for pin in cell.outputs}
    return levels_of


def timing_groups(tables, three_state_grids=None, partial=(), untimed=()):
    """Combinational groups per side state, with the slowest as an unconditional group where a unate pin has
    several; a non-unate pin keeps only its conditional groups, one sense each. Enable and disable arcs take
    their rise and fall tables from the side states that drive each level, on the grid of their kind where
    three_state_grids ({kind: grid}) gives one; partial names the (kind, pin, output) of those whose other edge
    was left out, and untimed the (kind, pin, output, edge) whose delay and transition are left out and whose
    energy is kept."""
    combinational = {key: table for key, table in tables.items() if key[0].kind == delay.COMBINATIONAL}
    grouped = delay.grouped(combinational)
    arcs_of = {}
    for arc, _ in combinational:
        arcs_of.setdefault((arc.pin, arc.output), set()).add(arc)
    groups = []
    for (pin, output, sense, edge), members in sorted(grouped.items(), key=lambda item: item[0]):
        if edge != "rise":
            continue
        falls = grouped[pin, output, sense, "fall"]
        pair = arcs_of[pin, output]
        unate = len({arc.sense for arc in pair}) == 1
        for rise in members:
            fall = next(table for table in falls if table.arc == rise.arc)
            single = len(pair) == 1
            groups.append(writer.TimingGroup(pin, output, sense, "" if single else rise.arc.when,
                                             "" if single else rise.arc.sdf_cond, rise, fall))
        if len(members) > 1 and unate:
            groups.append(writer.TimingGroup(pin, output, sense, "", "", delay.slowest(members), delay.slowest(falls)))

    for kind in (delay.ENABLE, delay.DISABLE, delay.CLOCK, delay.CLEAR):
        sides = {}
        for (arc, edge), table in tables.items():
            if arc.kind == kind:
                sides.setdefault((arc.pin, arc.output, arc.sense), {}).setdefault(edge, []).append(table)
        for (pin, output, sense), edges in sorted(sides.items()):
            # a clear drives its output to one level only
            if set(edges) != {"rise", "fall"} and kind != delay.CLEAR and (kind, pin, output) not in partial:
                raise ValueError(f"{kind} arc of {pin} to {output} drives only to {', '.join(edges)}")
            # OpenSTA builds only the falling arc of a clear group, so an output that the clear drives high (Q_N)
            # takes a preset group, as the kits write it
            timing_type = "preset" if kind == delay.CLEAR and set(edges) == {"rise"} else kind
            groups.append(writer.TimingGroup(pin, output, sense, "", "",
                                             delay.slowest(edges["rise"]) if "rise" in edges else None,
                                             delay.slowest(edges["fall"]) if "fall" in edges else None, timing_type,
                                             (three_state_grids or {}).get(kind),
                                             tuple(edge for edge in ("rise", "fall")
                                                   if (kind, pin, output, edge) in untimed)))
    return groups


def model(plan, cell, found, pins, tables):
    kit = plan.kit
    states = [writer.LeakageState(row.state.when, row.power, {pin: row.currents[pin] for pin in kit.supply_pins})
              for row in found.states]
    return writer.CellModel(
        name=cell.name, area=kits.area(kit, cell.name),
        supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs={pin: pins[pin] for pin in cell.inputs}, outputs=found.functions, states=states,
        timing=timing_groups(tables, {kind: three_state_grid(plan, cell.name, kind) for kind in THREE_STATE_KINDS},
                             {tuple(key[:3]) for key in missed_between_points(plan, cell.name)},
                             plan.described_left_out.get(cell.name, {})),
        grid=plan.grids[cell.name], three_state=cell.three_state,
        floating={pin: pins[pin] for pin in cell.three_state}, flop=cell.flop,
        constraints=constraint_groups(plan, cell), input_power=plan.input_power.get(cell.name, []))


# ------------------------------------------------------------------
# writing
# ------------------------------------------------------------------

def held_levels(plan, row):
    """Output levels of a state, a floating output at the rail it was held at for the written power."""
    rails = dict(leakage.rails(plan.kit, plan.corner, row.floating))
    return {pin: rails[row.rail] if pin in row.floating else volts for pin, volts in row.outputs.items()}


def record(plan, built, left_out):
    path = plan.out / "run.json"
    data = json.loads(path.read_text()) if path.is_file() else {}
    data.update({
        "kit": plan.kit.name,
        "corner": corner_record(plan.corner),
        "library": writer.library_name(plan.kit, plan.corner),
        "header_from": str(plan.header.source),
        "decks": plan.usage,
    })
    cells = data.setdefault("cells", {})
    left = data.setdefault("left_out", {})
    for name, (found, pins, _) in built.items():
        cell = next(cell for cell in plan.cells if cell.name == name)
        left.pop(name, None)
        cells[name] = {
            "functions": found.functions,
            "states": [{"when": row.state.when, "power_w": row.power, "power_fine_w": row.power_fine,
                        "currents_a": row.currents, "outputs_v": held_levels(plan, row),
                        **({"floating": list(row.floating), "held_at": row.rail} if row.floating else {})}
                       for row in found.states],
            **({"three_state": cell.three_state} if cell.three_state else {}),
            "capacitance_f": {pin: {"rise": value.rise, "fall": value.fall, "rise_side": value.rise_side,
                                    "fall_side": value.fall_side} for pin, value in pins.items()},
            "grid_shape": shape_of(plan.grids[name]),
            **({f"{kind}_grid_shape": shape_of(three_state_grid(plan, name, kind)) for kind in THREE_STATE_KINDS}
               if cell.three_state else {}),
            **({"three_state_not_judged": plan.not_judged[name]} if name in plan.not_judged else {}),
            "tables_left_out": plan.tables_left_out.get(name, {}),
            "input_power_groups": len(plan.input_power.get(name, [])),
            **({"input_power_length": len(plan.grids[name].slews)} if plan.input_power.get(name) else {}),
        }
        if name in plan.constraints:
            values, failed, pulses = plan.constraints[name]
            cells[name]["pulse_slews_ns"] = {pin: [value * 1e9 for value in index] for pin, (index, _) in pulses.items()}
            cells[name]["constraint_slews_ns"] = [[value * 1e9 for value in axis] for axis in plan.constraint_grids[name]]
            cells[name]["constraints_left_out"] = {" ".join(str(part) for part in key if part is not None): reason
                                                   for key, reason in sorted(failed.items(), key=str)}
            cells[name]["constraint_kinds"] = list(plan.constraint_kinds)
            if name not in plan.constraint_committed and any(kind in TWO_AXIS_KINDS for kind in plan.constraint_kinds):
                cells[name]["constraints_not_judged"] = (
                    f"no [constraint_grid.{name}] block in the cell descriptions, so its setup, hold, recovery and "
                    f"removal tables are on five by five with no judgement between grid points; run instateleak "
                    f"refine --constraints-only")
    for name, reason in left_out.items():
        cells.pop(name, None)
        left[name] = reason
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def write(plan, built, left_out):
    out = plan.out
    (out / "cells").mkdir(parents=True, exist_ok=True)
    data = record(plan, built, left_out)
    # Cells kept from an earlier run may use grids that the descriptions no longer hold.
    shapes = set(map(tuple, plan.shapes)) | {tuple(entry[key]) for entry in data["cells"].values()
                                             for key in ("grid_shape",) + tuple(f"{kind}_grid_shape" for kind in
                                                                                THREE_STATE_KINDS)
                                             if entry.get(key)}
    constraint_shapes = {tuple(len(axis) for axis in plan.constraint_grids[name]) for name in plan.constraints}
    constraint_shapes |= {tuple(len(axis) for axis in entry["constraint_slews_ns"]) for entry in data["cells"].values()
                          if entry.get("constraint_slews_ns")}
    # a refined pulse width has a one-axis template of its own length
    constraint_shapes |= {(len(index), len(index)) for entry in data["cells"].values()
                          for index in entry.get("pulse_slews_ns", {}).values()}
    lengths = {entry["input_power_length"] for entry in data["cells"].values() if entry.get("input_power_length")}
    head = writer.header_text(plan.header, plan.kit, plan.corner, sorted(shapes), sorted(constraint_shapes),
                              sorted(lengths))
    for name, (found, pins, tables) in built.items():
        cell = next(cell for cell in plan.cells if cell.name == name)
        text = writer.cell_text(model(plan, cell, found, pins, tables), plan.header)
        (out / "cells" / f"{name}.lib").write_text(writer.library_text(head, [text]))
    for name in left_out:
        (out / "cells" / f"{name}.lib").unlink(missing_ok=True)
    (out / "header.lib").write_text(head)
    (out / "library.txt").write_text(data["library"] + "\n")
    (out / "cells.txt").write_text("".join(f"{name}\n" for name in sorted(data["cells"])))
    shutil.copy(MERGE, out / "Makefile")
    done = subprocess.run(["make", "-s", "-C", str(out)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"make in {out} failed: {done.stderr.strip()}")
    library = out / f"{data['library']}.lib"
    missing = writer.missing_templates(library.read_text())
    if missing:
        raise RuntimeError(f"{library} uses templates it does not define: {', '.join(missing)}")
    return library, data
