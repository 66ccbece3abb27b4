# ------------------------------------------------------------------
# test_paths.py: timed chain, OpenSTA against ngspice
# ------------------------------------------------------------------
import json
from pathlib import Path
from types import SimpleNamespace

from instateleak import kit as kits
from instateleak.checks import paths
from instateleak.liberty.header import THRESHOLDS

ROOT = Path(__file__).resolve().parents[1]

SLEW, LOAD = paths.POINTS[0]
RISE       = ("rise", SLEW, LOAD)
FALL       = ("fall", SLEW, LOAD)
CORNER     = {"name": "tt_025C_1v80", "process": "tt", "section": "tt", "vdd": 1.8, "temp": 25.0}
PERCENTS   = {name: 50.0 if name.startswith(("input", "output")) else 20.0 if "lower" in name else 80.0
              for name in THRESHOLDS}


# ------------------------------------------------------------------
# pure comparison
# ------------------------------------------------------------------

def test_exactly_at_limit_passes():
    failures, worst = paths.compare({RISE: 100e-12, FALL: 100e-12}, {RISE: 110e-12, FALL: 90e-12})
    assert failures == []
    assert abs(worst[0] - 10.0) < 1e-9


def test_just_past_limit_fails():
    failures, worst = paths.compare({RISE: 100e-12}, {RISE: 110.001e-12})
    assert len(failures) == 1 and "past 10 %" in failures[0] and failures[0].startswith("rise at in")
    assert worst[0] > 10.0


def test_worst_is_larger_in_either_order():
    simulated = {RISE: 200e-12, FALL: 200e-12}
    for larger, smaller in ((RISE, FALL), (FALL, RISE)):
        failures, worst = paths.compare(simulated, {larger: 210e-12, smaller: 196e-12})
        assert failures == []
        assert abs(worst[0] - 5.0) < 1e-9 and worst[1] == larger


def test_missing_edge_fails():
    reported, failures = paths.read_report("PATH rise fall 0.39\n", 1e-9)
    assert failures == [] and reported == {"rise": 0.39 * 1e-9}

    failures, _ = paths.compare({RISE: 0.4e-9, FALL: 0.3e-9}, {RISE: reported["rise"]})
    assert failures == [f"{paths.label(FALL)}: no path from OpenSTA"]


def test_garbled_line_fails():
    output = "PATH rise fall 0.39x\nPATH fall\nPATH fall rise 0.31\nNo paths found.\n"
    reported, failures = paths.read_report(output, 1e-9)
    assert reported == {"fall": 0.31 * 1e-9}
    assert failures[:2] == ["cannot read OpenSTA line 'PATH rise fall 0.39x'", "cannot read OpenSTA line 'PATH fall'"]
    assert failures[2:] == ["unexpected OpenSTA line 'No paths found.'"]


def test_wrong_arriving_edge_fails():
    reported, failures = paths.read_report("PATH rise rise 0.39\n", 1e-9)
    assert reported == {}
    assert failures == ["rise at in: OpenSTA's path arrives as a rise at out, not a fall"]


# ------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------

def test_missing_run_json_fails(tmp_path, capsys):
    assert paths.main([str(tmp_path)]) == 1
    assert f"FAIL {tmp_path}: {tmp_path / 'run.json'} is missing" in capsys.readouterr().out


def test_missing_liberty_fails(tmp_path, capsys):
    run = {"kit": "nokit", "library": "instateleak_nokit__tt_025C_1v80", "corner": CORNER}
    (tmp_path / "run.json").write_text(json.dumps(run))
    assert paths.main([str(tmp_path)]) == 1
    assert "instateleak_nokit__tt_025C_1v80.lib is missing" in capsys.readouterr().out


def test_untimed_library_fails(tmp_path, capsys):
    run = {"kit": "sky130_fd_sc_hd", "library": "untimed", "corner": CORNER}
    (tmp_path / "run.json").write_text(json.dumps(run))
    (tmp_path / "untimed.lib").write_text(synthetic_library("sky130_fd_sc_hd__", timed=False))
    assert paths.main([str(tmp_path)]) == 1
    assert "has no timing groups for sky130_fd_sc_hd__buf_1" in capsys.readouterr().out


# ------------------------------------------------------------------
# ngspice deck
# ------------------------------------------------------------------

def test_deck_follows_kit_ports_and_slew():
    library = paths.Library(Path("sg13.lib"), kits.load("sg13g2_stdcell"),
                            kits.Corner("typ_1p20V_25C", "typ", "mos_tt", 1.2, 25.0), 1e-9, 1e-12, PERCENTS, 1.0)
    made, keys = paths.deck(library)
    assert "xu3 n3 u3_a1 u3_a2 n2 vdd vss sg13g2_a21oi_1" in made.text
    assert "v_u3_a1 u3_a1 0 1.2\n" in made.text and "v_u3_a2 u3_a2 0 0\n" in made.text
    assert "v_u4_b u4_b 0 1.2\n" in made.text
    assert "alter @v_in[pwl] = [ 0 1.2 1e-10 1.2 1.83333e-10 0 ]" in made.text
    assert "trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1" in made.text
    assert keys == [(edge, slew, load) for slew, load in paths.POINTS for edge in ("rise", "fall")]


# ------------------------------------------------------------------
# OpenSTA on a synthetic library
# ------------------------------------------------------------------

STAGE_DELAYS = {"buf_1": 0.1, "inv_8": 0.2, "a21oi_1": 0.3, "nand2_1": 0.4}   # ns, rising output


def synthetic_library(prefix, timed=True):
    """Every table flat, the falling output 10 ps per stage number slower than the rising one."""
    functions = {"buf_1": "A", "inv_8": "!A", "a21oi_1": "!(B1|(A1&A2))", "nand2_1": "!(A&B)"}
    lines = ["library (synthetic) {", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             "  capacitive_load_unit (1, pf);", "  slew_derate_from_library : 1;"]
    lines += [f"  {name} : {percent:g};" for name, percent in PERCENTS.items()]
    lines += ["  lu_table_template (flat) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", '    index_1 ("0.01, 1");',
              '    index_2 ("0.001, 0.1");', "  }"]
    for number, stage in enumerate(paths.CHAIN, 1):
        inputs = [stage.pin] + [pin for pin, _ in stage.held]
        lines += [f"  cell ({prefix}{stage.cell}) {{", "    area : 1;"]
        lines += [f"    pin ({pin}) {{ direction : input; capacitance : 0.002; }}" for pin in inputs]
        lines += [f"    pin ({stage.output}) {{", "      direction : output;",
                  f'      function : "{functions[stage.cell]}";']
        for pin in inputs if timed else ():
            rise = STAGE_DELAYS[stage.cell]
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {stage.sense};"]
            for kind, value in (("cell_rise", rise), ("rise_transition", 0.05),
                                ("cell_fall", rise + 0.01 * number), ("fall_transition", 0.05)):
                lines += [f"        {kind} (flat) {{", '          index_1 ("0.01, 1");',
                          '          index_2 ("0.001, 0.1");', f'          values ("{value}, {value}", "{value}, {value}");',
                          "        }"]
            lines.append("      }")
        lines += ["    }", "  }"]
    return "\n".join(lines + ["}"]) + "\n"


def test_sta_sums_the_stages(tmp_path):
    path = tmp_path / "synthetic.lib"
    path.write_text(synthetic_library("nokit_"))
    library = paths.Library(path, SimpleNamespace(prefix="nokit_"), None, 1e-9, 1e-12, {}, 1.0)

    reported, failures, _ = paths.run_sta(library, tmp_path)
    assert failures == []
    for slew, load in paths.POINTS:
        assert abs(reported["rise", slew, load] - 1.06e-9) < 1e-15
        assert abs(reported["fall", slew, load] - 1.04e-9) < 1e-15


# ------------------------------------------------------------------
# built libraries
# ------------------------------------------------------------------

def test_built_libraries_pass(capsys):
    folders = [ROOT / "build" / "hd_tt_025", ROOT / "build" / "sg13_typ_025"]
    for folder in folders:
        assert folder.is_dir(), f"{folder} is missing, run make libs"
    assert paths.main([str(folder) for folder in folders]) == 0, capsys.readouterr().out
