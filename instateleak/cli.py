# ------------------------------------------------------------------
# cli.py: the instateleak command
# ------------------------------------------------------------------
import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import kit as kits, netlist, spice
from .kit import InputError
from .text import table

CACHE = Path("build") / "cache"
NO_CACHE = "simulate even where build/cache holds the deck (default: use the cache)"


def fail(message, code):
    print(f"instateleak: {message}", file=sys.stderr)
    return code


# ------------------------------------------------------------------
# states
# ------------------------------------------------------------------

def states_command(arguments):
    from . import characterise
    from .measure import leakage

    kit = kits.for_cell(arguments.cell)
    kit.check_files()
    described = characterise.descriptions(kit, arguments.descriptions).get(arguments.cell, {})
    cell = characterise.with_flop(characterise.with_three_state(netlist.read(kit, arguments.cell), described),
                                  described)
    refusal = characterise.static_refusal(cell, described)
    if refusal:
        raise InputError(f"{cell.name}: {refusal}")
    corner = kit.nominal_corner()
    cache = None if arguments.no_cache else CACHE
    with tempfile.TemporaryDirectory() as work:
        parts = [(spice.run_one(made, Path(work) / made.name, cache), group)
                 for made, group in leakage.decks(kit, cell, corner)]
    found = leakage.combined(kit, cell, corner, parts)

    pins = kit.supply_pins + cell.inputs
    headings = ["when"] + [f"{pin} (V)" for pin in cell.outputs] + [f"{pin} (pA)" for pin in pins] + ["power (pW)"]
    rows = [[row.state.when] + [f"Z, held at {row.rail}" if pin in row.floating else f"{row.outputs[pin]:.4f}"
                                for pin in cell.outputs]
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
                             vdd=arguments.vdd, described=arguments.descriptions,
                             constraint_kinds=characterise.CONSTRAINT_KINDS[arguments.constraints])
    cache = None if arguments.no_cache else CACHE
    progress = spice.Progress(quiet=arguments.quiet)
    built, left_out = characterise.measure(plan, arguments.jobs, cache, progress)
    library, data = characterise.write(plan, built, left_out)
    print(f"{library}: {len(data['cells'])} cells at {plan.corner.name}")
    for name, reason in sorted(left_out.items()):
        print(f"left out {name}: {reason}")
    return 0


# ------------------------------------------------------------------
# refine
# ------------------------------------------------------------------

def refine_command(arguments):
    from . import characterise
    from .liberty import header as headers
    from .measure import refine

    kit = kits.load(arguments.kit)
    kit.check_files()
    corners = [kit.corner(entry["process"], entry["temp"]) for entry in kit.refine]
    if not corners:
        raise InputError(f"kit {kit.name} names no refine corner")
    path = Path(arguments.descriptions) if arguments.descriptions else characterise.CELLS / f"{kit.name}.toml"
    table = characterise.descriptions(kit, path)
    header_of = {corner.name: headers.read(kit, corner) for corner in corners}
    states = []
    for name in kits.read_cell_list(arguments.cells):
        cell = characterise.with_flop(characterise.with_three_state(netlist.read(kit, name), table.get(name, {})),
                                      table.get(name, {}))
        reason = characterise.unbuilt_kind(cell, table.get(name, {}))
        if reason:
            print(f"skipped {name}: {reason}")
            continue
        states.append(refine.Refinement(kit, cell, corners, header_of))
    cache = None if arguments.no_cache else CACHE
    work = Path(arguments.work)
    progress = spice.Progress(quiet=arguments.quiet)
    jobs = arguments.jobs or os.cpu_count() or 1

    def runner(decks):
        progress.expect(len(decks))
        return spice.run(decks, work, cache, jobs, progress=progress)
    refine.refine_cells(states, runner, jobs)

    generator = f"instateleak refine --kit {kit.name} --cells {arguments.cells}"
    grids = {}
    for state in states:
        name = state.cell.name
        notes = [f"made by: {generator}"]
        if state.worst:
            notes.append("midpoints still miss at the most points an axis may hold, "
                         f"worst {refine.miss_text(state.worst)}")
        grids[name] = (state.grid, notes)
    refine.write(path, grids)
    for state in states:
        grid = state.grid
        print(f"{state.cell.name}: {len(grid.slews)} slews by {len(grid.loads)} loads, drive {grid.drive:.4g} ohm, "
              f"{state.rounds} rounds" + (f", midpoints still miss, worst {refine.miss_text(state.worst)}"
                                          if state.worst else ""))
    return 0


# ------------------------------------------------------------------
# compare
# ------------------------------------------------------------------

def compare_command(arguments):
    from .reports import compare

    if not arguments.shipped:
        raise InputError("compare needs --shipped, the only reference it knows")
    return compare.command(Path(arguments.folder), shipped=True)


# ------------------------------------------------------------------
# entry
# ------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="instateleak", description="per-state leakage and NLDM Liberty from ngspice")
    commands = top.add_subparsers(dest="command", required=True)

    states = commands.add_parser("states", help="every static state of a cell and its supply current")
    states.add_argument("cell", help="full cell name, whose prefix names the kit (required)")
    states.add_argument("--descriptions", help="cell descriptions (default: cells/KIT.toml)")
    states.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    states.set_defaults(handler=states_command)

    run = commands.add_parser("run", help="characterise a cell list at one corner")
    run.add_argument("--kit", required=True, help=f"kit name ({', '.join(kits.names())}) or kit file (required)")
    run.add_argument("--corner", required=True,
                     help="process corner of the kit's model library, such as tt or typ (required)")
    run.add_argument("--temp", required=True, type=float, help="temperature in C (required)")
    run.add_argument("--vdd", type=float, help="supply in V (default: the kit's nominal supply)")
    run.add_argument("--cells", required=True, help="cell list, one full name a line (required)")
    run.add_argument("--out", required=True, help="run folder for cells/, the merged library and run.json (required)")
    run.add_argument("--descriptions", help="cell descriptions (default: cells/KIT.toml)")
    run.add_argument("--constraints", choices=("all", "pulse", "none"), default="all",
                     help="a flip-flop's constraint tables: all, the pulse widths alone, or none (default: all)")
    run.add_argument("--jobs", type=int, help="ngspice processes at once (default: every core)")
    run.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    run.add_argument("--quiet", action="store_true",
                     help="print no progress line on standard error (default: one line a finished deck)")
    run.set_defaults(handler=run_command)

    compare = commands.add_parser("compare", help="leakage and timing of a run folder against the kit's tables")
    compare.add_argument("folder", help="run folder written by instateleak run (required)")
    compare.add_argument("--shipped", action="store_true",
                         help="compare with the kit's shipped Liberty of the same corner (default: off, and required)")
    compare.set_defaults(handler=compare_command)

    refine = commands.add_parser("refine", help="table indices refined until midpoints interpolate")
    refine.add_argument("--kit", required=True, help=f"kit name ({', '.join(kits.names())}) or kit file (required)")
    refine.add_argument("--cells", required=True, help="cell list, one full name a line (required)")
    refine.add_argument("--descriptions", help="cell descriptions to refine and rewrite (default: cells/KIT.toml)")
    refine.add_argument("--work", default="build/refine",
                        help="work folder of the refine decks (default: build/refine)")
    refine.add_argument("--jobs", type=int, help="ngspice processes at once (default: every core)")
    refine.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    refine.add_argument("--quiet", action="store_true",
                        help="print no progress line on standard error (default: one line a finished deck)")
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
