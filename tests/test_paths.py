# ------------------------------------------------------------------
# test_paths.py: timed chain, OpenSTA against ngspice
# ------------------------------------------------------------------
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from instateleak import kit as kits, spice
from instateleak.checks import paths
from instateleak.liberty.header import THRESHOLDS

ROOT = Path(__file__).resolve().parents[1]

SLEW, LOAD = paths.POINTS[0]
RISE       = ("rise", SLEW, LOAD)
FALL       = ("fall", SLEW, LOAD)
Q_RISE     = (paths.REGISTERED, "rise", SLEW, LOAD)
Q_FALL     = (paths.REGISTERED, "fall", SLEW, LOAD)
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
# registered path comparison
# ------------------------------------------------------------------

def test_registered_line_read_back():
    output = "PATH rise fall 0.39\nREGISTERED rise fall 0.61\nREGISTERED fall rise 0.43\n"
    reported, failures = paths.read_report(output, 1e-9)
    assert failures == []
    assert reported == {"rise": 0.39 * 1e-9, (paths.REGISTERED, "rise"): 0.61 * 1e-9,
                        (paths.REGISTERED, "fall"): 0.43 * 1e-9}
    assert paths.point_key((paths.REGISTERED, "rise"), SLEW, LOAD) == Q_RISE


def test_registered_line_garbled_or_wrong_edge_fails():
    output = "REGISTERED rise fall\nREGISTERED fall fall 0.43\nREGISTERED rise fall 0.61\nREGISTERED rise fall 0.62\n"
    reported, failures = paths.read_report(output, 1e-9)
    assert reported == {(paths.REGISTERED, "rise"): 0.61 * 1e-9}
    assert failures == ["cannot read OpenSTA line 'REGISTERED rise fall'",
                        "registered path with Q fall: OpenSTA's path arrives as a fall at D, not a rise",
                        "registered path with Q rise: reported twice by OpenSTA"]


def test_missing_registered_path_fails():
    simulated = {RISE: 0.4e-9, FALL: 0.3e-9, Q_RISE: 0.6e-9, Q_FALL: 0.45e-9}
    reported = {RISE: 0.4e-9, FALL: 0.3e-9, Q_RISE: 0.6e-9}
    failures, worst = paths.compare(simulated, reported)
    assert failures == [f"{paths.label(Q_FALL)}: no path from OpenSTA"]
    assert paths.label(Q_FALL) == "registered path with Q fall, clock slew 50 ps, load 10 fF on Q"
    assert worst[0] == 0.0


def test_registered_just_inside_limit_passes():
    failures, worst = paths.compare({Q_RISE: 600e-12, Q_FALL: 400e-12}, {Q_RISE: 659.99e-12, Q_FALL: 360.01e-12})
    assert failures == []
    assert 9.99 < worst[0] < 10.0 and worst[1] == Q_RISE


def test_registered_just_past_limit_fails():
    failures, worst = paths.compare({Q_RISE: 600e-12, Q_FALL: 400e-12}, {Q_RISE: 600e-12, Q_FALL: 359.99e-12})
    assert len(failures) == 1 and "past 10 %" in failures[0]
    assert failures[0].startswith("registered path with Q fall, clock slew 50 ps")
    assert worst[0] > 10.0 and worst[1] == Q_FALL


def test_worst_is_larger_across_chain_and_registered():
    simulated = {RISE: 200e-12, Q_RISE: 500e-12}
    for larger, smaller in ((RISE, Q_RISE), (Q_RISE, RISE)):
        reported = {larger: simulated[larger] * 1.07, smaller: simulated[smaller] * 0.97}
        failures, worst = paths.compare(simulated, reported)
        assert failures == []
        assert abs(worst[0] - 7.0) < 1e-9 and worst[1] == larger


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


def test_library_without_flop_fails(tmp_path, capsys):
    run = {"kit": "sky130_fd_sc_hd", "library": "gates", "corner": CORNER}
    (tmp_path / "run.json").write_text(json.dumps(run))
    (tmp_path / "gates.lib").write_text(synthetic_library("sky130_fd_sc_hd__"))
    assert paths.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "gates.lib has no timing groups for sky130_fd_sc_hd__dfxtp_1 (" in out and out.endswith("FAIL\n")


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


def sg13_library():
    return paths.Library(Path("sg13.lib"), kits.load("sg13g2_stdcell"),
                         kits.Corner("typ_1p20V_25C", "typ", "mos_tt", 1.2, 25.0), 1e-9, 1e-12, PERCENTS, 1.0,
                         paths.REGISTERS["sg13g2_stdcell"])


def test_registered_deck_launches_both_edges():
    made, keys = paths.registered_deck(sg13_library())
    assert "xlaunch q launch_q_n clk d reset_b vdd vss sg13g2_dfrbp_1" in made.text
    assert "xcapture capture_q capture_q_n clk m4 reset_b vdd vss sg13g2_dfrbp_1" in made.text
    assert "xr1 m1 q vdd vss sg13g2_buf_1" in made.text and "xr4 m4 m3 r4_b vdd vss sg13g2_nand2_1" in made.text
    assert "v_reset_b reset_b 0 1.2\n" in made.text and "v_r3_a1 r3_a1 0 1.2\n" in made.text
    assert "c_out" not in made.text

    # a first pulse, D turned while the clock is low, and the measured second rise
    assert ("alter @v_clk[pwl] = [ 0 0 1e-10 0 1.83333e-10 1.2 6.83333e-10 1.2 7.66667e-10 0 "
            "1.6e-09 0 1.68333e-09 1.2 ]") in made.text
    assert "alter @v_d[pwl] = [ 0 0 1.01667e-09 0 1.1e-09 1.2 ]" in made.text
    assert "alter @v_d[pwl] = [ 0 1.2 1.01667e-09 1.2 1.1e-09 0 ]" in made.text
    assert "trig v(clk) val=0.6 rise=1 td=1.6e-09 targ v(m4) val=0.6 fall=1 td=1.6e-09" in made.text
    assert "trig v(clk) val=0.6 rise=1 td=1.6e-09 targ v(m4) val=0.6 rise=1 td=1.6e-09" in made.text
    assert keys == [(paths.REGISTERED, edge, slew, load) for slew, load in paths.POINTS for edge in ("rise", "fall")]


def fake_results(name, keys, drop=None, q_stuck=False):
    values = {}
    for index, key in enumerate(keys):
        values[f"p{index}_points"] = 1000.0
        values[f"p{index}_delay"] = 500e-12
        rising = key[0] == paths.REGISTERED and key[1] == "rise"
        before, after = (0.0, 1.2) if rising else (1.2, 0.0)
        values[f"p{index}_q_before"] = before
        values[f"p{index}_q_after"] = before if q_stuck else after
    values.pop(drop, None)
    return spice.Results(name, values)


def test_registered_measure_lost_fails(tmp_path, monkeypatch):
    library = sg13_library()

    def run(decks, work, cache=None, jobs=None):
        return [fake_results(made.name, keys, drop="p2_delay" if made.name.startswith("registered") else None)
                for made, keys in (paths.deck(library), paths.registered_deck(library))]
    monkeypatch.setattr(paths.spice, "run", run)
    with pytest.raises(paths.CheckError, match=r"registered\.typ_1p20V_25C: no value p2_delay \(lost measurement\)"):
        paths.run_spice(library, tmp_path)


def test_registered_q_that_does_not_turn_fails(tmp_path, monkeypatch):
    library = sg13_library()
    made, keys = paths.registered_deck(library)
    monkeypatch.setattr(paths.spice, "run", lambda *args, **options: [fake_results(made.name, keys, q_stuck=True)])
    with pytest.raises(paths.CheckError, match="registered path with Q rise, clock slew 50 ps, load 10 fF on Q "
                                               "has Q at 0 V after the measured clock edge, not at 1.2 V"):
        paths.run_spice(library, tmp_path, [paths.registered_deck])


# ------------------------------------------------------------------
# OpenSTA on a synthetic library
# ------------------------------------------------------------------

STAGE_DELAYS = {"buf_1": 0.1, "inv_8": 0.2, "a21oi_1": 0.3, "nand2_1": 0.4}   # ns, rising output
REGISTER     = paths.Register("dffr", "CLK", "D", "Q", (("RESET_B", 1),))


def table_lines(kind, rows, template="flat", loads="0.001, 0.1"):
    return [f"        {kind} ({template}) {{", '          index_1 ("0.01, 1");', f'          index_2 ("{loads}");',
            f'          values ({", ".join(rows)});', "        }"]


def flop_lines(prefix, setup=True, clocked=True):
    """Clock to Q of 0.29 ns plus the clock slew for a rising Q, 50 ps more for a falling one, so that an
    ideal clock of zero slew would show."""
    lines = ["  lu_table_template (checked) {", "    variable_1 : related_pin_transition;",
             "    variable_2 : constrained_pin_transition;", '    index_1 ("0.01, 1");', '    index_2 ("0.01, 1");',
             "  }",
             f"  cell ({prefix}{REGISTER.cell}) {{", "    area : 1;",
             '    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }',
             "    pin (CLK) { direction : input; capacitance : 0.002; clock : true; }",
             "    pin (RESET_B) { direction : input; capacitance : 0.002; }",
             "    pin (D) {", "      direction : input;", "      capacitance : 0.002;"]
    if setup:
        lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : setup_rising;"]
        for kind in ("rise_constraint", "fall_constraint"):
            lines += table_lines(kind, ['"0.05, 0.05"', '"0.05, 0.05"'], "checked", "0.01, 1")
        lines.append("      }")
    lines += ["    }", "    pin (Q) {", "      direction : output;", '      function : "IQ";']
    if clocked:
        lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;"]
        for kind, rows in (("cell_rise", ['"0.3, 0.3"', '"1.29, 1.29"']), ("rise_transition", ['"0.05, 0.05"'] * 2),
                           ("cell_fall", ['"0.35, 0.35"', '"1.34, 1.34"']), ("fall_transition", ['"0.05, 0.05"'] * 2)):
            lines += table_lines(kind, rows)
        lines.append("      }")
    lines += ["    }", '    pin (Q_N) { direction : output; function : "IQN"; }', "  }"]
    return lines


def synthetic_library(prefix, timed=True, flop=False, setup=True, clocked=True):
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
    if flop:
        lines += flop_lines(prefix, setup, clocked)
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


@pytest.mark.parametrize("setup", [True, False])
def test_sta_times_the_registered_path(tmp_path, setup):
    path = tmp_path / "synthetic.lib"
    path.write_text(synthetic_library("nokit_", flop=True, setup=setup))
    library = paths.Library(path, SimpleNamespace(prefix="nokit_"), None, 1e-9, 1e-12, {}, 1.0, REGISTER)

    reported, failures, _ = paths.run_sta(library, tmp_path)
    assert failures == []
    assert len(reported) == 4 * len(paths.POINTS)
    for slew, load in paths.POINTS:
        assert abs(reported["rise", slew, load] - 1.06e-9) < 1e-15
        assert abs(reported[paths.REGISTERED, "rise", slew, load] - (0.29e-9 + slew + 1.06e-9)) < 1e-15
        assert abs(reported[paths.REGISTERED, "fall", slew, load] - (0.34e-9 + slew + 1.04e-9)) < 1e-15


def test_flop_without_clock_arc_fails(tmp_path):
    path = tmp_path / "synthetic.lib"
    path.write_text(synthetic_library("nokit_", flop=True, clocked=False))
    library = paths.Library(path, SimpleNamespace(prefix="nokit_"), None, 1e-9, 1e-12, {}, 1.0, REGISTER)

    reported, failures, _ = paths.run_sta(library, tmp_path)
    assert any("0 timed paths to capture/D for a rise at launch/Q, not one" in failure for failure in failures)
    assert sorted(reported) == sorted((edge, slew, load) for slew, load in paths.POINTS for edge in paths.EDGES)
    compared, _ = paths.compare({Q_RISE: 1.4e-9}, reported)
    assert f"{paths.label(Q_RISE)}: no path from OpenSTA" in compared


# ------------------------------------------------------------------
# built libraries
# ------------------------------------------------------------------

def test_built_libraries_pass(capsys):
    # sky130's flip-flops are left out at 25 C (signoff/pending), so that library times its chain alone
    folders = [ROOT / "build" / "hd_tt_025", ROOT / "build" / "sg13_typ_025"]
    for folder in folders:
        assert folder.is_dir(), f"{folder} is missing, run make libs"
    assert paths.main(["--chain-only", str(folders[0]), str(folders[1])]) == 0, capsys.readouterr().out


def test_a_library_without_its_flip_flop_fails_unless_chain_only(capsys):
    folder = ROOT / "build" / "hd_tt_025"
    assert folder.is_dir(), f"{folder} is missing, run make libs"
    assert paths.main([str(folder)]) == 1
    assert "no timing groups for sky130_fd_sc_hd__dfxtp_1" in capsys.readouterr().out


def test_chain_only_needs_a_folder(capsys):
    assert paths.main(["--chain-only"]) == 2


def registered_errors(folder, work):
    """Failures and worst error of the registered path alone on one run folder."""
    library = paths.read_folder(folder)
    reported, failures, _ = paths.run_sta(library, work)
    simulated, _, _ = paths.run_spice(library, work, [paths.registered_deck])
    assert len(simulated) == len(paths.EDGES) * len(paths.POINTS)
    compared, worst = paths.compare(simulated, {key: value for key, value in reported.items()
                                                if key[0] == paths.REGISTERED})
    return failures + compared, worst


def test_registered_path_on_hd(tmp_path):
    folder = ROOT / "build" / "hd_tt_125"
    assert folder.is_dir(), f"{folder} is missing, run make libs"
    failures, worst = registered_errors(folder, tmp_path)
    assert failures == [] and worst[0] <= paths.LIMIT_PERCENT
