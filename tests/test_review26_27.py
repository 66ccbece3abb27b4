# ------------------------------------------------------------------
# test_review26_27.py: review of steady enable starts and input power
# ------------------------------------------------------------------
import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from instateleak import characterise
from instateleak.measure import delay, tables
from test_flop_power import ACTIVITY, report_power, within
from test_multi import Written, simulate, unquoted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HD_125 = ROOT / "build" / "hd_tt_125"
SG13_125 = ROOT / "build" / "sg13_typ_125"
SG13_LIBERTY = SG13_125 / "instateleak_sg13g2_stdcell__typ_1p20V_125C.lib"
EBUFN = "sg13g2_ebufn_2"
DFRBP = "sg13g2_dfrbp_1"
MUX2 = "sky130_fd_sc_hd__mux2_1"
FAST = 18.6e-12                   # least slew of the sg13g2 grids
NOISE = 0.05e-12                  # spread of one delay between runs of equal state
ENERGY_PERCENT = 5.0
ENERGY_FLOOR = 0.05e-15
BENCH = 0.10                      # tests/test_flop_power.py's bound


def agrees(written, simulated):
    """Within 5 % or 0.05 fJ, whichever is larger."""
    return abs(written - simulated) <= max(ENERGY_PERCENT / 100 * abs(simulated), ENERGY_FLOOR)


def figure(found, name):
    assert name in found, f"the deck printed no {name}"
    return found[name]


def library_file(folder, cell):
    path = folder / "cells" / f"{cell}.lib"
    assert path.is_file(), f"{path} is missing; build it with 'make libs' first"
    return Written(folder, cell)


# ------------------------------------------------------------------
# written groups
# ------------------------------------------------------------------

def values_of(group, kind):
    """(slews, values) of one power table of a group in the library's units, or None."""
    found = group.get_groups(kind)
    if not found:
        return None
    table = found[0]
    slews = [float(value) for value in unquoted(table["index_1"][0]).split(",")]
    values = [float(value) for value in unquoted(table["values"][0]).split(",")]
    return slews, values


def input_groups(written, pin):
    """{when: group} of an input pin's own internal_power."""
    joules = written.farads * float(unquoted(written.top["voltage_unit"]).rstrip("V"))
    found = {}
    for group in written.pin(pin).get_groups("internal_power"):
        tables_of = {}
        for kind in ("rise_power", "fall_power"):
            read = values_of(group, kind)
            if read:
                tables_of[kind] = ([slew * written.seconds for slew in read[0]], [value * joules for value in read[1]])
        found[unquoted(group["when"])] = tables_of
    return found


def at(table, slew):
    """Linear interpolation of a one-axis table, as OpenSTA reads it."""
    slews, values = table
    for index in range(len(slews) - 1):
        if slews[index] <= slew <= slews[index + 1]:
            share = (slew - slews[index]) / (slews[index + 1] - slews[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError(f"slew {slew} lies outside {slews[0]} to {slews[-1]}")


# ------------------------------------------------------------------
# enable start from the steady state and after a float
# ------------------------------------------------------------------

ENABLE_DECKS = {
    "sg13g2_stdcell":  ("review26_27_enable_sg13.sp", 1.2, 0.585e-9),
    "sky130_fd_sc_hd": ("review26_27_enable_hd.sp", 1.8, 0.585e-9),
}


def enable_delay(kit_name, edge, slew, load, history, folder):
    """Enable delay from the steady disabled state, or after a float of the given length that follows a disable
    of the cell driving the level it is enabled to."""
    deck, vdd, _ = ENABLE_DECKS[kit_name]
    ramp = slew / 0.6
    final = vdd if edge == "rise" else 0.0
    if history == "steady":
        start, first = 1e-9, dict(te_first=vdd, hold_first=1)
    else:
        start, first = 100e-12 + history, dict(te_first=0.0, hold_first=0)
    found = simulate(kit_name, deck, folder, ramp=ramp, load=load, stop=start + ramp + 1.5e-9, t0=start,
                     a_first=final, a_last=final, hold_v=vdd - final, **first)
    assert abs(figure(found, "z_before") - (vdd - final)) < 0.01 * vdd, "Z must sit at the other rail"
    return figure(found, f"enable_{edge}")


@pytest.mark.parametrize("kit_name", sorted(ENABLE_DECKS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_steady_disabled_state_is_the_slowest_start(kit_name, edge, tmp_path):
    _, _, slew = ENABLE_DECKS[kit_name]
    steady = enable_delay(kit_name, edge, slew, 1e-15, "steady", tmp_path / "steady")
    for float_time in (0.6e-9, 5e-9):
        floated = enable_delay(kit_name, edge, slew, 1e-15, float_time, tmp_path / f"float{float_time:g}")
        assert steady >= floated - NOISE, (
            f"{kit_name} enable {edge}: {steady * 1e12:.2f} ps from the steady state, {floated * 1e12:.2f} ps "
            f"after {float_time * 1e9:g} ns of float")


def committed_worst(kit_name, table, corner):
    """(slew, load, measured delay) of a worst point that refine committed beside an enable grid."""
    path = ROOT / "cells" / f"{kit_name}.toml"
    grids = tomllib.loads(path.read_text())["enable_grid"]
    for entry in (entry for grid in grids.values() for entry in grid["worst"]):
        if entry["table"] == table and entry["corner"] == corner:
            return entry["slew_ns"] * 1e-9, entry["load_pf"] * 1e-12, entry["measured_ps"] * 1e-12
    raise KeyError(f"{path} commits no worst point of {table} at {corner}")


@pytest.mark.parametrize("kit_name, table, corner", [
    ("sg13g2_stdcell", "three_state_enable TE_B Z cell_rise", "typ_1p20V_125C"),
    ("sky130_fd_sc_hd", "three_state_enable TE_B Z cell_rise", "tt_125C_1v80"),
    ("sky130_fd_sc_hd", "three_state_enable TE_B Z cell_fall", "tt_125C_1v80"),
])
def test_committed_enable_worst_points_are_those_of_the_steady_start(kit_name, table, corner, tmp_path):
    slew, load, measured = committed_worst(kit_name, table, corner)
    edge = table.rsplit("_", 1)[-1]
    hand = enable_delay(kit_name, edge, slew, load, "steady", tmp_path / "hand")
    assert abs(hand - measured) <= NOISE, f"committed {measured * 1e12:.3f} ps, deck {hand * 1e12:.3f} ps"


def test_a_worst_point_not_committed_fails():
    with pytest.raises(KeyError, match="commits no worst point"):
        committed_worst("sg13g2_stdcell", "three_state_enable TE_B Z cell_rise", "nokit")


@pytest.fixture(scope="module")
def fast_build(tmp_path_factory):
    """sg13g2_ebufn_2 on a two by two grid from the least slew, typ_1p20V_125C, with the enable rise kept."""
    folder = tmp_path_factory.mktemp("fast")
    cell_list = folder / "cells.txt"
    cell_list.write_text(f"{EBUFN}\n")
    plan = characterise.plan("sg13g2_stdcell", "typ", 125.0, cell_list, folder / "out")
    plan.grids[EBUFN] = delay.Grid([FAST, 0.585e-9], [1e-15, 5e-15], 2307.63, 4021.19)
    plan.three_state_grids, plan.described_left_out = {}, {}
    plan.shapes = [[2, 2]]
    built, left_out = characterise.measure(plan, jobs=2)
    assert not left_out, left_out
    characterise.write(plan, built, left_out)
    return Written(folder / "out", EBUFN)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_written_enable_at_the_least_slew_matches_a_steady_deck(edge, fast_build, tmp_path):
    # the release of the held output must line up with a ramp shorter than any delay
    enable = fast_build.timing("Z", "TE_B", timing_type="three_state_enable")
    _, _, values = fast_build.table(enable, f"cell_{edge}")
    hand = enable_delay("sg13g2_stdcell", edge, FAST, 5e-15, "steady", tmp_path / "hand")
    allowed = max(tables.BOUND_PERCENT / 100 * abs(hand), tables.BOUND_SECONDS)
    assert abs(values[0][1] - hand) <= allowed, f"written {values[0][1] * 1e12:.2f} ps, deck {hand * 1e12:.2f} ps"


def test_the_written_enable_fall_energy_matches_a_steady_deck(tmp_path):
    written = library_file(SG13_125, EBUFN)
    group = next(group for group in written.pin("Z").get_groups("internal_power")
                 if unquoted(group["related_pin"]) == "TE_B")
    table = group.get_groups("fall_power")[0]
    joules = written.farads * float(unquoted(written.top["voltage_unit"]).rstrip("V"))
    stated = float(unquoted(table["values"][0]).split(",")[0]) * joules
    assert float(unquoted(table["index_1"][0]).split(",")[0]) * written.seconds == pytest.approx(FAST)
    assert float(unquoted(table["index_2"][0]).split(",")[0]) * written.farads == pytest.approx(1e-15)
    found = simulate("sg13g2_stdcell", "review26_27_enable_sg13.sp", tmp_path / "hand", ramp=FAST / 0.6, load=1e-15,
                     stop=1e-9 + FAST / 0.6 + 1.5e-9, t0=1e-9, a_first=0.0, a_last=0.0, hold_v=1.2, te_first=1.2,
                     hold_first=1)
    assert agrees(stated, -1.2 * figure(found, "q_vdd"))


def test_a_left_out_enable_keeps_its_energy_or_names_it(fast_build):
    kept = next(group for group in fast_build.pin("Z").get_groups("internal_power")
                if unquoted(group["related_pin"]) == "TE_B")
    assert values_of(kept, "rise_power"), "the build with the rise kept must hold its energy"

    written = library_file(SG13_125, EBUFN)
    groups = [group for group in written.pin("Z").get_groups("internal_power")
              if unquoted(group["related_pin"]) == "TE_B"]
    named = json.loads((SG13_125 / "run.json").read_text())["cells"][EBUFN]["tables_left_out"]
    assert any(values_of(group, "rise_power") for group in groups) or any("power" in name for name in named), (
        f"no TE_B rise_power on Z and none named among {sorted(named)}")


# ------------------------------------------------------------------
# input-pin energy against clocked histories
# ------------------------------------------------------------------

def dfrbp_runs(deck, folder, slew):
    found = simulate("sg13g2_stdcell", deck, folder, ramp=slew / 0.6)
    assert figure(found, "q_high") < 0.01 and figure(found, "q_low") > -0.01, "Q must hold 0 throughout"
    return found


DATA = ("review26_27_dfrbp_data_sg13.sp", {"low_rise": ("D", "!CLK&RESET_B&!Q", "rise_power"),
                                          "low_fall": ("D", "!CLK&RESET_B&!Q", "fall_power"),
                                          "high_rise": ("D", "CLK&RESET_B&!Q", "rise_power"),
                                          "high_fall": ("D", "CLK&RESET_B&!Q", "fall_power")})
CLEAR = ("review26_27_dfrbp_clear_sg13.sp", {"low_fall": ("RESET_B", "!CLK&D&!Q", "fall_power"),
                                            "low_rise": ("RESET_B", "!CLK&D&!Q", "rise_power"),
                                            "high_rise": ("RESET_B", "CLK&D&!Q", "rise_power"),
                                            "high_fall": ("RESET_B", "CLK&D&!Q", "fall_power")})


@pytest.mark.parametrize("deck, edges, slew", [
    (*DATA, FAST), (*DATA, 0.397905e-9), (*CLEAR, FAST),
    pytest.param(*CLEAR, 0.397905e-9, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: RESET_B rise when CLK&D&!Q at 397.9 ps is written -1.026 fJ against -0.966 fJ in this deck, "
        "whose clear was held 3 ns; the same deck with the clear held 100 ns gives -1.024 fJ, so the written figure "
        "is that of a long-held clear"))),
])
def test_dfrbp_edges_that_keep_q_against_a_clocked_history(deck, edges, slew, tmp_path):
    written = library_file(SG13_125, DFRBP)
    found = dfrbp_runs(deck, tmp_path / "hand", slew)
    misses = []
    for name, (pin, when, kind) in edges.items():
        stated = at(input_groups(written, pin)[when][kind], slew)
        if not agrees(stated, figure(found, name)):
            misses.append(f"{pin} {kind} when {when}: {stated * 1e15:.3f} fJ against {found[name] * 1e15:.3f} fJ")
    assert not misses, misses


def ebufn_data(folder, slew, bus, level):
    found = simulate("sg13g2_stdcell", "review26_27_ebufn_data_sg13.sp", folder, ramp=slew / 0.6, bus=bus,
                     level=level)
    return figure(found, "rise_energy"), figure(found, "fall_energy"), figure(found, "z_low"), figure(found, "z_high")


def test_the_written_data_edges_of_a_disabled_ebufn_are_not_those_of_a_floating_output(tmp_path):
    groups = input_groups(library_file(SG13_125, EBUFN), "A")
    assert set(groups) == {"TE_B"}, sorted(groups)
    rise, fall, low, high = ebufn_data(tmp_path / "float", FAST, 0, 0.0)
    # Z rides on A's edges between 0.2 V and 1.0 V when nothing holds it
    assert high - low > 0.5
    assert not agrees(at(groups["TE_B"]["fall_power"], FAST), fall)


@pytest.mark.xfail(strict=True, reason="listed miss: A rise at 18.6 ps is written 0.561 fJ against 0.625 fJ, the larger "
                                       "of Z held at 0 V and 1.2 V in this deck's 3 ns window, where the input-power "
                                       "point stops about 0.4 ns after the edge; the fall agrees (9.06 fJ)")
def test_the_data_edges_of_a_disabled_ebufn_on_a_held_bus(tmp_path):
    """Each edge is written as the larger of its energies with Z held at either rail."""
    groups = input_groups(library_file(SG13_125, EBUFN), "A")
    held = []
    for level in (0.0, 1.2):
        rise, fall, low, high = ebufn_data(tmp_path / f"held{level}", FAST, 1, level)
        assert abs(low - level) < 0.01 and abs(high - level) < 0.01, "the bus must hold Z"
        held.append((rise, fall))
    assert agrees(at(groups["TE_B"]["fall_power"], FAST), max(fall for _, fall in held))
    assert agrees(at(groups["TE_B"]["rise_power"], FAST), max(rise for rise, _ in held))


def test_select_edges_of_a_mux_that_move_no_output_are_written(tmp_path):
    found = simulate("sky130_fd_sc_hd", "review26_27_mux2_select_hd.sp", tmp_path / "hand", ramp=10e-12 / 0.6,
                     data=1.8)
    assert figure(found, "x_low") > 1.7, "X must stay high"
    assert figure(found, "fall_energy") > 1e-15, "the select fall must draw more than 1 fJ"
    written = library_file(HD_125, MUX2)
    assert written.pin("S").get_groups("internal_power"), "S has no internal_power of its own"


# ------------------------------------------------------------------
# OpenSTA's reading of the input groups
# ------------------------------------------------------------------

PROBE = """source {power_row}
read_liberty {liberty}
read_verilog {verilog}
link_design dfrbp_clocked
set_cmd_units -time ns -capacitance pF
create_clock -name virtual -period 10
set_input_transition 0.03 [get_ports {{CLK D RESET_B}}]
set_load 0.001 [get_ports {{Q Q_N}}]
{activities}
print_power u
"""


def probe(tmp_path, activities):
    """OpenSTA's internal power of the dfrbp_1 with the clock still and the given (pin, transitions a period,
    duty)."""
    lines = []
    for pin, activity, duty in activities:
        where = f"-input_ports {pin}" if pin in ("CLK", "D", "RESET_B") else f"-pins [get_pins u/{pin}]"
        lines.append(f"set_power_activity {where} -activity {activity} -duty {duty}")
    tmp_path.mkdir(parents=True)
    script = tmp_path / "probe.tcl"
    script.write_text(PROBE.format(power_row=ROOT / "tcl" / "power_row.tcl", liberty=SG13_LIBERTY,
                                   verilog=CASES / "dfrbp_clocked.v", activities="\n".join(lines)))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith("POWER ")]
    assert done.returncode == 0 and len(rows) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(rows[0][2])


def test_opensta_takes_a_missing_edge_as_zero_and_keeps_negative_energies(tmp_path):
    assert SG13_LIBERTY.is_file(), f"{SG13_LIBERTY} is missing (make libs)"
    written = library_file(SG13_125, DFRBP)
    slew = 0.03e-9

    # D toggling under the clear with the clock low, a rise below zero and a fall above it
    cleared = input_groups(written, "D")["!CLK&!RESET_B&!Q"]
    assert at(cleared["rise_power"], slew) < 0 < at(cleared["fall_power"], slew)
    expected = (at(cleared["rise_power"], slew) + at(cleared["fall_power"], slew)) * 1e8
    stated = probe(tmp_path / "negative", [("CLK", 0, 0), ("D", 2, 0.5), ("RESET_B", 0, 0), ("Q", 0, 0),
                                           ("Q_N", 0, 1)])
    assert stated == pytest.approx(expected, rel=0.01, abs=0)

    # RESET_B toggling with D high and the clock low, both edges in one group
    low = input_groups(written, "RESET_B")["!CLK&D&!Q"]
    expected = (at(low["rise_power"], slew) + at(low["fall_power"], slew)) * 1e8
    stated = probe(tmp_path / "clear", [("CLK", 0, 0), ("D", 0, 1), ("RESET_B", 2, 0.5), ("Q", 0, 0),
                                        ("Q_N", 0, 1)])
    assert stated == pytest.approx(expected, rel=0.01, abs=0)


# ------------------------------------------------------------------
# the 10 % bench of tests/test_flop_power.py against wrong tables
# ------------------------------------------------------------------

def pin_span(text, pin):
    start = text.index(f"    pin ({pin}) {{", text.index(f"cell ({DFRBP})"))
    return start, text.index("\n    pin (", start + 1)


def without_groups(text, pin):
    start, end = pin_span(text, pin)
    block = text[start:end]
    return text[:start] + block[:block.index("      internal_power ()")].rstrip() + "\n    }" + text[end:]


def q_inverted(text):
    start, _ = pin_span(text, "CLK")
    _, end = pin_span(text, "RESET_B")
    block = re.sub(r'(when : "[^"]*?)(!?)Q";', lambda match: f'{match[1]}{"" if match[2] else "!"}Q";',
                   text[start:end])
    return text[:start] + block + text[end:]


@pytest.fixture(scope="module")
def bench_transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return {case: simulate("sg13g2_stdcell", "dfrbp_clocked_sg13.sp", folder / case, d_low=d_low)
            for case, (d_low, _, _) in ACTIVITY.items()}


def output_energy(written, output, kind, slew, load):
    """Energy of the clock edge that stores a new bit, from an output's group related to CLK."""
    group = next(group for group in written.pin(output).get_groups("internal_power")
                 if unquoted(group["related_pin"]) == "CLK")
    table = group.get_groups(kind)[0]
    slews = [float(value) * written.seconds for value in unquoted(table["index_1"][0]).split(",")]
    loads = [float(value) * written.farads for value in unquoted(table["index_2"][0]).split(",")]
    joules = written.farads * float(unquoted(written.top["voltage_unit"]).rstrip("V"))
    values = [[float(value) * joules for value in unquoted(row).split(",")] for row in table["values"]]
    return tables.bilinear(slews, loads, values, slew, load)


def test_the_groups_at_the_bench_states_add_up_to_its_transient(bench_transient):
    # the states each edge of the bench really meets, not OpenSTA's guess from duties
    written = library_file(SG13_125, DFRBP)
    slew, load = 0.03e-9, 5e-15
    clock, data = input_groups(written, "CLK"), input_groups(written, "D")
    held = at(clock["D&RESET_B&Q"]["rise_power"], slew) + at(clock["D&RESET_B&Q"]["fall_power"], slew)
    stored = sum(output_energy(written, output, kind, slew, load) for output in ("Q", "Q_N")
                 for kind in ("rise_power", "fall_power")) / 2
    falls = (at(clock["!D&RESET_B&!Q"]["fall_power"], slew) + at(clock["D&RESET_B&Q"]["fall_power"], slew)) / 2
    moves = (at(data["!CLK&RESET_B&!Q"]["rise_power"], slew) + at(data["!CLK&RESET_B&Q"]["fall_power"], slew)) / 2
    period = 10e-9
    for case, energy in (("held", held), ("toggling", stored + falls + moves)):
        internal = figure(bench_transient[case], "internal")
        assert energy / period == pytest.approx(internal, rel=ENERGY_PERCENT / 100, abs=0), (
            f"{case}: {energy * 1e15:.2f} fJ a period from the groups, {internal * period * 1e15:.2f} fJ simulated")


@pytest.mark.xfail(strict=True, reason="listed miss: the bench passes wrong tables; without D's groups OpenSTA "
                                       "gives 2.054 uW held and 5.405 uW toggling, and with Q and !Q swapped in "
                                       "every input group's when 2.069 uW and 5.952 uW, against 2.00 uW and 5.62 uW")
@pytest.mark.parametrize("mutant", ["without_d_groups", "q_inverted"])
def test_the_flop_bench_fails_a_wrong_library(mutant, bench_transient, tmp_path):
    assert SG13_LIBERTY.is_file(), f"{SG13_LIBERTY} is missing (make libs)"
    text = SG13_LIBERTY.read_text()
    wrong = without_groups(text, "D") if mutant == "without_d_groups" else q_inverted(text)
    assert wrong != text
    path = tmp_path / f"{mutant}.lib"
    path.write_text(wrong)
    passed = []
    for case in ACTIVITY:
        code, rows, message = report_power(case, path)
        assert code == 0 and len(rows) == 1, message
        total = float(rows[0][8])
        passed.append(within(total, figure(bench_transient[case], "supply"), BENCH))
    assert not all(passed), "the bench passed a wrong library in both activities"


# ------------------------------------------------------------------
# limits of the helpers
# ------------------------------------------------------------------

@pytest.mark.parametrize("written, simulated, agreed", [
    (10.49e-15, 10e-15, True), (10.51e-15, 10e-15, False),
    (9.49e-15, 10e-15, False), (10e-15, 9.49e-15, False),
    (0.349e-15, 0.3e-15, True), (0.351e-15, 0.3e-15, False),
    (0.3e-15, 0.351e-15, False), (-0.049e-15, 0.0, True), (0.051e-15, 0.0, False),
])
def test_agreement_just_inside_and_just_past_its_bound(written, simulated, agreed):
    assert agrees(written, simulated) is agreed


def test_a_figure_the_deck_did_not_print_fails():
    with pytest.raises(AssertionError, match="printed no fall_energy"):
        figure({"rise_energy": 1e-15}, "fall_energy")


def test_a_slew_outside_the_table_fails():
    with pytest.raises(ValueError, match="outside"):
        at(([1e-11, 2e-11], [1.0, 2.0]), 3e-11)
    assert at(([1e-11, 2e-11], [1.0, 2.0]), 1.5e-11) == pytest.approx(1.5)
