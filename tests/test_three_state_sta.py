# ------------------------------------------------------------------
# test_three_state_sta.py: OpenSTA's reading of a three-state output
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from instateleak.measure import tables

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sg13_typ_025" / "instateleak_sg13g2_stdcell__typ_1p20V_25C.lib"
CELL = ROOT / "build" / "sg13_typ_025" / "cells" / "sg13g2_ebufn_2.lib"
SLEW, LOAD = 0.0186, 0.001            # ns and pF, the first grid point


def unquoted(value):
    return str(value).strip('"')


def written():
    """(fall capacitance of Z, A to Z cell_fall table) of the built cell, in the library's units."""
    assert CELL.is_file(), f"{CELL} is missing; build the libraries with 'make libs' first"
    cell = parse_liberty(CELL.read_text()).get_groups("cell")[0]
    pin = next(pin for pin in cell.get_groups("pin") if unquoted(pin.args[0]) == "Z")
    group = next(group for group in pin.get_groups("timing") if unquoted(group["related_pin"]) == "A")
    table = next(table for table in group.groups if table.group_name == "cell_fall")
    index = [[float(value) for value in unquoted(table[key][0]).split(",")] for key in ("index_1", "index_2")]
    values = [[float(value) for value in unquoted(row).split(",")] for row in table["values"]]
    return float(pin["fall_capacitance"]), (*index, values)


@pytest.fixture(scope="module")
def reported(tmp_path_factory):
    """OpenSTA's net capacitance and delay of A falling to Z on one ebufn_2 with the external load LOAD."""
    folder = tmp_path_factory.mktemp("sta")
    (folder / "top.v").write_text("module top (a, z);\n  input a;\n  output z;\n"
                                  "  sg13g2_ebufn_2 u1 (.A(a), .TE_B(1'b0), .Z(z));\nendmodule\n")
    (folder / "run.tcl").write_text(f"read_liberty {LIBRARY}\nread_verilog top.v\nlink_design top\n"
                                    f"set_input_transition {SLEW} [get_ports a]\nset_load {LOAD} [get_ports z]\n"
                                    f"report_dcalc -from u1/A -to u1/Z -digits 6\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    fall = done.stdout.split("A v -> Z v", 1)[1]
    net = re.search(r"total_output_net_capacitance = ([0-9.eE+-]+)", fall)
    delay = re.search(r"^Delay = ([0-9.eE+-]+)", fall, re.M)
    assert net and delay, done.stdout[-2000:]
    return float(net[1]), float(delay[1])


def test_opensta_adds_the_outputs_own_capacitance(reported):
    capacitance, _ = written()
    net, _ = reported
    assert net == pytest.approx(LOAD + capacitance, rel=1e-4, abs=0)


@pytest.mark.xfail(reason="listed miss: instateleak:three-state-index in signoff/pending, design review M1",
                   strict=True)
def test_opensta_reads_the_delay_at_the_external_load(reported):
    _, table = written()
    _, delay = reported
    assert delay == pytest.approx(tables.bilinear(*table, SLEW, LOAD), rel=0.02, abs=0)
