# ------------------------------------------------------------------
# bench.py: CPU time, transients and model loads per cell
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

from .text import table


def rows(folder):
    data = json.loads((Path(folder) / "run.json").read_text())
    corner = data["corner"]["name"]
    found = {}
    for entry in data.get("decks", []):
        cell, family, _ = entry["deck"].split(".", 2)
        row = found.setdefault(cell, {"cpu": 0.0, "transients": 0, "loads": 0, "families": []})
        row["cpu"] += entry["cpu_seconds"]
        row["transients"] += entry["transients"]
        row["loads"] += entry["model_loads"]
        row["families"].append(family)
    return corner, found


def main(argv=None):
    folders = (argv if argv is not None else sys.argv[1:])
    if not folders:
        print("bench: give the run folders", file=sys.stderr)
        return 2
    lines, total = [], 0.0
    for folder in folders:
        if not (Path(folder) / "run.json").is_file():
            print(f"bench: {folder} holds no run.json", file=sys.stderr)
            return 2
        corner, found = rows(folder)
        if not found:
            print(f"bench: {folder} records no deck; run it with --no-cache", file=sys.stderr)
            return 2
        for cell, row in sorted(found.items()):
            total += row["cpu"]
            lines.append([cell, corner, f"{row['cpu']:.1f}", row["transients"], row["loads"],
                          f"{1000 * row['cpu'] / max(row['transients'], 1):.0f}"])
    print(table(["cell", "corner", "CPU (s)", "transients", "model loads", "ms a transient"], lines, left=2))
    print(f"total CPU {total:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
