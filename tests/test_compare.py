# ------------------------------------------------------------------
# test_compare.py: written leakage and timing against shipped tables
# ------------------------------------------------------------------
import csv
import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from instateleak import kit as kits
from instateleak.reports import compare

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "compare"
LIBRARY = "instateleak_nokit_cells__typ_1p00V_25C"
SHIPPED = "nokit_cells_typ_1p00V_25C.lib"


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root whose PDK_ROOT holds a copy of the made-up shipped library."""
    pdk = tmp_path / "pdk"
    pdk.mkdir()
    shutil.copy(CASES / SHIPPED, pdk / SHIPPED)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    kits.load.cache_clear()
    yield tmp_path
    kits.load.cache_clear()


def folder(root, temp=25, written="nokit_written.lib"):
    out = root / "build" / f"nokit_typ_{temp:03d}"
    out.mkdir(parents=True)
    shutil.copy(CASES / written, out / f"{LIBRARY}.lib")
    corner = {"name": f"typ_1p00V_{temp}C", "process": "typ", "section": "typ", "vdd": 1.0, "temp": float(temp)}
    (out / "run.json").write_text(json.dumps({"kit": str(CASES / "nokit_cells.toml"), "corner": corner,
                                              "library": LIBRARY}))
    return out


def gate(corner, kind, percent, entries, status="pass"):
    """A gated item of signoff's reference check, in the words signoff writes."""
    return {"name": f"{corner}/{kind}", "status": status, "gate": True,
            "text": f"{percent:.5g} % (at most 25), the median of {entries} entries; nokit_bufinv is furthest, at 30%"}


def signoff(root, inputs, csv_text=None, corner="typ_1p00V_25C", checked="typ_1p00V_25C", items=None, figures=None,
            reference="nokit_reference.csv"):
    """build/signoff/nokit as signoff's reference check leaves it, by default gating the three entries of
    nokit_reference.csv at their median of 20 %."""
    report = root / "build" / "signoff" / "nokit"
    (report / "models").mkdir(parents=True)
    if items is None:
        items = [gate(checked, "plain", 20, 3)]
    if figures is None:
        figures = {f"kit_median_error_{checked}_plain_pct": 20.0}
    checks = {"reference": {"status": "pass", "items": items}}
    (report / "report.json").write_text(json.dumps({"figures": figures, "checks": checks, "inputs": inputs}))
    target = report / "models" / f"reference.{corner}.csv"
    if csv_text is None:
        shutil.copy(CASES / reference, target)
    else:
        target.write_text(csv_text)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def own_inputs(out, root):
    path = out / f"{LIBRARY}.lib"
    return {str(path.relative_to(root)): digest(path)}


def edit_shipped(root, old, new):
    path = root / "pdk" / SHIPPED
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def rows_of(out):
    with open(out / "compare" / "leakage.csv", newline="") as stream:
        return {(row["cell"], row["state"]): row for row in csv.DictReader(stream)}


def medians(text):
    """{label: [median, of, limit]} of the medians table."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split() == ["median", "error", "of", "limit"])
    found = {}
    for line in lines[start + 1:]:
        cells = re.split(r" {2,}", line.strip())
        if len(cells) != 4:
            break
        found[cells[0]] = cells[1:]
    return found


# ------------------------------------------------------------------
# made-up libraries
# ------------------------------------------------------------------

def test_second_calculation(root, capsys):
    # Errors |written - shipped| / shipped, the written values in nW and the shipped ones in pW:
    # nand2 !A&!B 12 against 10 is 0.2, !A&B 18 against 20 is 0.1, A&!B 33 against 30 is 0.1,
    # A&B 150 against 40 is 2.75, bufinv A 60 against 50 is 0.2, !A 90 against 100 is 0.1.
    # Sorted 0.1 0.1 0.1 0.2 0.2 2.75, so the median of six is (0.1 + 0.2) / 2 = 0.15.
    # Timing 110 against 100 is 0.1, 80 against 100 is 0.2, -13 against -10 is 0.3, median 0.2.
    out = folder(root)
    signoff(root, own_inputs(out, root))
    assert compare.command(out, root=root) == 0
    text = capsys.readouterr().out
    assert "15 %" in text and "20 %" in text

    rows = rows_of(out)
    assert len(rows) == 6
    assert float(rows[("nokit_nand2", "A&B")]["error"]) == pytest.approx(2.75)
    assert float(rows[("nokit_nand2", "A&B")]["written"]) == pytest.approx(150e-12, rel=1e-9, abs=0)
    summary = (out / "compare" / "summary.txt").read_text()
    assert "15 %" in summary and "verdict PASS" in summary
    assert (out / "compare" / "leakage.png").stat().st_size > 0
    assert (out / "compare" / "timing.png").stat().st_size > 0


def test_output_named_in_when_is_substituted(root):
    out = folder(root)
    signoff(root, own_inputs(out, root))
    assert compare.command(out, root=root) == 0
    rows = rows_of(out)
    assert float(rows[("nokit_nand2", "!A&!B")]["shipped"]) == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert float(rows[("nokit_nand2", "A&!B")]["shipped"]) == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert float(rows[("nokit_bufinv", "!A")]["shipped"]) == pytest.approx(100e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A&B&Y";', 'when : "!A&B&!Y";', "shipped state '!A&B&!Y' matches no written state"),
    ('when : "A&Q&!Q_N";', 'when : "A&Q&Q_N";', "shipped state 'A&Q&Q_N' matches no written state"),
    ('when : "!A&B&Y";', 'when : "!A&!B&Y";', "written state '!A&B' matches no shipped state"),
])
def test_unmatched_state_fails(root, capsys, old, new, message):
    edit_shipped(root, old, new)
    out = folder(root)
    signoff(root, own_inputs(out, root))
    assert compare.command(out, root=root) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("written, passes", [(1.499, True), (1.5, True), (1.501, False)])
def test_median_gate(written, passes):
    rows = [compare.Row("nokit_inv", when, value, 1.0, frozenset({index}))
            for index, (when, value) in enumerate((("A", 1.1), ("!A", written), ("B", 1.9)))]
    median, failures = compare.judge(rows)
    assert median == pytest.approx(written - 1.0)
    assert (failures == []) == passes


def test_outlier_beside_its_neighbour(root, capsys):
    # A&B is written 150 pW against 40 pW shipped, a factor of 3.75. Its one-pin neighbours
    # are shipped at 20 pW (!A&B) and 30 pW (A&!B), and 30 pW is the nearer to 150 pW.
    out = folder(root)
    signoff(root, own_inputs(out, root))
    compare.command(out, root=root)
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["nokit_nand2", "A&B", "150", "40", "3.75", "A&!B", "30"] in lines


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_neighbour_in_both_orders(order):
    # state 3 written at 150 pW; neighbours 1 and 2 shipped at 20 pW and 30 pW, and 30 pW is nearer
    row = compare.Row("nokit_nand2", "A&B", 150e-12, 40e-12, frozenset({3}))
    near = compare.Row("nokit_nand2", "A&!B", 10e-12, 30e-12, frozenset({2}))
    far = compare.Row("nokit_nand2", "!A&B", 10e-12, 20e-12, frozenset({1}))
    other = compare.Row("nokit_nand2", "!A&!B", 10e-12, 140e-12, frozenset({0}))
    rows = [row, near, far, other] if order == 0 else [other, far, near, row]
    assert compare.neighbour(row, rows) is near


# ------------------------------------------------------------------
# kit tables with fewer states than the cell
# ------------------------------------------------------------------

THREE_STATE  = "nokit_three_state_typ_1p00V_25C.lib"
FLOP_FIGURES = {"kit_median_error_typ_1p00V_25C_plain_pct": 15.0,
                "kit_median_error_typ_1p00V_25C_constraints_pct": 50.0}


def three_state(root, shipped=(), written=(), **report):
    """The einvn and dfxtp folder against a kit table that lists only einvn's driven states, with each
    (old, new) change made to the shipped and written texts, and signoff's report of nokit_reference_flop.csv."""
    shutil.copy(CASES / THREE_STATE, root / "pdk" / SHIPPED)
    for old, new in shipped:
        edit_shipped(root, old, new)
    out = folder(root, written="nokit_three_state_written.lib")
    path = out / f"{LIBRARY}.lib"
    for old, new in written:
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    settings = {"items": [gate("typ_1p00V_25C", "plain", 15, 6)], "figures": FLOP_FIGURES,
                "reference": "nokit_reference_flop.csv"} | report
    signoff(root, own_inputs(out, root), **settings)
    return out


def test_written_states_missing_from_the_kit_table_are_left_out(root, capsys):
    # einvn !A&!TE_B 21 against 20 is 0.05 and A&!TE_B 27 against 30 is 0.1, the dfxtp states against 10 pW
    # each are 0.1 0.2 0.1 0.3 0.05 0.2 0.4 0; sorted 0 0.05 0.05 0.1 0.1 0.1 0.2 0.2 0.3 0.4, median 0.1.
    # The floating states !A&TE_B (90 pW) and A&TE_B (300 pW) have no shipped state.
    out = three_state(root)
    assert compare.command(out, root=root) == 0
    text = capsys.readouterr().out
    table = medians(text)
    assert table["leakage"] == ["10 %", "10 states", "at most 50 %"]
    assert table["not in the kit's table"] == ["-", "2 states", "left out"]
    summary = (out / "compare" / "summary.txt").read_text()
    for state in ("!A&TE_B", "A&TE_B"):
        line = (f"nokit_einvn: written state '{state}' matches no shipped state, so it is not in the table of "
                f"{SHIPPED} and is left out of the median")
        assert line in text and line in summary
    assert "written states not in the kit's table: 2" in text and "written states not in the kit's table: 2" in summary
    assert "verdict PASS" in summary and "FAIL" not in text

    rows = rows_of(out)
    assert len(rows) == 10 and ("nokit_einvn", "A&TE_B") not in rows
    assert float(rows[("nokit_einvn", "A&!TE_B")]["shipped"]) == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert float(rows[("nokit_dfxtp", "!CLK&D&!Q")]["error"]) == pytest.approx(0.1)


@pytest.mark.parametrize("shipped, written, message", [
    # a floating state listed by the kit and not written
    ((('when : "A&!TE_B&!Z";', 'when : "A&!TE_B&!Z";\n    }\n    leakage_power () {\n      value : 40;\n'
       '      when : "A&TE_B";'),),
     (('    leakage_power () {\n      when : "A&TE_B";\n      related_pg_pin : VDD;\n      value : 0.3;\n    }\n',
       ''),),
     "nokit_einvn: shipped state 'A&TE_B' matches no written state"),
    # a driven state at an output level that the function never gives
    ((('when : "A&!TE_B&!Z";', 'when : "A&!TE_B&Z";'),), (),
     "nokit_einvn: shipped state 'A&!TE_B&Z' matches no written state"),
])
def test_a_shipped_state_without_a_written_one_still_fails(root, capsys, shipped, written, message):
    out = three_state(root, shipped, written)
    assert compare.command(out, root=root) == 1
    text = capsys.readouterr().out
    assert f"FAIL {message}" in text
    assert f"FAIL {message}" in (out / "compare" / "summary.txt").read_text()


def test_a_shipped_cell_without_states_fails(root, capsys):
    groups = ('    leakage_power () {\n      value : 20;\n      when : "!A&!TE_B&Z";\n    }\n'
              '    leakage_power () {\n      value : 30;\n      when : "A&!TE_B&!Z";\n    }\n')
    out = three_state(root, shipped=[(groups, "")])
    assert compare.command(out, root=root) == 1
    text = capsys.readouterr().out
    assert ("FAIL nokit_einvn: the shipped cell has no leakage_power group, so none of its 4 written states "
            "is compared") in text
    assert "nokit_einvn: written state" not in text


# ------------------------------------------------------------------
# timing: signoff's gated figure and the entries it leaves out
# ------------------------------------------------------------------

def test_timing_is_signoffs_gated_figure(root, capsys):
    # Delay and slew errors 0.1 0.2 0.3 0.05 (einvn) 0.2 0.1 (dfxtp clock to Q), median 0.15, which signoff
    # gates. Constraint errors 0.5 0.5 1.0, median 0.5. All nine together would give 0.2.
    out = three_state(root)
    assert compare.command(out, root=root) == 0
    text = capsys.readouterr().out
    table = medians(text)
    assert table["timing, plain"] == ["15 %", "6 entries", "at most 25 % in signoff, pass"]
    assert table["constraints"] == ["50 %", "3 entries", "not gated"]
    assert "signoff gates the median of the 6 delay and slew entries and reports the other 3 apart, ungated" in text
    assert "delay and slew error gated by signoff, 6 entries of build/signoff/nokit/models/reference." in text
    summary = (out / "compare" / "summary.txt").read_text()
    assert "timing, plain" in summary and "at most 25 % in signoff, pass" in summary
    assert (out / "compare" / "timing.png").stat().st_size > 0


def test_constraints_alone_are_the_gated_entries(root, capsys):
    # signoff gates the constraint entries where it compared no delay or slew: 0.5 0.5 1.0, median 0.5
    rows = (CASES / "nokit_reference_flop.csv").read_text().splitlines()
    kept = "\n".join([rows[0]] + [row for row in rows[1:] if "_constraint," in row]) + "\n"
    out = three_state(root, csv_text=kept, items=[gate("typ_1p00V_25C", "plain", 50, 3)],
                      figures={"kit_median_error_typ_1p00V_25C_plain_pct": 50.0,
                               "kit_median_error_typ_1p00V_25C_constraints_pct": 50.0})
    assert compare.command(out, root=root) == 0
    text = capsys.readouterr().out
    assert medians(text)["timing, plain"] == ["50 %", "3 entries", "at most 25 % in signoff, pass"]
    assert "constraints" not in medians(text)
    assert "signoff gates the median of the 3 constraint entries" in text


def test_plain_and_extracted_figures_are_each_printed(root, capsys):
    out = three_state(root, items=[gate("typ_1p00V_25C", "plain", 12, 4), gate("typ_1p00V_25C", "extracted", 9, 2)],
                      figures=FLOP_FIGURES | {"kit_median_error_typ_1p00V_25C_plain_pct": 12.0,
                                              "kit_median_error_typ_1p00V_25C_extracted_pct": 9.0})
    assert compare.command(out, root=root) == 0
    table = medians(capsys.readouterr().out)
    assert table["timing, plain"][:2] == ["12 %", "4 entries"]
    assert table["timing, extracted"][:2] == ["9 %", "2 entries"]


@pytest.mark.parametrize("figure, passes", [
    # the CSV's median is 15 %, and values of six significant digits allow 1e-5 of (1 + 0.15), 0.00115 %
    (15.0011, True), (15.0012, False), (14.9989, True), (14.9988, False),
])
def test_signoffs_figure_against_the_csv(root, capsys, figure, passes):
    out = three_state(root, figures=FLOP_FIGURES | {"kit_median_error_typ_1p00V_25C_plain_pct": figure})
    assert compare.command(out, root=root) == (0 if passes else 2)
    text = capsys.readouterr().out
    if not passes:
        assert (f"FAIL build/signoff/nokit/models/reference.typ_1p00V_25C.csv: the median of its 6 delay and slew "
                f"entries is 15 %, and build/signoff/nokit/report.json gives kit_median_error_typ_1p00V_25C_plain_pct"
                f" = {figure:g} %") in text


@pytest.mark.parametrize("own, kit, error", [
    (0.0015, 0.0005, 1.0),          # under 0.001 ps the kit value gives way to signoff's floor
    (-0.002, -0.001, 1.0),          # at the floor
    (0.0044, 0.002, 1.2),           # above it
])
def test_kit_values_near_zero_are_divided_as_signoff_does(tmp_path, own, kit, error):
    path = tmp_path / "reference.csv"
    path.write_text(f"cell,arc,timing_type,table,index,own_ps,kit_ps\nnokit_nand2,A-Y,combinational,cell_rise,0 0,"
                    f"{own},{kit}\n")
    ((table, found),) = compare.read_timing(path, {"nokit_nand2"}, tmp_path)
    assert table == "cell_rise" and found == pytest.approx(error, rel=1e-9)


PLAIN = "kit_median_error_typ_1p00V_25C_plain_pct"


@pytest.mark.parametrize("change, message", [
    pytest.param({"figures": {"kit_median_error_typ_1p00V_25C_constraints_pct": 50.0}},
                 f"report.json holds no figure {PLAIN}", id="no gated figure"),
    pytest.param({"figures": FLOP_FIGURES | {PLAIN: "15 %"}}, f"figure {PLAIN} is '15 %', not a number",
                 id="figure as text"),
    pytest.param({"figures": FLOP_FIGURES | {PLAIN: True}}, f"figure {PLAIN} is True, not a number",
                 id="figure as a flag"),
    pytest.param({"figures": {PLAIN: 15.0}}, "holds no figure kit_median_error_typ_1p00V_25C_constraints_pct",
                 id="no constraint figure"),
    pytest.param({"items": [gate("typ_1p00V_25C", "plain", 15, 7)]},
                 "holds 6 delay and slew entries, and signoff's gate at typ_1p00V_25C is taken over 7",
                 id="another count"),
    pytest.param({"items": [gate("typ_1p00V_25C", "plain", 15, 6) | {"text": "15 % (at most 25)"}]},
                 "reference item typ_1p00V_25C/plain gives no bound and count of entries ('15 % (at most 25)')",
                 id="no count"),
    pytest.param({"items": [{"name": "typ_1p00V_25C/range", "status": "pass", "text": "0 kit cells have no delay"}]},
                 "the reference check holds no gated item at typ_1p00V_25C", id="no gated item"),
    pytest.param({"csv_text": "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                              "nokit_einvn,A-Z,combinational,rise_power,0 0,110,100\n"},
                 "reference.typ_1p00V_25C.csv:2: table 'rise_power' is no delay, slew or constraint table",
                 id="another table"),
    pytest.param({"items": ["typ_1p00V_25C/plain"]}, "the items of its reference check cannot be read",
                 id="garbled items"),
])
def test_a_missing_or_garbled_figure_fails(root, capsys, change, message):
    out = three_state(root, **change)
    assert compare.command(out, root=root) == 2
    text = capsys.readouterr().out
    assert message in text and "FAIL" in text
    assert text.splitlines()[-1].endswith(": FAIL")


# ------------------------------------------------------------------
# refusals and unreadable inputs
# ------------------------------------------------------------------

def test_csv_of_another_hash_is_refused(root, capsys):
    out = folder(root)
    key = f"build/nokit_typ_025/{LIBRARY}.lib"
    signoff(root, {key: "0" * 64})
    assert compare.command(out, root=root) == 3
    text = capsys.readouterr().out
    assert f"lists {key} at sha256 {'0' * 64}" in text and digest(out / f"{LIBRARY}.lib") in text
    assert not (out / "compare" / "timing.png").exists()


def test_csv_of_another_library_is_refused(root, capsys):
    out = folder(root)
    other = root / "build" / "nokit_other_025" / f"{LIBRARY}.lib"
    other.parent.mkdir(parents=True)
    shutil.copy(out / f"{LIBRARY}.lib", other)
    signoff(root, {str(other.relative_to(root)): digest(other)})
    assert compare.command(out, root=root) == 3
    assert "lists a file of build/nokit_typ_025" in capsys.readouterr().out


def test_csv_left_by_an_earlier_run_is_refused(root, capsys):
    out = folder(root)
    signoff(root, own_inputs(out, root), checked="typ_1p00V_85C")
    assert compare.command(out, root=root) == 3
    assert "holds no reference check at typ_1p00V_25C" in capsys.readouterr().out


def test_missing_shipped_library_fails(root, capsys):
    out = folder(root, temp=85)
    assert compare.command(out, root=root) == 2
    assert "nokit_cells_typ_1p00V_85C.lib is missing" in capsys.readouterr().out


def test_garbled_csv_fails(root, capsys):
    out = folder(root)
    signoff(root, own_inputs(out, root), "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                         "nokit_nand2,A-Y,combinational,cell_rise,0 0,110,100\n"
                                         "nokit_nand2,A-Y,combinational,cell_fall,0 0,eighty,100\n")
    assert compare.command(out, root=root) == 2
    assert "reference.typ_1p00V_25C.csv:3: cannot read 'eighty'" in capsys.readouterr().out


def test_corner_without_shipped_table(root, capsys):
    out = folder(root, temp=125)
    assert compare.main([str(out), "--shipped", "--root", str(root)]) == 3
    assert "ships no Liberty at typ, 1 V, 125 C" in capsys.readouterr().out


# ------------------------------------------------------------------
# written libraries of both kits
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["hd_tt_025", "sg13_typ_025"])
def test_written_library(name, capsys):
    out = ROOT / "build" / name
    assert (out / "run.json").is_file(), f"{out} is not built"
    code = compare.command(out, root=ROOT)
    text = capsys.readouterr().out
    assert code in (0, 3), text
    assert "FAIL" not in text
