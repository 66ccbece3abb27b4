# ------------------------------------------------------------------
# characterise.py: one corner of a cell list, from decks to Liberty
# ------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits, netlist, spice, states as logic
from .kit import InputError
from .liberty import header as headers, writer
from .measure import capacitance, delay, leakage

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
    usage: list = field(default_factory=list)


# ------------------------------------------------------------------
# checks before simulation
# ------------------------------------------------------------------

CELLS = Path(__file__).resolve().parent.parent / "cells"


def descriptions(kit, path=None):
    path = Path(path) if path else CELLS / f"{kit.name}.toml"
    if not path.is_file():
        raise InputError(f"cell descriptions {path} are missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"cell descriptions {path}: {error}")


def grid_of(table, name):
    entry = table.get("grid", {}).get(name)
    if entry is None:
        return None
    try:
        return delay.Grid([value * 1e-9 for value in entry["slews_ns"]], [value * 1e-12 for value in entry["loads_pf"]],
                          float(entry["drive_ohms"]), float(entry["weakest_ohms"]))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"grid of {name} in the cell descriptions cannot be read: {error}")


def shape_of(grid):
    return [len(grid.slews), len(grid.loads)] if grid else None


def shapes_of(table):
    return sorted({(len(entry["slews_ns"]), len(entry["loads_pf"])) for entry in table.get("grid", {}).values()})


def static_refusal(cell, description):
    """Why the states of a cell cannot be found from its truth table, or None."""
    if cell.unsupported:
        return cell.unsupported
    if "ff" in description or "latch" in description:
        return "sequential cells are not built yet"
    if cell.feedback:
        return ("the netlist holds a feedback loop and the cell descriptions give it no ff or latch entry, "
                "so its states cannot be found from a truth table")
    return None


def unbuilt_kind(cell, description):
    refusal = static_refusal(cell, description)
    if refusal:
        return refusal
    if "three_state" in description:
        return "three-state cells are not built yet"
    if len(cell.outputs) > 1:
        return "multi-output cells are not built yet"
    return None


def plan(kit_name, process, temp, cell_list, out, vdd=None, described=None):
    kit = kits.load(kit_name)
    kit.check_files()
    corner = kit.corner(process, temp, vdd)
    names = kits.read_cell_list(cell_list)
    table = descriptions(kit, described)
    cells, left_out, grids = [], {}, {}
    for name in names:
        cell = netlist.read(kit, name)
        kits.area(kit, name)
        reason = unbuilt_kind(cell, table.get(name, {}))
        if reason:
            left_out[name] = reason
            continue
        grids[name] = grid_of(table, name)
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
    return Plan(kit, corner, cells, left_out, header, out, grids, shapes_of(table))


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
            made, part_keys = delay.deck(plan.kit, cell, plan.corner, plan.header, [key[0] for key in run],
                                         plan.grids[name], name=family)
            decks.append((name, made, part_keys))
    return decks


def measure(plan, jobs=None, cache=None, progress=None):
    kit, corner = plan.kit, plan.corner
    work = plan.out / "work"
    decks = []
    for cell in plan.cells:
        decks += [leakage.deck(kit, cell, corner), capacitance.deck(kit, cell, corner, plan.header.thresholds)]
    if progress:
        progress.expect(len(decks) + sum(1 for cell in plan.cells if plan.grids[cell.name] is not None))
    results = spice.run(decks, work, cache, jobs, keep_going=True, progress=progress)
    account(plan, decks, results)

    static, left_out = {}, dict(plan.left_out)
    for number, cell in enumerate(plan.cells):
        try:
            found = leakage.reduce(kit, cell, corner, spice.raised(results[2 * number]))
            pins = capacitance.reduce(kit, cell, corner, spice.raised(results[2 * number + 1]))
        except spice.DeckError as error:
            left_out[cell.name] = f"deck failed: {error}"
            continue
        if found.faults:
            left_out[cell.name] = "settle check failed: " + "; ".join(found.faults)
            continue
        senses = {logic.unateness(found.bits[out], cell.inputs, pin) for out in cell.outputs for pin in cell.inputs}
        if "non_unate" in senses:
            left_out[cell.name] = "non-unate arcs are not built yet"
            continue
        static[cell.name] = (cell, found, pins)

    timed = []
    for name, (cell, found, pins) in static.items():
        if plan.grids[name] is None:
            left_out[name] = "no committed grid in the cell descriptions; run instateleak refine"
            continue
        arc_list = delay.arcs(cell, found.bits)
        points = delay.grid_points(arc_list, plan.grids[name])
        _, keys = delay.point_rows(cell, corner, plan.header, points, plan.grids[name])
        timed.append((name, points, keys))
    parted = delay_decks(plan, timed, jobs)
    if progress:
        progress.expect(len(parted) - sum(1 for cell in plan.cells if plan.grids[cell.name] is not None))
    results = spice.run([made for _, made, _ in parted], work, cache, jobs, keep_going=True, progress=progress)
    account(plan, [made for _, made, _ in parted], results)

    measured, failed = {}, {}
    for (name, _, keys), result in zip(parted, results):
        cell, found, pins = static[name]
        levels = {supply["pin"]: kit.level(supply, corner.vdd) for supply in kit.supplies}
        power = {row.state.values: sum(levels[pin] * row.currents[pin] for pin in kit.supply_pins)
                 for row in found.states}

        def leakage_of(levels, cell=cell, power=power):
            return power[tuple((pin, levels[pin]) for pin in cell.inputs)]
        try:
            measured.setdefault(name, {}).update(delay.reduce(kit, cell, corner, plan.header, spice.raised(result),
                                                              keys, leakage_of))
        except spice.DeckError as error:
            failed.setdefault(name, f"deck failed: {error}")

    built = {}
    for name, points, _ in timed:
        if name in failed:
            left_out[name] = failed[name]
            continue
        cell, found, pins = static[name]
        tables = delay.tabulate(measured[name], delay.arcs(cell, found.bits), plan.grids[name])
        built[name] = (found, pins, tables)
    return built, left_out


def timing_groups(tables):
    groups = []
    for (pin, output, sense, edge), members in sorted(delay.grouped(tables).items(), key=lambda item: item[0]):
        if edge != "rise":
            continue
        falls = delay.grouped(tables)[pin, output, sense, "fall"]
        for rise in members:
            fall = next(table for table in falls if table.arc == rise.arc)
            single = len(members) == 1
            groups.append(writer.TimingGroup(pin, output, sense, "" if single else rise.arc.when,
                                             "" if single else rise.arc.sdf_cond, rise, fall))
        if len(members) > 1:
            groups.append(writer.TimingGroup(pin, output, sense, "", "", delay.slowest(members), delay.slowest(falls)))
    return groups


def model(plan, cell, found, pins, tables):
    kit = plan.kit
    states = [writer.LeakageState(row.state.when, row.power, {pin: row.currents[pin] for pin in kit.supply_pins})
              for row in found.states]
    return writer.CellModel(
        name=cell.name, area=kits.area(kit, cell.name),
        supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs=pins, outputs=found.functions, states=states, timing=timing_groups(tables), grid=plan.grids[cell.name])


# ------------------------------------------------------------------
# writing
# ------------------------------------------------------------------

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
        left.pop(name, None)
        cells[name] = {
            "functions": found.functions,
            "states": [{"when": row.state.when, "power_w": row.power, "power_fine_w": row.power_fine,
                        "currents_a": row.currents, "outputs_v": row.outputs} for row in found.states],
            "capacitance_f": {pin: {"rise": value.rise, "fall": value.fall, "rise_side": value.rise_side,
                                    "fall_side": value.fall_side} for pin, value in pins.items()},
            "grid_shape": shape_of(plan.grids[name]),
        }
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
    shapes = set(map(tuple, plan.shapes)) | {tuple(entry["grid_shape"]) for entry in data["cells"].values()
                                             if entry.get("grid_shape")}
    head = writer.header_text(plan.header, plan.kit, plan.corner, sorted(shapes))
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
