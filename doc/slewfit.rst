..
   ------------------------------------------------------------------
   slewfit.rst: setup and hold against clock slew, two-point fit
   ------------------------------------------------------------------

==========================
Slew fit of setup and hold
==========================

1 Design
========

The second reference document ("A Study on the Effect of Propagation Delay Time on Critical Time in Storage Elements", section 3 and Table 1) finds that the setup and hold of its D flip-flops, at 0.8 um and 0.6 um, follow a straight line in the clock slew. It reports that a line through the values at 0.2 ns and 3 ns predicts those at 1 ns and 2 ns within 14 % (0.8 um) and 15 % (0.6 um), and gives 2.5 % as the mean error in its conclusion. A refit of its Table 1 through 0.2 ns and 3 ns, every interior point of every row (its 0.6 um rows have no 0.5 ns value), gives 19.6 % at most and 6.2 % on average at 0.8 um (the 16/8 setup at 1 ns) and 14.7 % and 6.2 % at 0.6 um, so its own figures come from a selection or rounding that the text does not give. The document's figures are quoted below as it states them. Its setup and hold lie between 0.22 ns and 1.19 ns. Whether setup rises or falls with the clock slew depends on the ratio of the widths of the clock buffer's devices: at Wp/Wn of 1 and 1.33 setup rises and hold falls or stays, and at 2 and 4 setup falls and hold rises.

``instateleak slewfit DIR [DIR ...]`` refits every setup and hold table of every flip-flop of a written library in the same way. For each constrained pin, edge and data slew, the line runs through the values at the smallest and the largest clock slew of the table, and each interior clock slew is judged by the absolute difference of fit and measured value over the absolute measured value, printed with the absolute error in picoseconds. A measured value under 10 ps in magnitude is judged by its absolute error alone and marked, because its relative error says nothing. Each library gets the largest and the mean relative error, the arc of the largest and the largest absolute error among the marked points, beside the document's figures. ``DIR/slewfit/slewfit.csv`` holds every point, the two ends of each line marked as such, and ``DIR/slewfit/CELL.png`` draws each table's points and lines against the clock slew. Every constrained pin of a flip-flop must have setup and hold tables of both edges. A table that is missing fails the command, unless ``run.json`` records that very table as left out, in which case it is named and not fitted.

``instateleak slewfit --fresh CELL --pin PIN`` searches setup and hold of the pin afresh, both edges, by the Liberty tables' own search at the document's clock slews (0.2 ns, 0.5 ns, 1 ns, 2 ns and 3 ns) and one data slew (the smallest of the cell's constraint grid), and fits them in the same way, so that the comparison with Table 1 uses its end slews. Its files go to ``build/slewfit-fresh/CELL_PIN_CORNER``.

2 Written tables
================

The table below gives the fit of every written setup and hold table. The sky130 flip-flops sdfxtp_1 and dfrbp_1 and both sg13g2 corners were written by ``instateleak run --constraints all`` on commit ec0126f with the committed grids (folders ``build/flops``), and sky130 dfxtp_1 by ``.ci/run`` on commit c1599a4. Each row was made by ``instateleak slewfit`` on those folders on commit a128a99, each flip-flop's figures taken apart from its library's.

.. list-table:: Two-point fit of the written tables
   :header-rows: 1
   :widths: 18 16 10 22 10 12 12

   * - Library
     - Flip-flop
     - Points (under 10 ps)
     - Largest error
     - Mean error
     - Within 14 %
     - Largest absolute error
   * - sky130 tt_125C_1v80
     - sdfxtp_1 (all 12 tables)
     - 1198 (2)
     - 277.6 % (30.66 ps), D hold fall at 10 ps data and 696 ps clock, measured -11.04 ps
     - 19.8 %
     - 543 of 1198
     - 45.07 ps
   * - sky130 tt_125C_1v80
     - dfrbp_1 (4 tables)
     - 382 (18)
     - 283.0 % (35.99 ps), D setup fall at 10 ps data and 563 ps clock, measured 12.72 ps
     - 44.1 %
     - 94 of 382
     - 40.47 ps
   * - sky130 tt_125C_1v80
     - dfxtp_1 (4 tables)
     - 380 (20)
     - 333.0 % (36.61 ps), D setup fall at 10 ps data and 563 ps clock, measured 10.99 ps
     - 45.2 %
     - 93 of 380
     - 39.86 ps
   * - sg13g2 typ_1p20V_125C
     - dfrbp_1 (setup D rise only)
     - 48 (0)
     - 154.7 % (25.51 ps), D setup rise at 18.6 ps data and 1.62 ns clock, measured 16.49 ps
     - 27.1 %
     - 15 of 48
     - 64.37 ps
   * - sg13g2 typ_1p20V_25C
     - dfrbp_1
     - none
     - every setup and hold table left out by run, each missing 5 % or 2 ps between grid points
     -
     -
     -
   * - sky130 tt_025C_1v80
     - none
     - none
     - the flip-flops are left out at 25 C for their leakage (``signoff/pending``)
     -
     -
     -

The document's 14 %, 15 % and 2.5 % hold for no written library. The tables' values are tens to a few hundred picoseconds of either sign, while the clock slews run to 1.5 ns (sky130) and 2.5 ns (sg13g2), so a bend of a few tens of picoseconds, which a line through the ends cannot follow, is a large share of the value. The document's values, 0.22 ns to 1.19 ns at clock slews of 0.2 ns to 3 ns, change by at most 0.5 ns over the whole range.

3 Fresh fits at the document's slews
====================================

The table below gives the fresh searches at the document's clock slews, at the smallest data slew of each cell's grid (10 ps on sky130 and 18.6 ps on sg13g2), made by ``make slewfit`` (``instateleak slewfit --fresh CELL --pin D``) on commit a128a99. The values at 0.2 ns and 3 ns are the ends of the line, and the errors are those of the three interior points, "abs" marking one under 10 ps judged by its absolute error.

.. list-table:: Setup and hold of D at the document's clock slews (ps)
   :header-rows: 1
   :widths: 26 10 10 10 10 10 24

   * - Cell, corner, table
     - 0.2 ns
     - 0.5 ns
     - 1 ns
     - 2 ns
     - 3 ns
     - Interior errors
   * - sdfxtp_1 tt_025C_1v80 setup rise
     - 38.7
     - 37.4
     - 51.2
     - 100.6
     - 162.8
     - 39.1 %, 44.9 %, 17.8 %
   * - sdfxtp_1 tt_025C_1v80 setup fall
     - 88.7
     - 64.8
     - 52.3
     - 66.9
     - 114.2
     - 41.2 %, 83.4 %, 57.1 %
   * - sdfxtp_1 tt_025C_1v80 hold rise
     - -28.0
     - -29.8
     - -47.3
     - -101.3
     - -165.8
     - 43.8 %, 42.5 %, 15.1 %
   * - sdfxtp_1 tt_025C_1v80 hold fall
     - -43.6
     - -21.7
     - -9.9
     - -24.1
     - -58.7
     - 108.0 %, abs 37.95 ps, 120.9 %
   * - dfxtp_1 tt_025C_1v80 setup rise
     - 11.7
     - 8.8
     - 21.5
     - 69.1
     - 130.1
     - abs 15.61 ps, 111.8 %, 27.1 %
   * - dfxtp_1 tt_025C_1v80 setup fall
     - 39.3
     - 14.5
     - 1.4
     - 16.3
     - 267.1
     - 338.9 %, abs 103.02 ps, 1039.5 %
   * - dfxtp_1 tt_025C_1v80 hold rise
     - -3.2
     - -3.2
     - -18.8
     - -70.7
     - -134.2
     - abs 14.04 ps, 115.6 %, 23.7 %
   * - dfxtp_1 tt_025C_1v80 hold fall
     - -1.6
     - 23.5
     - 36.0
     - 21.0
     - -15.1
     - 112.8 %, 115.1 %, 148.8 %
   * - sg13g2_dfrbp_1 typ_1p20V_25C setup rise
     - 74.7
     - 47.6
     - 17.8
     - -21.5
     - -49.2
     - 29.1 %, 120.5 %, 77.1 %
   * - sg13g2_dfrbp_1 typ_1p20V_25C setup fall
     - 51.6
     - -5.1
     - -63.8
     - -139.3
     - -192.4
     - abs 30.58 ps, 71.6 %, 24.4 %
   * - sg13g2_dfrbp_1 typ_1p20V_25C hold rise
     - -19.5
     - -1.0
     - 20.7
     - 52.4
     - 76.2
     - abs 8.17 ps, 62.0 %, 19.7 %
   * - sg13g2_dfrbp_1 typ_1p20V_25C hold fall
     - 29.3
     - 74.9
     - 122.7
     - 186.8
     - 234.8
     - 31.5 %, 28.3 %, 13.6 %
   * - sg13g2_dfrbp_1 typ_1p20V_125C setup rise
     - 86.7
     - 63.2
     - 38.4
     - 6.2
     - -15.2
     - 20.0 %, 50.1 %, abs 15.06 ps
   * - sg13g2_dfrbp_1 typ_1p20V_125C setup fall
     - 58.3
     - 11.4
     - -36.8
     - -98.7
     - -142.7
     - 223.0 %, 102.4 %, 28.2 %
   * - sg13g2_dfrbp_1 typ_1p20V_125C hold rise
     - -29.3
     - -15.6
     - 1.5
     - 26.5
     - 45.3
     - 36.6 %, abs 9.45 ps, 29.6 %
   * - sg13g2_dfrbp_1 typ_1p20V_125C hold fall
     - 20.7
     - 58.3
     - 98.0
     - 151.7
     - 192.0
     - 33.1 %, 29.0 %, 13.7 %

On sdfxtp_1 the largest error is 120.9 % (29.16 ps) and the mean 55.8 % of 11 points. On sg13g2_dfrbp_1 they are 120.5 % (21.47 ps) and 47.8 % of 10 points at 25 C, and 223.0 % (25.40 ps) and 56.6 % at 125 C. The rows of dfxtp_1 were made by ``instateleak slewfit --fresh sky130_fd_sc_hd__dfxtp_1 --pin D`` on commit 8a4458d, after two changes to the search (characterisation document section 4.2), because on a128a99 its setup fall at 3 ns found no value within 0.5 ps in 24 steps. Their largest error is 1039.5 % (169.46 ps) and the mean 225.9 % of 9 points. That setup fall jumps from 16.3 ps at 2 ns to 267.1 ps at 3 ns, because at 3 ns its clock-to-Q stays 1 % to 9 % above the bound of 10 % pushout from 70 ps to 250 ps of setup, so the bound of the pushout rule lies at the end of a plateau there.

4 The document's trend
======================

The direction of the change follows the document on both kits. sky130 sdfxtp_1's D rise behaves like the document's ratios of 1 and 1.33: setup rises with the clock slew (38.7 ps to 162.8 ps from 0.2 ns to 3 ns) and hold falls (-28.0 ps to -165.8 ps). sg13g2_dfrbp_1 behaves like its ratios of 2 and 4: setup falls (74.7 ps to -49.2 ps at 25 C) and hold rises (-19.5 ps to 76.2 ps), on both edges and at both temperatures.

The straight line does not follow. The sky130 values bend: sdfxtp_1's setup fall passes a least value of 52.3 ps near 1 ns and its hold fall a greatest of -9.9 ps, so the end points lie on either side of a curve, and the interior errors are 41 % to 121 %. The sg13g2 values change in one direction but flatten as the slew grows (setup rise at 25 C falls by 90 ps a nanosecond between 0.2 ns and 0.5 ns and by 28 ps a nanosecond between 2 ns and 3 ns), and they pass through zero within the range, so the relative error near zero is large even where the absolute error is 10 ps to 20 ps. The line misses by up to 46 ps in the fresh fits and 64 ps in the written tables, on values a tenth of the document's. A two-point line is therefore not a usable model of these tables, and the tables are written on refined grids of eight to twelve clock slews instead.
