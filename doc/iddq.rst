..
   ------------------------------------------------------------------
   iddq.rst: quiescent current states and the bridging study
   ------------------------------------------------------------------

========================
Quiescent current report
========================

1 Design
========

A part screened by supply-current testing is tested in the input states that draw least, where a defect's current shows most, and the spread between a cell's states shows how much a good part's current depends on the state it is tested in. ``instateleak iddq DIR [DIR ...]`` reads the ``leakage_current`` groups of every written cell of each run folder and gives, for each cell, the state of lowest and of highest quiescent current, the two currents, their ratio, the current at every pg_pin and the power-level pin that carries most of it. The quiescent current of a state is the sum of the ``pg_current`` values of the pins whose ``pg_type`` is ``primary_power`` or ``nwell``, which is the current drawn from the supplies at the supply level: VPWR plus VPB on sky130 and VDD on sg13g2. A state whose sum is zero or below fails the command, as do a missing folder, a library without a ``leakage_current`` group and a value that cannot be read. States whose currents lie within 0.1 % of the least (or of the greatest) are one tie, because the operating point does not resolve finer differences, and the first of them in the Liberty's order is taken, for both the lowest and the highest. The report names the states of a tie, and a state that stays within a tie at the other temperature is reported as staying. Where a kit's 25 C and 125 C folders are both given, each state's current at 125 C is divided by that at 25 C, states being matched by their ``when`` text, and the report says whether the lowest and the highest state stay the same. ``DIR/iddq/iddq.csv`` holds every state and ``DIR/iddq/iddq.png`` draws the states of each cell as bars on a log axis.

The sum leaves out the current that enters through the inputs. On sg13g2 an input held high feeds gate leakage into the cell, so VSS returns more than VDD draws in some states (a21oi_1 in ``A1&A2&B1`` draws 18.51 pA from VDD and returns 80.21 pA at VSS at 25 C), while the written ``leakage_power`` counts the inputs' share as well.

2 Lowest and highest states
===========================

The tables below were made by ``instateleak iddq`` on commit 6df76dd from the four libraries of the CI sample, which ``.ci/run`` wrote on commit c1599a4. Where states tie within 0.1 % the first in the Liberty's order is given: sky130 a21oi_1's lowest and highest at 25 C, buf_1's at both temperatures and sg13g2 a21oi_1's lowest at 125 C. sky130's flip-flop is left out at 25 C (``signoff/pending``), so it has one temperature.

.. list-table:: sky130_fd_sc_hd, tt, 1.8 V
   :header-rows: 1
   :widths: 12 16 16 8 16 16 8

   * - Cell
     - Lowest at 25 C (pA)
     - Highest at 25 C (pA)
     - Ratio
     - Lowest at 125 C (pA)
     - Highest at 125 C (pA)
     - Ratio
   * - a21oi_1
     - ``!A1&!A2&!B1`` 0.1595
     - ``!A1&!A2&B1`` 1.515
     - 9.5
     - ``A1&A2&B1`` 10.38
     - ``A1&A2&!B1`` 51.61
     - 4.97
   * - buf_1
     - ``!A`` 1.55
     - ``!A`` 1.55
     - 1
     - ``!A`` 50.68
     - ``!A`` 50.68
     - 1
   * - dfxtp_1
     - left out
     - 
     - 
     - ``!CLK&D&Q`` 146.7
     - ``CLK&D&!Q`` 179
     - 1.22
   * - ebufn_2
     - ``A&!TE_B`` 1.74
     - ``!A&TE_B`` 4.517
     - 2.6
     - ``!A&TE_B`` 54.02
     - ``A&TE_B`` 114.3
     - 2.12
   * - inv_8
     - ``!A`` 0.9995
     - ``A`` 12.12
     - 12.1
     - ``!A`` 198.4
     - ``A`` 277.2
     - 1.4
   * - mux2_1
     - ``!A0&!A1&!S`` 1.623
     - ``A0&A1&S`` 6.913
     - 4.26
     - ``A0&A1&!S`` 49.18
     - ``A0&!A1&S`` 62.3
     - 1.27
   * - nand2_1
     - ``!A&!B`` 0.03443
     - ``A&B`` 3.031
     - 88
     - ``!A&!B`` 3.053
     - ``A&B`` 69.3
     - 22.7

.. list-table:: sg13g2_stdcell, typ, 1.2 V
   :header-rows: 1
   :widths: 12 16 16 8 16 16 8

   * - Cell
     - Lowest at 25 C (pA)
     - Highest at 25 C (pA)
     - Ratio
     - Lowest at 125 C (pA)
     - Highest at 125 C (pA)
     - Ratio
   * - sg13g2_a21oi_1
     - ``A1&A2&B1`` 18.51
     - ``!A1&!A2&B1`` 80.38
     - 4.34
     - ``!A1&!A2&!B1`` 1433
     - ``A1&A2&!B1`` 5151
     - 3.59
   * - sg13g2_buf_1
     - ``A`` 69.73
     - ``!A`` 90.2
     - 1.29
     - ``A`` 3345
     - ``!A`` 3709
     - 1.11
   * - sg13g2_dfrbp_1
     - ``CLK&D&!RESET_B&!Q`` 355.9
     - ``!CLK&!D&RESET_B&Q`` 480.9
     - 1.35
     - ``CLK&!D&!RESET_B&!Q`` 12995.5
     - ``!CLK&!D&RESET_B&Q`` 20881.7
     - 1.61
   * - sg13g2_ebufn_2
     - ``!A&TE_B`` 136.6
     - ``!A&!TE_B`` 267.1
     - 1.96
     - ``!A&TE_B`` 5591
     - ``A&TE_B`` 10713.2
     - 1.92
   * - sg13g2_inv_8
     - ``!A`` 267.7
     - ``A`` 360.6
     - 1.35
     - ``!A`` 8962
     - ``A`` 23152.8
     - 2.58
   * - sg13g2_nand2_1
     - ``A&!B`` 31.92
     - ``A&B`` 90.16
     - 2.82
     - ``!A&!B`` 312.2
     - ``A&B`` 5788
     - 18.5
   * - sg13g2_xor2_1
     - ``A&B`` 84.66
     - ``!A&!B`` 154.9
     - 1.83
     - ``!A&!B`` 4554
     - ``A&B`` 6041
     - 1.33

At 25 C the n-well pin VPB carries 82.8 % to 99.7 % of the extreme states of the sky130 cells, the gate-induced drain leakage that the characterisation document describes, except inv_8's ``!A`` and nand2_1's ``!A&!B``, which VPWR carries, and at 125 C VPWR carries 85 % to 100 %. Every sg13g2 state is drawn from VDD alone. sky130 buf_1's two states differ by 0.002 % at 25 C (1.55044 pA and 1.55047 pA) and by less at 125 C, because both of its stages use the same pair of devices, so they tie, its ratio is 1 and the first state in the Liberty's order is named.

3 Temperature
=============

The current of each state grows from 25 C to 125 C by the factors below, from the same run. The lowest or the highest state changes with temperature in three of the six sky130 cells written at both temperatures (a21oi_1, ebufn_2 and mux2_1, while buf_1's states tie) and in five of the seven sg13g2 cells (a21oi_1's highest, dfrbp_1's lowest, ebufn_2's highest, nand2_1's lowest and both of xor2_1's), so a screen set at one temperature does not hold at the other.

.. list-table:: Current at 125 C over 25 C, per state
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - sky130_fd_sc_hd
     - sg13g2_stdcell
   * - a21oi_1
     - 6.85 to 324
     - 19.6 to 77.4
   * - buf_1
     - 32.7
     - 41.1 to 48.0
   * - ebufn_2
     - 12.0 to 51.8
     - 27.7 to 67.9
   * - inv_8
     - 22.9 to 199
     - 33.5 to 64.2
   * - nand2_1
     - 22.9 to 199
     - 7.94 to 64.2
   * - mux2_1
     - 7.19 to 37.3
     - not in the sample
   * - xor2_1
     - not in the sample
     - 29.4 to 71.4
   * - dfrbp_1
     - not in the sample
     - 36.0 to 43.4

4 Bridging study
================

``instateleak iddq --bridge CELL`` copies the cell's subcircuit from the kit's netlist into ``build/iddq/bridge/CELL_CORNER/netlists`` and, for each transistor in turn, adds a 1 kOhm resistor from its drain to its source. The kit's files are not changed. Each bridged copy runs the cell's own leakage deck, one deck with every state in its control loop, and keeps only the convergence and current-balance checks: the output levels are recorded and not enforced, because a bridge moves an output off its rail in exactly the states that show it. A state detects a bridge when its supply current rises more than ten times over the same state of the unbridged cell. The report gives the detecting states of each transistor with the rise, the transistors that no state detects, and last the smallest set of states that detects every detectable bridge, found by exact search over the subsets of states in order of size, the first in the cell's state order taken among sets of equal size.

The tables below were made by ``instateleak iddq --bridge`` on commit beef6fc, each with seven decks (the unbridged cell and six bridged copies). The sky130 study took 4.3 s of ngspice CPU and the sg13g2 study 7.6 s, with no deck from the cache.

.. list-table:: Bridges of sky130_fd_sc_hd__a21oi_1, tt_025C_1v80
   :header-rows: 1
   :widths: 10 22 40 28

   * - Transistor
     - Drain, source
     - Detecting states and rise
     - Outputs off the rails (V)
   * - X0
     - a_199_47#, VGND
     - ``A1&!A2&!B1`` x2.52e8
     - none
   * - X1
     - a_113_297#, VPWR
     - ``A1&A2&!B1`` x6.46e8
     - ``A1&A2&!B1`` Y 0.356
   * - X2
     - Y, a_113_297#
     - ``!A1&!A2&B1`` x1.52e8, ``!A1&A2&B1`` x8.33e7, ``A1&!A2&B1`` x8.33e7, ``A1&A2&!B1`` x19.2
     - ``!A1&!A2&B1`` Y 0.498, ``!A1&A2&B1`` Y 0.205, ``A1&!A2&B1`` Y 0.205
   * - X3
     - VGND, Y
     - ``!A1&!A2&!B1`` x5.41e8, ``!A1&A2&!B1`` x2.5e8, ``A1&!A2&!B1`` x2.55e8
     - none
   * - X4
     - VPWR, a_113_297#
     - ``A1&A2&!B1`` x6.46e8
     - ``A1&A2&!B1`` Y 0.356
   * - X5
     - Y, a_199_47#
     - ``!A1&A2&!B1`` x2.48e8
     - none

.. list-table:: Bridges of sg13g2_a21oi_1, typ_1p20V_25C
   :header-rows: 1
   :widths: 10 22 40 28

   * - Transistor
     - Drain, source
     - Detecting states and rise
     - Outputs off the rails (V)
   * - XN0
     - Y, VSS
     - ``!A1&!A2&!B1`` x2.02e6, ``!A1&A2&!B1`` x1.6e6, ``A1&!A2&!B1`` x1.65e6
     - ``!A1&!A2&!B1`` Y 0.148
   * - XN2
     - net1, VSS
     - ``A1&!A2&!B1`` x1.61e6
     - ``A1&!A2&!B1`` Y 0.266
   * - XN1
     - Y, net1
     - ``!A1&A2&!B1`` x1.58e6
     - ``!A1&A2&!B1`` Y 0.225
   * - XP2
     - Y, net2
     - ``!A1&!A2&B1`` x3.22e6, ``!A1&A2&B1`` x3.24e6, ``A1&!A2&B1`` x3.24e6
     - ``!A1&!A2&B1`` Y 0.657, ``!A1&A2&B1`` Y 0.312, ``A1&!A2&B1`` Y 0.312
   * - XP1
     - net2, VDD
     - ``A1&A2&!B1`` x1.81e6
     - ``A1&A2&!B1`` Y 0.490
   * - XP0
     - net2, VDD
     - ``A1&A2&!B1`` x1.81e6
     - ``A1&A2&!B1`` Y 0.490

Every bridge is detected on both cells. The smallest detecting set holds three states on sky130 (``!A1&A2&!B1``, ``A1&!A2&!B1`` and ``A1&A2&!B1``) and four on sg13g2 (``!A1&!A2&B1``, ``!A1&A2&!B1``, ``A1&!A2&!B1`` and ``A1&A2&!B1``). The bridge across X2 of sky130 a21oi_1 in ``!A1&!A2&B1`` puts Y at 0.498 V and draws 230.6 uA, where the first design review quoted 293 uA for the same case.

5 Checks
========

``tests/test_iddq.py`` picks the lowest and the highest state with unequal currents in both orders and with two equal ones, refuses a state of zero or negative current, a library without ``leakage_current`` groups and a missing folder, and compares the report's ratio for a21oi_1 in ``lib/samples/sky130_fd_sc_hd__a21oi_1__tt_125C_1v80.lib`` with a hand calculation from that file's values (10.38 pA in ``A1&A2&B1``, 51.61 pA in ``A1&A2&!B1``, ratio 4.972).

``tests/test_bridge.py`` holds a rise just under and just over ten times, the smallest set with two candidates of equal size in both orders, and the refusals of a netlist without a transistor, a transistor that is not in the cell and a bridge of zero. It runs the study for X2 of sky130 a21oi_1 and compares the bridged current of ``!A1&!A2&B1`` with a hand-written deck (``tests/cases/a21oi_bridge_hd.sp``, the kit's whole model library) within 1 %. It checks Y's level there against a hand calculation of the divider formed by the bridge, the on nfet X3 (610 ohm) and the on pfets X1 and X4 in parallel (733 ohm), each from the square law with its bin's base figures: 0.469 V against 0.498 V simulated, within its factor of 1.5. The level agrees only because the errors of the two hand resistances cancel in their ratio: the hand divider draws 768 uA where the study and the hand-written deck draw 230.6 uA, since the pfets run saturated (1.07 V across them) rather than in the deep triode region of the square law. The level check therefore does not see the bridge's value, as Y lies at 0.567 V with a 1 ohm bridge and 0.445 V with 2 kohm, both inside its band. Both stand as listed misses in ``tests/test_review13_reports.py``, and the bridged current's check against the hand-written deck is the one that holds the figure. No bridge of a21oi_1 fights a single on-transistor, as every path holds two devices in series. ``.ci/run`` runs the report on all four libraries and the sky130 study.
