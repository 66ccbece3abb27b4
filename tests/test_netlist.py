# ------------------------------------------------------------------
# test_netlist.py: pin roles, feedback and unsupported cells
# ------------------------------------------------------------------
import pytest

from instateleak import kit as kits, netlist
from instateleak.kit import InputError
from instateleak.netlist import Device, has_cycle


def read(name):
    return netlist.read(kits.for_cell(name), name)


@pytest.mark.parametrize("name, inputs, outputs", [
    ("sky130_fd_sc_hd__a21oi_1", ["A1", "A2", "B1"], ["Y"]),
    ("sky130_fd_sc_hd__fa_1", ["A", "B", "CIN"], ["COUT", "SUM"]),
    ("sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"]),
    ("sg13g2_dfrbp_1", ["CLK", "D", "RESET_B"], ["Q", "Q_N"]),
])
def test_pin_roles(name, inputs, outputs):
    cell = read(name)
    assert (cell.inputs, cell.outputs, cell.unsupported) == (inputs, outputs, "")


@pytest.mark.parametrize("name, expected", [
    ("sky130_fd_sc_hd__a21oi_1", False), ("sky130_fd_sc_hd__mux2_1", False), ("sg13g2_xor2_1", False),
    ("sky130_fd_sc_hd__dfxtp_1", True), ("sky130_fd_sc_hd__sdfxtp_1", True), ("sky130_fd_sc_hd__dlxtp_1", True),
    ("sg13g2_dfrbp_1", True),
])
def test_feedback_of_kit_cells(name, expected):
    assert read(name).feedback is expected


def test_cross_coupled_inverters_and_a_plain_stack():
    latch = [Device("p1", ["b", "a", "vdd", "vdd"], "p"), Device("n1", ["b", "a", "vss", "vss"], "n"),
             Device("p2", ["a", "b", "vdd", "vdd"], "p"), Device("n2", ["a", "b", "vss", "vss"], "n")]
    stack = [Device("n1", ["y", "a", "mid", "vss"], "n"), Device("n2", ["mid", "b", "vss", "vss"], "n"),
             Device("p1", ["y", "a", "vdd", "vdd"], "p"), Device("p2", ["y", "b", "vdd", "vdd"], "p")]
    assert has_cycle(latch, {"vdd", "vss"})
    assert not has_cycle(stack, {"vdd", "vss"})


@pytest.mark.parametrize("name, words", [
    ("sky130_fd_sc_hd__conb_1", "four-terminal MOS"),
    ("sky130_fd_sc_hd__diode_2", "four-terminal MOS"),
    ("sg13g2_tiehi", "no input"),
    ("sg13g2_decap_4", "no input"),
])
def test_unsupported_cells_are_named_not_fatal(name, words):
    assert words in read(name).unsupported


def test_cell_absent_from_the_kit():
    with pytest.raises(InputError):
        netlist.read(kits.load("sky130_fd_sc_hd"), "nokit_cell")
