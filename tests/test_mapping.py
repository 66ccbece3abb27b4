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

REGISTERED_DESIGN = ROOT / "tests" / "cases" / "adder4_registered.v"
REGISTERED_TOP    = "adder4_registered"
REGISTER_BITS     = 14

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
FF_GROUP   = re.compile(r'^\s*ff\s*\(', re.MULTILINE)


# ------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------
def library_cells(text):
    return set(CELL_GROUP.findall(text))


def cell_span(text, name):
    header = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{',
                       text, re.MULTILINE)
    assert header, f"no cell group {name}"

    depth = 0
    for position in range(header.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return header.start(), position + 1
    raise AssertionError(f"cell group {name} is not closed")


def without_cell(text, name):
    start, end = cell_span(text, name)
    return text[:start] + text[end:]


def flop_cells(text):
    return {name for name in library_cells(text)
            if FF_GROUP.search(text, *cell_span(text, name))}


# ------------------------------------------------------------------
# Yosys mapping
# ------------------------------------------------------------------
@dataclass
class Mapping:
    command:    list
    returncode: int
    log:        str
    cells:      list = field(default_factory=list)
    flops:      list = field(default_factory=list)
    problems:   list = field(default_factory=list)

    def log_tail(self):
        return "\n".join(self.log.splitlines()[-LOG_TAIL:])

    def report(self):
        return ("\n".join(self.problems)
                + f"\ncommand: {' '.join(self.command)}"
                + f"\nlog tail:\n{self.log_tail()}")


def yosys_script(library, netlist, design=DESIGN, top=TOP, registered=False):
    steps = [
        f"read_liberty -lib {library}",
        f"read_verilog {design}",
        f"synth -top {top}",
    ]
    if registered:
        steps.append(f"dfflibmap -liberty {library}")
    steps += [
        f"abc -liberty {library}",
        "opt_clean",
        f"write_json {netlist}",
    ]
    return "; ".join(steps)


def map_design(library, prefix, workdir, design=DESIGN, top=TOP, register_bits=None):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")

    log_path = workdir / "yosys.log"
    netlist  = workdir / f"{top}.json"
    script   = yosys_script(library, netlist, design, top, register_bits is not None)
    command  = [yosys, "-q", "-l", str(log_path), "-p", script]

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
        # Repeats are dropped, because the error is in both the log file
        # and the captured output.
        errors = [line.strip() for line in mapping.log.splitlines() if line.startswith("ERROR:")]
        mapping.problems += list(dict.fromkeys(errors))
        return mapping
    if not netlist.exists():
        mapping.problems.append(f"yosys wrote no netlist {netlist.name}")
        return mapping

    # mapped cells
    modules = json.loads(netlist.read_text())["modules"]
    if top not in modules:
        mapping.problems.append(f"netlist holds no module {top}")
        return mapping
    for module in modules.values():
        if module.get("attributes", {}).get("blackbox"):
            continue
        mapping.cells += [cell["type"] for cell in module["cells"].values()]

    # library membership
    text  = Path(library).read_text()
    known = library_cells(text)
    if not mapping.cells:
        mapping.problems.append("mapped design holds no cells")
    for kind in sorted(set(mapping.cells)):
        if kind.startswith("$"):
            mapping.problems.append(f"internal Yosys cell {kind} left after mapping")
        elif not kind.startswith(prefix):
            mapping.problems.append(f"cell {kind} lacks the kit prefix {prefix}")
        elif kind not in known:
            mapping.problems.append(f"cell {kind} is not a cell group of {Path(library).name}")

    # flip-flops
    if register_bits is not None:
        flops = flop_cells(text)
        mapping.flops = [kind for kind in mapping.cells if kind in flops]
        if not flops:
            mapping.problems.append(f"{Path(library).name} holds no cell with an ff group")
        if len(mapping.flops) != register_bits:
            mapping.problems.append(f"{len(mapping.flops)} flip-flops mapped for "
                                    f"{register_bits} register bits")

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


# sky130's flip-flops are left out at 25 C for the kit's leakage median (signoff/pending), so the registered
# design cannot map there: a listed miss until they return
REGISTERED_LIBRARIES = [
    pytest.param(*LIBRARIES[0], id="hd_tt_025", marks=pytest.mark.xfail(
        reason="listed miss: sdfxtp_1 and dfxtp_1 are left out of the 25 C sky130 library for the kit's leakage "
               "median", strict=True)),
] + [pytest.param(path, prefix, id=Path(path).parent.name) for path, prefix in LIBRARIES[1:]]


@pytest.mark.parametrize("library, prefix", REGISTERED_LIBRARIES)
def test_registered_design_maps_onto_library(library, prefix, tmp_path):
    path = ROOT / library
    assert path.is_file(), f"{library} is missing; build the libraries with 'make libs' first"

    mapping = map_design(path, prefix, tmp_path, REGISTERED_DESIGN, REGISTERED_TOP, REGISTER_BITS)

    assert not mapping.problems, mapping.report()
    assert mapping.returncode == 0
    assert len(mapping.flops) == REGISTER_BITS


def test_library_without_flops_is_reported(tmp_path):
    library, prefix = LIBRARIES[1]
    path = ROOT / library
    assert path.is_file(), f"{library} is missing; build the libraries with 'make libs' first"

    text = path.read_text()
    assert flop_cells(text)
    for name in flop_cells(text):
        text = without_cell(text, name)
    assert not flop_cells(text)
    assert f"{prefix}nand2_1" in library_cells(text)

    cut = tmp_path / "without_flops.lib"
    cut.write_text(text)
    workdir = tmp_path / "yosys"
    workdir.mkdir()

    mapping = map_design(cut, prefix, workdir, REGISTERED_DESIGN, REGISTERED_TOP, REGISTER_BITS)

    # Yosys 0.69 stops in dfflibmap with an error that names the $_DFF_P_
    # it cannot legalise. A release that leaves the cell in place is
    # caught by the internal cell check instead.
    assert any("$_DFF_" in problem for problem in mapping.problems), (
        "mapping onto a library without flip-flops was not reported for its flip-flops: "
        f"{len(mapping.cells)} cells {sorted(set(mapping.cells))}\n{mapping.report()}")
