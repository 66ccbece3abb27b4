# ------------------------------------------------------------------
# test_compare.py: written leakage and timing against shipped tables
# ------------------------------------------------------------------
import csv
import hashlib
import json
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


def folder(root, temp=25):
    out = root / "build" / f"nokit_typ_{temp:03d}"
    out.mkdir(parents=True)
    shutil.copy(CASES / "nokit_written.lib", out / f"{LIBRARY}.lib")
    corner = {"name": f"typ_1p00V_{temp}C", "process": "typ", "section": "typ", "vdd": 1.0, "temp": float(temp)}
    (out / "run.json").write_text(json.dumps({"kit": str(CASES / "nokit_cells.toml"), "corner": corner,
                                              "library": LIBRARY}))
    return out


def signoff(root, inputs, csv_text=None, corner="typ_1p00V_25C", checked="typ_1p00V_25C"):
    report = root / "build" / "signoff" / "nokit"
    (report / "models").mkdir(parents=True)
    checks = {"reference": {"status": "pass", "items": [{"name": f"{checked}/plain", "status": "pass"}]}}
    (report / "report.json").write_text(json.dumps({"checks": checks, "inputs": inputs}))
    target = report / "models" / f"reference.{corner}.csv"
    if csv_text is None:
        shutil.copy(CASES / "nokit_reference.csv", target)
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
