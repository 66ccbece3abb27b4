# ------------------------------------------------------------------
# bench.py: CPU time, transients and model loads per deck
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

from .text import table


def decks(folder):
    data = json.loads((Path(folder) / "run.json").read_text())
    return data["corner"]["name"], data.get("decks", [])


def rows(folder):
    corner, entries = decks(folder)
    found = {}
    for entry in entries:
        cell, family, _ = entry["deck"].split(".", 2)
        row = found.setdefault(cell, {"cpu": 0.0, "transients": 0, "loads": 0, "families": []})
        row["cpu"] += entry["cpu_seconds"]
        row["transients"] += entry["transients"]
        row["loads"] += entry["model_loads"]
        row["families"].append(family)
    return corner, found


def per_transient(entry, key, scale=1.0, digits=0):
    """A figure of a deck divided by its transients, or '-' where the deck recorded none."""
    if entry.get(key) is None or not entry["transients"]:
        return "-"
    return f"{scale * entry[key] / entry['transients']:.{digits}f}"


def deck_line(entry):
    load = entry.get("load_seconds")
    return [entry["deck"], f"{entry['cpu_seconds']:.1f}", entry["transients"],
            per_transient(entry, "cpu_seconds", 1000), per_transient(entry, "time_points"),
            "-" if load is None else f"{load:.2f}"]


def main(argv=None):
    folders = (argv if argv is not None else sys.argv[1:])
    if not folders:
        print("bench: give the run folders", file=sys.stderr)
        return 2
    cell_lines, deck_lines, total = [], [], 0.0
    for folder in folders:
        if not (Path(folder) / "run.json").is_file():
            print(f"bench: {folder} holds no run.json", file=sys.stderr)
            return 2
        corner, found = rows(folder)
        if not found:
            print(f"bench: {folder} records no deck; run it with --no-cache", file=sys.stderr)
            return 2
        deck_lines += [deck_line(entry) for entry in decks(folder)[1]]
        for cell, row in sorted(found.items()):
            total += row["cpu"]
            cell_lines.append([cell, corner, f"{row['cpu']:.1f}", row["transients"], row["loads"],
                               f"{1000 * row['cpu'] / max(row['transients'], 1):.0f}"])
    headings = ["deck", "CPU (s)", "transients", "ms a transient", "time points a transient", "model load (s, elapsed)"]
    print(table(headings, deck_lines))
    print()
    print(table(["cell", "corner", "CPU (s)", "transients", "model loads", "ms a transient"], cell_lines, left=2))
    print(f"total CPU {total:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
