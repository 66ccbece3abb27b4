# ------------------------------------------------------------------
# test_flop_liberty.py: ff group, clock arcs and constraints as read
# ------------------------------------------------------------------
import subprocess

import pytest

from instateleak import kit as kits, states
from instateleak.liberty import header as headers, writer
from instateleak.measure import delay
from instateleak.measure.capacitance import PinCapacitance

SLEWS, LOADS = [20e-12, 400e-12], [2e-15, 20e-15]
REGISTER = """module register (clk, rst_n, d, q);
  input clk, rst_n;
  input [3:0] d;
  output reg [3:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'b0;
    else q <= d;
endmodule
"""


def table(arc, edge, base):
    """Tables whose four corners all differ."""
    grid = [[base + 10e-12 * i + 3e-12 * j for j in range(2)] for i in range(2)]
    return delay.Tables(arc, edge, grid, [[value / 2 for value in row] for row in grid],
                        [[1e-15 + value * 1e-5 for value in row] for row in grid])


def dfrbp_model(kit):
    """sg13g2_dfrbp_1 with made-up figures, for the form of its Liberty only."""
    clock = delay.Arc("CLK", "Q", (), "non_unate", delay.CLOCK)
    clear = delay.Arc("RESET_B", "Q", (), "positive_unate", "clear")
    timing = [writer.TimingGroup("CLK", "Q", "non_unate", "", "", table(clock, "rise", 300e-12),
                                 table(clock, "fall", 280e-12), delay.CLOCK),
              writer.TimingGroup("CLK", "Q_N", "non_unate", "", "", table(clock, "rise", 350e-12),
                                 table(clock, "fall", 330e-12), delay.CLOCK),
              writer.TimingGroup("RESET_B", "Q", "positive_unate", "", "", None, table(clear, "fall", 200e-12), "clear"),
              writer.TimingGroup("RESET_B", "Q_N", "negative_unate", "", "", table(clear, "rise", 240e-12), None,
                                 "preset")]
    constraint = [[50e-12, 60e-12], [70e-12, 90e-12]]
    constraints = [writer.ConstraintGroup("D", "CLK", kind, SLEWS, SLEWS, constraint, constraint)
                   for kind in ("setup_rising", "hold_rising")]
    constraints += [writer.ConstraintGroup("RESET_B", "CLK", kind, SLEWS, SLEWS, constraint, None)
                    for kind in ("recovery_rising", "removal_rising")]
    flop = states.Flop("CLK", "Q", "D", "!RESET_B")
    leakage = [writer.LeakageState(state.when, 400e-12, {"VDD": 330e-12, "VSS": -330e-12})
               for state in flop.states(["CLK", "D", "RESET_B"])]
    capacitance = PinCapacitance(2e-15, 2.1e-15, "", "")
    return writer.CellModel(
        name="sg13g2_dfrbp_1", area=30.0, supplies=[(supply["pin"], supply["pg_type"]) for supply in kit.supplies],
        primary_power=kit.primary_power, primary_ground=kit.primary_ground,
        inputs={pin: capacitance for pin in ("CLK", "D", "RESET_B")}, outputs={"Q": "IQ", "Q_N": "IQN"},
        states=leakage, timing=timing, grid=delay.Grid(SLEWS, LOADS, 4000.0, 8000.0), flop=flop,
        constraints=constraints)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    kit = kits.load("sg13g2_stdcell")
    corner = kit.nominal_corner()
    header = headers.read(kit, corner)
    text = writer.library_text(writer.header_text(header, kit, corner, [(2, 2)], [(2, 2)]),
                               [writer.cell_text(dfrbp_model(kit), header)])
    assert not writer.missing_templates(text)
    path = tmp_path_factory.mktemp("flop") / "flop.lib"
    path.write_text(text)
    return path


def test_the_groups_are_written(library):
    text = library.read_text()
    for line in ("ff (IQ, IQN) {", 'clocked_on : "CLK";', 'clear : "!RESET_B";', "clock : true;",
                 "timing_type : rising_edge;", "timing_type : clear;", "timing_type : preset;",
                 "timing_type : setup_rising;",
                 "timing_type : recovery_rising;", "rise_constraint (constraint_2x2) {", 'function : "IQN";'):
        assert line in text, line
    assert text.count("fall_constraint (constraint_2x2)") == 2


def test_opensta_reads_it_with_no_warning(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_opensta_times_the_clear_to_both_outputs(library, tmp_path):
    # a clear group builds only a falling arc in OpenSTA, so Q_N's rise on the clear is written as a preset group
    script = tmp_path / "arcs.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell [lindex [get_lib_cells */sg13g2_dfrbp_1] 0]\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    lines = [line.strip() for line in done.stdout.splitlines()]
    arcs = {lines[index]: lines[index + 2] for index in range(len(lines) - 2) if lines[index].startswith("RESET_B ->")}
    assert arcs == {"RESET_B -> Q": "v -> v", "RESET_B -> Q_N": "v -> ^"}, done.stdout[-3000:]


def test_yosys_maps_a_register_to_it(library, tmp_path):
    design = tmp_path / "register.v"
    design.write_text(REGISTER)
    netlist = tmp_path / "mapped.v"
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {design}; read_liberty -lib {library}; synth -top register; "
                           f"dfflibmap -liberty {library}; opt_clean; write_verilog -noattr {netlist}"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    mapped = netlist.read_text()
    assert mapped.count("sg13g2_dfrbp_1 ") == 4
