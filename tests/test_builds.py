# ------------------------------------------------------------------
# test_builds.py: two builds compared point by point
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from instateleak.checks import builds

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__inv_1"
CASE = ROOT / "tests" / "cases" / "builds" / f"{CELL}.lib"


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def build(folder, *changes, texts=None):
    """A build folder holding the case cell with each (old, new) change made, or the given cell texts."""
    text = CASE.read_text()
    for old, new in changes:
        text = changed(text, old, new)
    (folder / "cells").mkdir(parents=True)
    for name, cell_text in ({CELL: text} if texts is None else texts).items():
        (folder / "cells" / f"{name}.lib").write_text(cell_text)
    return folder


def other_cell(name="sky130_fd_sc_hd__inv_2"):
    return CASE.read_text().replace(CELL, name)


def run(capsys, old, new, *options):
    code = builds.main([str(old), str(new), *options])
    return code, capsys.readouterr().out.splitlines()


def kind_line(lines, kind):
    return next(line for line in lines if line.startswith(f"{kind} "))


# ------------------------------------------------------------------
# bounds
# ------------------------------------------------------------------

def test_identical_builds_agree(tmp_path, capsys):
    code, lines = run(capsys, build(tmp_path / "old"), build(tmp_path / "new"))
    assert code == 0 and lines[-1] == "builds agree"
    for kind in builds.KINDS:
        assert kind_line(lines, kind).split()[1] == ("4" if kind == "toggle" else "8")
    assert not any(line.startswith("FAIL") for line in lines)


@pytest.mark.parametrize("value, code", [("0.2027", 0), ("0.2028", 1)])
def test_delay_percent(tmp_path, capsys, value, code):
    # 201.7 ps allows 1.0085 ps, well above the floor
    new = build(tmp_path / "new", ('"0.0123, 0.2017"', f'"0.0123, {value}"'))
    found, lines = run(capsys, build(tmp_path / "old"), new)
    assert found == code
    assert "cell_fall" in kind_line(lines, "delay") and "201.7 ps" in kind_line(lines, "delay")
    assert lines[-1] == ("builds agree" if code == 0 else "builds differ")


@pytest.mark.parametrize("value, code", [("0.01249", 0), ("0.01251", 1)])
def test_delay_floor(tmp_path, capsys, value, code):
    # 0.5 % of 12.3 ps is 0.0615 ps, so the 0.2 ps floor is the bound
    new = build(tmp_path / "new", ('"0.0123, ', f'"{value}, '))
    found, lines = run(capsys, build(tmp_path / "old"), new)
    assert found == code
    assert "12.3 ps" in kind_line(lines, "delay")


def test_delay_floor_option(tmp_path, capsys):
    new = build(tmp_path / "new", ('"0.0123, ', '"0.01251, '))
    code, _ = run(capsys, build(tmp_path / "old"), new, "--delay-ps", "0.25")
    assert code == 0


def test_slew_past_bound(tmp_path, capsys):
    new = build(tmp_path / "new", ("0.5213", "0.5243"))
    code, lines = run(capsys, build(tmp_path / "old"), new)
    assert code == 1 and lines[-1] == "builds differ"
    assert "points past their bound: 1" in lines
    failing = [line for line in lines if line.startswith("slew ") and "rise_transition" in line]
    assert len(failing) == 2 and all("524.3 ps" in line for line in failing)


@pytest.mark.parametrize("value, code", [("0.00315", 0), ("0.003152", 1)])
def test_energy_percent(tmp_path, capsys, value, code):
    new = build(tmp_path / "new", ('"0.00312, ', f'"{value}, '))
    found, lines = run(capsys, build(tmp_path / "old"), new)
    assert found == code
    assert "rise_power" in kind_line(lines, "energy") and "3.12 fJ" in kind_line(lines, "energy")


@pytest.mark.parametrize("value, code", [("0", 0), ("0.0002", 0), ("0.000201", 1)])
def test_a_written_zero_against_the_floor(tmp_path, capsys, value, code):
    # 0.5 % of a zero slew is nothing, so the 0.2 ps floor alone is its bound
    old = build(tmp_path / "old", ('"0.0198, 0.5213"', '"0, 0.5213"'))
    new = build(tmp_path / "new", ('"0.0198, 0.5213"', f'"{value}, 0.5213"'))
    found, lines = run(capsys, old, new)
    assert found == code
    if code:
        assert "points past their bound: 1" in lines and "0 ps" in kind_line(lines, "slew")


@pytest.mark.parametrize("value, code", [("0", 0), ("0.000001", 1)])
def test_bounds_of_zero(tmp_path, capsys, value, code):
    # bounds of exactly zero are accepted, and a written zero then agrees only with itself
    old = build(tmp_path / "old", ('"0.0198, 0.5213"', '"0, 0.5213"'))
    new = build(tmp_path / "new", ('"0.0198, 0.5213"', f'"{value}, 0.5213"'))
    found, lines = run(capsys, old, new, "--delay-percent", "0", "--delay-ps", "0", "--energy-percent", "0")
    assert found == code
    assert lines[-1] == ("builds agree" if code == 0 else "builds differ")
    assert kind_line(lines, "delay").split()[2:4] == ["0", "%,"]


@pytest.mark.parametrize("option", ["--delay-percent", "--delay-ps", "--energy-percent"])
def test_a_negative_bound_is_refused(tmp_path, capsys, option):
    with pytest.raises(SystemExit) as stop:
        builds.main([str(tmp_path / "old"), str(tmp_path / "new"), option, "-0.001"])
    assert stop.value.code == 2
    assert "'-0.001' must be zero or more" in capsys.readouterr().err


DISABLE = """      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
      cell_rise (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
        values ( \\
          "0.0131, 0.0212", \\
          "0.0474, 0.0536" \\
        );
      }
      rise_transition (scalar) {
        values ("0");
      }
      }
      internal_power () {"""


def test_a_disable_arc_with_its_scalar_zero_transition(tmp_path, capsys):
    disable = ("      internal_power () {", DISABLE)
    code, lines = run(capsys, build(tmp_path / "old", disable), build(tmp_path / "new", disable))
    assert code == 0 and lines[-1] == "builds agree"


@pytest.mark.parametrize("value, agree", [("0.0002", True), ("0.0003", False)])
def test_a_scalar_transition_that_moves_is_judged_against_the_floor(tmp_path, capsys, value, agree):
    old = ("      internal_power () {", DISABLE)
    new = ("      internal_power () {", DISABLE.replace('values ("0");', f'values ("{value}");'))
    code, lines = run(capsys, build(tmp_path / "old", old), build(tmp_path / "new", new))
    assert (code == 0) == agree


@pytest.mark.parametrize("garble", ['values ("0, 0");', 'index_1 ("0.01"); values ("0");'])
def test_a_garbled_scalar_table_fails(tmp_path, capsys, garble):
    old = ("      internal_power () {", DISABLE)
    new = ("      internal_power () {", DISABLE.replace('values ("0");', garble))
    code, _ = run(capsys, build(tmp_path / "old", old), build(tmp_path / "new", new))
    assert code == 2


# ------------------------------------------------------------------
# worst point
# ------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["small", "large"])
def test_worst_is_largest_share_of_bound(larger):
    small = builds.Key(CELL, "Y", ("timing", "A", "negative_unate", "combinational", ""), "cell_fall", (0.01, 0.0005))
    large = small._replace(index=(0.5, 0.05))
    old = {small: 12.3e-12, large: 401.2e-12}
    shares = {"small": 0.18e-12, "large": 1.4e-12}        # 0.9 and 0.7 of their bounds
    if larger == "large":
        shares = {"small": 0.1e-12, "large": 1.9e-12}     # 0.5 and 0.95
    new = {small: old[small] + shares["small"], large: old[large] + shares["large"]}

    count, worst, failures = builds.compare("delay", old, new)
    assert count == 2 and failures == []
    assert worst.key == (small if larger == "small" else large)


@pytest.mark.parametrize("changed_build", ["old", "new"])
def test_worst_in_either_build(tmp_path, capsys, changed_build):
    # 0.18 ps on 12.3 ps is 0.9 of its bound, 1.4 ps on 401.2 ps only 0.7
    changes = (('"0.0123, ', '"0.01248, '), ("0.4012", "0.4026"))
    folders = {"old": build(tmp_path / "old", *changes if changed_build == "old" else ()),
               "new": build(tmp_path / "new", *changes if changed_build == "new" else ())}
    code, lines = run(capsys, folders["old"], folders["new"])
    assert code == 0
    line = kind_line(lines, "delay")
    assert "cell_fall" in line and line.split()[-1] == "0.900"


# ------------------------------------------------------------------
# builds that do not match
# ------------------------------------------------------------------

def test_missing_point(tmp_path, capsys):
    fewer = ('cell_rise (delay_2x2) {\n        index_1 ("0.01, 0.5");\n        index_2 ("0.0005, 0.05");\n'
             '        values ( \\\n          "0.0231, 0.4012", \\\n          "0.0874, 0.4736" \\',
             'cell_rise (delay_2x2) {\n        index_1 ("0.01");\n        index_2 ("0.0005, 0.05");\n'
             '        values ( \\\n          "0.0231, 0.4012" \\')
    code, lines = run(capsys, build(tmp_path / "old"), build(tmp_path / "new", fewer))
    assert code == 1 and lines[-1] == "builds differ"
    assert f"FAIL {CELL} pin Y timing A negative_unate combinational cell_rise: 2 points only in the old build, " \
           "at (0.5, 0.0005) (0.5, 0.05)" in lines


def test_extra_cell(tmp_path, capsys):
    new = build(tmp_path / "new", texts={CELL: CASE.read_text(), "sky130_fd_sc_hd__inv_2": other_cell()})
    code, lines = run(capsys, build(tmp_path / "old"), new)
    assert code == 1 and "FAIL cell sky130_fd_sc_hd__inv_2: only in the new build" in lines


def test_missing_cell(tmp_path, capsys):
    old = build(tmp_path / "old", texts={CELL: CASE.read_text(), "sky130_fd_sc_hd__inv_2": other_cell()})
    code, lines = run(capsys, old, build(tmp_path / "new"))
    assert code == 1 and "FAIL cell sky130_fd_sc_hd__inv_2: only in the old build" in lines


def test_missing_group(tmp_path, capsys):
    new = build(tmp_path / "new", ('internal_power () {\n        related_pin : "A";',
                                   'internal_power () {\n        related_pin : "A";\n        when : "A";'))
    code, lines = run(capsys, build(tmp_path / "old"), new)
    assert code == 1
    assert f"FAIL {CELL} pin Y internal_power A: only in the old build" in lines
    assert f"FAIL {CELL} pin Y internal_power A when A: only in the new build" in lines


def test_differing_index_values(tmp_path, capsys):
    new = build(tmp_path / "new", texts={CELL: CASE.read_text().replace('"0.0005, 0.05"', '"0.0005, 0.06"')})
    code, lines = run(capsys, build(tmp_path / "old"), new)
    assert code == 1
    failing = [line for line in lines if "index values differ" in line]
    assert len(failing) == 6
    assert "index_2 (0.0005, 0.05) in the old build, index_1 (0.01, 0.5) index_2 (0.0005, 0.06)" in failing[0]


def test_mismatches_are_cut_at_twenty(tmp_path, capsys):
    names = [f"sky130_fd_sc_hd__inv_{size}" for size in (1, 2, 4, 8)]
    old = build(tmp_path / "old", texts={name: other_cell(name) for name in names})
    new = build(tmp_path / "new", texts={name: other_cell(name).replace('"0.0005, 0.05"', '"0.0005, 0.06"')
                                         for name in names})
    code, lines = run(capsys, old, new)
    assert code == 1
    assert len([line for line in lines if "index values differ" in line]) == 20
    assert lines[-2:] == ["FAIL and 4 more", "builds differ"]


# ------------------------------------------------------------------
# unreadable input
# ------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (("cell_fall (delay_2x2) {", "cell_fall (delay_2x2 {"), "liberty-parser cannot read it"),
    (('"0.0659, 0.2468"', '"0.0659"'), "3 values in 2 rows for a 2 by 2 table"),
    (('"0.0659, 0.2468"', '"0.0659, 0.24x8"'), "cannot read '0.0659, 0.24x8'"),
])
def test_garbled_file(tmp_path, capsys, change, message):
    code, lines = run(capsys, build(tmp_path / "old"), build(tmp_path / "new", change))
    assert code == 2 and lines[-1] == "builds differ"
    assert lines[0].startswith(f"FAIL {tmp_path / 'new' / 'cells' / CELL}.lib") and message in lines[0]


def test_missing_folder(tmp_path, capsys):
    code, lines = run(capsys, build(tmp_path / "old"), tmp_path / "new")
    assert code == 2 and lines == [f"FAIL {tmp_path / 'new'}: no such folder", "builds differ"]


def test_missing_cells_folder(tmp_path, capsys):
    (tmp_path / "new").mkdir()
    code, lines = run(capsys, build(tmp_path / "old"), tmp_path / "new")
    assert code == 2 and lines == [f"FAIL {tmp_path / 'new' / 'cells'}: no such folder", "builds differ"]


def test_empty_build(tmp_path, capsys):
    code, lines = run(capsys, build(tmp_path / "old", texts={}), build(tmp_path / "new"))
    assert code == 2 and lines[0] == f"FAIL {tmp_path / 'old' / 'cells'}: no Liberty files, the build is empty"


@pytest.mark.parametrize("value, toggle_fails", [
    ("0.00161", False),   # fall 1.9 % of itself, toggle (4.7 fJ) 0.64 %
    ("0.00164", True),    # fall 3.8 % of itself, toggle 1.28 %
])
def test_toggle_energy_beside_each_table(tmp_path, capsys, value, toggle_fails):
    new = build(tmp_path / "new", ('"0.00158, 0.00173"', f'"{value}, 0.00173"'))
    code, lines = run(capsys, build(tmp_path / "old"), new)
    assert code == 1
    assert float(kind_line(lines, "energy").split()[-1]) > 1
    assert (float(kind_line(lines, "toggle").split()[-1]) > 1) == toggle_fails
