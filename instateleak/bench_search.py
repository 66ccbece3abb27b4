# ------------------------------------------------------------------
# bench_search.py: setup and hold by interpolation against bisection
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import characterise, kit as kits, netlist, spice
from .liberty import header as headers
from .measure import constraints
from .text import table

KINDS = (constraints.SETUP, constraints.HOLD)


def tables_of(kit, cell):
    """The setup and hold tables of a flip-flop on the kit's starting grid of five by five, not its refined one."""
    clock_slews, data_slews = characterise.constraint_grid_of(kit, {}, cell.name)
    found = constraints.points_of(cell, clock_slews, data_slews)
    return {key: rows for key, rows in found.items() if key[0] in KINDS}


def tabulated(kit, cell, corner, header, tables, method, work):
    """(values, failed, probes, CPU seconds, steps) of the tables by one method, every deck simulated afresh."""
    counted = {"probes": 0, "cpu": 0.0, "steps": 0}

    def runner(decks):
        results = spice.run(decks, work, None, 1, keep_going=True)
        for result in results:
            if isinstance(result, spice.Results):
                counted["probes"] += sum(1 for name in result if name.endswith("_end"))
                counted["cpu"] += result.get("cpu_seconds", 0.0)
        counted["steps"] += 1
        return results
    values, failed = constraints.tabulate(kit, cell, corner, header, tables, runner, method=method)
    return values, failed, counted["probes"], counted["cpu"], counted["steps"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m instateleak.bench_search",
                                     description="Setup and hold tables by interpolation and by bisection.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True, help="run folder for both searches' decks")
    arguments = parser.parse_args(argv)

    kit = kits.load(arguments.kit)
    corner = kit.corner(arguments.corner, arguments.temp)
    described = characterise.descriptions(kit)
    if arguments.cell not in described:
        print(f"bench_search: {arguments.cell} is not in the cell descriptions of {kit.name}", file=sys.stderr)
        return 2
    cell = characterise.with_flop(netlist.read(kit, arguments.cell), described[arguments.cell])
    header = headers.read(kit, corner)
    tables = tables_of(kit, cell)
    points = sum(len(row) for rows in tables.values() for row in rows)

    found = {}
    for method in (constraints.BISECTION, constraints.BRENT):
        work = Path(arguments.out) / method
        work.mkdir(parents=True, exist_ok=True)
        found[method] = tabulated(kit, cell, corner, header, tables, method, work)
        values, failed, probes, cpu, steps = found[method]
        if failed:
            for key, reason in failed.items():
                print(f"bench_search: {method}: {' '.join(map(str, key))}: {reason}", file=sys.stderr)
            return 1

    rows, largest = [], (0.0, None)
    for key, grid in tables.items():
        for row_number, row in enumerate(grid):
            for column, point in enumerate(row):
                bisected = found[constraints.BISECTION][0][key][row_number][column]
                interpolated = found[constraints.BRENT][0][key][row_number][column]
                difference = interpolated - bisected
                if abs(difference) >= abs(largest[0]):
                    largest = (difference, f"{' '.join(str(part) for part in key if part is not None)} at clock "
                                           f"{point.clock_slew * 1e12:.4g} ps, data {point.data_slew * 1e12:.4g} ps")
                rows.append([" ".join(str(part) for part in key if part is not None),
                             f"{point.clock_slew * 1e12:.4g}", f"{point.data_slew * 1e12:.4g}",
                             f"{bisected * 1e12:.2f}", f"{interpolated * 1e12:.2f}", f"{difference * 1e12:+.2f}"])
    print(table(["table", "clock (ps)", "data (ps)", "bisection (ps)", "interpolation (ps)", "difference (ps)"], rows))
    print()
    summary = [[method, found[method][2], f"{found[method][2] / points:.2f}", found[method][4],
                f"{found[method][3]:.1f}"] for method in (constraints.BISECTION, constraints.BRENT)]
    print(f"{cell.name} at {corner.name}: {points} points in {len(tables)} tables")
    print(table(["search", "probes", "probes a point", "deck steps", "CPU (s)"], summary, left=2))
    print(f"largest difference {largest[0] * 1e12:+.2f} ps ({largest[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
