..
   ------------------------------------------------------------------
   characterisation.rst: method and figures of the written libraries
   ------------------------------------------------------------------

================
Characterisation
================

1 Design
========

Every figure of a written library comes from ngspice runs of the kit's own transistor netlist with the kit's own device models, at the corner of the run. A cell and corner need three decks, each loading the models once: the leakage deck holds every static state, the capacitance deck every input edge, and the delay deck every table point of every arc. Decks are rendered from the templates in ``instateleak/decks`` and run one ngspice process each, with one thread, in a pool as wide as the machine. Results are cached under the SHA-256 of the deck text, the ngspice version and the size and time of every included file. A deck that fails, prints an error or loses a value gives no figure, and its cell is left out of the library and named.

2 Leakage
=========

A combinational cell with n inputs has 2^n static states. Each state is reached by a 20 ns transient from every neighbouring state that differs in one input, and measured at the DC operating point with gmin at 1e-15 S. The state is accepted only when all of the rules below hold.

.. list-table:: Settle check of a state
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Rule
   * - Outputs
     - within 1 mV of the operating point after every entry, and within 10 % of the supply from a rail
   * - Other nodes
     - after one of the entries, every node ends on the operating point's side of mid-supply or still closes on it by more than 1 mV over the second half of the transient
   * - Current balance
     - the source currents sum to within 1 % of the largest plus the node count times the supply times gmin
   * - gmin
     - the power at gmin 1e-16 S agrees within 1 % or 0.05 pW

The transients integrate with gear, because trapezoidal ringing leaves an output more than 1 mV off its rail after 20 ns. Each state is written as one ``leakage_power`` group on the primary power pin, whose value is the power of every supply, bias and input source at its level, and one ``leakage_current`` group with the current into the cell at each pg_pin. ``cell_leakage_power`` is the mean over states. The function of each output is the shorter of the sum of products of its DC truth table and the complement of the sum of products of its inverse.

3 Pin capacitance
=================

Each input is driven by a linear ramp of 50 ps (20 % to 80 %) in every side state of the other inputs, with 2 fF on each output. The charge that the input source delivers during the ramp, divided by the supply, is the capacitance of that edge. ``rise_capacitance`` and ``fall_capacitance`` are the largest over side states, and ``capacitance`` is the larger of the two.

4 Delay, slew and internal energy
=================================

An arc is a related input, an output and a side state of the other inputs in which the output follows the input. Where an input and output have one such state, the arc is written without ``when``. Where they have several, each is written with its ``when`` and ``sdf_cond``, and one more arc without ``when`` holds, point by point, the delay of the slowest state with that state's slew and energy.

Each point drives the input with a linear ramp whose 20 % to 80 % time is the slew index and loads the output with the capacitance index. Delay is taken between the 50 % crossings and slew between the 20 % and 80 % crossings of the output, the thresholds being read from the header of the kit's shipped Liberty. The internal energy of an edge is the charge drawn from every supply and bias pin from the start of the ramp to the end of the transient, times its voltage, less the leakage over that window and, for a rising output, less the load's C V^2.

The table indices of each cell are committed in the generated part of ``cells/KIT.toml`` and made by ``instateleak refine``. Refinement starts from five slews and five loads, geometric, the slews over the kit's range and the loads from the kit's least load (or 1/400 of the largest) up to the load at which the strongest arc's delay slope reaches the kit's time constant. At every refine corner of the kit (25 C and 125 C) it measures the grid, every midpoint along each axis and every centre, and adds a breakpoint at the geometric middle of each interval whose midpoint misses bilinear interpolation by more than 2.5 % or 1 ps, until nothing misses or an axis holds twelve points. A characterisation run measures the committed grid once. The plan's limit of nine points left sky130 a21oi_1, inv_8 and nand2_1 with midpoints 8 % (4.2 ps to 5.0 ps) off interpolation in the last slew interval at tt_025C_1v80, beyond the bound of 5 % or 2 ps that holds over points the fit never saw, so the limit was raised to twelve.
