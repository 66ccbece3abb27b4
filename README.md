# instateleak

instateleak characterises standard cells of an open PDK in ngspice and writes NLDM Liberty whose emphasis is the quiescent supply current (IDDQ) of every static input state. It reads the kit's transistor netlist, the kit's device models, the kit's LEF (for cell area) and the header of the kit's shipped Liberty (for units, thresholds and the form of the operating conditions). Every figure in its output comes from its own ngspice runs, and a run that fails gives no figure.

## 1 Use

The commands below are built in this release.

| Command | Result |
|---|---|
| `instateleak states CELL` | every static state of the cell at the kit's nominal corner, with its `when` string, output levels and the current on each pg_pin and input; a flip-flop's states cover the stored bit (Q in the `when` string), and a three-state output's floating states are held at the rail that draws more; its decks and their logs stay in `build/states/CELL` (`--work DIR`), and a failing state prints where they are |
| `instateleak run --kit KIT --corner C --temp T --cells FILE --out DIR` | one complete Liberty file per cell in `DIR/cells`, the merged library `DIR/instateleak_KIT__CORNER.lib` and `DIR/run.json` |
| `instateleak compare DIR --shipped` | every written leakage state against the kit's shipped state of the same corner, the leakage median (at most 50 %), and signoff's gated timing median of the same library (delays and slews) read from its report.json and checked against its reference CSV, with the constraint median, which signoff does not gate, beside it; a written state that the kit's table lacks (the floating states of sg13g2_einvn_2) is named, counted and left out of the leakage median, while a shipped state without a written one fails; histograms in `DIR/compare`; exit 3 where the kit ships no table at that corner or signoff's figures belong to another library |
| `instateleak window CELL --pin PIN --edge rise\|fall` | setup and hold of a flip-flop's data pin by the Liberty tables' own search, the supply current of a run with the data edge at each threshold (Gear, resampled on 1 ps, averaged over 5 ps), every crossing of the two, the sensing instant and reference current at the crossing of highest current, and the window, the span of data offsets (swept in 2 ps over three setup-to-hold spans) whose current at the sensing instant exceeds the reference; `--corner`, `--temp` (default: the kit's nominal corner) and `--slew NS` (default: the smallest clock and data slew of the cell's constraint grid); the report, `window.json`, `waves.csv`, `sweep.csv` and `window.png` in `build/window/CASE` (`--out DIR`); `make window` runs the seven cases of the window document and CI the first of them |
| `instateleak slewfit DIR [DIR ...]` | every setup and hold table of every flip-flop refitted, for each pin, edge and data slew, as a line through the values at the smallest and largest clock slew; the error at each interior clock slew in % and ps (a value under 10 ps judged in ps alone), the largest and mean error of each library and the arc of the largest, beside the second reference document's 14 %, 15 % and 2.5 %; `DIR/slewfit/slewfit.csv` and a PNG per flip-flop; a table that run left out is named; `--fresh CELL --pin PIN` searches setup and hold afresh at the document's clock slews (0.2 ns to 3 ns) instead, into `build/slewfit-fresh`; `make slewfit` runs the fresh fits of the slew-fit document |
| `instateleak iddq DIR [DIR ...]` | for every written cell the state of lowest and of highest quiescent current (the `pg_current` of the power-level pins, VPWR plus VPB or VDD, from the `leakage_current` groups), both in pA, their ratio, every pin's current and the pin that carries most; where a kit's 25 C and 125 C folders are both given, each state's current at 125 C over 25 C and whether the lowest and highest states stay; `DIR/iddq/iddq.csv` and `DIR/iddq/iddq.png` |
| `instateleak iddq --bridge [CELL]` | the bridging study: a copy of the cell's subcircuit with 1 kOhm (`--ohms`) from drain to source of each transistor in turn (`--transistor` for one), each copy's leakage deck with every state, the states whose supply current rises more than ten times, the transistors that no state detects and the smallest set of states that detects every bridge; default sky130_fd_sc_hd__a21oi_1 at the kit's nominal corner (`--corner`, `--temp`); `bridge.csv` and `report.txt` in `build/iddq/bridge/CELL_CORNER` |
| `instateleak refine --kit KIT --cells FILE` | each cell's table indices, refined at the kit's refine corners until midpoints interpolate within 2.5 % or 1 ps, written to the generated part of `cells/KIT.toml`; a three-state cell's enable tables and its disable tables each get a grid of their own, refined from the cell's with up to 20 points an axis, and the worst point between grid points of each such table is committed beside it (`--three-state-only` refines those grids alone); `--constraints-only` refines a flip-flop's setup, hold, recovery and removal tables on both axes, at the refine corners where the cell is built, and commits the worst midpoint of each table beside the grid |

Each state of a cell is written as one `leakage_power` group whose `value` is the power drawn from every supply, bias and input source at its level, and one `leakage_current` group with the current of each pg_pin. Input sources count because an sg13g2 input held high carries gate leakage from the driving cell's supply, which the part's IDDQ includes.

`run` also takes `--jobs N` (default: every core), `--no-cache`, `--vdd V`, `--descriptions FILE` (default `cells/KIT.toml`) and `--quiet`. It prints one line on standard error for every finished deck, with its CPU time and the count of decks done and expected, and one line for every step of a flip-flop's constraint searches (cell, corner, step, searches open, probes), and `--quiet` turns these lines off. Every option of every command is listed with its default by `--help`. A kit, cell or corner that the kit lacks, or a garbled cell list, stops the command with exit code 2 and a one-line message before any simulation. A failed deck stops it with exit code 1. SIGINT or SIGTERM stops `run`, `refine` or `states`: every ngspice process of the command is killed, no deck that was running is cached, and the command exits with 130 or 143 after one line on standard error. A cell whose kind is not built yet (latches), or whose settle check fails, is left out of the library, named on the terminal and recorded in `run.json`. An enable or disable table whose worst point between grid points, as refine committed it, misses 5 % or 2 ps is left out in the same way, with both tables of its edge (`tables_left_out` in `run.json`). Refine visits 25 C and 125 C only, so at any other corner a table that missed at either is left out, the others are written without a judgement between grid points (`three_state_not_judged` in `run.json`), and the three-state check of `make check` fails there. The cells written are combinational, with non-unate, multi-output and three-state outputs (mux2_1, xor2_1, fa_1, ebufn_2), and edge-triggered flip-flops with scan and asynchronous clear (dfxtp_1, sdfxtp_1, dfrbp_1). A flip-flop has `rising_edge` and `clear` arcs and searched `setup_rising`, `hold_rising`, `recovery_rising`, `removal_rising` and `min_pulse_width` tables, and `--constraints pulse` or `none` limits its constraint tables to the pulse widths or to none. Setup, hold and recovery are searched by interpolation on each probe's clock-to-Q pushout (Brent's method), removal and the pulse widths by bisection. A constraint table whose worst midpoint, as refine committed it, misses 5 % or 2 ps is left out by `run` and recorded in `run.json` (`constraints_left_out`).

The kits below are supported.

| Kit | Corners (`--corner`) | Supply and bias pins |
|---|---|---|
| sky130_fd_sc_hd | tt, ss, ff, sf, fs | VPWR, VGND, VPB (nwell), VNB (pwell) |
| sg13g2_stdcell | typ, slow, fast | VDD, VSS |

The cell descriptions `cells/KIT.toml` give what a netlist cannot show. Each cell that needs one has an entry, a table named by its full cell name, and a cell without an entry is taken as combinational. The keys below are read. Any other key, an entry that names no cell of the kit or a value of the wrong kind stops every command with exit code 2 before any simulation. Entries are written above the line `# ---- grids: generated by instateleak refine, do not edit below ----`, and `refine` writes the generated tables below it.

| Key | Meaning | Example |
|---|---|---|
| `three_state` | condition on the inputs, in Liberty syntax, in which every output of the cell floats (a cell whose output floats without it is left out, and the message names the states) | `three_state = "TE_B"` |
| `ff` | a flip-flop's ff group: `clocked_on`, `next_state`, and `clear` or `preset` where the cell has one | `ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }` |
| `storage` | every internal node that holds a flip-flop's bit, with the output it follows (`Q` or `!Q`) and, after `when`, the condition in which it holds it | `storage = { "net5" = "Q", "net4" = "Q when CLK&RESET_B" }` |
| `latch` | marks a latch, which is left out because latches are not built yet | `latch = true` |
| `left_out` | corners at which the cell is left out, each with its reason, which `run.json` records | `left_out = { tt_025C_1v80 = "..." }` |
| `tables_left_out` | corners at which a three-state edge's timing tables (an enable's delay and transition, or a disable's delay) are left out while its energy is kept, each edge as kind, pin, output and output edge with its reason, which `run.json` records | `tables_left_out.typ_1p20V_25C = { "three_state_enable TE_B Z rise" = "tool: ..." }` |
| `[grid.CELL]` (generated) | the cell's table indices, `slews_ns` and `loads_pf`, with `drive_ohms` and `weakest_ohms`, the delay slopes of its strongest and weakest arcs | `slews_ns = [0.01, 0.035, 0.122]` |
| `[enable_grid.CELL]`, `[disable_grid.CELL]` (generated) | the same keys for a three-state cell's enable tables and its disable tables, each on a grid of its own, and `worst`, the worst point between grid points of each table at each refine corner, from which `run` leaves a table out | `[disable_grid.sky130_fd_sc_hd__ebufn_2]` |
| `[constraint_grid.CELL]` (generated) | a flip-flop's constraint indices, `clock_slews_ns` and `data_slews_ns` (without it, five geometric slews between the kit's least and greatest), and `worst`, the worst midpoint of each table at each refine corner, from which `run` leaves a table out | `clock_slews_ns = [0.01, 0.1, 1.5]` |

## 2 Set-up on a fresh machine

ngspice, OpenSTA (`sta`), Yosys, `signoff` and the kits under `$PDK_ROOT` must be installed. The first command characterises the sg13g2 sample at 125 C, and the second builds the four libraries of the CI sample and passes the tests.

    make setup && .venv/bin/instateleak run --kit sg13g2_stdcell --corner typ --temp 125 --cells cells/sg13_ci.txt --out build/sg13_typ_125
    make setup && make test

A characterisation run measures the grids committed in `cells/KIT.toml` and never refines. `make bench` characterises the sample afresh with the cache bypassed and prints, for every deck, its CPU time, transients, CPU time and accepted time points a transient and the elapsed time of its model load, then the CPU time per cell and corner. `python -m instateleak.checks.builds OLD NEW` compares the delay, slew and energy tables of two run folders point by point and prints the worst of each kind.

`make setup` makes `.venv` with Debian's `/usr/bin/python3` (package python3-venv) and installs the package with numpy, joblib, jinja2, liberty-parser, matplotlib and pytest from PyPI. `make check` replays every written leakage state with a plain operating point of its own deck (within 5 % or 0.5 pW), compares OpenSTA's `report_power` of every state with the written leakage (within 1 %), times a chain of buf_1, inv_8, a21oi_1 and nand2_1, alone and between two flip-flops, in OpenSTA against ngspice on the transistor netlists (within 10 %), simulates every enable and disable table afresh at its worst point between grid points as refine committed it and at the centre of its last interval on both axes (within 5 % or 2 ps, `python -m instateleak.checks.three_state`), and searches every constraint table afresh at the centre of every interval of both axes, the last included (within 5 % or 2 ps, the worst of each table judged, `python -m instateleak.checks.constraints`). `make bench-search` runs the setup and hold tables of dfxtp_1 and sg13g2_dfrbp_1 at five by five by interpolation and by bisection side by side and prints the probes a point of each and their largest difference. The method and the figures of the written libraries are in `doc/characterisation.rst`, and the design review in `doc/design_review.rst`.

## 3 Sign-off

The project's sign-off is the command `signoff`, which the project needs and does not contain. Its configurations are `signoff/hd.toml` and `signoff/sg13.toml`, which include the locked limits `signoff/hd.limits.toml` and `signoff/sg13.limits.toml`. `.ci/run` runs it whole on both configurations on the merged libraries, after a run of its liberty check alone on the per-cell files (`-D 'form=cells/*' --only liberty`), which has OpenSTA and Yosys read every file written. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every cell, arc type, report and fault of the statement of work that is not built yet.

## 4 Continuous integration and the release build

CI builds a fixed sample, listed in `cells/hd_ci.txt` and `cells/sg13_ci.txt`, at all four corners. The table below gives it.

| Kit | CI sample | Built by the release build only |
|---|---|---|
| sky130_fd_sc_hd | a21oi_1, inv_8, nand2_1, buf_1, mux2_1, ebufn_2, dfxtp_1 (its constraint tables at tt_125C_1v80) | fa_1, sdfxtp_1, dfrbp_1 |
| sg13g2_stdcell | a21oi_1, inv_8, nand2_1, buf_1, xor2_1, ebufn_2, dfrbp_1 (no constraint table) | mux2_1, dfrbp_1's constraint tables |

sky130's flip-flops are left out at tt_025C_1v80 (`left_out` in `cells/sky130_fd_sc_hd.toml`), because dfxtp_1's and sdfxtp_1's leakage took the kit's leakage median past 50 % and dfrbp_1's lies as far above the kit's figures (`signoff/pending`). fa_1's shared energy, sdfxtp_1's SCE setup at both bits, sg13g2_dfrbp_1's recovery and clear pulse, and the removal of both reset flip-flops are tested in CI at one point each against hand-written transients (`tests/test_multi_energy.py`, `tests/test_constraint_points.py`, `tests/test_removal.py`).

`.ci/run` installs what it uses (apt and pip), characterises the sample with an empty cache (`make -j4 libs JOBS=1 FLOP_JOBS=2`), runs `make test` (the window of sdfxtp_1 D rise first, `make window-ci`, whose report a test reads, then the test files in two fixed halves side by side), runs `make check` beside signoff, which both only read the libraries, runs `instateleak compare --shipped` on both 25 C libraries (whose leakage median gates it), runs `instateleak slewfit` on the tt_125C_1v80 library, whose dfxtp_1 holds the sample's constraint tables, runs `instateleak iddq` on all four libraries and the bridging study on sky130 a21oi_1, prints `signoff/pending` and the wall time of each step. It passes with an empty HOME.

`make release` builds the rest: the lists `cells/hd_release.txt` and `cells/sg13_release.txt` at all four corners with every constraint table in `build/release/`, then `make check` and `compare` on those folders and `signoff run` on `signoff/hd-release.toml` and `signoff/sg13-release.toml`, which include the same locked limits. Each corner runs up to `RELEASE_JOBS` (2) delay decks at once and as many again for each flip-flop's constraint searches, so the four corners can run more ngspice processes than the machine has cores. Every step runs even where an earlier one fails, and the target fails at the end if any did. `make bench-release` prints the CPU of its decks.
