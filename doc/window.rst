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

``instateleak window CELL --pin PIN --edge rise|fall`` applies that construction to the supply current of the kit's own flip-flop. Setup and hold of the pin and edge are searched first, by the search that writes the Liberty tables, at one clock slew and one data slew (the smallest of each index of the cell's constraint grid unless ``--slew`` is given). One deck then holds every run in its control loop, with one model load: the data edge at the setup threshold, the data edge at the hold threshold, and a sweep of data offsets. Every run has the clock edge at the same time, so that one sensing instant applies to all of them. Times below are from the clock's threshold crossing, negative ahead of it, and a data edge is placed by its own threshold crossing.

Every run starts from the same stored bit, the one that the pin's level before its edge stores, as in a flip-flop whose data was steady for a cycle. A clock pulse at 0.05 ns to 0.55 ns stores it, and the inputs take their levels at 0.6 ns, as in the constraint probes. The run at the setup threshold therefore moves Q, and the run at the hold threshold keeps it. The search's hold probe starts from the other bit, so that its Q moves, and only the timing of the hold threshold is taken from it.

The supply current is the current drawn from every supply pin at the supply level: VPWR and VPB on sky130 and VDD on sg13g2. The current of each supply pin is written to ``waves.csv``. Each waveform is resampled on a 1 ps grid and averaged over five samples centred on each point, because Gear integration with a 1 ps maximum step still leaves steps of a few picoseconds at the edges. Every crossing of the two averaged waveforms is listed between the earlier data edge and the later of the second data edge and the clock edge plus the clock-to-Q of the setup-threshold run. The crossing of highest current is the sensing instant. The quiescent current is the mean drawn current over the 100 ps before the first edge of any run, 1.2 ns after the inputs took their levels. It holds the decaying n-well current of the history as well as leakage (sky130 sdfxtp_1 D rise draws 9.9 nA there against picoamperes of leakage), so the rule of ten quiescent currents is a floor against a leakage-level crossing and no more.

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
   * - Sensing floor
     - the highest crossing must carry more than ten times the quiescent current
   * - Sweep
     - data offsets in 2 ps steps about the middle of the two thresholds, across three setup-to-hold spans
   * - Window
     - the span from the earliest to the latest offset whose current at the sensing instant exceeds the reference, with each piece of consecutive offsets listed
   * - Limit
     - 401 runs in one deck, checked before the deck is written
   * - Load
     - 5 fF on every output, as in the constraint probes

No window is given where setup plus hold is not positive, or where no crossing carries more than ten times the quiescent current. The report names the reason. A window whose first or last sweep offset already exceeds the reference is marked open at that end, because it may reach past the sweep.

Each case writes ``report.txt``, ``window.json``, ``waves.csv`` (both threshold runs, every supply pin), ``sweep.csv`` (each offset with its current at the sensing instant and the bit stored at the end) and ``window.png`` (both waveforms with the sensing instant) to ``build/window/CASE``.

2 Results
=========

The table below was made by ``make window`` on commit ec0126f, at 10 ps clock and data slews on sky130 (tt_025C_1v80) and 18.6 ps on sg13g2 (typ_1p20V_25C), the smallest points of the committed constraint grids. Setup and hold are those of the search. The window is given as the setup and hold that its earliest and latest offsets imply.

.. list-table:: Window of each case, make window on ec0126f
   :header-rows: 1
   :widths: 24 10 10 8 11 11 14 12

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
     - 3
     - -33.33
     - 32.719
     - 64.0 / -44.0
     - 1
   * - sdfxtp_1 D fall
     - 131.83
     - -79.09
     - 2
     - -44.68
     - 17.071
     - 183.5 / -37.5, open
     - 2
   * - sdfxtp_1 SCD rise
     - 85.52
     - -63.83
     - 3
     - -53.13
     - 39.964
     - 84.7 / -64.7
     - 1
   * - dfxtp_1 D rise
     - 34.33
     - -20.89
     - 3
     - -14.16
     - 40.833
     - 47.6 / -21.6, open
     - 2
   * - dfxtp_1 D fall
     - 82.50
     - -41.28
     - 2
     - -13.49
     - 22.847
     - 121.9 / -7.9, open
     - 2
   * - sg13g2_dfrbp_1 D rise
     - 119.78
     - -43.88
     - 1
     - none
     - none
     - no window
     - 0
   * - sg13g2_dfrbp_1 D fall
     - 118.79
     - -21.61
     - 4
     - 25.41
     - 156.779
     - 136.2 / 17.8
     - 2

3 Agreement with the search
===========================

Where the data edge's own current pulse is what crosses the sensing instant, the window and the search agree within one sweep step. sky130 sdfxtp_1's D rise gives 64.0 ps and -44.0 ps against 64.33 ps and -43.70 ps, and its SCD rise 84.7 ps and -64.7 ps against 85.52 ps and -63.83 ps. Both thresholds lie ahead of the clock edge, because the hold is negative, and the sensing instant lies between the later data edge and the clock edge (-33.33 ps and -53.13 ps).

dfxtp_1's D rise agrees in its later piece (33.6 ps to -21.6 ps against 34.33 ps and -20.89 ps), but the sweep's first two offsets, 47.6 ps and 45.6 ps ahead of the clock, also exceed the reference, by up to 3.7 uA (44.5 uA against 40.833 uA). There the edge is legal by the search and would still be flagged.

A falling D on sky130 draws current for over 100 ps after its edge while the master's inner nodes switch, so an edge well ahead of the setup threshold still draws more than the reference at the sensing instant. sdfxtp_1's D fall draws 27.8 uA at the sweep's first offset, 183.5 ps ahead, against a reference of 17.071 uA. Its window is open at the sweep's start and reaches 41.6 ps past the hold threshold (-37.5 ps against -79.09 ps), and dfxtp_1's D fall behaves in the same way (121.9 ps and -7.9 ps against 82.50 ps and -41.28 ps).

On sg13g2_dfrbp_1 the construction fails in two ways. With D rising, the run at the setup threshold draws more than the run at the hold threshold at every instant from its data edge to past clock-to-Q. The only crossing lies at -110.85 ps and 13 nA, under ten times the quiescent current (149 nA), so no window is given. With D falling, the crossing of highest current lies 25.41 ps after the clock edge, in the clock's own pulse (156.8 uA). The offsets above it form two pieces, 136.2 ps to 120.2 ps ahead of the clock and 20.2 ps ahead to 17.8 ps after it, and every offset between them, inside the span that the search marks as a violation, draws less than the reference. The detector of the document assumes that each data edge draws a pulse of one shape whatever its distance from the clock, and the kits' flip-flops break that assumption wherever the master's switching or the clock's pulse dominates the current at the sensing instant.

4 Checks
========

``tests/test_window.py`` holds the rules: a crossing placed between samples, a crossing outside the listed span, no crossing, a touch that turns back, the highest of two and of three crossings in both orders, a crossing at exactly ten quiescent currents refused and one just above taken, setup plus hold of zero refused and just above swept, the run count just inside and just past its limit, a garbled sweep, and refusals before any deck (no ``ff`` group, the clock, a select pin, a clear pin, an output and a missing description file).

``tests/test_window_second.py`` simulates sdfxtp_1's D rise at the reported setup threshold in a hand-written deck (``tests/cases/window_setup_sdfxtp_hd.sp``), with the kit's whole model library rather than the cut one and its own resampling and average, and reads the current at the reported sensing instant. It gave 32.7231 uA against the reported 32.7188 uA (0.013 %) on the report of ec0126f, within its bound of 2 %. The current falls by about 0.65 uA a picosecond there, so the bound also holds the sensing instant to about a picosecond. A crossing's current lies on both waveforms, so this check cannot catch a run at the wrong hold threshold. The planted fault ``window_edges_swapped`` in ``signoff/hd.toml`` exchanges the data edges of the two threshold runs, and the window command then stops because the run taken for the setup threshold keeps the old bit.

The sweep's currents, the hold-threshold run and the sg13g2 cases have no second simulation.

5 Cost
======

Each case is one deck after its searches, whose decks are cached. The window deck took 12 s to 53 s of CPU on sky130 (21 to 79 sweep offsets) and 221 s and 276 s on sg13g2 (113 and 145 offsets) in the run of section 2. CI runs sdfxtp_1's D rise (``make window-ci``), 19 s of CPU for its deck.
