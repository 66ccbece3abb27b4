# ------------------------------------------------------------------
# test_constraint_points.py: release-build constraint kinds at one point
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import characterise, kit as kits, netlist, spice
from instateleak.liberty import header as headers, writer
from instateleak.measure import constraints

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PUSHOUT = 1.1                         # clock-to-Q over the relaxed probe's
SHORT = 0.3                           # share of the value taken off for the disturbed probe
RELAXED_LEAD = 1e-9

DFRBP = "sg13g2_dfrbp_1"
RECOVERY_SLEWS = (100e-12, 400e-12)   # clock and RESET_B, unequal so that an exchange shows
CLEAR_SLEW = 20e-12
RECOVERY = ("recovery", "RESET_B", "rise", None)
CLEARS = {level: ("pulse", "RESET_B", "fall", level) for level in (0, 1)}
EXCHANGED = ("recovery", "RESET_B", "rise", "slews exchanged")

SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
SCE_SLEW = 100e-12
SCE = {(edge, bit): ("setup", "SCE", edge, bit) for edge in ("rise", "fall") for bit in (0, 1)}


def described(name):
    kit = kits.for_cell(name)
    return kit, characterise.with_flop(netlist.read(kit, name), dict(characterise.descriptions(kit)[name]))


def short_of(value):
    return value - SHORT * abs(value)


# ------------------------------------------------------------------
# the product's searches and written groups
# ------------------------------------------------------------------

def tabulated(kit, cell, tables, folder):
    """Values of the tables by the product's own search, and its pulse widths as refine_pulses leaves them."""
    corner = kit.nominal_corner()
    header = headers.read(kit, corner)

    def runner(decks):
        return [spice.run_one(made, folder, None) for made in decks]
    values, failed = constraints.tabulate(kit, cell, corner, header, tables, runner)
    assert not failed, failed
    pulse_tables = {key: rows for key, rows in tables.items() if key[0] == constraints.PULSE}
    pulses = constraints.refine_pulses(kit, cell, corner, header, pulse_tables,
                                       {key: values[key] for key in pulse_tables}, failed, runner)
    assert not failed, failed
    return values, pulses, header


def written(cell, values, pulses, clock_slews, data_slews, header):
    """{(pin, timing_type): {rise or fall: [[seconds]]}} of the constraint groups as the writer prints them."""
    plan = SimpleNamespace(constraints={cell.name: (values, {}, pulses)},
                           constraint_grids={cell.name: (clock_slews, data_slews)})
    seconds = header.scale("time_unit")
    found = {}
    for group in characterise.constraint_groups(plan, cell):
        assert group.related == (group.pin if group.data_slews is None else cell.flop.clock)
        text = "\n".join(writer.constraint_lines(group, seconds, "", "  "))
        tables = {}
        for edge, body in re.findall(r"(rise|fall)_constraint \([^)]*\) \{(.*?)\n\s*\}", text, re.S):
            rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
            tables[edge] = [[float(value) * seconds for value in row.split(",")] for row in rows]
        found[group.pin, group.kind] = tables
    return found


# ------------------------------------------------------------------
# second decks
# ------------------------------------------------------------------

def probes_of(output, count):
    """[(Q before the measured edge, Q at the end, clock-to-Q or None)] of each probe of a second deck."""
    found = spice.parse(output)
    missing = [name for number in range(1, count + 1) for name in (f"q{number}_before", f"q{number}_end")
               if name not in found]
    assert not missing, f"the second deck printed no {', '.join(missing)}"
    return [SimpleNamespace(before=found[f"q{number}_before"], end=found[f"q{number}_end"],
                            clock_to_q=found.get(f"clock_to_q{number}")) for number in range(1, count + 1)]


def hand(kit, deck, folder, fills, count):
    text = (CASES / deck).read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name, value in fills.items():
        text = text.replace(f"${name}", value)
    assert "$" not in text, "the second deck holds a value that was not filled in"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    if kit.spiceinit:
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1", **kit.environment))
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    return probes_of(done.stdout, count)


def at_bit(volts, bit, vdd):
    return abs(volts - bit * vdd) < vdd / 2


def works(probe, relaxed, bit, vdd):
    """The bit is stored with a clock-to-Q within the pushout of the relaxed probe's."""
    assert at_bit(relaxed.end, bit, vdd) and relaxed.clock_to_q is not None, "the relaxed probe stored no bit"
    return (at_bit(probe.end, bit, vdd) and probe.clock_to_q is not None
            and probe.clock_to_q <= PUSHOUT * relaxed.clock_to_q)


def test_a_second_deck_that_lost_a_value_fails():
    output = "q1_before = 1.2\nq1_end = 1.2e-9\nclock_to_q1 = 2.1e-10\nq2_before = 1.2\n"
    with pytest.raises(AssertionError, match="q2_end"):
        probes_of(output, 2)
    with pytest.raises(AssertionError, match="q1_end"):
        probes_of(output.replace("q1_end = 1.2e-9", "q1_end = 1.2e-9x"), 1)
    (probe,) = probes_of(output, 1)
    assert probe.clock_to_q == 2.1e-10


def test_the_written_pulse_is_the_larger_level_in_either_order():
    cell = SimpleNamespace(name="nokit_dff", flop=SimpleNamespace(clock="CLK"))
    header = SimpleNamespace(scale=lambda name: 1e-9)
    for first, second in ((89e-12, 99e-12), (99e-12, 89e-12)):
        pulses = {"RESET_B": ([CLEAR_SLEW], {("fall", 0): [first], ("fall", 1): [second]})}
        found = written(cell, {}, pulses, [], [], header)
        assert found["RESET_B", "min_pulse_width"] == {"fall": [[pytest.approx(99e-12, rel=1e-5, abs=0)]]}


# ------------------------------------------------------------------
# both flip-flops, two ngspice processes at a time
# ------------------------------------------------------------------

def search_dfrbp(folder):
    """The product's recovery at one clock and RESET_B slew (and with the two exchanged), its clear pulse at one
    slew and either clock level, and their written groups."""
    kit, cell = described(DFRBP)
    clock_slew, reset_slew = RECOVERY_SLEWS
    ordinary = constraints.points_of(cell, [clock_slew], [reset_slew])
    exchanged = constraints.points_of(cell, [reset_slew], [clock_slew])
    narrow = constraints.points_of(cell, [CLEAR_SLEW], [CLEAR_SLEW])
    assert RECOVERY in ordinary and all(key in narrow for key in CLEARS.values()), "no recovery or clear pulse table"
    tables = {RECOVERY: ordinary[RECOVERY], EXCHANGED: exchanged[RECOVERY],
              **{key: narrow[key] for key in CLEARS.values()}}
    values, pulses, header = tabulated(kit, cell, tables, folder)
    groups = written(cell, {key: values[key] for key in (RECOVERY, *CLEARS.values())}, pulses, [clock_slew],
                     [reset_slew], header)
    widths = {level: values[key][0][0] for level, key in CLEARS.items()}
    return SimpleNamespace(kit=kit, vdd=kit.nominal_corner().vdd, recovery=values[RECOVERY][0][0],
                           other=values[EXCHANGED][0][0], widths=widths, larger=max(widths, key=widths.get),
                           groups=groups, floor=constraints.pulse_floor(header, CLEAR_SLEW, "fall"))


def recovery_probes(found, folder):
    """Relaxed, searched, 30 % short and the exchanged slews' value, all with the searched slews."""
    leads = [RELAXED_LEAD, found.recovery, short_of(found.recovery), found.other]
    clock_ramp, reset_ramp = (slew / 0.6 for slew in RECOVERY_SLEWS)
    fills = {"CLOCK_RAMP": f"{clock_ramp:.6g}", "RESET_RAMP": f"{reset_ramp:.6g}",
             "STOP": f"{1.5e-9 + clock_ramp / 2 + 0.6e-9:.6g}",
             **{f"LEAD{number}": f"{lead:.6g}" for number, lead in enumerate(leads, 1)}}
    return hand(found.kit, "dfrbp_recovery_sg13.sp", folder, fills, len(leads))


def clear_probes(found, folder):
    """Either clock level at its searched width and 30 % short, then the larger level at the smaller width."""
    widths, larger = found.widths, found.larger
    probes = [(0, widths[0]), (0, short_of(widths[0])), (1, widths[1]), (1, short_of(widths[1])),
              (larger, widths[1 - larger])]
    ramp = CLEAR_SLEW / 0.6
    fills = {"RAMP": f"{ramp:.6g}", "STOP": f"{2e-9 + max(widths.values()) + ramp / 2 + 1e-9:.6g}",
             **{f"LEVEL{number}": str(level) for number, (level, _) in enumerate(probes, 1)},
             **{f"WIDTH{number}": f"{width:.6g}" for number, (_, width) in enumerate(probes, 1)}}
    return hand(found.kit, "dfrbp_clear_sg13.sp", folder, fills, len(probes))


def search_sdfxtp(folder):
    """The product's SCE setup tables at one slew pair, both edges and both bits, its written setup_rising
    group, and SCE's rise placed in the second deck."""
    kit, cell = described(SDFXTP)
    points = constraints.points_of(cell, [SCE_SLEW], [SCE_SLEW])
    assert all(key in points for key in SCE.values()), "SCE has no setup table of each edge and bit"
    tables = {key: points[key] for key in SCE.values()}
    values, _, header = tabulated(kit, cell, tables, folder / "search")
    groups = written(cell, values, {}, [SCE_SLEW], [SCE_SLEW], header)
    rise = {bit: values[SCE["rise", bit]][0][0] for bit in (0, 1)}
    group = groups["SCE", "setup_rising"]
    larger = max(rise, key=rise.get)

    # each bit relaxed, searched and 30 % short, then the written fall at the bit that binds the rise
    probes = [(0, RELAXED_LEAD), (0, rise[0]), (0, short_of(rise[0])),
              (1, RELAXED_LEAD), (1, rise[1]), (1, short_of(rise[1])), (larger, group["fall"][0][0])]
    ramp = SCE_SLEW / 0.6
    fills = {"RAMP": f"{ramp:.6g}", "STOP": f"{1.7e-9 + ramp / 2 + 0.6e-9:.6g}",
             **{f"BIT{number}": str(bit) for number, (bit, _) in enumerate(probes, 1)},
             **{f"LEAD{number}": f"{lead:.6g}" for number, (_, lead) in enumerate(probes, 1)}}
    found = hand(kit, "sdfxtp_sce_hd.sp", folder / "hand", fills, len(probes))
    return SimpleNamespace(vdd=kit.nominal_corner().vdd, rise=rise, larger=larger, group=group, probes=found,
                           fall={bit: values[SCE["fall", bit]][0][0] for bit in (0, 1)})


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    # The searches step one deck at a time, so the two flip-flops run side by side on CI's two cores.
    folder = tmp_path_factory.mktemp("constraint_points")
    with ThreadPoolExecutor(max_workers=1) as pool:
        scan = pool.submit(search_sdfxtp, folder / "sdfxtp")
        dfrbp = search_dfrbp(folder / "dfrbp_search")
        recovered = pool.submit(recovery_probes, dfrbp, folder / "recovery")
        dfrbp.cleared = clear_probes(dfrbp, folder / "clear")
        dfrbp.recovered = recovered.result()
        return SimpleNamespace(dfrbp=dfrbp, sdfxtp=scan.result())


# ------------------------------------------------------------------
# sg13g2_dfrbp_1: recovery and the clear pulse
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def dfrbp(measured):
    return measured.dfrbp


def test_the_written_recovery_is_the_searched_value(dfrbp):
    assert dfrbp.groups["RESET_B", "recovery_rising"] == {"rise": [[pytest.approx(dfrbp.recovery, rel=1e-5, abs=0)]]}


@pytest.mark.xfail(reason="listed miss: at 100 ps on CLK and 400 ps on RESET_B the searched 221.7 ps gives 10.6 % "
                          "pushout in the second deck, which holds RESET_B low from the operating point on, and its "
                          "bound lies 1.2 ps later (222.9 ps); the product's probe asserts RESET_B 1.65 ns before "
                          "the release ramp, and the second deck asserting it so gives 9.6 %",
                   strict=True)
def test_recovery_works_at_the_searched_value(dfrbp):
    relaxed, at_value, _, _ = dfrbp.recovered
    assert relaxed.before < 0.1 * dfrbp.vdd and at_value.before < 0.1 * dfrbp.vdd, "Q was not held cleared"
    assert works(at_value, relaxed, 1, dfrbp.vdd)


def test_recovery_is_disturbed_30_percent_short(dfrbp):
    relaxed, _, short, _ = dfrbp.recovered
    assert short.before < 0.1 * dfrbp.vdd, "Q was not held cleared"
    assert not works(short, relaxed, 1, dfrbp.vdd)


def test_recovery_of_exchanged_slews_misses(dfrbp):
    # a search that gave the clock RESET_B's ramp and RESET_B the clock's would be caught here
    relaxed, _, _, exchanged = dfrbp.recovered
    assert dfrbp.other != pytest.approx(dfrbp.recovery, rel=SHORT, abs=0)
    assert not works(exchanged, relaxed, 1, dfrbp.vdd)


def test_clear_pulses_lie_clear_of_the_floor(dfrbp):
    # so that 30 % short is still a pulse whose ramps do not meet
    assert min(short_of(width) for width in dfrbp.widths.values()) > 1.5 * dfrbp.floor


@pytest.mark.parametrize("level", [0, 1])
def test_clear_pulse_works_at_the_searched_width(dfrbp, level):
    at_width = dfrbp.cleared[2 * level]
    assert at_width.before > 0.9 * dfrbp.vdd, "Q did not store 1 before the pulse"
    assert at_width.end < 0.1 * dfrbp.vdd


@pytest.mark.parametrize("level", [0, 1])
def test_clear_pulse_is_disturbed_30_percent_short(dfrbp, level):
    short = dfrbp.cleared[2 * level + 1]
    assert short.before > 0.9 * dfrbp.vdd, "Q did not store 1 before the pulse"
    assert short.end >= 0.1 * dfrbp.vdd


def test_the_written_clear_pulse_is_the_larger_level(dfrbp):
    larger, smaller = dfrbp.widths[dfrbp.larger], dfrbp.widths[1 - dfrbp.larger]
    assert larger > smaller
    assert dfrbp.groups["RESET_B", "min_pulse_width"] == {"fall": [[pytest.approx(larger, rel=1e-5, abs=0)]]}
    # the smaller width, written in its place, leaves Q uncleared at the larger's clock level
    crossed = dfrbp.cleared[4]
    assert crossed.before > 0.9 * dfrbp.vdd and crossed.end >= 0.1 * dfrbp.vdd


# ------------------------------------------------------------------
# sky130_fd_sc_hd__sdfxtp_1: SCE setup at both bits
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def sdfxtp(measured):
    return measured.sdfxtp


@pytest.mark.parametrize("bit", [0, 1])
def test_sce_setup_works_at_the_searched_value(sdfxtp, bit):
    relaxed, at_value, _ = sdfxtp.probes[3 * bit:3 * bit + 3]
    assert at_bit(at_value.before, 1 - bit, sdfxtp.vdd), "Q did not hold the other bit"
    assert works(at_value, relaxed, bit, sdfxtp.vdd)


@pytest.mark.parametrize("bit", [0, 1])
def test_sce_setup_is_disturbed_30_percent_short(sdfxtp, bit):
    relaxed, _, short = sdfxtp.probes[3 * bit:3 * bit + 3]
    assert at_bit(short.before, 1 - bit, sdfxtp.vdd), "Q did not hold the other bit"
    assert not works(short, relaxed, bit, sdfxtp.vdd)


def test_the_written_sce_setup_is_the_larger_bit(sdfxtp):
    larger, smaller = sdfxtp.rise[sdfxtp.larger], sdfxtp.rise[1 - sdfxtp.larger]
    assert sdfxtp.group["rise"] == [[pytest.approx(larger, rel=1e-5, abs=0)]]
    assert sdfxtp.group["fall"] == [[pytest.approx(max(sdfxtp.fall.values()), rel=1e-5, abs=0)]]
    # the smaller bit's value, written in its place, lies below the larger bit's disturbed probe
    assert smaller < short_of(larger)


def test_a_swapped_sce_edge_misses(sdfxtp):
    # the written fall, in place of the rise, must fail the bit that binds the rise
    relaxed = sdfxtp.probes[3 * sdfxtp.larger]
    assert not works(sdfxtp.probes[6], relaxed, sdfxtp.larger, sdfxtp.vdd)
