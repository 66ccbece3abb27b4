# ------------------------------------------------------------------
# test_flop_power.py: report_power of a clocked dfrbp_1 against ngspice
# ------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from test_multi import simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "build" / "sg13_typ_125" / "instateleak_sg13g2_stdcell__typ_1p20V_125C.lib"
VDD = 1.2
BOUND = 0.10
SWITCHING_BOUND = 1e-3

# D's level in its low half-cycles, Q just before each clock rise of the
# window and at its end, and the rises of Q and of Q_N in the window
ACTIVITY = {
    "held":     (VDD, "11111", 0),
    "toggling": (0.0, "01010", 2),
}
PRINTED = ("supply", "internal", "switching", "leakage", "q_rises", "qn_rises", "q_leak_low", "q_leak_high",
           "q_1", "q_2", "q_3", "q_4", "q_5", "qn_1", "qn_2", "qn_3", "qn_4", "qn_5")


def within(stated, measured, rel):
    return abs(stated - measured) <= rel * abs(measured)


def bits(levels):
    """'1' or '0' for each level within 1 % of VDD of a rail."""
    found = ""
    for level in levels:
        if level > 0.99 * VDD:
            found += "1"
        elif level < 0.01 * VDD:
            found += "0"
        else:
            raise AssertionError(f"level {level} V lies between the rails")
    return found


def figures(found):
    missing = [name for name in PRINTED if name not in found]
    assert not missing, f"the deck printed no {', '.join(missing)}"
    return found


# ------------------------------------------------------------------
# the two runs
# ------------------------------------------------------------------

def report_power(case, liberty=LIBERTY):
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "tcl" / "flop_power.tcl")], cwd=ROOT,
                          capture_output=True, text=True,
                          env=dict(os.environ, FLOP_POWER_LIBERTY=str(liberty), FLOP_POWER_CASE=case,
                                   FLOP_POWER_VERILOG=str(CASES / "dfrbp_clocked.v")))
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("POWER ")]
    return done.returncode, lines, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.fixture(scope="module")
def opensta():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing (make libs)"
    reports = {}
    for case in ACTIVITY:
        code, lines, text = report_power(case)
        assert code == 0 and len(lines) == 1, f"flop_power.tcl {case} exited with {code}:\n{text}"
        fields = lines[0]
        assert fields[1::2] == ["internal", "switching", "leakage", "total"], f"garbled line {fields}"
        reports[case] = dict(zip(fields[1::2], (float(value) for value in fields[2::2])))
    return reports


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dfrbp_clocked")
    return {case: figures(simulate("sg13g2_stdcell", "dfrbp_clocked_sg13.sp", folder / case, d_low=d_low))
            for case, (d_low, _, _) in ACTIVITY.items()}


# ------------------------------------------------------------------
# activity of the transient
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(ACTIVITY))
def test_transient_has_the_activity_of_its_case(case, transient):
    found = transient[case]
    _, pattern, rises = ACTIVITY[case]
    complement = pattern.translate(str.maketrans("01", "10"))
    assert bits(found[f"q_{k}"] for k in range(1, 6)) == pattern
    assert bits(found[f"qn_{k}"] for k in range(1, 6)) == complement
    assert [found["q_rises"], found["qn_rises"]] == pytest.approx([rises, rises], abs=1e-6)
    # the leakage operating points must hold the stored 1
    assert bits([found["q_leak_low"], found["q_leak_high"]]) == "11"


# ------------------------------------------------------------------
# OpenSTA against the transient
# ------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(ACTIVITY))
def test_switching_is_the_loads_c_v2_f(case, opensta, transient):
    stated, measured = opensta[case]["switching"], transient[case]["switching"]
    assert within(stated, measured, SWITCHING_BOUND), f"OpenSTA {stated:.6e} W, loads {measured:.6e} W"


@pytest.mark.parametrize("case", sorted(ACTIVITY))
def test_total_power_within_ten_percent(case, opensta, transient):
    report, found = opensta[case], transient[case]
    parts = report["internal"] + report["switching"] + report["leakage"]
    assert within(report["total"], parts, 1e-5), f"OpenSTA's parts do not add up: {report}"
    assert within(report["total"], found["supply"], BOUND), (
        f"OpenSTA internal {report['internal']:.4e} switching {report['switching']:.4e} "
        f"leakage {report['leakage']:.4e} total {report['total']:.4e} W, transient supply {found['supply']:.4e} "
        f"internal {found['internal']:.4e} switching {found['switching']:.4e} leakage {found['leakage']:.4e} W")


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

def test_report_power_of_a_missing_library_fails(tmp_path):
    code, lines, _ = report_power("held", tmp_path / "nokit.lib")
    assert code != 0 and not lines


def test_library_without_a_slew_threshold_fails(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing (make libs)"
    text = LIBERTY.read_text()
    assert "slew_lower_threshold_pct_fall" in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("\n".join(line for line in text.splitlines() if "slew_lower_threshold_pct_fall" not in line))
    code, lines, text = report_power("held", garbled)
    assert code != 0 and not lines
    assert "no number for slew_lower_threshold_pct_fall" in text


def test_unknown_case_fails():
    code, lines, text = report_power("nokit")
    assert code != 0 and not lines
    assert "not held or toggling" in text


def test_deck_output_without_a_figure_fails():
    found = dict.fromkeys(PRINTED, 0.0)
    del found["q_rises"]
    with pytest.raises(AssertionError, match="q_rises"):
        figures(found)


# ------------------------------------------------------------------
# limits of the comparisons
# ------------------------------------------------------------------

@pytest.mark.parametrize("stated", [0.8999, 1.1001])
def test_total_just_past_the_bound_fails(stated):
    assert not within(stated, 1.0, BOUND)
    assert within(stated + (1.0 - stated) * 0.002, 1.0, BOUND)


@pytest.mark.parametrize("stated", [0.9989, 1.0011])
def test_switching_just_past_the_bound_fails(stated):
    assert not within(stated, 1.0, SWITCHING_BOUND)
    assert within(stated + (1.0 - stated) * 0.2, 1.0, SWITCHING_BOUND)


def test_switching_against_no_load_rise_fails():
    assert within(0.0, 0.0, SWITCHING_BOUND)
    assert not within(1e-12, 0.0, SWITCHING_BOUND)


@pytest.mark.parametrize("level, bit", [(0.0119, "0"), (1.1881, "1")])
def test_level_just_inside_a_rail(level, bit):
    assert bits([level]) == bit


@pytest.mark.parametrize("level", [0.0121, 1.1879])
def test_level_just_past_a_rail_fails(level):
    with pytest.raises(AssertionError, match="between the rails"):
        bits([level])
