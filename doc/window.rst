..
   ------------------------------------------------------------------
   window.rst: supply-current crossing window of the flip-flops
   ------------------------------------------------------------------

=======================
Current-crossing window
=======================

1 Design
========

The first reference document ("Design of a Timing Error Detector Using a Built-in Current Sensor", sections II and IV) detects setup and hold violations from the supply current. A data edge at the setup threshold and one at the hold threshold each draw a current pulse, and the two waveforms cross between them. The current at that crossing is the reference, and its time is the sensing instant. A data edge that falls between the two thresholds moves its pulse onto the sensing instant, so the current there exceeds the reference and the detector flags the edge. The document's 0.25 um circuit at 2.5 V gives a reference of 10.8 uA, a sensing delay of 18.1 ns and a setup and hold of 2 ns. These figures are printed beside each report for comparison and are never used.

``instateleak window CELL --pin PIN --edge rise|fall`` applies that construction to the supply current of the kit's own flip-flop. Setup and hold of the pin and edge are searched first, by the search that writes the Liberty tables, at one clock slew and one data slew (the smallest of each index of the cell's constraint grid unless ``--slew``, ``--clock-slew`` or ``--data-slew`` is given). One deck then holds every run in its control loop, with one model load: the data edge at the setup threshold, the data edge at the hold threshold, and a sweep of data offsets. Every run has the clock edge at the same time, so that one sensing instant applies to all of them. Times below are from the clock's threshold crossing, negative ahead of it, and a data edge is placed by its own threshold crossing.

Every run starts from the same stored bit, the one that the pin's level before its edge stores, as in a flip-flop whose data was steady for a cycle. A clock pulse at 0.05 ns to 0.55 ns stores it, and the inputs take their levels at 0.6 ns, as in the constraint probes. The run at the setup threshold must therefore move Q and the run at the hold threshold must keep it, and the command stops where either does not. The search's hold probe starts from the other bit, so that its Q moves, and only the timing of the hold threshold is taken from it. With the search's history the hold run would draw its own output pulse (seven crossings on sdfxtp_1 D rise, finding W5).

The supply current is the current drawn from every supply pin at the supply level: VPWR and VPB on sky130 and VDD on sg13g2. The current of each supply pin is written to ``waves.csv``. Each waveform is resampled on a 1 ps grid and averaged over five samples centred on each point, as the plan set it after the trapezoidal method rang by 80 uA either way and crossed itself within 3 ps. The waveforms were not compared without the average. Every crossing of the two averaged waveforms is listed with its sense between the earlier data edge and the later of the second data edge and the clock edge plus the clock-to-Q of the setup-threshold run.

The sensing instant is the crossing of highest current among those where the setup-threshold waveform falls through the hold-threshold one. That is the sense of the document's Fig. 2, where the tail of the earlier pulse meets the rise of the later one, so that a pulse moved between the two thresholds lies higher at the crossing. The rule as first built took the crossing of highest current of any sense. At a crossing of the other sense the earlier edge draws more after the crossing, and the window comes out inverted: sky130 dfxtp_1's D fall took -13.49 ps (22.847 uA) over -49.03 ps (21.308 uA), and none of the 21 swept offsets between its thresholds exceeded the reference (finding W1 of the design review).

The quiescent current is the mean drawn current over the 100 ps before the first edge of any run, about 1.1 ns after the inputs took their levels. It holds the decaying current of the history as well as leakage: sky130 sdfxtp_1 D rise draws 9.9 nA there against 9.4 pA at the operating point of its state. The rule of ten quiescent currents is therefore a floor against a crossing in that tail and no more (finding W3).

The window is the piece of consecutive swept offsets whose current at the sensing instant exceeds the reference and that holds the sweep's middle, the middle of the two thresholds. Every piece is listed. Where no piece holds the middle there is no window.

The settings of the runs are listed in the table below.

.. list-table:: Settings of the window runs
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Integration
     - Gear, maximum step 1 ps, recorded from 110 ps before the first edge
   * - Resampling and average
     - 1 ps grid, mean of five samples centred on each
   * - Sensing crossing
     - the highest of those where the setup-threshold waveform falls through the hold-threshold one, which must carry more than ten times the quiescent current
   * - Sweep
     - data offsets in 2 ps steps about the middle of the two thresholds, reaching at least three setup-to-hold spans
   * - Window
     - the piece of consecutive offsets above the reference at the sensing instant that holds the sweep's middle
   * - Limit
     - 401 runs in one deck, checked before the deck is written
   * - Load
     - 5 fF on every output, as in the constraint probes

No window is given where setup plus hold is not positive, where no crossing of the falling sense carries more than ten times the quiescent current, or where no piece above the reference holds the sweep's middle. The report names the reason. A window whose first or last sweep offset already exceeds the reference is marked open at that end, because it may reach past the sweep.

Each case writes ``report.txt``, ``window.json``, ``waves.csv`` (both threshold runs, every supply pin), ``sweep.csv`` (each offset with its current at the sensing instant and the bit stored at the end) and ``window.png`` (both waveforms with the sensing instant) to ``build/window/CASE``.

2 Results
=========

The table below was made by ``make window`` on commit 01be3ee, at 10 ps clock and data slews on sky130 (tt_025C_1v80) and 18.6 ps on sg13g2 (typ_1p20V_25C), the smallest points of the committed constraint grids. Setup and hold are those of the search. The crossings are counted with those of the falling sense in parentheses. The window is given as the setup and hold that its earliest and latest offsets imply, and the last column counts every piece above the reference.

.. list-table:: Window of each case, make window on 01be3ee
   :header-rows: 1
   :widths: 24 10 10 10 11 11 14 10

   * - Case
     - Setup (ps)
     - Hold (ps)
     - Crossings
     - Sensing instant (ps)
     - Reference (uA)
     - Window setup / hold (ps)
     - Pieces
   * - sdfxtp_1 D rise
     - 64.33
     - -43.70
     - 3 (1)
     - -33.33
     - 32.719
     - 64.0 / -44.0
     - 1
   * - sdfxtp_1 D fall
     - 131.83
     - -79.09
     - 2 (1)
     - -88.21
     - 16.064
     - 131.5 / -81.5
     - 2
   * - sdfxtp_1 SCD rise
     - 85.52
     - -63.83
     - 3 (1)
     - -53.13
     - 39.964
     - 84.7 / -64.7
     - 1
   * - dfxtp_1 D rise
     - 34.33
     - -20.89
     - 3 (1)
     - -14.16
     - 40.833
     - 33.6 / -21.6
     - 2
   * - dfxtp_1 D fall
     - 82.50
     - -41.28
     - 2 (1)
     - -49.03
     - 21.308
     - 81.9 / -43.9
     - 2
   * - sg13g2_dfrbp_1 D rise
     - 119.78
     - -43.88
     - 1 (0)
     - none
     - none
     - none
     - 0
   * - sg13g2_dfrbp_1 D fall
     - 118.79
     - -21.61
     - 4 (2)
     - 10.77
     - 69.097
     - none
     - 2

3 Agreement with the search
===========================

On every sky130 case the window agrees with the search within one or two sweep steps. The setup side lies within 0.9 ps of the search's setup (the sweep's step is 2 ps), and the hold side within 0.9 ps on the rising edges and 2.4 ps and 2.6 ps on sdfxtp_1's and dfxtp_1's D fall. Both thresholds lie ahead of the clock edge, because every hold is negative, and the sensing instant lies between the hold-threshold data edge and the clock edge on the rising edges and between the two data edges on the falling ones.

A second piece above the reference lies further ahead of the setup threshold on sdfxtp_1 D fall (185.5 ps to 171.5 ps ahead of the clock) and on both dfxtp_1 cases, where an early edge's later switching of the master reaches the sensing instant. There a legal edge would be flagged, and the window of the middle leaves that piece out.

On sg13g2_dfrbp_1 the construction gives no window on either edge. With D rising, the run at the setup threshold draws more than the run at the hold threshold at every instant from its data edge to past clock-to-Q, and the only crossing (-110.85 ps, 13 nA) is of the rising sense. With D falling, the crossing of the falling sense at 10.77 ps (69.097 uA) lies in the clock's own pulse, and the offsets above it form two pieces, 152.2 ps to 120.2 ps ahead of the clock and 20.2 ps ahead to 1.8 ps after it, neither of which holds the middle of the thresholds (-70.2 ps). Every offset between those pieces, inside the span that the search marks as a violation, draws less than the reference. The detector of the document assumes that each data edge draws a pulse of one shape wherever it lies, and sg13g2_dfrbp_1's supply current near the clock edge is dominated by the master's switching and the clock's pulse instead.

4 Checks
========

``tests/test_window.py`` holds the rules: a crossing placed between samples, its sense read from the waveforms, a crossing outside the listed span, no crossing, a touch that turns back, the highest of two and of three crossings in both orders, a higher crossing of the other sense passed over in both orders, crossings of the other sense alone, a crossing at exactly ten quiescent currents refused and one just above taken, setup plus hold of zero refused and just above swept, a span that needs one more sweep step, the run count just inside and just past its limit, the piece that holds the middle in either position, pieces beside the middle, a window open at the sweep's start, a garbled sweep, threshold runs that do not store or keep the bit, and refusals before any deck (no ``ff`` group, the clock, a select pin, a clear pin, an output and a missing description file). ``tests/test_review11_window.py`` adds the reviewer's cases of section 13 of the design review.

``tests/test_window_second.py`` simulates sdfxtp_1's D rise at the reported setup threshold in a hand-written deck (``tests/cases/window_setup_sdfxtp_hd.sp``), with the kit's whole model library rather than the cut one and its own resampling and average, and reads the current at the reported sensing instant. It gave 32.7231 uA against the reported 32.7188 uA (0.013 %) on the report of ec0126f, within its bound of 2 %. The current falls by about 0.65 uA a picosecond there, so the bound also holds the sensing instant to about a picosecond. A crossing's current lies on both waveforms, so this check alone cannot catch a run at the wrong hold threshold. ``tests/test_review11_window.py`` therefore runs the same deck at both thresholds and finds their crossing (-33.67 ps and 32.938 uA against -33.33 ps and 32.719 uA on ec0126f, 0.665 %), and asks that the report be newer than the code that reads it. The planted fault ``window_edges_swapped`` in ``signoff/hd.toml`` exchanges the data edges of the two threshold runs, and the window command then stops because the run taken for the setup threshold keeps the old bit.

The sweep's currents and the sg13g2 cases have no second simulation.

5 Cost
======

Each case is one deck after its searches, whose decks are cached. The window deck took 13 s to 69 s of CPU on sky130 (23 to 81 sweep offsets) and 210 s and 293 s on sg13g2 (115 and 147 offsets) in the run of section 2. CI runs sdfxtp_1's D rise (``make window-ci``) before the tests.
