# ------------------------------------------------------------------
# power.py: OpenSTA's leakage against the written figure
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
from pathlib import Path

from liberty.parser import parse_liberty

from instateleak.states import ExpressionError, combinational, evaluate, parse, sequential
from instateleak.text import table

LIMIT_PERCENT = 1.0
SCRIPT        = Path(__file__).resolve().parents[2] / "tcl" / "leakage.tcl"
TOP           = "leakage_top"
STA_SECONDS   = 600

UNITS_PW = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}
UNIT     = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*(fW|pW|nW|uW|mW|W)\s*$")
NAME     = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
RESULT   = re.compile(r"^LEAKAGE (\S+) (\S+) (\S+)$")


class CheckError(Exception):
    pass


def text_of(value):
    return str(getattr(value, "value", value)).strip()


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def error_percent(written, reported):
    if written == 0:
        return 0.0 if reported == 0 else math.inf
    return abs(reported - written) / abs(written) * 100


def compare(written, reported, limit=LIMIT_PERCENT):
    """Written and reported figures keyed by (cell, state), both in pW.

    Returns the failures and the worst error as (percent, (cell, state)), or None when
    nothing was compared.
    """
    failures, worst = [], None
    for key, value in written.items():
        cell, state = key
        if key not in reported:
            failures.append(f"{cell} {state}: no figure from OpenSTA")
            continue
        found = reported[key]
        if not math.isfinite(found):
            failures.append(f"{cell} {state}: OpenSTA reported {found}")
            continue

        percent = error_percent(value, found)
        if worst is None or percent > worst[0]:
            worst = (percent, key)
        if abs(found - value) > limit / 100 * abs(value):
            failures.append(f"{cell} {state}: {found:.6g} pW from OpenSTA against {value:.6g} pW written, "
                            f"{percent:.4g} % is past {limit:g} %")

    for cell, state in reported:
        if (cell, state) not in written:
            failures.append(f"{cell} {state}: reported by OpenSTA but not written")
    return failures, worst


# ------------------------------------------------------------------
# written figures
# ------------------------------------------------------------------

class Cell:
    def __init__(self, name, inputs, outputs):
        self.name = name
        self.inputs = inputs
        self.outputs = outputs
        self.instance = f"u_{name}"
        self.states = {}  # when -> (pin, bit) pairs


def pins_of(group, direction):
    return [name for pin in group.get_groups("pin") if text_of(pin.get("direction")) == direction
            for name in pin.args]


def cell_states(group, cell):
    """Every static state of a written cell: its input assignments, and for a flip-flop each stored value that
    its clear or preset leaves, the stored bit named by the output of function IQ."""
    flops = group.get_groups("ff")
    if not flops:
        return combinational(cell.inputs)
    if len(flops) > 1:
        raise CheckError(f"{len(flops)} ff groups")
    stored = [name for pin in group.get_groups("pin") for name in pin.args
              if text_of(pin.get("direction")) == "output" and text_of(pin.get("function")).strip('"') == "IQ"]
    if len(stored) != 1:
        raise CheckError(f"{len(stored)} outputs of function IQ, not one")
    clear, preset = (text_of(flops[0].get(key, "")).strip('"') for key in ("clear", "preset"))
    return sequential(cell.inputs, stored[0], clear or None, preset or None)


def read_library(folder):
    """The Liberty named by run.json, its cells and its written leakage in pW."""
    # run.json and the Liberty
    folder = Path(folder)
    run = folder / "run.json"
    if not run.is_file():
        raise CheckError(f"{run} is missing")
    try:
        data = json.loads(run.read_text())
        library = data["library"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{run} names no library: {error}") from None
    path = folder / f"{library}.lib"
    if not path.is_file():
        raise CheckError(f"{path} is missing")

    try:
        top = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path}: liberty-parser cannot read it: {error}") from None
    unit = UNIT.match(text_of(top.get("leakage_power_unit", "")))
    if not unit:
        raise CheckError(f"{path}: cannot read leakage_power_unit {text_of(top.get('leakage_power_unit'))!r}")
    scale = float(unit.group(1)) * UNITS_PW[unit.group(2)]

    # cells and their states
    cells, written, failures = [], {}, []
    for group in top.get_groups("cell"):
        cell = Cell(text_of(group.args[0]), pins_of(group, "input"), pins_of(group, "output"))
        for name in [cell.name] + cell.inputs + cell.outputs:
            if not NAME.match(name):
                raise CheckError(f"{path}: {name!r} cannot be used as a Verilog name")
        primary = [text_of(pin.args[0]) for pin in group.get_groups("pg_pin")
                   if text_of(pin.get("pg_type")) == "primary_power"]
        if len(primary) != 1:
            failures.append(f"{cell.name}: {len(primary)} primary power pins")

        # a flip-flop's states name its stored bit by the output of function IQ, held by case analysis
        try:
            universe = cell_states(group, cell)
        except (CheckError, ExpressionError) as error:
            failures.append(f"{cell.name}: {error}")
            cells.append(cell)
            continue

        for leakage in group.get_groups("leakage_power"):
            when = text_of(leakage.get("when", ""))
            if not when:
                failures.append(f"{cell.name}: leakage_power group without a when")
                continue
            try:
                tree = parse(when)
                holding = [state for state in universe if evaluate(tree, state.levels)]
            except ExpressionError as error:
                failures.append(f"{cell.name}: when {when!r}: {error}")
                continue
            if len(holding) != 1:
                failures.append(f"{cell.name}: when {when!r} holds in {len(holding)} states, not one")
                continue

            state = holding[0]
            related = text_of(leakage.get("related_pg_pin", ""))
            if primary and related != primary[0]:
                failures.append(f"{cell.name} {state.when}: related_pg_pin is {related or 'missing'}, not {primary[0]}")
            if (cell.name, state.when) in written:
                failures.append(f"{cell.name} {state.when}: more than one leakage_power group")
                continue
            try:
                value = float(leakage.get("value"))
            except (TypeError, ValueError):
                failures.append(f"{cell.name} {state.when}: cannot read value {leakage.get('value')!r}")
                continue
            written[(cell.name, state.when)] = value * scale
            cell.states[state.when] = state.values

        # states without a group
        for state in universe:
            if state.when not in cell.states:
                failures.append(f"{cell.name} {state.when}: no leakage_power group")
        cells.append(cell)

    for name in sorted(set(data.get("cells", {})) - {cell.name for cell in cells}):
        failures.append(f"{name}: in run.json but not in {path.name}")
    if not written:
        raise CheckError(f"{path}: no leakage_power groups to check")
    return path, cells, written, failures


# ------------------------------------------------------------------
# OpenSTA run
# ------------------------------------------------------------------

def verilog(cells):
    ports = [f"{cell.instance}_{pin}" for cell in cells for pin in cell.inputs + cell.outputs]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    for cell in cells:
        if cell.inputs:
            lines.append(f"  input {', '.join(f'{cell.instance}_{pin}' for pin in cell.inputs)};")
        if cell.outputs:
            lines.append(f"  output {', '.join(f'{cell.instance}_{pin}' for pin in cell.outputs)};")
    for cell in cells:
        connections = ", ".join(f".{pin}({cell.instance}_{pin})" for pin in cell.inputs + cell.outputs)
        lines.append(f"  {cell.name} {cell.instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cases(cells):
    lines = []
    for cell in cells:
        for when, values in cell.states.items():
            levels = " ".join(f"{pin} {bit}" for pin, bit in values)
            lines.append(f"{cell.instance} {when} {levels}")
    return "\n".join(lines) + "\n"


def read_report(output, cells):
    """LEAKAGE lines of the sta run, keyed by (cell, state) in pW."""
    by_instance = {cell.instance: cell for cell in cells}
    reported, failures = {}, []
    for line in output.splitlines():
        if not line.strip().startswith("LEAKAGE"):
            continue
        match = RESULT.match(line.strip())
        try:
            watts = float(match.group(3)) if match else math.nan
        except ValueError:
            watts = math.nan
        if not match or not math.isfinite(watts) or match.group(1) not in by_instance:
            failures.append(f"cannot read OpenSTA line {line.strip()!r}")
            continue

        key = (by_instance[match.group(1)].name, match.group(2))
        if key in reported:
            failures.append(f"{key[0]} {key[1]}: reported twice by OpenSTA")
            continue
        reported[key] = watts * 1e12
    return reported, failures


def run_sta(liberty, cells):
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta is not on PATH")
    if not SCRIPT.is_file():
        raise CheckError(f"{SCRIPT} is missing")

    with tempfile.TemporaryDirectory(prefix="leakage_") as work:
        work = Path(work)
        (work / "leakage.v").write_text(verilog(cells))
        (work / "cases.txt").write_text(cases(cells))
        environment = dict(os.environ,
                           LEAKAGE_LIBERTY=str(Path(liberty).resolve()),
                           LEAKAGE_VERILOG=str(work / "leakage.v"),
                           LEAKAGE_CASES=str(work / "cases.txt"),
                           LEAKAGE_TOP=TOP)
        start = time.monotonic()
        try:
            done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work, env=environment,
                                  capture_output=True, text=True, timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise CheckError(f"sta did not finish in {STA_SECONDS} s") from None
        seconds = time.monotonic() - start

    # diagnostics on either stream
    output = done.stdout + done.stderr
    failures = [f"sta printed: {line.strip()}" for line in output.splitlines()
                if line.strip().startswith(("Warning", "Error"))]
    if done.returncode != 0:
        failures.append(f"sta exited with {done.returncode}")
    return done.stdout, failures, seconds


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def check(folder):
    """Prints the comparison for one built library folder and returns its failures."""
    try:
        liberty, cells, written, failures = read_library(folder)
        output, sta_failures, seconds = run_sta(liberty, cells)
    except CheckError as error:
        print(f"{folder}: FAIL {error}")
        return [str(error)]

    reported, report_failures = read_report(output, cells)
    compared, worst = compare(written, reported)
    failures += sta_failures + report_failures + compared

    rows = []
    for (cell, state), value in written.items():
        found = reported.get((cell, state))
        rows.append([cell, state, f"{value:.6g}",
                     "-" if found is None else f"{found:.6g}",
                     "-" if found is None else f"{error_percent(value, found):.4f}"])
    print(f"{folder}: {liberty.name}, {len(written)} states, sta {seconds:.2f} s")
    print(table(["cell", "state", "written (pW)", "OpenSTA (pW)", "error (%)"], rows, left=2))
    if worst:
        print(f"worst error {worst[0]:.3g} % ({worst[1][0]} {worst[1][1]}), limit {LIMIT_PERCENT:g} %")
    else:
        failures.append("no state was compared")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"{folder}: {'FAIL' if failures else 'PASS'}")
    return failures


def main(argv=None):
    folders = sys.argv[1:] if argv is None else list(argv)
    if not folders:
        print("usage: python -m instateleak.checks.power DIR [DIR ...]", file=sys.stderr)
        return 2

    failed = False
    for index, folder in enumerate(folders):
        if index:
            print()
        failed |= bool(check(folder))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
