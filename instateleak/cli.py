# ------------------------------------------------------------------
# cli.py: the instateleak command
# ------------------------------------------------------------------
import argparse
import os
import sys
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
    work = Path(arguments.work) if arguments.work else Path("build") / "states" / cell.name
    made = leakage.decks(kit, cell, corner)
    results = [spice.run_one(deck, work, cache) for deck, _ in made]

    # A deck taken from the cache left no files, so a failing one is run again to leave its deck and log.
    def kept():
        for (deck, _), result in zip(made, results):
            if result.cached:
                spice.run_one(deck, work)
        return f"decks and logs in {', '.join(str(work / deck.name) for deck, _ in made)}"

    try:
        found = leakage.combined(kit, cell, corner, [(result, group) for result, (_, group) in zip(results, made)])
    except spice.DeckError as error:
        raise spice.DeckError(f"{error}; {kept()}")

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
    for fault in found.floating_faults:
        print(fault)
    for fault in found.state_faults:
        print(f"settle check: {fault}")
    if found.faults:
        print(kept())
        return 1
    return 0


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
    for name, dropped in sorted(plan.tables_left_out.items()):
        for table, reason in sorted(dropped.items()):
            print(f"left out {name} {table}: {reason}")
    for name, reason in sorted(plan.not_judged.items()):
        print(f"not judged {name}: {reason}")
    for name, entry in sorted(data["cells"].items()):
        for table, reason in sorted(entry.get("constraints_left_out", {}).items()):
            print(f"left out {name} {table}: {reason}")
        if entry.get("constraints_not_judged"):
            print(f"not judged {name}: {entry['constraints_not_judged']}")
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
    cells = []
    for name in kits.read_cell_list(arguments.cells):
        cell = characterise.with_flop(characterise.with_three_state(netlist.read(kit, name), table.get(name, {})),
                                      table.get(name, {}))
        reason = characterise.unbuilt_kind(cell, table.get(name, {}))
        if reason:
            print(f"skipped {name}: {reason}")
            continue
        if arguments.constraints_only and not getattr(cell, "flop", None):
            print(f"skipped {name}: it has no ff group")
            continue
        if arguments.three_state_only and not cell.three_state:
            print(f"skipped {name}: it has no three-state output")
            continue
        committed = characterise.grid_of(table, name)
        if arguments.three_state_only and committed is None:
            raise InputError(f"{name} has no committed grid to start its three-state grid from; "
                             f"run instateleak refine without --three-state-only")
        cells.append((cell, committed))
    cache = None if arguments.no_cache else CACHE
    work = Path(arguments.work)
    progress = spice.Progress(quiet=arguments.quiet)
    jobs = arguments.jobs or os.cpu_count() or 1

    def runner(decks):
        progress.expect(len(decks))
        return spice.run(decks, work, cache, jobs, progress=progress)

    generator = f"instateleak refine --kit {kit.name} --cells {arguments.cells}"
    if arguments.constraints_only:
        return refine_constraints(kit, table, path, [cell for cell, _ in cells], corners, header_of, work, cache,
                                  progress, jobs, generator + " --constraints-only")
    grids = {}
    if not arguments.three_state_only:
        states = [refine.Refinement(kit, cell, corners, header_of) for cell, _ in cells]
        refine.refine_cells(states, runner, jobs)
        for state in states:
            notes = [f"made by: {generator}"]
            if state.worst:
                notes.append("midpoints still miss at the most points an axis may hold, "
                             f"worst {refine.miss_text(state.worst)}")
            grids[state.cell.name] = (state.grid, notes)
            print(f"{state.cell.name}: {len(state.grid.slews)} slews by {len(state.grid.loads)} loads, drive "
                  f"{state.grid.drive:.4g} ohm, {state.rounds} rounds"
                  + (f", midpoints still miss, worst {refine.miss_text(state.worst)}" if state.worst else ""))
        refine.write(path, grids)
        cells = [(cell, grids[cell.name][0]) for cell, _ in cells]

    # enable and disable tables, each kind on a grid of its own that starts from the cell's
    three_state = [refine.Refinement(kit, cell, corners, header_of, grid=grid, kind=kind)
                   for cell, grid in cells if cell.three_state for kind in refine.THREE_STATE]
    refine.refine_cells(three_state, runner, jobs)
    generator += " --three-state-only" if arguments.three_state_only else ""
    for kind in refine.THREE_STATE:
        kind_grids = {}
        for state in [state for state in three_state if state.kind == kind]:
            notes = [f"made by: {generator}"]
            if state.worst:
                notes.append("midpoints still miss the refine rule at the most points an axis may hold, "
                             f"worst {refine.miss_text(state.worst)}")
            notes.append("worst: the worst point between grid points of each table at each refine corner, against "
                         "5 % or 2 ps, from the midpoints and from probes inside intervals whose midpoints miss "
                         f"more than {refine.PROBE_SHARE:g} of the refine rule")
            kind_grids[state.cell.name] = (state.grid, notes, refine.worst_entries(state.table_worst))
            print(f"{kind.replace('_', ' ')} tables of {state.cell.name}: {len(state.grid.slews)} slews by "
                  f"{len(state.grid.loads)} loads, {state.rounds} rounds"
                  + (f", midpoints still miss, worst {refine.miss_text(state.worst)}" if state.worst else ""))
        if kind_grids:
            refine.write(path, kind_grids, section=refine.SECTIONS[kind])
    return 0


def refine_constraints(kit, table, path, cells, corners, header_of, work, cache, progress, jobs, generator):
    """Each flip-flop's two-axis constraint tables refined on both axes at every refine corner, the cells side by
    side, and each cell's grid and worst edge midpoints written to its constraint_grid block."""
    import threading

    import joblib
    from . import characterise
    from .measure import constraint_refine, constraints, refine

    def runner(decks):
        progress.expect(len(decks))
        return spice.run(decks, work, cache, jobs, progress=progress)

    class Searcher:
        def __init__(self, cell, parts):
            self.cell, self.parts, self.count = cell, parts, 0

        def tables(self, corner, keys, clock, data):
            every = constraints.points_of(self.cell, clock, data)
            self.count += 1
            return constraints.tabulate(kit, self.cell, corner, header_of[corner.name],
                                        {key: every[key] for key in keys}, runner, progress, jobs=self.parts,
                                        name=f"constraint-grid{self.count}")

        def points(self, corner, wanted):
            self.count += 1
            return constraints.search_points(kit, self.cell, corner, header_of[corner.name], wanted, runner,
                                             progress, jobs=self.parts, name=f"constraint-points{self.count}")

    lock = threading.Lock()

    def block(state):
        notes = [f"made by: {generator}",
                 "worst: the worst edge midpoint of each table at each refine corner, against 5 % or 2 ps"]
        if not state.complete:
            notes.append(f"written after round {state.rounds}, whose midpoints still miss the refine rule on the "
                         f"{' and '.join(state.misses)} axis; a later round that did not end is not in it")
        elif state.misses:
            notes.append(f"midpoints still miss the refine rule on the {' and '.join(state.misses)} axis at "
                         f"{state.most} points")
        return constraint_refine.block_text(state.cell.name, state, notes)

    def written(state):
        with lock:
            refine.write(path, {state.cell.name: block(state)}, section="constraint_grid")

    def refined(cell):
        clock, data = characterise.constraint_grid_of(kit, table, cell.name)
        # a flip-flop is refined only at the corners where it is built
        built = [corner for corner in corners if corner.name not in table.get(cell.name, {}).get("left_out", {})]
        state = constraint_refine.Refinement(cell, built, header_of, list(clock), list(data))
        constraint_refine.refine(state, Searcher(cell, max(1, jobs // max(len(cells), 1))), judged_round=written)
        written(state)
        return state

    states = joblib.Parallel(n_jobs=max(1, len(cells)), prefer="threads")(
        joblib.delayed(refined)(cell) for cell in cells)
    for state in states:
        print(f"{state.cell.name}: constraint tables on {len(state.clock)} clock by {len(state.data)} data slews, "
              f"{state.rounds} rounds" + (f", {len(state.failed)} tables failed" if state.failed else ""))
    return 0


# ------------------------------------------------------------------
# window
# ------------------------------------------------------------------

def window_command(arguments):
    from .reports import window

    seconds = lambda value: None if value is None else value * 1e-9
    clock_slew = seconds(arguments.clock_slew if arguments.clock_slew is not None else arguments.slew)
    data_slew = seconds(arguments.data_slew if arguments.data_slew is not None else arguments.slew)
    case = window.case_of(arguments.cell, arguments.pin, arguments.edge, arguments.corner, arguments.temp,
                          clock_slew, arguments.descriptions, data_slew)
    folder = Path(arguments.out) / case.name
    cache = None if arguments.no_cache else CACHE
    try:
        report = window.window(case, folder / "decks", cache)
    except (window.WindowError, window.constraints.SearchError) as error:
        raise spice.DeckError(f"{case.name}: {error}")
    print(window.write(report, folder))
    print(f"written to {folder}")
    return 0


# ------------------------------------------------------------------
# slewfit
# ------------------------------------------------------------------

def slewfit_command(arguments):
    from .reports import slewfit

    try:
        if arguments.fresh:
            if arguments.folders:
                raise InputError("--fresh searches afresh and takes no run folder")
            if not arguments.pin:
                raise InputError("--fresh needs --pin")
            slew = None if arguments.data_slew is None else arguments.data_slew * 1e-9
            slewfit.fresh(arguments.fresh, arguments.pin, arguments.corner, arguments.temp, slew,
                          cache=None if arguments.no_cache else CACHE, described=arguments.descriptions)
            return 0
        if not arguments.folders:
            raise InputError("slewfit needs one or more run folders, or --fresh CELL")
        for folder in arguments.folders:
            slewfit.report(Path(folder))
    except slewfit.SlewfitError as error:
        raise InputError(str(error))
    return 0


# ------------------------------------------------------------------
# iddq
# ------------------------------------------------------------------

def iddq_command(arguments):
    from .reports import bridge, iddq

    if arguments.bridge:
        if arguments.folders:
            raise InputError("--bridge simulates one cell and takes no run folder")
        return bridge.command(arguments.bridge, arguments.corner, arguments.temp, arguments.ohms, Path(arguments.out),
                              None if arguments.no_cache else CACHE, arguments.transistor, jobs=arguments.jobs)
    if not arguments.folders:
        raise InputError("iddq needs one or more run folders, or --bridge [CELL]")
    for option in ("corner", "temp", "transistor"):
        if getattr(arguments, option) is not None:
            raise InputError(f"--{option} belongs to --bridge")
    try:
        return iddq.command([Path(folder) for folder in arguments.folders])
    except iddq.IddqError as error:
        raise InputError(str(error))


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
    states.add_argument("--work", help="folder of the decks and their logs (default: build/states/CELL)")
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

    window = commands.add_parser("window", help="supply-current crossing window of a flip-flop's data pin")
    window.add_argument("cell", help="full cell name of a flip-flop, whose prefix names the kit (required)")
    window.add_argument("--pin", required=True, help="data pin (required)")
    window.add_argument("--edge", required=True, choices=("rise", "fall"), help="the data pin's edge (required)")
    window.add_argument("--corner", help="process corner (default: the kit's nominal one)")
    window.add_argument("--temp", type=float, help="temperature in C (default: the kit's nominal one)")
    window.add_argument("--slew", type=float,
                        help="clock and data slew in ns (default: the smallest of each constraint table index)")
    window.add_argument("--clock-slew", type=float, help="clock slew in ns (default: --slew)")
    window.add_argument("--data-slew", type=float, help="data slew in ns (default: --slew)")
    window.add_argument("--descriptions", help="cell descriptions (default: cells/KIT.toml)")
    window.add_argument("--out", default="build/window", help="folder of the case folders (default: build/window)")
    window.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    window.set_defaults(handler=window_command)

    slewfit = commands.add_parser("slewfit", help="setup and hold against clock slew, fitted through the end slews")
    slewfit.add_argument("folders", nargs="*", help="run folders written by instateleak run")
    slewfit.add_argument("--fresh", metavar="CELL",
                         help="search a flip-flop's pin afresh at the second reference document's clock slews "
                              "(0.2 ns to 3 ns) instead of reading run folders (default: off)")
    slewfit.add_argument("--pin", help="data pin of --fresh (required with it)")
    slewfit.add_argument("--corner", help="process corner of --fresh (default: the kit's nominal one)")
    slewfit.add_argument("--temp", type=float, help="temperature in C of --fresh (default: the kit's nominal one)")
    slewfit.add_argument("--data-slew", type=float,
                         help="data slew in ns of --fresh (default: the smallest of the cell's constraint grid)")
    slewfit.add_argument("--descriptions", help="cell descriptions of --fresh (default: cells/KIT.toml)")
    slewfit.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    slewfit.set_defaults(handler=slewfit_command)

    iddq = commands.add_parser("iddq", help="lowest and highest quiescent current states, and the bridging study")
    iddq.add_argument("folders", nargs="*", help="run folders written by instateleak run")
    iddq.add_argument("--bridge", metavar="CELL", nargs="?", const="sky130_fd_sc_hd__a21oi_1",
                      help="bridge each transistor of a cell's netlist copy in turn instead of reading run folders "
                           "(default cell with the option alone: sky130_fd_sc_hd__a21oi_1)")
    iddq.add_argument("--corner", help="process corner of --bridge (default: the kit's nominal one)")
    iddq.add_argument("--temp", type=float, help="temperature in C of --bridge (default: the kit's nominal one)")
    iddq.add_argument("--ohms", type=float, default=1e3, help="bridging resistance (default: 1000)")
    iddq.add_argument("--transistor", help="bridge this transistor alone (default: each in turn)")
    iddq.add_argument("--out", default="build/iddq/bridge", help="folder of the study (default: build/iddq/bridge)")
    iddq.add_argument("--jobs", type=int, help="ngspice processes at once of --bridge (default: every core)")
    iddq.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    iddq.set_defaults(handler=iddq_command)

    refine = commands.add_parser("refine", help="table indices refined until midpoints interpolate")
    refine.add_argument("--kit", required=True, help=f"kit name ({', '.join(kits.names())}) or kit file (required)")
    refine.add_argument("--cells", required=True, help="cell list, one full name a line (required)")
    refine.add_argument("--descriptions", help="cell descriptions to refine and rewrite (default: cells/KIT.toml)")
    refine.add_argument("--work", default="build/refine",
                        help="work folder of the refine decks (default: build/refine)")
    refine.add_argument("--three-state-only", action="store_true",
                        help="refine only the grids of the enable and disable tables, from the committed grid of "
                             "each cell (default: off, every table)")
    refine.add_argument("--constraints-only", action="store_true",
                        help="refine only the grids of the flip-flops' setup, hold, recovery and removal tables, "
                             "on both axes (default: off)")
    refine.add_argument("--jobs", type=int, help="ngspice processes at once (default: every core)")
    refine.add_argument("--no-cache", action="store_true", help=NO_CACHE)
    refine.add_argument("--quiet", action="store_true",
                        help="print no progress line on standard error (default: one line a finished deck)")
    refine.set_defaults(handler=refine_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    stop = spice.STOP
    previous = stop.install()
    code, message = 0, None
    try:
        try:
            stop.arm()
            code = arguments.handler(arguments)
        finally:
            stop.disarm()
    except InputError as error:
        code, message = 2, error
    except spice.DeckError as error:
        code, message = 1, error
    except spice.Stopped:
        pass

    # stopped by a signal
    if stop.begun:
        code, message = stop.code, stop.outcome(stop.settle())
    stop.uninstall(previous)
    return fail(message, code) if message is not None else code


if __name__ == "__main__":
    sys.exit(main())
