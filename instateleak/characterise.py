# ------------------------------------------------------------------
# characterise.py: one corner of a cell list, from decks to Liberty
# ------------------------------------------------------------------
import json
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits, netlist, spice, states as logic
from .kit import InputError
from .liberty import header as headers, writer
from .measure import capacitance, leakage

MERGE = Path(__file__).resolve().parent.parent / "make" / "merge.mk"


@dataclass
class Plan:
    kit: object
    corner: object
    cells: list                   # netlist.Cell of the cells to build
    left_out: dict                # cell: reason, before simulation
    header: object
    out: Path


# ------------------------------------------------------------------
# checks before simulation
# ------------------------------------------------------------------

def descriptions(kit, path=None):
    path = Path(path) if path else Path("cells") / f"{kit.name}.toml"
    if not path.is_file():
        return {}
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"cell descriptions {path}: {error}")


def unbuilt_kind(cell, description):
    if "ff" in description or "latch" in description:
        return "sequential cells are not built yet"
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
    cells, left_out = [], {}
    for name in names:
        cell = netlist.read(kit, name)
        kits.area(kit, name)
        reason = unbuilt_kind(cell, table.get(name, {}))
        if reason:
            left_out[name] = reason
        else:
            cells.append(cell)
    out = Path(out)
    record = out / "run.json"
    if record.is_file():
        earlier = json.loads(record.read_text())
        if earlier.get("kit") != kit.name or earlier.get("corner", {}).get("name") != corner.name:
            raise InputError(f"{out} holds {earlier.get('kit')} at {earlier.get('corner', {}).get('name')}, "
                             f"not {kit.name} at {corner.name}")
    return Plan(kit, corner, cells, left_out, headers.read(kit, corner), out)


# ------------------------------------------------------------------
# simulation and reduction
# ------------------------------------------------------------------

def measure(plan, jobs=None, cache=None):
    kit, corner = plan.kit, plan.corner
    decks = []
    for cell in plan.cells:
        decks += [leakage.deck(kit, cell, corner), capacitance.deck(kit, cell, corner, plan.header.thresholds)]
    results = spice.run(decks, plan.out / "work", cache, jobs)

    built, left_out = {}, dict(plan.left_out)
    for number, cell in enumerate(plan.cells):
        found = leakage.reduce(kit, cell, corner, results[2 * number])
        pins = capacitance.reduce(kit, cell, corner, results[2 * number + 1])
        if found.faults:
            left_out[cell.name] = "settle check failed: " + "; ".join(found.faults)
            continue
        senses = {logic.unateness(found.bits[out], cell.inputs, pin) for out in cell.outputs for pin in cell.inputs}
        if "non_unate" in senses:
            left_out[cell.name] = "non-unate arcs are not built yet"
            continue
        built[cell.name] = (found, pins)
    return built, left_out


def model(plan, cell, found, pins):
    kit = plan.kit
    states = [writer.LeakageState(row.state.when, row.power, {pin: row.currents[pin] for pin in kit.supply_pins})
              for row in found.states]
    return writer.CellModel(
        name=cell.name, area=kits.area(kit, cell.name),
        supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs=pins, outputs=found.functions, states=states)


# ------------------------------------------------------------------
# writing
# ------------------------------------------------------------------

def record(plan, built, left_out):
    path = plan.out / "run.json"
    data = json.loads(path.read_text()) if path.is_file() else {}
    data.update({
        "kit": plan.kit.name,
        "corner": {"name": plan.corner.name, "process": plan.corner.process, "section": plan.corner.section,
                   "vdd": plan.corner.vdd, "temp": plan.corner.temp},
        "library": writer.library_name(plan.kit, plan.corner),
        "header_from": str(plan.header.source),
    })
    cells = data.setdefault("cells", {})
    left = data.setdefault("left_out", {})
    for name, (found, pins) in built.items():
        left.pop(name, None)
        cells[name] = {
            "functions": found.functions,
            "states": [{"when": row.state.when, "power_w": row.power, "power_fine_w": row.power_fine,
                        "currents_a": row.currents, "outputs_v": row.outputs} for row in found.states],
            "capacitance_f": {pin: {"rise": value.rise, "fall": value.fall, "rise_side": value.rise_side,
                                    "fall_side": value.fall_side} for pin, value in pins.items()},
        }
    for name, reason in left_out.items():
        cells.pop(name, None)
        left[name] = reason
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def write(plan, built, left_out):
    out = plan.out
    (out / "cells").mkdir(parents=True, exist_ok=True)
    head = writer.header_text(plan.header, plan.kit, plan.corner)
    for name, (found, pins) in built.items():
        cell = next(cell for cell in plan.cells if cell.name == name)
        text = writer.cell_text(model(plan, cell, found, pins), plan.header)
        (out / "cells" / f"{name}.lib").write_text(writer.library_text(head, [text]))
    for name in left_out:
        (out / "cells" / f"{name}.lib").unlink(missing_ok=True)
    data = record(plan, built, left_out)
    (out / "header.lib").write_text(head)
    (out / "library.txt").write_text(data["library"] + "\n")
    (out / "cells.txt").write_text("".join(f"{name}\n" for name in sorted(data["cells"])))
    shutil.copy(MERGE, out / "Makefile")
    done = subprocess.run(["make", "-s", "-C", str(out)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"make in {out} failed: {done.stderr.strip()}")
    return out / f"{data['library']}.lib", data
