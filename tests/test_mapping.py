# ------------------------------------------------------------------
# test_mapping.py: Yosys maps a small design with each library
# ------------------------------------------------------------------
import json
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT   = Path(__file__).parents[1]
DESIGN = ROOT / "tests" / "cases" / "adder4.v"
TOP    = "adder4"

HD_PREFIX   = "sky130_fd_sc_hd__"
SG13_PREFIX = "sg13g2_"

LIBRARIES = [
    ("build/hd_tt_025/instateleak_sky130_fd_sc_hd__tt_025C_1v80.lib",       HD_PREFIX),
    ("build/hd_tt_125/instateleak_sky130_fd_sc_hd__tt_125C_1v80.lib",       HD_PREFIX),
    ("build/sg13_typ_025/instateleak_sg13g2_stdcell__typ_1p20V_25C.lib",   SG13_PREFIX),
    ("build/sg13_typ_125/instateleak_sg13g2_stdcell__typ_1p20V_125C.lib",  SG13_PREFIX),
]

YOSYS_TIMEOUT = 300
LOG_TAIL      = 30

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)


# ------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------
def library_cells(text):
    return set(CELL_GROUP.findall(text))


def without_cell(text, name):
    header = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{',
                       text, re.MULTILINE)
    assert header, f"no cell group {name} to remove"

    depth = 0
    for position in range(header.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[:header.start()] + text[position + 1:]
    raise AssertionError(f"cell group {name} is not closed")


# ------------------------------------------------------------------
# Yosys mapping
# ------------------------------------------------------------------
@dataclass
class Mapping:
    command:    list
    returncode: int
    log:        str
    cells:      list = field(default_factory=list)
    problems:   list = field(default_factory=list)

    def log_tail(self):
        return "\n".join(self.log.splitlines()[-LOG_TAIL:])

    def report(self):
        return ("\n".join(self.problems)
                + f"\ncommand: {' '.join(self.command)}"
                + f"\nlog tail:\n{self.log_tail()}")


def yosys_script(library, netlist):
    return "; ".join([
        f"read_liberty -lib {library}",
        f"read_verilog {DESIGN}",
        f"synth -top {TOP}",
        f"abc -liberty {library}",
        "opt_clean",
        f"write_json {netlist}",
    ])


def map_design(library, prefix, workdir):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")

    log_path = workdir / "yosys.log"
    netlist  = workdir / f"{TOP}.json"
    command  = [yosys, "-q", "-l", str(log_path), "-p", yosys_script(library, netlist)]

    # ABC hangs when TERM is unset or dumb and TMPDIR is long, so its
    # scratch directories are kept under /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")

    # Yosys runs in its own process group, so a hung yosys-abc is
    # killed together with it on timeout.
    process = subprocess.Popen(command, cwd=ROOT, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=YOSYS_TIMEOUT)
        returncode = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        returncode = None

    log = log_path.read_text() if log_path.exists() else ""
    mapping = Mapping(command, returncode, log + output)

    # exit status
    if returncode is None:
        mapping.problems.append(f"yosys did not finish within {YOSYS_TIMEOUT} s")
        return mapping
    if returncode != 0:
        mapping.problems.append(f"yosys exited with status {returncode}")
        return mapping
    if not netlist.exists():
        mapping.problems.append(f"yosys wrote no netlist {netlist.name}")
        return mapping

    # mapped cells
    modules = json.loads(netlist.read_text())["modules"]
    if TOP not in modules:
        mapping.problems.append(f"netlist holds no module {TOP}")
        return mapping
    for module in modules.values():
        if module.get("attributes", {}).get("blackbox"):
            continue
        mapping.cells += [cell["type"] for cell in module["cells"].values()]

    # library membership
    known = library_cells(Path(library).read_text())
    if not mapping.cells:
        mapping.problems.append("mapped design holds no cells")
    for kind in sorted(set(mapping.cells)):
        if kind.startswith("$"):
            mapping.problems.append(f"internal Yosys cell {kind} left after mapping")
        elif not kind.startswith(prefix):
            mapping.problems.append(f"cell {kind} lacks the kit prefix {prefix}")
        elif kind not in known:
            mapping.problems.append(f"cell {kind} is not a cell group of {Path(library).name}")

    return mapping


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
@pytest.mark.parametrize("library, prefix", LIBRARIES,
                         ids=[Path(path).parent.name for path, _ in LIBRARIES])
def test_design_maps_onto_library(library, prefix, tmp_path):
    path = ROOT / library
    assert path.is_file(), f"{library} is missing; build the libraries with 'make libs' first"

    mapping = map_design(path, prefix, tmp_path)

    assert not mapping.problems, mapping.report()
    assert mapping.returncode == 0
    assert mapping.cells


def test_library_without_nand2_is_reported(tmp_path):
    library, prefix = LIBRARIES[0]
    path = ROOT / library
    assert path.is_file(), f"{library} is missing; build the libraries with 'make libs' first"

    text = without_cell(path.read_text(), f"{prefix}nand2_1")
    assert f"{prefix}nand2_1" not in library_cells(text)
    assert f"{prefix}inv_8" in library_cells(text)

    cut = tmp_path / "without_nand2.lib"
    cut.write_text(text)
    workdir = tmp_path / "yosys"
    workdir.mkdir()

    mapping = map_design(cut, prefix, workdir)

    assert mapping.problems, (
        "mapping onto a library without nand2_1 was reported as clean: "
        f"{len(mapping.cells)} cells {sorted(set(mapping.cells))}")
