..
   ------------------------------------------------------------------
   design_review.rst: faults found in the plan and their fixes
   ------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Findings R1 to R12 are those of the design review that came with the plan, held before any design work by reviewers who had no part in it and were given only the requirements and the plan. Its record gives each finding with a concrete case, most of them ngspice runs of the kits' own cells. The table below holds every finding, its severity, the fix (or the reason for none) and the test or run of this project that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A settle check of 1 mV on every node leaves out every cell with a stack node. In sky130_fd_sc_hd__a21oi_1 state ``A1&!A2&!B1`` the node a_199_47# is at 1.243 V after a 20 ns transient and at 1.502 V at the operating point.
     - high
     - 1 mV applies to outputs and named storage nodes only, other nodes keep to one side of mid-supply, and the operating point is the measurement. Superseded in part by R13.
     - ``tests/test_settle.py`` (a stack node just inside and just past mid-supply, an output 1 mV off and just past); the CI characterisation, where a21oi_1 passes on both kits at both corners
   * - R2
     - sg13g2_dfrbp_1 with a free stored bit has 16 states. The four with RESET_B=0 and Q=1 cannot be held, so the only sg13g2 flip-flop would be left out.
     - high
     - Stored values come from the ``ff`` group, where clear and preset force Q.
     - Not built yet (flip-flops). Rows ``sg13:liberty:sg13g2_dfrbp_1/*/present`` and ``hd:liberty:sky130_fd_sc_hd__sdfxtp_1/*/present``
   * - R3
     - In the bridging study, 1 kOhm across X2 of a21oi_1 in ``!A1&!A2&B1`` puts Y at 0.498 V (293 uA), and the function check rejects exactly the states in which a bridge shows.
     - medium
     - The bridged copy keeps only the convergence and current-balance checks and records output levels. The study of ``instateleak iddq --bridge`` puts Y at 0.498 V in that state and draws 230.6 uA from VPWR and VPB, not 293 uA, and a hand-written deck gives the same within 1 %.
     - ``tests/test_bridge.py`` (a rise just under and just over ten times, the smallest set with two equal candidates in both orders, a netlist without a transistor, an unknown transistor and a bridge of zero refused, the bridged current of X2 in ``!A1&!A2&B1`` against ``tests/cases/a21oi_bridge_hd.sp``, the bridged level against a hand divider, every bridge of sky130 a21oi_1 detected); ``tests/test_iddq.py``; the bridge step of ``.ci/run``
   * - R4
     - sdfxtp_1 has 180 constraint searches. One deck per step of one search is 720 sky130 model loads per corner (6,840 s).
     - high
     - One deck per search step holds every search of the cell, probes run in the control loop, searches start 20 ps either side of the neighbouring point and the stored bit is preset with ``.ic``. The probes store it with a clock pulse instead, because ``.ic`` moved dfxtp_1's hold by 5 ps (review G, section 7).
     - ``tests/test_constraints.py`` (searches advance together, each table point starts from its neighbour); sdfxtp_1 at tt_125C_1v80 took 1,045 s of CPU for its 14 tables (section 6.6 of the characterisation document), so the CI libraries hold pulse widths alone: row ``instateleak:constraints``
   * - R5
     - ``compare`` on sg13g2_inv_8 matches no state, because the shipped strings name the output (``A&!Y``).
     - medium
     - Each output pin in a shipped string is replaced by its function, and an unmatched shipped state fails the command.
     - ``tests/test_compare.py`` (a shipped ``when`` naming the output matched after substitution, an unmatched shipped state fails); ``instateleak compare`` on both 25 C libraries in CI, where every sg13g2 string that names an output is matched
   * - R6
     - The window on sdfxtp_1 D rise takes its reference from a crossing at leakage level, the trapezoidal method gives seven crossings in 3 ps, and hold is negative.
     - high
     - Gear integration, 1 ps resampling with a 5 ps average, every crossing listed, the highest-current crossing taken, and no window below ten times the quiescent current.
     - ``tests/test_window.py`` (one crossing placed between samples, a crossing outside the listed span, no crossing, a touch that turns back, the highest of two and of three crossings in both orders, a higher crossing of the other sense passed over, a crossing at exactly ten quiescent currents refused and one just above taken, setup plus hold of zero refused and just above swept, the run count just inside and just past its limit, refusals before any deck); ``tests/test_window_second.py`` (the reference current of sdfxtp_1 D rise from a hand-written deck, 0.013 % apart); the planted fault ``window_edges_swapped`` in ``signoff/hd.toml``; ``tests/test_review11_window.py`` (section 13); ``make window``, whose sdfxtp_1 D rise (negative hold, three crossings, the first at 9 nA) runs in CI and whose sg13g2_dfrbp_1 D rise gives no window, its only crossing at 13 nA being of the rising sense (window document)
   * - R7
     - Yosys refuses the first cell lists: ``dfflibmap`` cannot use a scan flip-flop as a plain one, and ABC needs a two-input NAND and a buffer.
     - high
     - The CI sample adds nand2_1 and buf_1 on both kits and dfxtp_1 on sky130.
     - ``tests/test_mapping.py`` maps a 4-bit adder and a 4-bit registered adder on all four written libraries, and its negative cases show ABC failing without nand2_1 and dfflibmap failing without a flip-flop
   * - R8
     - ebufn_2 with TE_B=1 and A=0 at 25 C draws 8.13 pW with the output held at VGND, 2.68 pW at VPWR and 2.87 pW floating, so a replay from the ``when`` string alone cannot reproduce the written value.
     - medium
     - The larger held value is written, run.json records the rail, and the replay holds the output at each rail.
     - ``tests/test_three_state.py`` (the larger rail in both orders, the float threshold just either side, ebufn_2 on both kits, a wrong condition), ``tests/test_replay.py`` (the held rails in both orders, a driving output called three-state), and ``make check``, which replays ebufn_2 at every corner
   * - R9
     - Delay decks of 25 instances on one time axis cost 2,900 CPU s for the sample before refinement.
     - high
     - One model load per deck, points stepped in the control loop, refined indices committed and not refined in CI.
     - Not built yet. Rows ``instateleak:timing``, ``instateleak:refine`` and ``instateleak:bench``
   * - R10
     - With three data slews the kit's own sdfxtp_1 D setup misses linear interpolation by 38 to 40 ps (17 %) at 0.5 ns.
     - high
     - Constraint tables start at five by five and are refined on both axes.
     - Five by five is built and refinement is not. The off-grid check misses on dfxtp_1's D hold rise at tt_125C_1v80 (5.76 %): row ``instateleak:constraints``
   * - R11
     - One replay deck per state is 124 sky130 model loads per run, and the fault commands rerun it on clean and faulted copies.
     - medium
     - One replay deck per cell and corner, and every fault build remakes a21oi_1 at one corner only.
     - Fault builds: ``signoff/hd.toml`` (every fault remakes a21oi_1 at one corner). Replay: one deck per cell and corner, ``python -m instateleak.checks.replay`` in ``make check`` (16 decks for the four libraries)
   * - R12
     - A constraint probe whose data arrives too late loses its clock-to-Q measurement, and the rule that a lost measurement raises an error would stop every search.
     - high
     - Only a constraint probe's clock-to-Q may fail, and capture is judged from Q's level at the end.
     - ``tests/test_constraints.py`` (a deck with one non-capturing probe completes, a lost measure elsewhere fails, capture read from the level at the end either side of the bound)

2 Second review of the plan
===========================

The cases below were found by reading the plan and the requirements. Each held for the plan as written.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - One off-grid point per constraint table cannot bound the worst error. A D setup that is right in the tested cell and 8 % (6 ps) off in the last clock-slew interval passes.
     - high
     - Search afresh at every corner in every interval of both axes, the last included, keep refine's midpoints out of the set, and judge the worst error.
     - Not built yet. The rule stands in row ``instateleak:constraints``
   * - S2
     - A per-cell file written as a bare ``cell`` group cannot be read alone. OpenSTA 3.1.0 ends with a segmentation fault (exit 139) on the a21oi_1 group cut from the tt_125C_1v80 build, while Yosys reads it.
     - high
     - Every per-cell file is a complete library with the matched header, and make extracts the cell groups between marker comments for the merge. CI runs signoff a second time, whole, on the per-cell files.
     - ``.ci/run`` steps signoff-hd-cells and signoff-sg13-cells
   * - S3
     - ``compare`` could draw the timing errors of another library from a reference CSV left by an earlier signoff run at the same corner.
     - medium
     - Keep the SHA-256 of the library that signoff read with its CSV, and exit with code 3 unless it equals that of DIR's library.
     - ``tests/test_compare.py`` (a CSV whose report lists another hash for the library, one that lists no file of the folder, and one left by a run without the reference check are refused)
   * - S4
     - Minimum pulse width, three-state output capacitance, the window's reference current and the bridged supply current had no second measurement, so a halved figure would pass every listed check.
     - medium
     - One comparison each with a hand calculation or a separately written deck, tight enough to catch a factor of 2 or a swapped edge.
     - Minimum pulse width: ``tests/test_flops.py`` against ``tests/cases/dfxtp_pulse_hd.sp``. Three-state output capacitance: ``tests/test_multi.py`` (``test_ebufn_z_capacitance``). The window's reference current: ``tests/test_window_second.py``, which cannot catch a wrong hold-threshold run, because a crossing's current lies on both waveforms, so the planted fault ``window_edges_swapped`` stands beside it. The bridged supply current: ``tests/test_bridge.py`` against ``tests/cases/a21oi_bridge_hd.sp``, within 1 %

3 Findings during the build
===========================

The cases below were found on the first ngspice runs of the CI sample and changed the plan.

.. list-table:: Findings during the build
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R13
     - Entered by one transient from the state before it, sky130_fd_sc_hd__a21oi_1 state ``A1&A2&B1`` (from ``A1&A2&!B1``) leaves stack node a_113_297# at 0.60 V, still 0.61 V after 100 us, against 1.7957 V at the operating point, so R1's rule left a21oi_1 out on both kits (sg13g2 node net2 ends at 0.47 V against 1.17 V).
     - high
     - Each state is entered from every neighbour that differs in one input. Outputs must agree within 1 mV after every entry, and the other nodes need one entry after which all of them end on the operating point's side of mid-supply.
     - ``tests/test_settle.py`` (one entry on the right side in both orders, every entry across, an output off after any entry); the CI characterisation of a21oi_1 on both kits
   * - R14
     - With ngspice's trapezoidal integration sky130_fd_sc_hd__mux2_1's output X ends a 20 ns transient 1.3 mV above VPWR while the operating point gives 1.8 V, which fails the 1 mV rule. A tighter reltol does not cure it (F2).
     - medium
     - The leakage deck integrates with gear (``method=gear``). The 1 mV limit is unchanged.
     - Leakage decks of the CI characterisation (mux2_1 passes the settle check at both corners and is left out for its kind)
   * - R15
     - At tt_125C_1v80 the n-well share of a21oi_1 is under a fifth of every state's power (state ``A1&A2&B1``: 15.93 pW from VPWR against 18.68 pW from every rail), within signoff's factor of 1.35, so the planted fault that reads VPWR alone was not caught there.
     - medium
     - The fault is built at tt_025C_1v80, where the n-well carries 1.51 pA of the 1.52 pA in every output-low state.
     - ``signoff/hd.toml`` fault leakage_vpwr_only, caught by the arcs check
   * - R16
     - With at most nine points an axis, refine left sky130 a21oi_1, inv_8 and nand2_1 with midpoints of the last slew interval 8 % (4.2 ps to 5.0 ps) off bilinear interpolation at tt_025C_1v80 (a21oi_1 B1 to Y when ``!A1&A2``, fall delay, 1151 ps, 2.9 fF), past the bound of 5 % or 2 ps over points the fit never saw. signoff's one probe between points per table passed.
     - high
     - An axis may hold twelve points. The loads of the starting grid span at most 400 to 1, and each new breakpoint is placed at the geometric middle of its interval.
     - ``instateleak refine`` (worst midpoint miss of each cell written beside its grid); ``tests/test_tables.py``

4 Review of the changes
=======================

The changes R13 to R15, and the rules they brought (one complete library per cell, cells left out by kind, pin direction from the netlist, adding cells to an existing run folder, input capacitance), were reviewed by a reviewer who had no part in them, given the requirements, the plan, the first review and the code. The cases below were shown on ngspice runs of the kits' cells, most of them at corners outside the CI sample.

.. list-table:: Review of the changes
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - At ss and -40 C, sky130_fd_sc_hd__mux2_1 state ``!A0&A1&S`` fails because node a_218_374# ends every entry at 0.9010 V against 0.6477 V at the operating point, although it is still falling (0.765 V after 1 us). sky130_fd_sc_hd__a2bb2o_1 fails the same way, and at tt 25 C nand2_1 ``!A&!B`` ends a_113_47# only 3 mV above mid-supply.
     - medium
     - A node also counts as settled when it closes on the operating point by more than 1 mV over the second half of the transient. A node that stalls, as in R13, or moves away still fails.
     - ``tests/test_settle.py`` (closing by more than 1 mV, by less, and moving away). Not run at ss and -40 C, which CI does not characterise.
   * - F2
     - With reltol 1e-5 the residual of R14 is trapezoidal ringing, not tolerance. a22oi_1 ``!A1&A2&!B1&!B2`` grew from 0.12 mV to 0.25 mV, and 46 sky130 cells at six corners reached 0.656 mV, against a 1 mV limit.
     - low
     - Gear integration in place of the tighter reltol (R14).
     - Leakage decks of the CI characterisation
   * - F3
     - A tie, decap, diode or resistor cell stopped the whole corner. sg13g2_tiehi's capacitance deck had no source and ngspice refused it, and sky130_fd_sc_hd__conb_1 stopped netlist reading with a traceback.
     - medium
     - Cells with no input and cells with devices other than four-terminal MOS are left out by name with the reason, and a deck that fails leaves out only its cell. Their IDDQ is not measured yet.
     - Not in the CI sample. ``tests/test_netlist.py``; ``instateleak run`` on lists holding sg13g2_tiehi, sg13g2_decap_4, sky130_fd_sc_hd__conb_1 and diode_2 beside inv_8 wrote inv_8 and named the others
   * - F4
     - Rise and fall capacitance were integrated from one DC state to the next, so they were equal by construction (a21oi_1 B1: 2.055 and 2.056 fF) and a swapped pair could not show.
     - low
     - The charge is integrated over the input edge only, as the plan states, and ``capacitance`` is the larger of rise and fall (a21oi_1 B1 at tt_025C_1v80: 1.994 and 1.654 fF).
     - signoff's arcs check (within a factor of 1.35 of its own charge over swing)
   * - F5
     - A run at 25.9 C into a folder built at 25 C was accepted, because both have the corner name tt_025C_1v80, and the merged library stated 25.9 C over cells simulated at 25 C.
     - low
     - run.json keeps the exact process, section, supply, temperature and header source, and a run that differs in any of them stops with exit code 2.
     - ``tests/test_cli.py``, other temperature into the same folder
   * - F6
     - The cell descriptions were read relative to the working directory, and a missing file silently meant none, so a flip-flop was simulated as combinational and left out for a failed settle check instead of by name.
     - low
     - The descriptions are read from the project's ``cells`` folder or ``--descriptions``, and a missing file stops the run. A netlist with feedback (a gate that steers, through channels and gates, its own node) needs an ``ff`` or ``latch`` entry and is otherwise left out by name. The rule also flags the pass-gate adders fah_1, fahcin_1, fahcon_1 and xnor3_1 of sky130, which are combinational.
     - ``tests/test_cli.py``, missing descriptions; ``tests/test_netlist.py``
   * - G1
     - An sg13g2 input held high feeds gate leakage from the driving cell's supply, which the IDDQ of the part includes. In sg13g2_a21oi_1 ``A1&A2&B1`` at 25 C the supplies give 22.21 pW and the inputs 74.0 pW, so the written value was 4.3 times low.
     - high
     - ``value`` of each state is the power of every supply, bias and input source at its level. On sky130 the inputs draw no current, so nothing changes there.
     - ``tests/test_measure.py``, sg13g2 state by a second deck, which sums VDD and the held-high inputs

5 Review of the timing tables
=============================

The timing tables (refinement, side-state arcs, internal energy, transient length and step, the separate capacitance deck and the whole-path check) were reviewed by a reviewer who had no part in them, given the requirements, the plan, the earlier findings, the code and the written libraries. The cases below were shown on ngspice, OpenSTA and yosys-abc runs, or recomputed from the written tables.

.. list-table:: Review of the timing tables
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The stop time came from the strongest arc. sky130_fd_sc_hd__a21oi_1 B1 fall to Y rise when ``A1&!A2`` at 10 ps and 118.3 fF (tt_025C_1v80) has a delay slope of about 15.5 kOhm against the strongest arc's 3.8 kOhm, so at the stop Y was 36.6 mV short of the rail and the written internal energy was 0.94 fJ against 8.93 fJ from a 30 ns run. Rise plus fall energy was negative at 11 points.
     - high
     - The stop time follows the weakest arc's delay slope, which refine measures and commits with each grid, and a point whose output ends more than 1 % of the supply from its rail fails the deck and leaves the cell out.
     - ``tests/test_delay.py`` (an output 1 % off its rail passes, just past fails); ``tests/test_edges.py`` (rise energy against a plain transient)
   * - T2
     - Refine queued the failing intervals of 125 C behind every interval of 25 C, so sky130 a21oi_1 kept slew interval 65.5 ps to 122.5 ps, where B1 to Y rise_transition when ``!A1&A2`` at 0.5 fF and 97.5 ps missed ngspice by 2.33 ps (5.08 %) at tt_125C_1v80, past the bound of 5 % or 2 ps.
     - medium
     - Each interval is ranked by its largest excess over both refine corners. Quarter points are not probed.
     - ``tests/test_refine.py`` (two corners with unequal excesses, in both orders)
   * - T3
     - The worst midpoint miss was written under the first corner that missed at all, not the corner of the miss.
     - low
     - The corner is kept with every update of the worst miss.
     - ``tests/test_refine.py``
   * - T4
     - The arc without ``when`` took slew and energy from the slowest state. sg13g2_a21oi_1 B1 fall to Y fall at 2.5 ns and 1 fF gave 239.8 ps against 310.6 ps for state ``A1&!A2``, whose delay is 1.3 ps shorter, and the path through it was 3.0 % optimistic in OpenSTA.
     - low
     - Delay, slew and energy of that arc are each the largest over the side states, point by point.
     - ``tests/test_delay.py`` (two side states in both orders)
   * - T5
     - A run that added a cell to a folder whose cells used other grid shapes wrote a header without their templates. OpenSTA warned that delay_12x12 was not found and yosys-abc refused the library, while Yosys read it.
     - medium
     - run.json keeps each cell's grid shape, the header holds the templates of every cell in the folder, and a merged library that names an undefined template stops the run.
     - ``tests/test_delay.py`` (missing templates named)
   * - T6
     - The path check caught a pin capacitance doubled or halved only on inv_8 A and sg13g2 nand2_1 A (doubled), because the other stages are driven hard. No stage used an arc with ``when``.
     - low
     - The a21oi_1 stage is entered at B1 with A1 high and A2 low, so OpenSTA selects a ``when`` arc by case analysis. The weak sensitivity to pin capacitance stands, and capacitance is bounded by signoff's arcs check within a factor of 1.35 and by the second-deck tests.
     - ``python -m instateleak.checks.paths`` in ``make check``
   * - T7
     - The characterisation budget of the plan (1,800 CPU s for the sample) assumed 30 ms a transient. The 9 by 9 decks took 72 ms to 122 ms a transient, because the maximum step followed the input ramp for the whole transient (6,924 time points at the heaviest point), and the CI sample with every cell built projects to 2,750 s to 3,300 s.
     - medium
     - The maximum step follows the strongest arc's output edge alone (a twentieth of 2.2 RC, held between 0.5 ps and 20 ps), since the ramp's corners are breakpoints. A step of a twentieth of the longer of ramp and output edge was tried first and left sg13g2 buf_1 midpoints 7.2 % (2.9 ps) off at 1.4 fF and a 637 ps slew, where a fast output edge falls inside a slow ramp. The budget is renewed from ``make bench`` in the characterisation document. The capacitance deck is still separate.
     - ``make bench``
   * - T8
     - Every sky130 deck spent 9.5 s of CPU loading ``libs.tech/combined/sky130.lib.spice``, which is 14 decks and 133 s at each corner of the sample, more than the a21oi_1 delay deck's transients.
     - medium
     - The decks load the section cut to the 6 of 221 subcircuits that the kit's cells reach, with every ``.param`` and ``.model`` kept (0.3 s). The whole-path check still loads the whole library.
     - ``tests/test_models.py`` (a21oi_1 leakage on both libraries within 1e-6, a made-up library with a nested and an unused subcircuit)
   * - T9
     - A stop time from each arc's own delay slope in place of the weakest arc's cut the a21oi_1 delay deck by a fifth, but moved the fall energy of its A1 and A2 arcs by about -0.045 fJ on both kits (290 points of sky130 at tt_025C_1v80 and 210 of sg13g2 past 1 % of those near-zero figures), because a stack node of the pull-up keeps drifting below threshold and draws n-well charge long after the output has settled.
     - medium
     - Withdrawn. The stop stays with the weakest arc, so no written figure moves with the cost changes. The rise plus fall energy of a pin had moved by at most 0.70 %.
     - ``python -m instateleak.checks.builds`` on a build before and after the change (every figure equal, characterisation document section 6)
   * - T10
     - A coarser maximum step moved written figures. One from the geometric mean of the strongest and the arc's own slope moved sg13g2 buf_1's rise energy by 9 % and inv_8's rise slew by 1.3 %. One of at least a 400th of the input ramp moved sky130 buf_1's rise slew at the slowest ramp by 1.5 %, because its second stage gives a sharp edge after a slow ramp.
     - low
     - Withdrawn. The step stays with the strongest arc's output edge.
     - ``python -m instateleak.checks.builds`` on the trial builds (not committed)

4 Review of the cost changes
============================

The cost changes as first built (the cut model library, a stop time from each arc's own slope, delay decks split across workers, and refine keeping its measured points) were given to a reviewer who had no part in them, with the requirements, the plan and a description of the change, and who was asked to break them. The faults below were shown on ngspice runs of the kits' cells. The fixes in the table were made after that review and have not been through a second one.

.. list-table:: Review of the cost changes
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - The committed a21oi_1 sample at tt_125C_1v80 no longer equalled a fresh build (signoff's rebuilt check failed on three ``fall_power`` values), because the per-arc stop moved energies.
     - high
     - The per-arc stop is withdrawn (T9), the leakage energy is split at the output crossing (C2), and the sample is rebuilt with ``make samples`` in the same change.
     - signoff's ``rebuilt`` check in CI
   * - C2
     - Internal energy depended on the window. Besides the drift of T9, the mean leakage of the two states was subtracted over the whole window, which is 0.065 fJ of sg13g2_nand2_1's A fall energy at 125 C and 122 fF (states of 1.4 nW and 7.0 nW over 22.9 ns).
     - medium
     - The leakage of the state before the edge is subtracted up to the output's 50 % crossing and that of the state after from there, each from the supply and bias pins alone.
     - ``tests/test_delay.py`` (static energy with unequal states in both orders, the input crossing of both edges)
   * - C3
     - ngspice keeps every transient's plot, so each later point of a deck costs more. The a21oi_1 delay deck took 321 s of CPU in one deck and 154 s in two, against 68 s with every plot destroyed once printed, with equal figures. CPU per cell therefore depended on ``--jobs``.
     - medium
     - Every looped deck destroys its plots after each print. Splitting is kept for wall time.
     - ``make bench`` (CPU per transient of each deck)
   * - C4
     - The load and analysis times that ngspice's ``rusage`` prints are elapsed times, not CPU (2.45 s of CPU printed as 3.61 s on a shared core).
     - low
     - ``make bench`` and the document name them elapsed, and CPU time comes from the operating system.
     - ``make bench``
   * - C5
     - The cut was taken from the kit's netlist even where a deck includes another netlist, so a bridged copy naming another device failed with ``unknown subckt``.
     - low
     - A deck that includes another netlist gets a cut of its own.
     - ``tests/test_models.py`` (a copied netlist naming sky130_fd_pr__pfet_01v8)

5 Review of the multi-output and three-state cells
===================================================

The change that added non-unate arcs, fa_1's two outputs, ebufn_2's held-rail leakage, output capacitance, enable and disable arcs, the held-rail replay and refine's early stop was given, as a diff with the requirements and the plan, to a reviewer who had no part in it. The reviewer built 3 by 3 libraries of the six new cells at all four corners, ran signoff, OpenSTA and Yosys on them and ran hand decks. The faults found are below. The fixes were made after that review and have not been through a second one.

.. list-table:: Review of the multi-output and three-state cells
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - OpenSTA adds the ``capacitance`` written on a three-state output to the net that the output drives, while the tables were measured with the index as the only external load. A to Z rise at 20 ps reads 76.6 ps from OpenSTA at 2 fF against the table's 59.6 ps on sg13g2 (+28.5 %), and 98.1 ps against 76.6 ps on sky130. Both kits index their Z tables by external load plus the pin's capacitance.
     - high
     - None yet. Tables indexed as the kits index theirs were tried on sg13g2_ebufn_2 and missed signoff's arcs check by 9 % to 70 %, because signoff simulates the index as the external load. The tables stay indexed by external load, and the conflict stands in ``signoff/pending`` as ``instateleak:three-state-index`` with a reason that starts with ``tool:``.
     - signoff's arcs check (passes with the external-load index); ``tests/test_three_state_sta.py`` (OpenSTA's net capacitance is the load plus Z's own, and its delay at the external load is a listed miss)
   * - M2
     - Where one input edge switches both outputs of fa_1, the whole edge's energy is written in the groups of both, so OpenSTA counts it twice (2.835 uW of internal power against 1.635 uW from a transient of the same activity, one fa_1 with A toggling every 10 ns, B=0 and CIN=1, tt_025C_1v80).
     - medium
     - Each switching output's group carries the edge's energy divided by the number of outputs that switch (fa_1, and sg13g2_dfrbp_1's CLK and RESET_B groups on Q and Q_N). OpenSTA then gives 1.632 uW against the transient's 1.635 uW. The fix was first held back on the reading that signoff's energy item compares one group with the whole edge, which was not tried. On the split libraries signoff's arcs check, energy items included, passed every item (781 on sky130 and 538 on sg13g2), so no row stands in ``signoff/pending`` for it.
     - ``tests/test_multi_energy.py`` (COUT's and SUM's shares of one A rise against a hand-written transient within 5 %, the whole edge twice and a swapped edge missing), ``tests/test_delay.py``; signoff's arcs check in CI
   * - M3
     - The disable ended when the holding current fell to 50 %, which gave negative delays at slow edges that both kits' tables do not have (sg13g2 1 to Z at 1 ns, -280.5 ps against about +52 ps; sky130 at 1.5 ns, -531 ps against -103.7 ps).
     - medium
     - The disable ends when the holding current falls to 10 %. Against the kits' tables at three slews of the built libraries, sky130's release of a high output is within 9.4 ps and sg13g2's release of a low output within 8.0 ps. sky130's release of a low output still comes 17 ps to 62 ps before the kit's, and sg13g2's release of a high output 18.8 ps (32 %) after it at 1.26 ns. Both stand as listed misses.
     - ``tests/test_multi.py`` (the disable against a hand deck), ``tests/test_kit_disable.py`` (the written disable tables against the kits' at three slews, the sky130 low-output release a listed miss)
   * - M4
     - The enable figure depends on how long the output floated before it. sg13g2_ebufn_2's enable rise at 1 ns and 2 fF takes 34.4 ps after 0.6 ns of float, 40.5 ps after 5 ns, 45.0 ps after 50 ns and 48.8 ps after 500 ns. sky130 moves from 240.3 ps to 249.3 ps.
     - medium
     - Superseded by M6.
     - characterisation document section 4
   * - M5
     - No test sat just past the release limits of a disable point or checked the early stop's level, R8's row named a removed test, and run.json gave a floating output's unheld level beside the held power.
     - low
     - Limit cases added, R8 updated, and run.json gives the held rail's level for a floating output.
     - ``tests/test_three_state.py``, ``tests/test_delay.py`` (early stop against full transients)
   * - M6
     - Enable points started 0.6 ns after a disable, so sg13g2_ebufn_2's cell_rise read -1.86 ps against 7.65 ps from the steady state (0.585 ns, 1 fF, typ_1p20V_125C).
     - high
     - Points start from the disabled operating point; sg13g2's rise left out.
     - ``tests/test_enable_steady.py``


6 Review of the flip-flop states and the constraint search
===========================================================

The first parts of the flip-flops (states over the inputs and the stored bit, storage nodes held by a nodeset in decks split by stored bit, one clocked entry a state, a 100 us transient, and the setup and hold search engine) were given, as a diff with the requirements and the plan, to a reviewer who had no part in them. The reviewer ran the decks of all three flip-flops at both CI corners of their kit and at three other corners, hand-written decks without a nodeset at up to 100 ms, decks with every nodeset inverted, and planted changes. The flip-flops' leakage agreed with the hand decks within 0.035 % at 25 C and 0.000 % at 125 C once those settled. The faults below were fixed after that review and have not been through a second one. The clock-to-Q points and the probe deck of the search came after the diff and were not reviewed.

.. list-table:: Review of the flip-flop states and the constraint search
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - A clear that forces nothing was accepted, and the states it removed were dropped without a word: sdfxtp_1 described with ``clear = "SCE"`` gave 24 states and no fault at tt_125C_1v80, because a forced state was held from t = 0 and never saw the other bit.
     - medium
     - A forced state is entered from the other bit, stored by a clock pulse with the clear inactive, and the clear then applied.
     - ``tests/test_flops.py`` (a clear of SCE on sdfxtp_1 fails)
   * - F2
     - The search widened without bound: a search that never passes asked for offsets doubling up to 671 us by its 24th step, past any transient's time-point bound, so the failure that names the table could not be reached.
     - medium
     - A bracket is never widened past 5 ns either way, and the search fails there, naming its table.
     - ``tests/test_constraints.py`` (searches that always pass and never pass fail within 5 ns and name the table)
   * - F3
     - The reason given for the 100 us transient was wrong: after 100 us dfxtp_1's a_975_413# (``CLK&!D&!Q``) still sat at 0.717 V against 1.797 V at the operating point, and passed only because it still closed on it by more than 1 mV.
     - low
     - The comment and the document now give the margin (5.2 mV or more over the second half, against 0.1 mV over 1 us).
     - the settle check in ``tests/test_flops.py``
   * - F4
     - The test of the loading levels never checked the stored bit, so a planted ``loading`` that ignored the bit passed it.
     - low
     - The test asserts the next state and that the clear is inactive at the loading levels.
     - ``tests/test_flops.py``

7 Review of the flip-flop tables
================================

The flip-flops' arcs, constraint tables, CI budget and checks, as they stood before the fixes below, were reviewed by a helper who had no part in them and was given the requirements, the plan, the issue and the changes. Each finding below was shown with a run of the kits' own cells or a line of code and its input. G2 and G3 were shown on a first version of the code and the fixes that followed were not run again by the reviewer. Nothing made after the review was reviewed: the fixes themselves, the refinement of pulse widths, the clear pulse at either clock level, the registered path of the whole-path check, sky130's flip-flops left out at 25 C, the 5 ps least step of flip-flop arcs and the searches run beside the delay decks.

.. list-table:: Review of the flip-flop tables
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - G1
     - sg13g2_dfrbp_1's removal and RESET_B pulse-width searches could never pass: the untimed probes took Q's highest level over the whole transient, history included, where Q sits at 1.2 V before the history clears it (1.261 V and 1.246 V at every offset), so both tables were left out at every corner and only run.json said so.
     - high
     - A removal probe's excursion is measured from its first edge on, and a clear pulse is judged by Q's level at the end alone.
     - ``tests/test_constraints.py`` (a removal kept within a tenth and just past it, a lost excursion fails); the dfrbp_1 runs of section 6.6 of the characterisation document
   * - G2
     - The slowest side state was chosen from the four grid corners only. dfrbp_1's clear to Q_N at 18.6 ps and 14.34 fF is 260.30 ps with ``!CLK&D`` and 246.05 ps with the kept ``CLK&D``, 5.5 % fast, and signoff found the same at typ_1p20V_125C (252.3 ps against 267.7 ps).
     - medium
     - Every state that is slowest at one of the four corners or the centre is tabulated, and the written table is their largest delay point by point.
     - ``tests/test_delay.py`` (a single slowest state kept in either order, states that cross both kept, equal states keep the first, an arc not scanned fails); signoff's arcs check on the CI libraries
   * - G3
     - Setup and hold took the first sensitizing side state only. sdfxtp_1's SCE setup rise at 10 ps by 10 ps is 72.8 ps with D=0, SCD=1 and 172.8 ps with D=1, SCD=0, so the table was 100 ps optimistic, as signoff also found.
     - high
     - A pin that can store either bit (a select pin, a clock pulse) is searched for each, and the table takes the larger at every point. Side states that store the same bit are not searched apart: SCD's setup fall is 177.2 ps with D=0 and 182.5 ps with D=1 (3 %), inside the 5 % bound, and is a weakness left.
     - ``tests/test_constraints.py`` (SCE stores either bit, the written table is the larger of either bit in both orders, a failed bit leaves the edge out)
   * - G4
     - RESET_B to Q_N was written as a ``clear`` group with a rising table. OpenSTA 3.1.0 builds only the falling arc of a clear group, so the reset path to Q_N went untimed with no warning.
     - high
     - An output that the clear drives high takes a ``preset`` group, as the kits write it.
     - ``tests/test_flop_liberty.py`` (OpenSTA lists RESET_B to Q falling and RESET_B to Q_N rising)
   * - G5
     - A hold probe at the smallest slews put the data's first level only 208 ps (sky130) or 237 ps (sg13g2) ahead of the clock, so it also tested that edge's setup. Moving the probe 1 ns later moved hold rise by 5 ps to 20 ps (sdfxtp_1 D at 125 C from -31.9 ps to -50.3 ps).
     - medium
     - The probe's first edge is placed 1.2 ns after the inputs take their first levels.
     - ``tests/test_flops.py`` (setup and hold against hand-written transients whose data settles 2 ns ahead)
   * - G6
     - The off-grid check tested a pulse width only in its last interval, where both ends sit on the floor at which the pulse's ramps meet, so it could never fail, and five points missed dfxtp_1's high pulse by 15.7 % at 78.7 ps.
     - medium
     - Pulse widths are refined on their axis until every midpoint interpolates within 2.5 % or 1 ps, and the check searches the last interval whose ends are not both on the floor. Setup, hold, recovery and removal are not refined yet.
     - ``tests/test_constraints.py`` (a width refined where it bends, no interval searched twice); ``tests/test_constraint_check.py`` (the interval off the floor searched, a width on its floor throughout fails); ``make check`` in CI
   * - G7
     - At 1.5 ns slews the step of a hundredth of the ramp (25 ps) put dfxtp_1's D hold fall at -415.0 ps against -409.7 ps with 5 ps steps (1.3 %, early), which the stated basis did not cover.
     - low
     - The figure is given beside the step rule. It lies inside the bound.
     - the step rule's comment in ``instateleak/measure/constraints.py``
   * - G8
     - Input edges moving no output (clock fall, same-bit clock rise, data, clear, ebufn_2's A while disabled) had no internal_power; a clocked sg13g2_dfrbp_1 read 0.023 uW against 2.00 uW.
     - high
     - Written on their own pin by state.
     - ``tests/test_flop_power.py``, ``tests/test_input_power.py``

8 Review of the plan change for constraint tables in CI
=======================================================

The change to the plan that brought a root finder for the constraint searches, a fixed CI sample with a release build, an own check of three-state tables and energy shared between outputs was reviewed by one reviewer who had no part in it, given the statement of work and the whole plan. The four faults below were shown, and the plan carries their fixes. P1 and P2 were built with the constraint tables in CI (section 11).

.. list-table:: Review of the plan change for constraint tables in CI
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The CI flip-flops were given 900 s of CPU, but dfxtp_1 at 125 C and dfrbp_1 at both corners take 710 s for leakage, capacitance and arcs alone, and 2,180 s with their pulse widths and 5 by 5 tables even at a third of bisection's cost, which puts the run at 54 minutes against 45.
     - high
     - Only dfxtp_1 carries constraint tables in CI, at tt_125C_1v80, and dfrbp_1's come from the release build (``cells/hd_ci.txt``, ``cells/sg13_ci.txt``, ``make release``).
     - ``.ci/run`` on two cores, step times in characterisation document section 7; ``make bench``
   * - P2
     - Brent's method on Q's voltage from the present opening of 20 ps either side took 7.2 probes a point against bisection's 9.7 on dfxtp_1's D hold, and the end levels of removal and the clear pulse jump, so interpolation gains nothing there.
     - medium
     - Each point is predicted from its solved neighbours and opens with one probe along its nearest neighbour's slope, one relaxed probe serves setup and hold, and removal and the pulses keep bisection. The quantity interpolated is the log pushout, not Q's voltage (L1).
     - ``make bench-search`` (characterisation document section 4.2); ``tests/test_constraints.py`` (the search by interpolation against bisection on a made-up flip-flop, the estimate in either order, a stalled bracket, a prediction, the shared relaxed probe)
   * - P3
     - An own check of three-state tables fails on the committed grids, which already hold twelve points an axis: sky130 ebufn_2's disable missed by 4.19 ps (15.07 %) and sg13g2_ebufn_2's enable by 4.93 ps (96.25 %), and a check in ``make check`` would cut a library that the tests and signoff had already judged.
     - medium
     - The enable tables and the disable tables each have a grid of their own, refined from the cell's with up to twenty points an axis. Refine commits the worst point between grid points of each table at each refine corner, and ``run`` leaves out, before the library is written, both tables of an edge whose worst point misses 5 % or 2 ps. ``python -m instateleak.checks.three_state`` simulates every such table afresh at that point and at the centre of its last interval, and fails where one misses or where the library and refine disagree on what was left out. After refinement sg13g2_ebufn_2's enable rise misses by 1.42 ps at most (typ_1p20V_125C), and sky130's release of a high output is left out at 25 C (K2).
     - ``tests/test_three_state_check.py`` (a value just past and just inside both bounds, the worst point first and last, a missing table, a garbled table, a missing committed point, a grid that is not the committed one), ``tests/test_three_state_grid.py``, ``tests/test_refine.py``; ``tests/test_multi.py`` (an enable and a disable point against hand-written transients, with the other edge's table missing the bound); ``make check`` in CI; the refine runs of characterisation document section 4
   * - P4
     - A bound of 5 % on OpenSTA's ``report_power`` of fa_1 against a transient cannot hold after the split, because OpenSTA weights an output's ``when`` groups by its own state probabilities.
     - medium
     - The test adds the written shares of one edge at one grid point and compares the sum with a transient's supply energy within 5 %. OpenSTA's figure is reported with its internal, switching and leakage parts and is not a gate.
     - ``tests/test_multi_energy.py``; characterisation document section 5

9 Review of the flip-flop libraries and findings of the repairs
===============================================================

A review of commit 0498d60 ran ``.ci/run`` on a clean clone and checked three pending rows with decks of its own, and cells outside the sample were added as a new user would add them. K4 to K11 are its findings. K1 to K3 were found while the three-state tables were refined for P3. Their fixes have not been through a review of their own.

.. list-table:: Review of the flip-flop libraries and findings of the repairs
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - K1
     - A disable point took its maximum step from the load, as a timed output does, though its output is held through 1 ohm. At 74 fF the step was 20 ps, and sky130_fd_sc_hd__ebufn_2's release of a high output at 25.6 ps read 32.5 ps to 35.6 ps across loads that move it by 0.1 ps at 2 ps steps.
     - medium
     - A disable point runs 1 ns past its ramp with a step of a fiftieth of the ramp, held between 0.5 ps and 5 ps.
     - ``tests/test_three_state_grid.py`` (the same stop and step at 1 fF and 150 fF); ``tests/test_multi.py`` (a disable point against a hand-written transient with 0.5 ps steps)
   * - K2
     - The release of a high output, timed where the holding current falls to a tenth, jumps by 4 ps within 0.2 ps of slew on sky130_fd_sc_hd__ebufn_2 at 25 C (near 32.6 ps), because the current has a shoulder near that level where the TE_B ramp's gate-drain current stops. The refined table passed 5 % or 2 ps at its midpoint by 0.01 ps (1.99 ps off) and missed by 2.9 ps (9.3 %) 0.26 ps of slew from it, at 17.7 fF.
     - high
     - Fifteen points are simulated inside each interval whose midpoint still misses and judged with the midpoints (widened in V2). The table is left out at 25 C (35.43 ps against 32.19 ps interpolated, at 32.5 ps and 88.0 fF) and listed in ``signoff/pending``. The definition of the release (design review M3) is unchanged.
     - ``tests/test_refine.py`` (a jump that the midpoint passes and a probe finds, a smooth table that probes nothing); ``tests/test_kit_disable.py`` (the left-out table listed as a miss); the row ``instateleak:left-out:*`` of ``signoff/pending``
   * - K3
     - A centre that missed was counted for both axes, so the slew-axis jump of K2, which misses at every centre of its slew interval, refined sky130 ebufn_2's three-state loads from twelve to twenty without a load midpoint that missed, a third more points for those tables.
     - low
     - A centre of a three-state table counts for the axis whose own midpoints miss in its interval, and for both only where neither does. The cells' own grids keep the rule with which they were made.
     - ``tests/test_refine.py`` (centres given to their axes, a slew jump that refines no load interval)
   * - K4
     - Stopping ``instateleak run`` or ``refine`` with SIGINT or SIGTERM left its ngspice processes running, which took cores from every later run and spoiled its CPU figures.
     - medium
     - Each ngspice runs in its own session. A stop kills every ngspice process group of the command, starts no further deck, caches nothing of a deck that had not been reaped, and exits with 130 or 143 after one line.
     - ``tests/test_stop.py`` (run and refine stopped during a deck by SIGTERM and SIGINT, with no ngspice of the run left and nothing of the stopped decks cached)
   * - K5
     - The rows that leave sky130's flip-flops out at 25 C gave the n-well share of their leakage and not its cause.
     - low
     - None to the written figures. A per-device deck puts 8.95 pA of dfxtp_1's 9.04 pA from VPB in ``!CLK&!D&!Q`` in GIDL of off pfet_01v8_hvt devices, and 11.99 pA of inv_8's 12.09 pA in ``A``, so the mechanism reaches combinational states too. The rows and the characterisation document name it.
     - ``tests/test_gidl.py`` (both decks against ``instateleak states`` within 1 %, GIDL at least 90 % of VPB, nfet GIDL at most 1 %)
   * - K6
     - ``compare`` stopped with "written state ... matches no shipped state" where the kit's table lists fewer states than the cell has, as sg13g2_einvn_2's lists only its driven states, so the library was not compared at all.
     - medium
     - A written state with no shipped counterpart is named as not in the kit's table, counted and left out of the median. A shipped state that matches no written state still fails.
     - ``tests/test_compare.py`` (a made-up three-state cell whose shipped table lists its driven states only, and an unmatched shipped state that fails)
   * - K7
     - ``compare`` printed a timing median of 24.01 % over 841 entries where signoff's gated figure for the same library was 22.755 % over 660, because it took the median of every row of signoff's reference CSV, constraint entries included, which signoff reports apart and does not gate.
     - low
     - ``compare`` prints signoff's gated delay and slew figure from its report.json, checked against the CSV's entries, and the constraint median beside it marked as not gated.
     - ``tests/test_compare.py`` (the gated figure and count, a figure that disagrees with the CSV, a missing or garbled figure)
   * - K8
     - Two single-token mutants survived the unit tests: ``value >= 0`` read as ``value > 0`` in the bounds of ``instateleak/checks/builds.py``, and the error of a negative searched value reported as a negative percentage in ``instateleak/checks/constraints.py``. The build comparison also could not read the scalar zero transition written for every disable arc, so two builds holding ebufn_2 could not be compared.
     - low
     - A test at each limit, which fails on the mutant applied to a copy. A scalar table is read as one point and judged against the floor.
     - ``tests/test_builds.py`` (bounds of zero, a scalar transition just inside and just past the floor, a garbled scalar table), ``tests/test_constraint_check.py`` (a negative hold's error)
   * - K9
     - A three-state cell without a ``three_state`` entry failed with settle lines that named an output level, not the floating output or the missing entry, and the ``enable`` key (with ``clock``, ``data``, ``scan`` and ``reset``) was read nowhere.
     - low
     - The message names the states in which the output floats and the condition true in exactly them. Keys that nothing reads were removed, an unknown key stops every command with exit code 2, and README section 1 lists the keys.
     - ``tests/test_messages.py``
   * - K10
     - A flip-flop whose storage list missed a node ended with "output Q ... follows neither the stored bit nor its inverse", and ``states`` worked in a temporary folder that left nothing to read.
     - low
     - The message names the states and the levels of the output and every storage node at the transient's end and at the operating point, and ``states`` keeps its decks and logs in ``build/states/CELL``.
     - ``tests/test_messages.py``
   * - K11
     - The constraint searches printed no progress, and a flip-flop run with all its tables was silent for about 30 minutes after its last deck line.
     - low
     - Every search step prints one line (cell, corner, step, searches open, probes), and ``--quiet`` silences it.
     - ``tests/test_messages.py`` (one line a step against a made-up runner)

10 Review of the three-state grids
==================================

The three-state grids, the own check and the energy split of section 9 (commit c3712eb) were given to a reviewer who had no part in them, with the requirements, the plan, the design review and the change. The reviewer swept the committed tables with the product's decks at 25 C, 125 C and -40 C, compared the disable step with 0.1 ps steps, read the libraries in OpenSTA and Yosys, and ran the check on garbled inputs. No table that the change writes missed 5 % or 2 ps. V1 to V5 are the faults shown, V6 was found while V1 was fixed. The fixes have not been through a review of their own.

.. list-table:: Review of the three-state grids
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - sg13g2_ebufn_2's release of a high output at 25 C was left out for a jump it does not have. With 0.05 ps steps from 36 ps to 41 ps it changes by 0.038 ps a step at most, a kink that peaks at 38.75 ps, and one breakpoint at 40 ps holds its interval to 0.77 ps. The twenty slews that the enable and disable tables shared had gone to the enable, seven of eight added at 293 ps or more, and the document called the kink a jump.
     - medium
     - The enable tables and the disable tables each have a grid of their own. sg13g2's disable grid came to fourteen slews by twelve loads, its release of a high output is kept at 25 C (0.90 ps at most), and sky130's enable grid shrank from twenty by fifteen to sixteen by fifteen. The documents say that only sky130's release jumps.
     - ``instateleak refine --three-state-only`` on both kits (characterisation document section 5); ``tests/test_three_state_grid.py`` (each kind on its own grid)
   * - V2
     - The committed worst point was not always the worst: where a midpoint passed the refine rule nothing was probed, and a sweep at 0.25 ps found sg13g2's release at 125 C 1.81 ps off (0.905 of the bound) against the committed 0.97 ps, and sky130's 1.00 ps against 0.83 ps. The check only simulates refine's own point.
     - medium
     - Once a grid stops growing, fifteen points are probed inside every interval whose midpoint on one axis misses by more than half the refine rule, and the worst of midpoints and probes is committed: 1.30 ps on sg13g2 and 0.94 ps on sky130 at 125 C, still short of the 1.81 ps and 1.00 ps that the review's sweeps found, because the probes stand at fifteen points of the interval and at the load where its midpoint missed. Both lie inside 5 % or 2 ps.
     - ``tests/test_refine.py`` (a kink whose midpoint passes the rule and misses half of it is probed, and one inside half is not)
   * - V3
     - At a corner that refine never visits (-40 C, or another process corner) ``run`` left out the disable table for a figure of another corner and kept the other three-state tables with no judgement between grid points, and the check failed with a bare "0 committed worst points".
     - medium
     - ``run`` still leaves out an edge that missed at any refine corner, records and prints the other tables as not judged at that corner, and the check names the corner and the corners that refine visited. The README says that ``make check`` fails there.
     - ``tests/test_three_state_grid.py`` (a corner refine did not visit), ``tests/test_three_state_check.py`` (its message)
   * - V4
     - ``run`` accepted garbled committed names: a misspelt ``cell_rsie`` left out the fall tables, a misspelt kind or output left out nothing, and a NaN left the edge out with a "nan ps" reason.
     - low
     - The committed block is read with its kind, table name, pins and figures checked, and a garbled one stops the command with exit code 2 before any simulation.
     - ``tests/test_three_state_grid.py`` (eight garbled blocks)
   * - V5
     - The check passed a library and a committed list that both lacked the enable's fall tables, a committed worst point on a grid point of both axes, and a merged library that it never read.
     - low
     - The tables that the cell's function and three_state condition give must each be held or left out, a worst point must lie between grid points on one axis at least, and the merged library's three-state tables must equal the per-cell files'.
     - ``tests/test_three_state_check.py`` (each case)
   * - V6
     - With a refinement for each kind, the enable and disable decks of one cell took the same names and folders, so two ngspice processes read one another's decks (sky130 ebufn_2 failed with "Missing .control statement"), and a deck that ran another's text could have been cached under the wrong key.
     - high
     - A three-state refinement names its decks after its kind. No cache entry was written by the failed run.
     - ``tests/test_refine.py`` (the refinements of one cell name their decks apart)


11 Findings while building the constraint tables in CI
======================================================

The rows below were found while the search by interpolation, the refined constraint tables, the CI sample and the release build were built. L2 and L3 were found by an engineer who tested removal on sky130_fd_sc_hd__dfrbp_1 and the kinds that left the CI sample against hand-written transients. Their fixes are covered by the review of section 12 only where that section says so.

.. list-table:: Findings while building the constraint tables in CI
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - Q's level at 1.1 times the relaxed clock-to-Q, which the plan names as the function to solve, saturates within a few picoseconds of the bound: on dfxtp_1's D hold at 100 ps slews (tt_125C_1v80) it reads 1.80 V at 4 ps before the bound, 0.88 V at it and 0.45 V 4 ps after, so an interpolation on it degenerates to bisection on the failing side.
     - medium
     - The search interpolates the log of each captured probe's pushout over the allowed pushout, which changes by 0.50 to 0.57 every 2 ps over 12 ps on the passing side there. The bracket is still set by the pass rule, and the value is its passing end.
     - ``tests/test_constraints.py``; ``make bench-search`` (characterisation document section 4.2)
   * - L2
     - sky130_fd_sc_hd__dfrbp_1's removal at 10 ps clock and 428.6 ps reset slews was 231.6 ps (tt_125C_1v80) and 257.8 ps (tt_025C_1v80), and signoff found the cell disturbed at 243.1 ps and 270.7 ps. The probe's history stored the forced bit, which left 0.85 V on the master keeper's stack (a_639_47#, a_805_47#), and the clock edge shared that charge into the master on the reset's side.
     - high
     - A removal probe stores the bit that a release too early would capture, and the reset clears it. The removal is now 289.4 ps and 316.3 ps, and 177.2 ps to 506.9 ps along the 10 ps clock row at tt_125C_1v80 (128.1 ps to 431.6 ps before). sg13g2_dfrbp_1 moved by 5.6 ps at its slowest reset slew.
     - ``tests/test_removal.py`` (both reset flip-flops at one point against hand-written transients at the value and 5 % earlier, the history of a removal and of a recovery, a missing and a garbled clear)
   * - L3
     - With the clock high and 20 ps ramps, sg13g2_dfrbp_1's clear pulse was searched at 99.27 ps at the 5 ps step, and a hand-written transient at 1 ps, and the product's own deck at 2.5 ps to 0.5 ps, do not clear Q with it.
     - medium
     - A clear-pulse probe steps at 1 ps at most.
     - ``tests/test_constraint_points.py`` (the clear pulse at both clock levels, which passes since the fix)
   * - L4
     - sg13g2_dfrbp_1's recovery at 100 ps on CLK and 400 ps on RESET_B is searched at 221.8 ps, which gives 10.6 % pushout in a hand-written transient that holds RESET_B low from the operating point on (its bound 1.2 ps later) and 9.6 % when RESET_B is asserted 1.65 ns before its release, as in the probe. The recovery depends on how long the reset was asserted.
     - low
     - Not fixed. The probe asserts the reset at 0.6 ns, as every probe sets its first levels.
     - ``tests/test_constraint_points.py`` (listed miss)
   * - L5
     - One relaxed probe for every data slew of a clock slew would cost 0.1 probes a point in place of 0.5, but the relaxed clock-to-Q moves with the data slew by up to 3.3 ps (1 %) at 1.5 ns clock slews on dfxtp_1, which moves the bound by more than the search's resolution where clock-to-Q grows slowly.
     - low
     - A relaxed probe is shared only between a hold and the setup of the same pin, bit and slews (0.01 ps apart on dfxtp_1, 0.058 ps at most over 50 pairs on sg13g2_dfrbp_1 in the review).
     - ``tests/test_constraints.py`` (one relaxed probe for each setup and hold pair)
   * - L6
     - With the refined grid of setup and hold (twelve clock slews on dfxtp_1), the clock's pulse widths took that index and ``run`` could add no point to it, so dfxtp_1's high pulse missed the off-grid check by 13.75 ps (13.5 %) at 56.9 ps at tt_125C_1v80. Found by a run of the check and, at the same time, by the review (Q1).
     - high
     - A pulse width starts from five slews of its own and is refined on its axis in ``run``, and the check searches every interval of a pulse table that does not sit on its floor.
     - ``tests/test_constraint_refine.py`` (a pulse width starts from five slews), ``tests/test_constraint_check.py`` (every interval, a miss in either interval fails)

   * - L7
     - The release build's check found sg13g2_dfrbp_1's setup D rise at typ_1p20V_125C 2.13 ps (5.51 %) off at the cell centre of 1.18 ns by 41.0 ps, while refine's worst edge midpoint of that table was 2.00 ps, exactly on the bound, so ``run`` kept it. Refine judges edge midpoints and the check cell centres, and a table can pass the first and miss the second, most readily on a grid whose refinement was stopped (eight by eight here).
     - medium
     - Not fixed. The table stands in ``signoff/pending`` with its error. Finishing sg13g2_dfrbp_1's refinement, or judging the cell centres in refine as well, would close it.
     - ``make check`` on the release build (characterisation document section 8)

12 Review of the constraint tables in CI
========================================

The change of sections 11 and of characterisation document section 4.1 (commit b5abdcb) was given to a reviewer who had no part in it, with the requirements, the plan, the design review, the change and the issue. The reviewer ran the side-by-side bench on dfxtp_1 (4.87 probes a point against bisection's 11.34, values within 0.44 ps), probed pulse widths, Q's waveforms near the bound, shared relaxed probes on sg13g2_dfrbp_1 and the cost of the check, and found no case where the search moved a value past its resolution. Q1 to Q9 are its findings. The fixes have not been through a review of their own.

.. list-table:: Review of the constraint tables in CI
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - The pulse widths on twelve committed clock slews were never refined, and dfxtp_1's high pulse missed by 13.5 % at 56.9 ps (L6). The check searched only one interval of each pulse table, so a bend in an earlier interval would pass.
     - high
     - As L6. ``refine_pulses`` still adds no point to an index that already holds twelve.
     - As L6; ``tests/test_review19_constraints.py`` (a bend between twelve slews, a listed miss)
   * - Q2
     - The CI budget, projected: 480 points of dfxtp_1 at about 4.9 probes and 0.28 s a probe, and 396 cell centres in the check at 5.7 probes a search, against a run that was already over 45 minutes.
     - high
     - The sample of architecture section 8.1, the check's searches run as tables over the cell centres, each from its interpolated value along its neighbour's slope, dfxtp_1's corner with two decks at once, the tests in two halves side by side and the own checks beside signoff. ``.ci/run`` of 3ff6289 still took 3,481 s, within the hour and past 45 minutes, which ``instateleak:ci-budget`` recorded until the runs of c1599a4 (2,390 s) and 8a4458d (2,467 s) met the budget (characterisation document section 7).
     - ``.ci/run`` on two cores (characterisation document section 7)
   * - Q3
     - sdfxtp_1, sky130 dfrbp_1 and sg13g2_dfrbp_1 had no committed constraint grid, and sky130 dfrbp_1 no delay grid, so the release would write five by five tables that miss between grid points (dfxtp_1's five by five setup fall misses by 4.12 times the bound at a cell centre) with no record.
     - high
     - Refined grids committed for every release flip-flop, and dfrbp_1's delay grid. Refine writes each judged round, so a refinement stopped for time leaves its last round behind, as sg13g2_dfrbp_1's eight by eight did, from which ``run`` left out nine tables over its two corners (characterisation document section 8). A flip-flop whose constraint tables have no committed grid is recorded and printed as not judged (``constraints_not_judged`` in run.json).
     - ``instateleak refine --constraints-only`` runs (characterisation document section 4.2); ``make release``
   * - Q4
     - ``make release`` stopped at its first failing step, so a failing check would leave signoff and ``compare`` unrun.
     - medium
     - Every step runs, and the target fails at the end if any did.
     - ``make release`` (characterisation document section 8)
   * - Q5
     - A table whose search failed at an edge midpoint in refine was dropped and committed only as a comment, so ``run`` wrote it unjudged.
     - medium
     - The failed tables are committed in the block (``failed``), and ``run`` leaves them out with the reason.
     - ``tests/test_review19_constraints.py`` (a table refine could not judge, which passes since the fix), ``tests/test_constraint_refine.py``
   * - Q6
     - sky130 dfrbp_1 is left out at tt_025C_1v80 without a row in ``signoff/pending`` and without a run of the kit's median with it, so its removal is judged at tt_125C_1v80 only.
     - medium
     - A pending row for the release configuration gives its leakage error. The median with it and the removal at 25 C are not run.
     - ``signoff/pending``
   * - Q7
     - Each flip-flop's constraint thread takes up to ``jobs`` decks beside the delay decks' ``jobs`` workers, so one corner can run more ngspice processes than ``--jobs`` says.
     - low
     - Not changed. The README gives the count.
     - README section 4
   * - Q8
     - The off-grid check uses the same search and shared relaxed probe as the tables, so a bias common to both would cancel. Only ``make bench-search`` compares with bisection, at five by five, outside CI.
     - low
     - Not changed.
     - ``make bench-search``
   * - Q9
     - The records were missing: no side-by-side probe counts, no CI step times, no release run, and ``signoff/pending`` kept the ``instateleak:constraints`` row and section 6.6 the sentence that CI holds no constraint table.
     - low
     - Recorded in the characterisation document with the runs that made them, and the row removed.
     - characterisation document sections 4.2, 6.6, 7 and 8

13 Review of the window report
==============================

The window report of commit ec0126f (architecture section 7.3, finding R6) was given to a reviewer who had no part in it, with the plan, the issue, the first reference document and the results of ``make window``. The reviewer ran the window of sdfxtp_1 D rise with an empty cache, two mutants of ``instateleak/reports/window.py``, ``instateleak states`` on sdfxtp_1 and sg13g2_dfrbp_1, a 20 ns transient of the history alone, the hand-written deck at both thresholds, and a re-analysis of the runs of ``make window`` with the project's own functions. It read the command, the deck template, the planted fault, which it did not run through signoff, and the make targets. W1 to W9 are its findings. Its tests are in ``tests/test_review11_window.py``. The fixes of commit 01be3ee have not been through a review of their own.

.. list-table:: Review of the window report
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - W1
     - The sensing instant was the crossing of highest current whatever the sense of the two waveforms, as the issue words it. On dfxtp_1 D fall it took -13.49 ps (22.847 uA), where the setup-threshold waveform rises through the hold-threshold one, over -49.03 ps (21.308 uA), and none of the 21 offsets between the thresholds exceeded the reference while 37 of 40 outside did. sdfxtp_1 D fall was inverted in the same way, and sg13g2_dfrbp_1 D fall took a crossing in the clock's pulse.
     - high
     - The sensing crossing is the highest of those where the setup-threshold waveform falls through the hold-threshold one, the sense of the first reference document's Fig. 2. Where none has that sense there is no window. This narrows the issue's rule.
     - ``tests/test_review11_window.py`` (two humps, every offset between the thresholds above the reference), ``tests/test_window.py`` (a higher crossing of the other sense passed over in both orders, crossings of the other sense alone, the sense read from the waveforms); ``make window`` (window document)
   * - W2
     - Nothing checked the hold-threshold run. With the sign of hold exchanged the report moved from -33.33 ps and 32.719 uA to +52.12 ps and 59.387 uA and passed every test, and ``judge`` did not ask whether the hold run kept the old bit.
     - high
     - The window stops when the hold-threshold run does not keep the old bit. The reviewer's test runs the hand-written deck at both thresholds and finds their crossing.
     - ``tests/test_review11_window.py`` (crossing of both hand-written runs, -33.67 ps and 32.938 uA against the report's -33.33 ps and 32.719 uA, 0.665 %), ``tests/test_window.py`` (a hold run that stored the new bit fails)
   * - W3
     - The quiescent current is the settling tail of the history, not the static current. sdfxtp_1 D rise reads 9.897 nA against 9.384 pA at the operating point of its state, and the history alone still draws 0.40 nA after 19.9 ns. sg13g2_dfrbp_1 D rise reads 14.93 nA against 374.0 pA.
     - medium
     - Not changed. The window document says what the figure is, and the rule of ten quiescent currents is a floor against a crossing in that tail.
     - ``tests/test_review11_window.py`` (a listed miss)
   * - W4
     - The window ran from the first to the last offset above the reference across pieces: dfxtp_1 D rise gave 47.61 ps of setup from a piece at the sweep's start, against 34.33 ps by search.
     - medium
     - The window is the piece that holds the sweep's middle offset, and every piece is listed. Where no piece holds the middle there is no window.
     - ``tests/test_review11_window.py`` (the dfxtp_1 D rise sweep), ``tests/test_window.py`` (the middle piece in either position, pieces beside the middle, a window open at the sweep's start)
   * - W5
     - Every run starts from the bit that the pin's level before its edge stores, while the search's hold probe starts from the other one. With the search's history the hand-written hold run gave seven crossings, the highest at +164.31 ps and 74.636 uA.
     - medium
     - Kept as a design choice: one history for the two threshold runs and the sweep, as in a flip-flop whose data was steady for a cycle, with only the timing of the hold threshold taken from the search. The window document says so.
     - The window document, section 1
   * - W6
     - ``tests/test_window_second.py`` reads build/window without asking which code wrote it, and passed on a report of an earlier writer.
     - medium
     - The reviewer's test asks that the report be newer than every module of the package and hold exactly the present writer's keys. ``make test`` runs ``make window-ci`` first.
     - ``tests/test_review11_window.py`` (report written by the present code)
   * - W7
     - Nothing tested the clock-to-Q end of the listing span. A listing that stopped at the clock edge passed every test.
     - low
     - None needed.
     - ``tests/test_review11_window.py`` (a crossing after the clock edge listed, one past clock-to-Q not listed)
   * - W8
     - The sweep stopped at whole steps inside three spans, 0.94 ps short at each end on sdfxtp_1 D rise.
     - low
     - The reach is rounded up to whole steps.
     - ``tests/test_review11_window.py``, ``tests/test_window.py`` (a span that needs one more step)
   * - W9
     - One ``--slew`` set the clock and the data slew together.
     - low
     - ``--clock-slew`` and ``--data-slew``, each defaulting to ``--slew``.
     - ``tests/test_review11_window.py``

14 Review of the slew fit, the iddq report and the bridging study
=================================================================

The slew fit of commit a128a99 and the iddq report and bridging study of commit beef6fc, with their documents, were given to a reviewer who had no part in them, with the plan, the issues, the second reference document and the written libraries. The reviewer ran the existing tests, ``slewfit`` on five libraries, ``iddq`` on the four libraries of the CI sample, both bridging studies without the cache and X2's bridge at 1 ohm, 500 ohm and 2 kohm, the hand-written bridge deck, and mutations of each part, all in a scratch copy. It read the fresh fits' files, the reference document and the plan, and did not run ``make test`` or CI. V1 to V14 are its findings. Its tests are in ``tests/test_review13_reports.py``. The fixes of commit 6df76dd have not been through a review of their own.

.. list-table:: Review of the slew fit, the iddq report and the bridging study
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - slewfit required a setup and a hold table per flip-flop only, so a hold group without its fall table was fitted without a word (12 of 16 points), and one left-out table excused every missing table of its kind.
     - medium
     - Every constrained pin needs setup and hold of both edges, each written or named in run.json under its own name.
     - ``tests/test_review13_reports.py`` (a missing fall table), ``tests/test_slewfit.py`` (one left-out table does not excuse another)
   * - V2
     - The ends of each line were in no output, so the 0.2 ns and 3 ns columns of the slew-fit document could not be read from the files.
     - low
     - slewfit.csv and the printed table hold the ends, marked, and the summary counts interior points only.
     - ``tests/test_review13_reports.py`` (the ends in the CSV), ``tests/test_slewfit.py``
   * - V3
     - No test ran the fresh fit, so other clock slews or another data slew would pass.
     - medium
     - The reviewer's test with the search replaced.
     - ``tests/test_review13_reports.py``
   * - V4
     - The 10 ps rule at exactly 10 ps was not tested.
     - low
     - None needed.
     - ``tests/test_review13_reports.py``
   * - V5
     - The slew-fit document said that the reference document predicts 0.5 ns, 1 ns and 2 ns within 14 %. It names 1 ns and 2 ns, and a refit of its Table 1 through 0.2 ns and 3 ns gives 19.6 % at most and 6.2 % on average at 0.8 um, and 14.7 % and 6.2 % at 0.6 um.
     - low
     - The document quotes the reference as it states its figures and gives the refit beside them.
     - The slew-fit document, section 1
   * - V6
     - iddq picked the lowest and highest states on differences below what the operating point resolves: buf_1's states 1.55044 pA and 1.55047 pA turned order between 25 C and 125 C and were reported as moving.
     - medium
     - Totals within 0.1 % are one tie, the first in the Liberty's order is taken, and a state that stays within a tie is reported as staying.
     - ``tests/test_review13_reports.py`` (buf_1's figures), ``tests/test_iddq.py`` (0.09 % and 0.11 % in both orders)
   * - V7
     - Pairing by kit without the process, or with a wide temperature tolerance, passed the tests.
     - low
     - None needed.
     - ``tests/test_review13_reports.py`` (two processes, 100 C against 25 C)
   * - V8
     - The iddq document gave a21oi_1's highest at 25 C as 1.516 pA against the printed 1.515 pA, and VPB's share as 83 % to 99.7 % where it is 82.8 % to 99.7 % with two states carried by VPWR.
     - low
     - Corrected, the tables made afresh on 6df76dd.
     - The iddq document, section 2
   * - V9
     - A greedy cover passed every test of the smallest detecting set.
     - medium
     - None needed, the search is exact.
     - ``tests/test_review13_reports.py`` (a case where greedy needs three states and the optimum two)
   * - V10
     - The limit of four inputs was not tested just past it.
     - low
     - None needed.
     - ``tests/test_review13_reports.py`` (a22oi_1 accepted, a221oi_1 refused)
   * - V11
     - The hand divider of the bridge's level draws 768 uA where the study and the hand-written deck draw 230.6 uA, because the pfets run saturated, so the level agrees only by the ratio of two wrong resistances, and it does not see the bridge's value (Y 0.567 V at 1 ohm, 0.445 V at 2 kohm, inside the band).
     - medium
     - Not changed. The bridged current's check against the hand-written deck holds the figure, and the iddq document says what the level check can and cannot see.
     - ``tests/test_review13_reports.py`` (two listed misses)
   * - V12
     - No test, target or CI step ran the sg13g2 study.
     - low
     - The reviewer's test runs it.
     - ``tests/test_review13_reports.py``
   * - V13
     - The sky130 transistor pattern missed ``special_nfet_01v8`` and ``special_pfet_01v8_hvt`` (211 instances in the kit's netlist), which would be left unbridged without a word.
     - low
     - Both are transistors, and a four-terminal device of an unknown model refuses the study.
     - ``tests/test_bridge.py`` (``tests/cases/bridge_devices.spice``)
   * - V14
     - The study started an ngspice process for every core and had no ``--jobs``.
     - low
     - ``--jobs`` is passed through, CI gives 2 and the tests 1.
     - ``.ci/run`` bridge step, ``tests/test_bridge.py``

15 Review of the steady enable start and the input pins' energy
===============================================================

The steady start of enable points and the input pins' own internal_power (commits 5c4fdcd to 1a6bddf) were given to a reviewer who had no part in them, with the issues, the diffs and the CI libraries. The reviewer timed both kits' ebufn_2 enable rise and fall at 585 ps and 1 fF and at the least slew and 5 fF from the steady state and after 0.6 ns to 500 ns of float (the steady start was the slowest in all eight cases), compared the committed worst points, enable energies and dfrbp_1's D and RESET_B groups with hand-written decks, probed OpenSTA with edited libraries and ran mutants of both changes in a copy. It read signoff's figures without running signoff, and did not run ``make test``, ``make check`` or ``make release``. Its tests are in ``tests/test_review26_27.py``. The fixes were made after the review and have not been through one of their own.

.. list-table:: Review of the steady enable start and the input pins' energy
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - Leaving sg13g2_ebufn_2's enable rise out dropped its energy too, 17.50 fJ at 18.6 ps and 1 fF (typ_1p20V_125C, 17.51 fJ in a hand-written deck), and the documents named only its delay and transition tables.
     - medium
     - An edge that the cell descriptions leave out keeps its ``rise_power``; only ``cell_rise`` and ``rise_transition`` are left out.
     - ``tests/test_review26_27.py``, ``tests/test_three_state_grid.py``
   * - E2
     - A release of the held output 100 ps late wrote 95.37 ps against 30.35 ps at 18.6 ps and 1 fF, and the change's own tests that the reviewer ran (``tests/test_enable_steady.py``, ``tests/test_multi.py``, ``tests/test_three_state*.py``, ``tests/test_delay.py``, 78 tests) all passed.
     - low
     - None needed. The reviewer's test of the least slew fails that mutant.
     - ``tests/test_review26_27.py``
   * - E3
     - A disabled ebufn_2's Z floated during its A points and swung 0.2 V to 1.0 V, so sg13g2's A fall was written 6.32 fJ against 8.62 fJ (Z held at 0 V) and 9.44 fJ (at 1.2 V).
     - medium
     - A floating output is held at each rail in turn through 1 ohm, and the larger energy is written. The fall agrees with the reviewer's held decks (9.06 fJ), and the rise is 0.561 fJ against 0.625 fJ in their 3 ns window.
     - ``tests/test_review26_27.py`` (the rise a listed miss), ``tests/test_input_power.py``
   * - E4
     - A gate's edges that move no output were left out on the reading that they draw about 0.01 fJ, but sky130 mux2_1's S falling with A0 equal to A1 draws 5.81 fJ to 6.59 fJ, and nand2_1's A with B low -3.48 fJ rising and 4.03 fJ falling.
     - medium
     - Every input edge that moves no output is written, in gates as in flip-flops.
     - ``tests/test_review26_27.py``, ``tests/test_input_power.py``
   * - E5
     - The 10 % bench of ``tests/test_flop_power.py`` passes a library without D's groups (5.405 uW against 5.62 uW) and one with Q inverted in every input group's ``when``, because OpenSTA weights the groups by independent duties and the held case pins only CLK's sum.
     - medium
     - Not changed. The groups are held to transients at the states the bench meets and by pin in the reviewer's tests, and the bench's weakness stands as a listed miss.
     - ``tests/test_review26_27.py`` (two listed misses)
   * - E6
     - The static energy of an input-pin point was tested with no leakage, so dropping it survived every test (at most 2e-4 fJ on dfxtp_1 at 125 C).
     - low
     - A test with unequal leakage before and after the crossing, in both orders.
     - ``tests/test_input_power.py``
   * - E7
     - RESET_B's rise when ``CLK&D&!Q`` at 397.9 ps is written -1.026 fJ against -0.966 fJ after a clear held 3 ns, and -1.024 fJ after one held 100 ns.
     - low
     - None. The figure depends on how long the clear was held, and the written one is that of a long clear.
     - ``tests/test_review26_27.py`` (a listed miss)
