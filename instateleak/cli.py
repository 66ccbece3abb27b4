# ------------------------------------------------------------------
# cli.py: the instateleak command
# ------------------------------------------------------------------
import argparse
import sys
import tempfile
from pathlib import Path

from . import kit as kits, netlist, spice
from .kit import InputError
from .text import table

CACHE = Path("build") / "cache"


def fail(message, code):
    print(f"instateleak: {message}", file=sys.stderr)
    return code


# ------------------------------------------------------------------
# states
# ------------------------------------------------------------------

def states_command(arguments):
    from .measure import leakage

    kit = kits.for_cell(arguments.cell)
    kit.check_files()
    cell = netlist.read(kit, arguments.cell)
    corner = kit.nominal_corner()
    cache = None if arguments.no_cache else CACHE
    with tempfile.TemporaryDirectory() as work:
        results = spice.run_one(leakage.deck(kit, cell, corner), work, cache)
    found = leakage.reduce(kit, cell, corner, results)

    pins = kit.supply_pins + cell.inputs
    headings = ["when"] + [f"{pin} (V)" for pin in cell.outputs] + [f"{pin} (pA)" for pin in pins] + ["power (pW)"]
    rows = [[row.state.when] + [f"{row.outputs[pin]:.4f}" for pin in cell.outputs]
            + [f"{row.currents[pin] * 1e12:.4f}" for pin in pins] + [f"{row.power * 1e12:.4f}"] for row in found.states]
    print(f"{cell.name} at {corner.name}: {len(found.states)} states, currents into the cell, "
          f"power from {', '.join(kit.supply_pins)}")
    print(table(headings, rows))
    for pin, function in found.functions.items():
        print(f"{pin} = {function}")
    for fault in found.faults:
        print(f"settle check: {fault}")
    return 1 if found.faults else 0


# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------

def run_command(arguments):
    from . import characterise

    plan = characterise.plan(arguments.kit, arguments.corner, arguments.temp, arguments.cells, arguments.out,
                             vdd=arguments.vdd, described=arguments.descriptions)
    cache = None if arguments.no_cache else CACHE
    built, left_out = characterise.measure(plan, arguments.jobs, cache)
    library, data = characterise.write(plan, built, left_out)
    print(f"{library}: {len(data['cells'])} cells at {plan.corner.name}")
    for name, reason in sorted(left_out.items()):
        print(f"left out {name}: {reason}")
    return 0


# ------------------------------------------------------------------
# refine
# ------------------------------------------------------------------

def refine_command(arguments):
    import joblib

    from . import characterise
    from .liberty import header as headers
    from .measure import refine

    kit = kits.load(arguments.kit)
    kit.check_files()
    corners = [kit.corner(entry["process"], entry["temp"]) for entry in kit.refine]
    if not corners:
        raise InputError(f"kit {kit.name} names no refine corner")
    table = characterise.descriptions(kit, arguments.descriptions)
    cells = []
    for name in kits.read_cell_list(arguments.cells):
        cell = netlist.read(kit, name)
        reason = characterise.unbuilt_kind(cell, table.get(name, {}))
        if reason:
            print(f"skipped {name}: {reason}")
        else:
            cells.append(cell)
    header_of = {corner.name: headers.read(kit, corner) for corner in corners}
    cache = None if arguments.no_cache else CACHE
    work = Path(arguments.work)

    def one(cell):
        return cell.name, refine.refine_cell(kit, cell, corners, header_of, work / cell.name, cache)
    found = joblib.Parallel(n_jobs=arguments.jobs or -1, prefer="threads")(joblib.delayed(one)(cell) for cell in cells)
    path = Path(arguments.descriptions) if arguments.descriptions else Path("cells") / f"{kit.name}.toml"
    generator = f"instateleak refine --kit {kit.name} --cells {arguments.cells}"
    refine.write(path, dict(found), generator)
    for name, (grid, missed) in found:
        print(f"{name}: {len(grid.slews)} slews by {len(grid.loads)} loads, drive {grid.drive:.4g} ohm"
              + (f", midpoints still miss, worst {refine.miss_text(missed)}" if missed else ""))
    return 0


# ------------------------------------------------------------------
# entry
# ------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="instateleak", description="per-state leakage and NLDM Liberty from ngspice")
    commands = top.add_subparsers(dest="command", required=True)

    states = commands.add_parser("states", help="every static state of a cell and its supply current")
    states.add_argument("cell")
    states.add_argument("--no-cache", action="store_true")
    states.set_defaults(handler=states_command)

    run = commands.add_parser("run", help="characterise a cell list at one corner")
    run.add_argument("--kit", required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--temp", required=True, type=float)
    run.add_argument("--vdd", type=float)
    run.add_argument("--cells", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--descriptions")
    run.add_argument("--jobs", type=int)
    run.add_argument("--no-cache", action="store_true")
    run.set_defaults(handler=run_command)

    refine = commands.add_parser("refine", help="table indices refined until midpoints interpolate")
    refine.add_argument("--kit", required=True)
    refine.add_argument("--cells", required=True)
    refine.add_argument("--descriptions")
    refine.add_argument("--work", default="build/refine")
    refine.add_argument("--jobs", type=int)
    refine.add_argument("--no-cache", action="store_true")
    refine.set_defaults(handler=refine_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except InputError as error:
        return fail(error, 2)
    except spice.DeckError as error:
        return fail(error, 1)


if __name__ == "__main__":
    sys.exit(main())
