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

The sky130 decks load a cut of the kit's model library rather than the whole of it. The cut holds the ``tt`` (or other) section of ``libs.tech/combined/sky130.lib.spice`` with every file it includes written out in place, and leaves out only the subcircuits that no cell of the kit's netlist reaches, directly or through another subcircuit. Every ``.param``, ``.model`` and option of the section stays as the kit wrote it, so the devices that remain are the kit's own. The whole library takes 9.5 s of CPU to load and the cut 0.3 s (6 of 221 subcircuits are kept). The cut is written once to ``build/models`` under the hash of its text, so the deck text, and with it the cache key, changes whenever the kit's files do. ``tests/test_models.py`` runs the leakage deck of sky130_fd_sc_hd__a21oi_1 on both libraries and finds every state equal within 1e-6. The whole-path check of section 5 loads the whole library, so that it stands as a second simulation. The sg13g2 library loads in 0.3 s and is used whole.

A cell's delay deck is split into parts when it would outlast the others of the run: no part is given much more than the run's share of one worker, counted in the time points that its transients take at their maximum step. Each part loads the models once. Every deck prints ngspice's ``rusage``, and run.json records for each deck its CPU time (from the operating system), transients, accepted time points and the elapsed time of its model load, which ``make bench`` prints. Every looped deck destroys its plots once they are printed, because ngspice otherwise keeps every transient and each later point costs more.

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

A three-state output (``three_state`` in ``cells/KIT.toml``, ebufn_2 on both kits) is held at each rail in turn at every state, by a source behind a resistor that is 1e15 ohm for the transients and 1 ohm for two more operating points. An output whose holding current stays under 1 uA at both rails floats, and one that drives carries tenths of a milliampere against the other rail. The cell is left out unless its outputs float in exactly the states that the condition names. A floating state is written with the larger supply power of the two held rails, its currents are those of that rail, and run.json records the rail (``held_at``). The holding source is no supply, so its current counts in the balance check and nowhere else. The output of a floating state is exempt from the output rules of the settle check, and its level is free when the function is reduced, so ebufn_2's function is ``A``.

A flip-flop (an ``ff`` group in ``cells/KIT.toml``) has one state for each input assignment and each stored value that can be held in it, and where the ``clear`` or ``preset`` is active the stored value is the one it forces. sky130_fd_sc_hd__sdfxtp_1 has 32 states, dfxtp_1 8 and sg13g2_dfrbp_1 12, and each ``when`` names Q. A flip-flop's operating point is bistable, and ngspice's ``op`` does not start from the transient's end (dfxtp_1 holding 0 gave Q at 1.8 V), so the states are split into decks by stored bit and by the storage nodes that hold it, which ``cells/KIT.toml`` names with their polarity (the slave's two nodes always, the master's while the clock is high). Each deck sets ``.nodeset`` on those nodes. A state is entered once: its bit is stored by a 1 ns clock pulse from input levels that give it as the next state, and the inputs take their own levels 1 ns after the pulse. A state that the clear forces is entered from the other bit, so that a clear that forces nothing fails the settle check. The settle check applies its output rule to the holding storage nodes as well, and each of them and Q must sit at the stored bit. The transient runs for 100 us, because nodes between two off devices of the keeper (dfxtp_1's a_975_413# with the clock high) move only through leakage. They are still past mid-supply from their operating point after 100 us, but close on it by 5.2 mV or more over its second half, which the settle rule asks, against 0.1 mV over 1 us. Each output's function is ``IQ`` or ``IQN`` from its level in every state, and an output that follows neither fails the deck. The message names the states that break the nearer of ``IQ`` and ``IQN``, with the output's and every storage node's level at the transient's end and at the operating point, and the deck and its log stay in the run folder (``build/states/CELL`` for ``instateleak states``). ``tests/test_flops.py`` compares sg13g2_dfrbp_1's ``!CLK&D&RESET_B&Q`` with a plain 10 ms transient that has no nodeset, within 1 %. Flip-flop states are printed by ``instateleak states`` and written with the rest of the cell.

A cell without ``three_state`` whose output ends a transient more than a tenth of the supply from its operating point floats in that state, because a combinational cell has one operating point in each state. The cell is left out, and the message names those states and the condition that is true in exactly them, so that the entry can be added to ``cells/KIT.toml`` (``tests/test_messages.py`` on ebufn_2 of both kits with the entry removed).

On sky130 nearly all of a state's current from VPB at 25 C is gate-induced drain leakage (GIDL) of off pfet_01v8_hvt devices whose gate is high and whose drain or source is low, as BSIM4's ``igidl`` and ``igisl`` read per device show. In dfxtp_1's ``!CLK&!D&!Q`` it is 8.95 pA of the 9.04 pA from VPB (X3 4.50 pA, X11 1.50 pA, X6 1.45 pA, X20 1.43 pA), against 0.09 pA of junction current, and the kit's nfet models carry none (their ``agidl`` is 0). The same mechanism reaches combinational states: 11.99 pA of the 12.09 pA that inv_8 draws from VPB in ``A`` is GIDL of its eight pfets, and that state is written at 21.82 pW against the kit's 8.279 pW. Both figures come from the decks ``tests/cases/dfxtp_gidl_hd.sp`` and ``tests/cases/inv_8_gidl_hd.sp``, which ``tests/test_gidl.py`` runs and compares with ``instateleak states`` within 1 %. No per-device run was made on sdfxtp_1 or on dfxtp_1's other states. The written figures are unchanged, and sky130's flip-flops stay out of the 25 C library for the kit's leakage median (``signoff/pending``).

The transients integrate with gear, because trapezoidal ringing leaves an output more than 1 mV off its rail after 20 ns. Each state is written as one ``leakage_power`` group on the primary power pin, whose value is the power of every supply, bias and input source at its level, and one ``leakage_current`` group with the current into the cell at each pg_pin. ``cell_leakage_power`` is the mean over states. The function of each output is the shorter of the sum of products of its DC truth table and the complement of the sum of products of its inverse.

3 Pin capacitance
=================

Each input is driven by a linear ramp of 50 ps (20 % to 80 %) in every side state of the other inputs, with 2 fF on each output. The charge that the input source delivers during the ramp, divided by the supply, is the capacitance of that edge. ``rise_capacitance`` and ``fall_capacitance`` are the largest over side states, and ``capacitance`` is the larger of the two.

The capacitance of a three-state output is measured in the same way with the driver off: in every input state in which the output floats, a source behind 1 ohm ramps the output, the 2 fF load is set aside, and the charge that the source delivers is divided by the swing.

4 Delay, slew and internal energy
=================================

An arc is a related input, an output and a side state of the other inputs in which the output follows the input. Where an input and output have one such state, the arc is written without ``when``. Where they have several, each is written with its ``when`` and ``sdf_cond``, and one more arc without ``when`` holds, point by point, the largest delay, slew and energy of its side states.

A non-unate input (a mux select, an xor input, every input of fa_1 to SUM) is written as one ``positive_unate`` or ``negative_unate`` arc per side state, each with its ``when`` and ``sdf_cond``, and no arc without ``when``. A cell with several outputs (fa_1) has the arcs of every output. A point loads its own output with the load index and every other output with the grid's least load, and the energy of an edge is less the C V^2 of every output that rises in it. Where an edge switches several outputs (fa_1's A rise with B low and CIN high moves COUT and SUM), the ``internal_power`` group of each switching output carries the edge's energy divided by the number of outputs that switch, because OpenSTA adds the groups of every output. sg13g2_dfrbp_1's clock and clear edges move Q and Q_N together, so its groups carry half of each edge. An output that floats before or after an edge does not count as switching.

An input edge that moves no output has its energy written as ``internal_power`` on the input pin itself. These are a flip-flop's clock fall, a clock rise that stores the bit already held, every data and scan edge, a clear edge that meets a stored 0 and the release of the clear, and a gate's edge that leaves every output where it was (a mux select between equal data, a nand input while the other is low, a three-state cell's data edge while its output floats). The pin has one group for each state of the other inputs and the stored bit, with its ``when``, indexed by the pin's own slew on the cell grid's slews (template ``passive_energy_N``). Where one of the pin's edges moves an output in that state, the group holds the other edge alone, because the moving edge's energy is in the output's groups. A point starts from the stored bit preset as for a clock arc, with every output at the grid's least load. A floating output is held at each rail in turn through 1 ohm, as another driver on the bus would hold it, and the larger energy is written: sg13g2_ebufn_2's A fall left floating drew 6.32 fJ, with Z moving between 0.2 V and 1.0 V, against 8.62 fJ and 9.44 fJ held (design review E3). Its energy is the supply energy of the window less the static energy of the states before and after the input's 50 % crossing, and an output that moves past half the supply fails the cell. On sg13g2_dfrbp_1 at typ_1p20V_125C and 18.6 ps (the CI library of the commit that added these groups), a clock rise that keeps the bit takes 7.6 fJ to 7.8 fJ, a clock fall 12.6 fJ to 12.7 fJ where D equals Q and 20.5 fJ to 21.1 fJ where it does not, and a D edge 8.2 fJ to 10.7 fJ with the clock low and 0.3 fJ to 2.8 fJ with it high. sg13g2_ebufn_2's A draws 0.56 fJ rising and 9.06 fJ falling while disabled, and sky130 mux2_1's S 5.82 fJ falling between equal data at 10 ps (tt_125C_1v80). ``tests/test_input_power.py`` compares sky130_fd_sc_hd__dfxtp_1's clock fall in state ``D&Q`` at 10 ps (tt_125C_1v80) with a hand-written transient that stores the 1 by a clock pulse, 11.58 fJ written against 11.75 fJ. ``tests/test_flop_power.py`` compares OpenSTA's ``report_power`` of one clocked sg13g2_dfrbp_1 (100 MHz, 50 ps edges, RESET_B high, 5 fF on Q and Q_N, typ_1p20V_125C) with a transient of the same activity, within 10 %. On the CI library of the commit that added these groups it gives 2.05 uW against 2.00 uW with D and Q held, and 5.95 uW against 5.62 uW with D = !Q every cycle, where the library without them gave 0.023 uW and 3.36 uW.

A three-state output has ``three_state_enable`` and ``three_state_disable`` arcs from each input that moves it between high impedance and a level (TE_B), with the side state that drives each level (A), and a combinational arc from every other input in the states in which it drives. An enable point starts from the operating point of the disabled cell, with its output held at the other rail through 1 ohm, and releases the output as the enabling ramp starts. This is a bus driver that has been off while another driver held the bus. It is also the slowest start, because the stack nodes between the enable and output devices have settled towards the held level, and the enable edge must recharge them first. Its delay, slew and energy are taken as for a combinational arc. A driver enabled soon after a disable is faster: sg13g2_ebufn_2's enable rise at 1 ns and 2 fF (typ_1p20V_25C) takes 34.4 ps after 0.6 ns of float, 40.5 ps after 5 ns, 45.0 ps after 50 ns and 48.8 ps after 500 ns, against 50.4 ps from the steady state, and sky130's moves by 9.0 ps (runs of design review M4). ``tests/test_enable_steady.py`` times sg13g2_ebufn_2's enable rise from the steady state at 0.585 ns and 1 fF (typ_1p20V_125C) in a hand-written deck against the written table. signoff's arcs check reaches the enabled state through a disable and a short float, and it read sg13g2_ebufn_2's steady-state enable rise 5.5 % slow at 1467 ps and 11.48 fF (typ_1p20V_25C) and 7.9 % slow at 397.9 ps and 2.741 fF (typ_1p20V_125C), where a hand-written run from the steady state agrees with the table within 0.01 ps (``signoff run signoff/sg13.toml`` on the CI libraries before the edge was left out). That edge's enable tables (``cell_rise`` and ``rise_transition``) are therefore left out at both corners, with its energy kept, (``tables_left_out`` in ``cells/sg13g2_stdcell.toml``) and stand in ``signoff/pending``, while sky130's pass the check. A disable point holds the output at half supply through 1 ohm, and its delay runs from the input's 50 % crossing to the time at which the holding current falls to a tenth of its value before the edge. At half of it the release of a high output came up to 427 ps ahead of both kits' tables at slow edges, because TE_B turns the pull-up off directly (design review M3). The output floats after a disable, so a disable arc has transition tables of 0 (as sky130's shipped tables have) and no energy, and its ``cell_rise`` is the release of a low output and ``cell_fall`` that of a high one, as OpenSTA reads them. signoff does not simulate disable arcs, so ``tests/test_multi.py`` compares one point with a hand-written deck and ``tests/test_kit_disable.py`` compares the written tables with the kits' at three slews.

The enable tables of a cell and its disable tables each have a grid of their own (``[enable_grid.CELL]`` and ``[disable_grid.CELL]`` in ``cells/KIT.toml``), because a three-state delay bends or passes zero where the cell's other tables do not, and an enable and a release need their breakpoints in different places. ``instateleak refine`` starts each from the cell's grid and refines it on its own tables, with the rule below and up to twenty points an axis. A centre that misses is given to the axis whose own midpoints miss in its interval, and to both only where neither does. Once the grid stops growing, fifteen points are simulated inside every interval whose midpoint on one axis misses by more than half the refine rule, at the value of the other axis where it missed, because a midpoint alone cannot bound a jump or a kink. Beside each grid refine commits the worst point between grid points of each table at each refine corner (``worst``), and ``run`` leaves out, before the library is written, both tables of an edge whose worst point misses 5 % or 2 ps. Refine visits 25 C and 125 C, so at another corner an edge that missed at either is left out and the rest are written without a judgement between grid points, which ``run.json`` records (``three_state_not_judged``). ``python -m instateleak.checks.three_state``, in ``make check``, simulates every enable and disable table of a library afresh at its worst point and at the centre of its last interval on both axes, with the decks that wrote it, and fails where one misses 5 % or 2 ps, where the library and refine disagree on what was left out, where a table that the cell's function gives has no committed point, and at a corner that refine did not visit.

A disable point runs 1 ns past the end of its input ramp with a maximum step of a fiftieth of the ramp, held between 0.5 ps and 5 ps, because its output is held through 1 ohm and its load sets no time scale. A step from the load had reached 20 ps at 74 fF, and sky130_fd_sc_hd__ebufn_2's release of a high output at 25.6 ps then read 32.5 ps to 35.6 ps across loads that move it by 0.1 ps at 2 ps steps. In the review of design review section 10 the rule stayed within 0.49 ps of a run with 0.1 ps steps at twenty slews of sky130 and seventeen of sg13g2, two loads each, at 25 C and 125 C. sky130_fd_sc_hd__ebufn_2's release of a high output at 25 C jumps: the holding current has a shoulder near a tenth of its value at the end of the TE_B ramp, where the ramp's gate-drain current stops, so the crossing moves by 4 ps within 0.2 ps of slew near 32.6 ps. No number of breakpoints makes bilinear interpolation hold across such a step, and that table is left out at 25 C (section 5). sg13g2_ebufn_2's release has a kink near 39 ps of slew, which its own disable grid resolves.

A three-state output's tables are indexed by the external load, which is how signoff's arcs check simulates them. OpenSTA adds the output's own ``capacitance`` to its net, so it reads ebufn_2's delays at the external load plus 2.8 fF (sky130) or 5.1 fF (sg13g2), 14 % to 29 % slow at small loads (design review M1). The kits index their tables by the external load plus that capacitance, which signoff's arcs check does not accept.

Each point drives the input with a linear ramp whose 20 % to 80 % time is the slew index and loads the output with the capacitance index. Delay is taken between the 50 % crossings and slew between the 20 % and 80 % crossings of the output, the thresholds being read from the header of the kit's shipped Liberty. The internal energy of an edge is the charge drawn from every supply and bias pin from the start of the ramp to the end of the transient, times its voltage, less the static energy of the window and, for a rising output, less the load's C V^2. The static energy is the supply and bias power of the state before the edge up to the output's 50 % crossing and that of the state after from there to the end.

The transient of a point ends 0.2 ns plus twelve times the weakest arc's delay slope times the load (with 2 fF for the cell's own output) after the input ramp, and its maximum step is a twentieth of 2.2 times the strongest arc's slope times the load, held between 0.5 ps and 20 ps. Both slopes are measured by ``instateleak refine`` between 5 fF and 20 fF and committed with the indices. A stop from each arc's own slope, and coarser steps, were tried and left because they moved written figures (design review T9 and T10).

The table indices of each cell are committed in the generated part of ``cells/KIT.toml`` and made by ``instateleak refine``. Refinement starts from five slews and five loads, geometric, the slews over the kit's range and the loads from the kit's least load (or 1/400 of the largest) up to the load at which the strongest arc's delay slope reaches the kit's time constant. At every refine corner of the kit (25 C and 125 C) it measures the grid, every midpoint along each axis and every centre, and adds a breakpoint at the geometric middle of each interval whose midpoint misses bilinear interpolation by more than 2.5 % or 1 ps, until nothing misses or an axis holds twelve points. Every point measured in a round (same arc, edge, corner, slew and load) is kept, and a later round simulates only the points it lacks. The decks of a round, of every cell and corner being refined, share one pool of ``--jobs`` workers. Refine needs no energy, so each of its combinational transients stops once the output is within 0.5 % of the supply of its final rail (ngspice's ``stop when``), rather than at the weakest arc's stop time. The delays and slews that it measures are equal to the last digit printed with and without the early stop (sg13g2_nand2_1's whole grid at typ_1p20V_25C), and the deck took 18.6 s of CPU against 32.1 s. A characterisation run measures the committed grid once. The plan's limit of nine points left sky130 a21oi_1, inv_8 and nand2_1 with midpoints 8 % (4.2 ps to 5.0 ps) off interpolation in the last slew interval at tt_025C_1v80, beyond the bound of 5 % or 2 ps that holds over points the fit never saw, so the limit was raised to twelve.

4.1 Flip-flop timing
--------------------

A flip-flop has a ``rising_edge`` arc from the clock to each output and, where it has a clear, an arc from the clear pin to each output: a ``clear`` group to Q, which falls (``positive_unate``), and a ``preset`` group to Q_N, which rises (``negative_unate``), as the kits write it, because OpenSTA builds only the falling arc of a clear group. A clock arc exists for every side state of the other inputs that stores each new bit with the clear inactive, and a clear arc for every side state of the clock and data inputs. None of them has a ``when``, so each table must be that of the slowest side state, point by point. The side states of an arc are first measured at the four corners and the centre of the cell's grid, and only the states that are slowest at one of those points at least are measured over the whole grid. Each written table holds, point by point, the largest delay, the largest slew and the largest energy of these states, each taken on its own. A single state will not do: sg13g2_dfrbp_1's clear to Q_N is slowest with CLK high at the corners and with CLK low at 48.8 ps and 10.9 fF (268.9 ps against 252.9 ps at typ_1p20V_125C), where signoff found the table of the first 5.7 % fast.

A clock or clear point starts from the old bit preset with ``.ic`` on the storage nodes that hold it (``cells/KIT.toml``), every other input at its side level from the start, and measures the edge as a combinational point does. The clock-to-Q of sky130_fd_sc_hd__dfxtp_1 at 400 ps and 20 fF agrees within 1 % with a hand-written transient that stores the old bit with a clock pulse (``tests/test_flops.py``). The points of one preset share a deck, because ``.ic`` holds for a whole deck. The other outputs of a multi-output cell (Q_N, or fa_1's other output) are loaded with the grid's least load, because each table is indexed by its own output's load alone. Loading both of dfrbp_1's outputs with 200 fF made its Q_N fall 10 % faster than signoff's run, which loads the other output with 1 fF.

Setup and hold of every data and scan pin (``setup_rising`` and ``hold_rising``, each edge of the pin), recovery and removal of a clear pin, and the minimum pulse width of the clock (high and low) and of the clear (its asserted level) are searched on a clock-to-Q pushout of 10 % over a relaxed probe (``instateleak.measure.constraints``). A pin that can store either bit is searched for each and written with the larger value at each point: a select pin (sdfxtp_1's SCE, which picks D or SCD) and the clock's pulses. With one bit only, signoff found sdfxtp_1's SCE setup and dfxtp_1's low clock pulse at 10 ps still failing 5 ps past the written value when the other bit was stored. The relaxed probe keeps the two ramps 1 ns apart, because with 1.5 ns slews a data edge 1 ns from the clock's threshold still overlaps the clock's 2.5 ns ramp, which pushed dfxtp_1's relaxed clock-to-Q out and moved its setup by 35 ps. A removal probe, whose reset must keep Q where it is, passes when Q ends at the expected bit and never leaves it by more than a tenth of the supply from the probe's first edge on, and a pulse of the clear passes when Q ends at the forced bit. A pulse is never searched below the width at which its two ramps meet, and a pulse that passes there is written at that floor (at 1.5 ns slews on sky130 the floor is the 2.5 ns ramp, as in the kit's own tables).

A probe stores the other bit with a first clock pulse, sets the inputs to their first levels 0.6 ns later, and places the measured edges from 1.8 ns on. With the first edge 0.2 ns after the first levels, a hold probe at 10 ps slews also tested the setup of those levels, and its hold moved by 5 ps to 20 ps when the edges came 1 ns later. A preset by ``.ic`` alone was tried and left, because it put dfxtp_1's D hold at 100 ps slews 5 ps earlier than a probe with a clocked history: a node between two off devices then starts from its leakage level instead of the charge that its last edge left, and the hand-written transient gave 13 % pushout at that value. The maximum step is 5 ps, and a hundredth of the faster ramp past 500 ps ramps. Near its bound clock-to-Q grows by 5 % a picosecond of hold, and 10 ps steps put dfxtp_1's D hold 1.3 ps from a transient of 1 ps steps (11 % pushout in it) where 5 ps put it 0.6 ps away. A setup or recovery probe stops once Q is within 5 % of the supply of the captured rail after the clock edge starts, because its data moved before the edge. Every other probe runs 1 ns past its last edge, because a late data edge or a short pulse can still turn Q back.

Setup, hold and recovery are searched by interpolation. A probe passes when Q crosses its 50 % level no later than 1.1 times the relaxed clock-to-Q after the clock's threshold, so the search solves for the offset at which Q crosses exactly then, within a bracket whose failing and passing ends are the probes' own verdicts (Brent's method, after the scalar state-transition formulation of Srivastava and Roychowdhury, IEEE Transactions on Computer-Aided Design 27(5), 2008). The quantity interpolated is the logarithm of each captured probe's pushout over the allowed pushout, which is zero at the bound. Q's level at the bound instant, the quantity of the plan, saturates at the rails within a few picoseconds of the bound (dfxtp_1's D hold at 100 ps slews and tt_125C_1v80 read 1.80 V 4 ps early and 0.88 V at the bound), while the log pushout changes nearly linearly over tens of picoseconds on the passing side (by 0.50 to 0.57 every 2 ps from 2 ps to 12 ps past the bound there). A probe that loses the bit, or whose pushout is under a twentieth of the allowed one, only moves the bracket. An estimate is the inverse quadratic through three points about the bound, or a secant through two, or a step along a neighbour's slope from one, and near the bound it is probed 0.24 ps either side, so one step can close the bracket below 0.5 ps. An estimate outside the bracket, or a bracket that did not halve in two steps, gives a bisection. The offset returned is the passing end of the final bracket, as in bisection.

A point begins once its neighbours before it on both axes have ended. It starts from the plane through the three of them, or from the mean of the straight lines in slew and in log slew through the two before it on one axis, and opens with one probe there, stepping along the slope of its nearest neighbour's log pushout. One relaxed probe serves the setup and the hold of the same pin, bit and slews whose data edge leaves the same level before the clock, where both store that bit from the same side state (dfxtp_1's relaxed clock-to-Q of the setup fall and the hold rise differ by 0.01 ps at 10 ps slews). The relaxed probe is not shared across data slews, because the relaxed clock-to-Q moves by up to 3.3 ps (1 %) with the data slew at 1.5 ns clock slews. Removal and the pulse widths keep bisection from a bracket of 20 ps either side of a start value, because the levels they are judged on jump. Every search of a cell advances together, and a step's probes are split into up to ``--jobs`` decks of at least 40 probes. A search that needs more than 24 steps fails and names its table, and its table is left out of the library and named in run.json (``constraints_left_out``).

Setup, hold, recovery and removal tables share one grid a flip-flop, which ``instateleak refine --constraints-only`` refines on both axes from five by five at the refine corners where the cell is built. Each round searches the midpoint of every interval of one axis at every grid slew of the other, and a midpoint joins its axis where any table misses the interpolation between the interval's ends by more than 2.5 % or 1 ps, up to twelve points an axis. The centres of the cells, where both axes lie between grid points, are left to the off-grid check. Refine commits each table's worst edge midpoint against 5 % or 2 ps at each corner beside the grid, and ``run`` leaves out a table whose committed worst misses that bound. A pulse width is refined on its axis within ``run``: the midpoint of every interval is searched afresh for every edge and bit of the pin and joins the index where the table misses it by more than 2.5 % or 1 ps, until nothing misses or the index holds twelve points. Five points missed dfxtp_1's high clock pulse by 15.7 % at 78.7 ps, where the width turns from about 100 ps onto the floor. A probe's clock-to-Q is measured only where Q ends at the captured bit, so a probe whose data came too late loses only that figure, and any other lost value fails the deck.

A removal probe stores the bit that a release too early would capture, so its first clock pulse stores that bit and the reset clears it 0.6 ns later. With the forced bit stored instead, sky130_fd_sc_hd__dfrbp_1's removal at 10 ps clock and 428.6 ps reset slews was 231.6 ps at tt_125C_1v80 and 257.8 ps at tt_025C_1v80, and signoff found the cell disturbed 5 % past both. That history left 0.85 V on the stack of the master's keeper (a_639_47# and a_805_47#), which the reset isolates and which still held 0.84 V after 900 ns, and the clock edge shares that charge into the master on the reset's side, so the reset flipped the master sooner. The removal is now 289.4 ps and 316.3 ps, and a hand-written transient is disturbed 5 % earlier at both (``tests/test_removal.py``). A long reset gives 277.9 ps and 304.7 ps, so the written removal is not shown to be the worst history for every reset flip-flop. A clear pulse steps at 1 ps at most, because its level turns within a picosecond of width: at 5 ps sg13g2_dfrbp_1's pulse at 20 ps with the clock high passed at 99.27 ps, which a hand-written transient at 1 ps does not clear.

The ``ff (IQ, IQN)`` group, ``clocked_on``, ``next_state`` and ``clear`` come from ``cells/KIT.toml``, the clock pin has ``clock : true``, and the constraint groups sit on the constrained pin, indexed by the related and the constrained pin's transition (a pulse width by its own pin's transition alone). ``tests/test_flops.py`` compares D's setup and hold at 100 ps on dfxtp_1 and dfrbp_1 with hand-written transients at the value and 30 % short of it, dfxtp_1's high clock pulse at 20 ps in the same way, and one clock-to-Q point of dfxtp_1 with a hand-written transient. ``tests/test_constraint_points.py`` does the same for the kinds that only the release build tabulates: sdfxtp_1's SCE setup at 100 ps at both bits, the larger written, and sg13g2_dfrbp_1's recovery at 100 ps on CLK and 400 ps on RESET_B and its clear pulse at 20 ps at both clock levels. The recovery there is a listed miss: the searched 221.8 ps gives 10.6 % pushout in a transient that holds RESET_B low from the operating point on, whose bound lies 1.2 ps later, and 9.6 % when RESET_B is asserted 1.65 ns before its release as in the probe, so the recovery depends on how long the reset was asserted.

4.2 Probes of the constraint searches
-------------------------------------

The table below compares the search by interpolation with the bisection of the earlier commits on the setup and hold tables of two flip-flops at five by five, both run side by side in one run of ``make bench-search`` (commit 1a6bddf, every deck simulated afresh, on four cores of the 8-core machine, ``taskset -c 4-7``, while it ran other ngspice work). A point's probes include its share of the relaxed probes.

.. list-table:: Setup and hold at five by five, by bisection and by interpolation
   :header-rows: 1

   * - Cell and corner
     - Bisection (probes a point, CPU s)
     - Interpolation (probes a point, CPU s)
     - Deck steps (bisection, interpolation)
     - Largest difference (ps)
   * - sky130_fd_sc_hd__dfxtp_1, tt_125C_1v80
     - 11.34, 206.6
     - 4.74, 91.0
     - 84, 47
     - +0.34 (hold D fall, 122.5 ps by 428.6 ps)
   * - sg13g2_dfrbp_1, typ_1p20V_25C
     - 12.34, 748.4
     - 5.20, 314.7
     - 98, 44
     - +0.68 (hold D rise, 63.3 ps by 2.5 ns)

Over both cells the search takes 4.97 probes a point against 11.84, and 42 % of bisection's CPU. sg13g2_dfrbp_1 alone takes 5.20, past the target of five. The first point of each table opens 20 ps either side of zero and costs most, and the points of the first row and column start from a line through two neighbours, so a refined grid, whose neighbours lie closer, costs less a point: dfxtp_1's twelve by ten tables took 1,731 transients for 480 points (3.6 a point, the relaxed probes included) in the CI run of commit efb27fc. 197 of the 200 values lie within 0.5 ps of bisection's. The three others are dfrbp_1's hold at 2.5 ns data slews (+0.50 ps, +0.57 ps and +0.68 ps, later than bisection's). There the log pushout changes by about 0.011 a picosecond, so a difference of 0.05 ps between the relaxed clock-to-Q of the hold's own probe and that of its partner setup, which the search shares, moves the bound by about 0.2 ps, beside the 0.5 ps resolution of each method.

A search whose bracket is still open moves toward its estimate by at most twice its step, and from commit 7017a2a a move so capped doubles the step. Before, only a move without an estimate did. Far above its root a setup's log pushout is nearly flat, so a secant through two such probes lies far beyond the root, and sdfxtp_1's SCE setup at 1.10 ns by 1.23 ns (tt_125C_1v80), started at the table's interpolated 226 ps, 96 ps above its root, crept down 4 ps a step and ran out of its 24 steps with the bracket open (a run of that one search on 7017a2a's parent). ``tests/test_constraints.py`` holds a pushout of that shape started 96 ps either side of its root. A pushout that levels off just past its bound leaves each estimate a little ahead of the last probe: dfxtp_1's D setup fall at 3 ns of clock slew and 10 ps of data slew (tt_025C_1v80), outside its table's range, moved about 1 ps a step from 58 ps to 74 ps with its clock-to-Q within 1 % of the bound and ran out of steps, so from commit 263aa8c two moves toward estimates that leave the bracket open widen it instead. The figures above and those of section 8 come from runs after these changes.

5 Results
=========

The figures below come from the libraries that ``make libs`` built with the multi-output and three-state cells (section 6.5), judged by ``signoff run signoff/hd.toml`` and ``signoff run signoff/sg13.toml`` and by ``make check`` on those libraries. Every written cell passed signoff's arcs check (750 items on sky130 and 472 on sg13g2, delay and slew on and between grid points, leakage, capacitance and energy). Figures of the first four cells that were taken before the new cells are marked as such.

The median error of delays and slews against the kit's shipped tables, which signoff's reference check computes and gates at 25 %, is given below.

.. list-table:: Kit median error of delay and slew
   :header-rows: 1

   * - Corner
     - Median error
     - Entries
     - Cell furthest from the kit
   * - tt_025C_1v80
     - 18.86 %
     - 21,164
     - sky130_fd_sc_hd__fa_1 (23.3 %)
   * - typ_1p20V_25C
     - 3.65 %
     - 9,408
     - sg13g2_inv_8 (8.19 %)

sky130_fd_sc_hd__fa_1 holds 57 % of the sky130 entries, and every one of its 24 arc and table kinds is faster than the kit's, by a median of 15 % to 29 %, while signoff's own simulations of the same netlist agree with it. The kit's tables are taken as coming from a netlist with parasitics, which a cell with 28 transistors and many internal nodes feels most. Before fa_1, mux2_1 and ebufn_2 were added the sky130 median was 9.27 % (5,292 entries).

The worst midpoint of each refined grid against bilinear interpolation, from ``instateleak refine`` over both refine corners, is given below. The sg13g2 grids and sky130 buf_1 hold the refine rule. The other sky130 cells miss it but hold the bound of 5 % or 2 ps that the requirements set over points the fit never saw.

.. list-table:: Worst midpoint miss of the committed grids
   :header-rows: 1

   * - Cell
     - Grid
     - Worst miss
     - Where
   * - sky130_fd_sc_hd__a21oi_1
     - 12 by 12
     - 3.08 % (4.18 ps)
     - B1 to Y when !A1&A2, fall delay, 328.9 ps, 11.47 fF, tt_025C_1v80
   * - sky130_fd_sc_hd__inv_8
     - 12 by 12
     - 3.08 % (8.03 ps)
     - fall delay, 1298 ps, 131.1 fF, tt_025C_1v80
   * - sky130_fd_sc_hd__nand2_1
     - 12 by 12
     - 2.57 % (3.41 ps)
     - A to Y when B, fall delay, 1298 ps, 4.855 fF, tt_025C_1v80
   * - sky130_fd_sc_hd__buf_1
     - 9 by 11
     - within 2.5 % or 1 ps
     -
   * - sky130_fd_sc_hd__fa_1, mux2_1
     - 12 by 12, 10 by 10
     - within 2.5 % or 1 ps
     -
   * - sky130_fd_sc_hd__ebufn_2
     - 12 by 12
     - within 2.5 % or 1 ps on A to Z
     - three-state tables on their own grid, below
   * - sg13g2 a21oi_1, inv_8, nand2_1, buf_1, mux2_1, xor2_1
     - 12 by 12, 12 by 12, 11 by 12, 8 by 8, 8 by 8, 9 by 9
     - within 2.5 % or 1 ps
     -
   * - sg13g2_ebufn_2
     - 12 by 12
     - within 2.5 % or 1 ps on A to Z
     - three-state tables on their own grid, below

Both ebufn_2 grids were made when refine still judged the three-state tables on the cell's own grid, and they missed there by 4.19 ps (15.07 %, sky130 disable) and 4.93 ps (96.25 %, sg13g2 enable, where the delay passes near zero under a slow ramp). The enable and disable tables now have grids of their own, made by ``instateleak refine --three-state-only`` from those grids with the disable step of section 4. Their worst points between grid points, from the midpoints and from the probes, are given below against the bound of 5 % or 2 ps.

.. list-table:: Worst point between grid points of the enable and disable tables
   :header-rows: 1

   * - Cell and tables
     - Grid
     - Worst table kept
     - Left out
   * - sky130_fd_sc_hd__ebufn_2, enable
     - 16 by 14
     - cell_rise, 7.45 ps (2.5 %) at 1500 ps and 12.0 fF, tt_125C_1v80
     -
   * - sky130_fd_sc_hd__ebufn_2, disable
     - 20 by 20
     - cell_fall, 0.94 ps (2.8 %) at 40.6 ps and 105 fF, tt_125C_1v80
     - cell_fall at tt_025C_1v80, 3.24 ps (9.2 %) at 32.5 ps and 88.0 fF
   * - sg13g2_ebufn_2, enable
     - 20 by 20
     - rise_transition, 0.48 ps (1.2 %) at 90.1 ps and 5.37 fF, typ_1p20V_25C
     - cell_rise and rise_transition at both corners, for signoff's start (section 4); cell_rise's worst point was 1.07 ps (15.1 %) at 2408 ps and 6.44 fF, typ_1p20V_25C
   * - sg13g2_ebufn_2, disable
     - 14 by 12
     - cell_fall, 1.30 ps (3.7 %) at 42.1 ps and 1 fF, typ_1p20V_125C
     -

sky130's release of a high output is left out at 25 C, where it jumps by 4 ps within 0.2 ps of slew (section 4), and kept at 125 C. Its disable grid holds twenty slews and twenty loads, because the interval of the jump kept missing, and the position of the jump moves a little with load. sg13g2's enable grid holds twenty slews and twenty loads, the most that refine allows, because its enable rise passes near zero under slow ramps (-7.05 ps at 2408 ps and 6.44 fF, typ_1p20V_25C). The refine rule of 2.5 % or 1 ps still misses on sg13g2's enable cell_rise at both corners and its disable cell_fall at 125 C, inside the bound. signoff's arcs check simulates an enable table at one grid point and one between, and no disable table.

The whole-path check (buf_1, inv_8, a21oi_1 entered at B1, nand2_1, at 50 ps with 10 fF and at 400 ps with 50 fF) agreed with ngspice within 3.79 % on sky130 (tt_125C_1v80, rising input, 50 ps) and 4.96 % on sg13g2 (typ_1p20V_25C, falling input, 50 ps), against a bound of 10 %. OpenSTA's ``report_power`` agreed with the written leakage of every state within 2e-5 %. The check also times a registered path: a launching flip-flop (dfxtp_1, or dfrbp_1 with RESET_B high) whose Q carries the point's load and drives the same chain into the D pin of a capturing flip-flop of the same kind, from the clock's 50 % crossing to D's, with the clock slew in place of the input slew and both Q edges. On the CI libraries of the commit that added the flip-flops it agreed within 2.03 % at tt_125C_1v80 (Q fall, 50 ps) and 2.11 % on sg13g2, and sky130's library at 25 C, written without flip-flops, times its chain alone (``--chain-only``).

Every written leakage state is replayed by ``python -m instateleak.checks.replay`` in ``make check``. Its deck is written apart from the leakage deck and holds DC sources and one operating point per state, with the states and the written figures read back from the merged library (its ``when`` strings, ``leakage_power`` values and ``pg_current`` values). A state passes when its power agrees within 5 % or 0.5 pW, whichever is larger, and each pg_pin current within the same bound over the supply. A state in which a three-state output floats is replayed with the output held at each rail by a source of the replay's own, and the larger power is taken. On the four libraries of section 6.5 (136 states of 28 cells and corners, ebufn_2's held states included) the worst state was under 1e-04 of its bound. Before the new cells it was 9.1e-05 (64 states of 16 cells).

``tests/test_multi_energy.py`` adds COUT's ``rise_power`` and SUM's ``fall_power`` of fa_1's A when ``!B&CIN`` at 122.5 ps and 7.14 fF (tt_025C_1v80), 5.029 fJ and 4.997 fJ, and compares the sum of 10.03 fJ with a hand-written transient of that A rise with SUM at the grid's least load, 10.12 fJ, within 5 %. The whole edge written in both groups gave 20.05 fJ. OpenSTA's ``report_power`` of one fa_1 is given below beside a transient of the same activity: A toggling every 10 ns (a 20 ns clock on A, 60 ps slews), B low, CIN high and 5 fF on COUT and SUM. The transient's internal power is its supply and n-well power less the loads' C V^2 f and less the mean leakage of the two states. The figure is not a gate, because OpenSTA weights an output's ``when`` groups by its own state probabilities: with A's groups of ``!B&CIN`` alone it gives 1.611 uW for the written library.

.. list-table:: Power of one fa_1 with A toggling every 10 ns at tt_025C_1v80
   :header-rows: 1

   * - Source
     - Internal
     - Switching
     - Leakage
   * - transient (``tests/cases/fa_1_toggle_hd.sp``, gear, four periods after the first)
     - 1.635 uW
     - 1.620 uW (C V^2 f)
     - 9.356 pW
   * - OpenSTA on the written library (``tcl/fa_power.tcl``)
     - 1.632 uW
     - 1.620 uW
     - 9.356 pW
   * - OpenSTA on the library written before the split
     - 2.835 uW
     - 1.620 uW
     - 9.356 pW
   * - OpenSTA on the kit's shipped tt_025C_1v80 library
     - 1.757 uW
     - 1.620 uW
     - 7.242 pW

``instateleak compare DIR --shipped`` matches every written state to the kit's shipped state of the same cell by Boolean equality of the ``when`` strings, after each output pin that a shipped sg13g2 string names is replaced by its function. It writes ``DIR/compare/leakage.csv``, ``summary.txt`` and two histograms (``leakage.png`` of the state errors, ``timing.png`` of the delay and slew errors that signoff's reference check wrote for the same library), which are build products and are not committed. The leakage median is gated at 50 % in CI. The medians below come from ``instateleak compare`` on the libraries of section 6.5, with the timing errors of signoff's reference check on the same libraries.

.. list-table:: Leakage and timing against the kits' shipped tables
   :header-rows: 1

   * - Corner
     - Leakage median
     - States
     - Timing median
     - Largest leakage errors
   * - tt_025C_1v80
     - 46.5 %
     - 36
     - 18.86 % (21,164 entries)
     - mux2_1 ``A0&A1&S``, ``A0&A1&!S`` and ``!A0&A1&S`` (factor 9.9, 8.5 and 5.9), a21oi_1 ``A1&A2&B1`` (factor 9.5), fa_1 ``A&B&CIN`` (factor 8.1), ebufn_2 ``!A&TE_B`` (factor 3.4)
   * - typ_1p20V_25C
     - 4.83 %
     - 32
     - 3.65 % (9,408 entries)
     - ebufn_2 ``!A&TE_B`` (33.7 %) and ``A&TE_B`` (24.8 %), nand2_1 ``A&!B`` (11.6 %)

The sky130 leakage median rose from 34.1 % over the first four cells to 46.5 %, close to the gate of 50 %, with mux2_1 and fa_1 each holding states a factor of 6 to 10 from the shipped figure and others within 3 %. Every written state passes the replay. ebufn_2's floating states are written at the larger held rail (section 2), which on sg13g2 lies 25 % to 34 % above the shipped figure and on sky130 a factor of 3.4 above it for ``!A&TE_B`` (8.13 pW at VGND against 2.38 pW shipped, near the 2.68 pW of the output held at VPWR).

The two a21oi_1 states past a factor of 3 carry, each within 1 %, the shipped figure of the other (written 0.2869 pW and 2.727 pW, shipped 2.709 pW and 0.2865 pW). The shipped sky130 table appears to hold these two states exchanged, and the written figures, which the replay confirms, are kept.

6 Budget
========

6.1 Where the CPU goes
----------------------

The CPU of a characterisation run is spent in the time points of the delay decks. The figures below come from the sky130_fd_sc_hd__a21oi_1 delay deck at tt_025C_1v80 (1,440 transients), run as one deck with ``instateleak run --jobs 1 --no-cache`` at the commit that added this section, on the 8-core machine while it ran other ngspice work. ngspice's own times are elapsed times, and the CPU time is the operating system's.

.. list-table:: CPU split of the a21oi_1 delay deck
   :header-rows: 1

   * - Quantity
     - Value
   * - CPU time of the deck
     - 105.5 s
   * - model load (elapsed), cut library
     - 0.72 s
   * - operating points of the 1,440 transients (analysis less transient time, elapsed)
     - 2.0 s
   * - transient analysis (elapsed), of which matrix load (device evaluation)
     - 122.7 s, 73.6 s
   * - accepted time points, rejected time points
     - 1,300,200 (903 a transient), 0
   * - Newton iterations
     - 3,369,727 (2.6 a time point)

Before this change the same deck loaded the whole model library (9.5 s of CPU) and kept every transient's plot, so that each later point cost more. The review of the cost changes (design review C3) measured the deck at 321 s of CPU in one deck, 154 s in two parts, and 68 s with its plots destroyed, with equal figures. Time points are set by the maximum step and the stop time of each point, and a coarser step or a shorter stop moved written figures (design review T9 and T10), so both were kept.

6.2 Characterisation of the sample
----------------------------------

The table below compares ``make bench JOBS=2`` at commit 8cdf8fb (before) with the same at the commit that added this section (after). The two ran at the same time on the 8-core machine, which ran other ngspice work throughout (a load of 8 to 15), so both figures carry the same contention and are higher than on an idle machine. Each cell's figure is the sum over its decks at both corners of its kit.

.. list-table:: CPU time of a fresh characterisation, both corners of each kit
   :header-rows: 1

   * - Cell
     - Transients a corner
     - Before (s)
     - After (s)
   * - sky130_fd_sc_hd__a21oi_1
     - 1,488
     - 1,013.5
     - 208.8
   * - sky130_fd_sc_hd__inv_8
     - 292
     - 190.8
     - 84.5
   * - sky130_fd_sc_hd__nand2_1
     - 592
     - 171.2
     - 39.2
   * - sky130_fd_sc_hd__buf_1
     - 202
     - 95.9
     - 20.1
   * - sky130_fd_sc_hd__mux2_1 (leakage and capacitance only)
     - 48
     - 51.6
     - 5.2
   * - sg13g2_a21oi_1
     - 1,488
     - 747.1
     - 321.0
   * - sg13g2_nand2_1
     - 544
     - 93.6
     - 74.8
   * - sg13g2_inv_8
     - 292
     - 41.8
     - 39.2
   * - sg13g2_buf_1
     - 132
     - 27.6
     - 27.2
   * - sg13g2_mux2_1 and xor2_1 (leakage and capacitance only)
     - 64
     - 14.8
     - 14.8
   * - total
     -
     - 2,448.2
     - 834.7

The after figure is 34 % of the before figure. The gain comes from the cut library on sky130 and, on both kits, from destroying each plot, which matters most for the long a21oi_1 decks. The a21oi_1 delay decks ran as two parts each.

``python -m instateleak.checks.builds`` compared the four libraries of the two runs point by point. Every delay and slew of the 2,790 sky130 and 2,672 sg13g2 entries a corner was equal. The energies moved only through the new split of the leakage energy at the output crossing (section 4), by at most 0.04 % of a pin's rise plus fall energy. Against 1 % of each table entry of its own, 0 entries moved further at tt_025C_1v80, 2 at tt_125C_1v80, 2 at typ_1p20V_25C and 210 at typ_1p20V_125C, all of them fall energies within 0.01 fJ of zero. A build made with the cost changes alone (before the leakage split) at tt_125C_1v80 agreed with the earlier code in every delay, slew and energy.

6.3 Projection for the whole sample
-----------------------------------

The projection below counts the transients of every cell of ``cells/hd.txt`` and ``cells/sg13.txt`` (now ``cells/hd_release.txt`` and ``cells/sg13_release.txt``) at both corners of its kit, with the arcs of the plan (mux2_1 6, fa_1 18, xor2_1 4, ebufn_2 3), 144 points a delay table, and for the flip-flops one clock-to-Q arc (three on dfrbp_1 with its clear), 4 constraint tables on each data or scan pin (setup and hold, each edge), recovery and removal on dfrbp_1, and nine probes a search. Each transient is given the mean CPU of the delay decks of the after run of 6.2 (68.6 ms on sky130 and 94.7 ms on sg13g2, both taken on the loaded machine).

.. list-table:: Projected CPU of the whole CI sample
   :header-rows: 1

   * - Constraint tables
     - CPU (s)
     - Wall time on two cores (min)
     - Costliest cells
   * - 5 by 5
     - 3,717
     - 31
     - fa_1 (718 s), sdfxtp_1 (439 s), dfrbp_1 (434 s)
   * - 12 by 12
     - 7,285
     - 61
     - sdfxtp_1 (2,202 s), dfrbp_1 (1,651 s), dfxtp_1 (756 s)

The other CI steps took 741 s (12 minutes) in the run of section 7, so the characterisation may take 48 minutes, or 33 minutes to keep a quarter of the hour to spare. The sample fits with constraint tables of 5 by 5 (31 minutes, 43 minutes in all) but not with tables refined to 12 by 12, which would take 61 minutes (73 minutes in all, 13 minutes over the hour and 28 minutes over the mark that keeps a quarter spare). sdfxtp_1 costs most, with 12 constraint tables. The figures per transient were taken on a loaded 8-core machine and the CI machine has two idle cores, so they are likely high.

6.4 Refinement
--------------

``instateleak refine`` of sky130_fd_sc_hd__a22oi_1 and sg13g2_a22oi_1 (both refine corners, ``--jobs 2``, cache bypassed) was run with the code before and after this change at the same time on the loaded machine, and its CPU taken with ``/usr/bin/time`` over the command and its ngspice processes.

.. list-table:: CPU time of refine on two new cells
   :header-rows: 1

   * - Cell
     - Rounds and grid
     - Before (s)
     - After (s)
   * - sg13g2_a22oi_1
     - 2 rounds, 9 by 9
     - 5,133
     - 2,183
   * - sky130_fd_sc_hd__a22oi_1
     - 3 rounds, 12 by 12
     - more than 7,357 (still in its third round)
     - 2,395

The after run took 43 % of the earlier CPU on sg13g2_a22oi_1, short of the third that was aimed at, and less than a third on sky130_fd_sc_hd__a22oi_1, where the earlier run had used 7,357 s of CPU in its third round when the figure was read (its total is not known, because it was stopped there). The gain on sky130 comes mostly from the cut library and from destroying plots in long decks, and on sg13g2 from the plots alone. The after run keeps every measured point, so a round simulates only the points it lacks, and runs the decks of both corners in parallel. Both runs reached the same failing intervals in every round that both finished (two on each cell). The sky130 grid still misses the refine rule at 2.66 % (2.11 ps), in B1 to Y rise slew when ``A1&!A2&B2`` at 175.8 ps and 0.946 fF at tt_125C_1v80, and its grid is not committed because the cell is not in the sample.

Refine's transients were then made to stop once the output has settled (section 4), which is allowed because refine measures no energy. ``instateleak refine`` of sg13g2_a22oi_1 at both refine corners, cache bypassed, was run again with the earlier code (commit 8cdf8fb, ``--jobs 1`` as before) and with the early stop (``--jobs 2``), both started at the same time on the loaded machine, and its CPU taken with ``/usr/bin/time``.

.. list-table:: CPU time of refine on sg13g2_a22oi_1 with the early stop
   :header-rows: 1

   * - Code
     - Rounds and grid
     - CPU (s)
   * - earlier (8cdf8fb)
     - 2 rounds, 9 by 9
     - 4,339
   * - with the early stop
     - 2 rounds, 9 by 9
     - 1,232

The run with the early stop took 28 % of the earlier CPU, within the third aimed at, and reached the same grid with the same failing intervals in both rounds. A second run with the early stop, started beside an earlier-code run that was stopped, took 1,192 s.

6.5 Multi-output and three-state cells
--------------------------------------

The six cells added with the non-unate, multi-output and three-state arcs were first characterised by ``make libs JOBS=4`` (sg13g2) and ``JOBS=7`` (sky130) on the loaded 8-core machine, with the earlier cells from the cache. Their CPU time, summed over the leakage, capacitance and delay decks of each corner, is given below with that of the earlier cells of the same run where they were simulated.

.. list-table:: CPU time of the new cells, per corner
   :header-rows: 1

   * - Cell
     - Grid
     - Transients
     - 25 C (s)
     - 125 C (s)
     - ms a transient
   * - sky130_fd_sc_hd__fa_1
     - 12 by 12
     - 5,232
     - 768.5
     - 758.1
     - 145 to 147
   * - sky130_fd_sc_hd__mux2_1
     - 10 by 10
     - 1,248
     - 79.9
     - 64.0
     - 51 to 64
   * - sky130_fd_sc_hd__ebufn_2
     - 12 by 12
     - 884
     - 84.3
     - 79.4
     - 90 to 95
   * - sg13g2_mux2_1
     - 8 by 8
     - 816
     - 207.1
     - 202.2
     - 248 to 254
   * - sg13g2_xor2_1
     - 9 by 9
     - 664
     - 142.1
     - 150.3
     - 214 to 226
   * - sg13g2_ebufn_2
     - 12 by 12
     - 884
     - 191.3
     - 201.2
     - 216 to 228

The whole sample of combinational cells took 3,651 s of CPU over the four corners in this run, which is 30 minutes on two cores, against the 31 minutes that section 6.3 projected for the whole sample with the flip-flops at five by five. fa_1 costs most, with 36 delay tables of 144 points and long transients (its weakest arc's slope is 7.6 kohm). The new sg13g2 cells cost 216 ms to 263 ms a delay transient, against 93 ms for sg13g2_a21oi_1, because they hold 8 to 12 transistors against 6 and their transients take 727 to 943 accepted time points against 570.

6.6 Flip-flops
--------------

The flip-flops' grids were made by ``instateleak refine`` with ``cells/hd_flops.txt`` and ``cells/sg13_flops.txt``: seven slews by eight loads for both sky130 flip-flops and nine by nine for sg13g2_dfrbp_1, in two rounds each, with no midpoint missing the refine rule. sky130_fd_sc_hd__dfrbp_1, which the release build adds, came to eleven slews by eleven loads in three rounds (``cells/hd_dfrbp.txt``). The table below gives the CPU of each flip-flop and corner in libraries built with ``make libs CONSTRAINTS=pulse`` (``JOBS=1`` or ``2``, at the commit that added this section), by measurement family. The machine ran other ngspice work on its other cores, and fa_1 took 1,180 s at tt_125C_1v80 in the same run against 758 s in section 6.5, so the figures are likely high by a third.

.. list-table:: CPU of the flip-flops in the CI libraries (s)
   :header-rows: 1

   * - Cell and corner
     - Leakage and capacitance
     - Side-state scan
     - Clock and clear arcs
     - Pulse widths, first five points
     - Pulse widths, refinement
   * - sky130_fd_sc_hd__dfxtp_1, tt_125C_1v80
     - 3
     - 0
     - 16
     - 37
     - 82
   * - sky130_fd_sc_hd__sdfxtp_1, tt_125C_1v80
     - 15
     - 12
     - 46
     - 40
     - 126
   * - sg13g2_dfrbp_1, typ_1p20V_25C
     - 12
     - 28
     - 309
     - 104
     - 208
   * - sg13g2_dfrbp_1, typ_1p20V_125C
     - 12
     - 29
     - 301
     - 90
     - 213

The full constraint tables (``instateleak run`` with ``cells/hd_flops.txt`` and ``cells/sg13_flops.txt``, ``--jobs 2``, at the same commit, run beside other work) took the CPU below for setup, hold, recovery and removal at five by five, with each search's probes counted.

.. list-table:: CPU of the five by five constraint tables
   :header-rows: 1

   * - Cell
     - tt_025C_1v80 or typ_1p20V_25C (s, probes)
     - tt_125C_1v80 or typ_1p20V_125C (s, probes)
   * - sky130_fd_sc_hd__dfxtp_1 (4 tables)
     - 379, 1,301
     - 366, 1,259
   * - sky130_fd_sc_hd__sdfxtp_1 (16 tables, SCE at both bits)
     - 1,589, 4,793
     - 1,539, 4,701
   * - sg13g2_dfrbp_1 (6 tables)
     - 1,707, 2,008
     - 1,603, 1,982

These took about 7,200 s of CPU by bisection, an hour on two cores. The tables are now searched by interpolation (section 4.2) and refined (section 4.1), only dfxtp_1 carries them in CI (at tt_125C_1v80), and the release build writes the others (section 8). On the full libraries of five by five tables by bisection signoff's arcs check passed every item, setup, hold, recovery, removal and pulse width included (103 items on sky130 at both corners, 84 on sg13g2), and the off-grid check (``python -m instateleak.checks.constraints`` on the four folders) missed on 5 tables of 58, every one a D hold table in its last interval, because the tables are not refined: dfxtp_1's hold rise at tt_125C_1v80 (5.76 % at 964 ps by 964 ps, none at tt_025C_1v80) and dfrbp_1's hold rise and fall at both corners (6.43 % and 7.93 % at typ_1p20V_25C, 5.67 % and 8.40 % at typ_1p20V_125C, at 1.62 ns by 1.62 ns). signoff's reference check, which does not judge constraints, put the sky130 flip-flops' clock-to-Q 28.7 % (sdfxtp_1) from the kit's tables at the median while its own simulations agree with the written ones, as with fa_1 in section 5.

7 Continuous integration
========================

CI characterises the fixed sample of ``cells/hd_ci.txt`` and ``cells/sg13_ci.txt`` (README section 4). The wall time of each step of ``.ci/run`` in a clean clone with an empty HOME, on two cores (``taskset -c 2,3``) of the 8-core machine, is given below for three commits of the full first lists (``CONSTRAINTS=none``) and two of the sample. Commit 0cf3dbf was the first with the six multi-output and three-state cells and with the four corners characterised at once, c3712eb added the three-state grids, and c11d585 gave the enable and disable tables a grid each. efb27fc was the first run of the sample, with dfxtp_1's constraint tables at tt_125C_1v80, and was stopped during signoff. 3ff6289 ran the tests in two halves side by side and the own checks beside signoff, so the two share the cores and their times overlap. Both sample runs had the machine's other six cores busy with refine and bench runs.

.. list-table:: CI steps on two cores
   :header-rows: 1

   * - Step
     - 0cf3dbf (s)
     - c3712eb (s)
     - c11d585 (s)
     - efb27fc, sample (s)
     - 3ff6289, sample (s)
   * - install
     - 56
     - 61
     - 55
     - 76
     - 103
   * - characterise (four corners, empty cache)
     - 1,951
     - 2,773
     - 2,430
     - 2,182
     - 2,015
   * - tests (``make test``)
     - 345
     - 421
     - 409
     - 849
     - 601
   * - own checks (``make check``)
     - 59
     - 60
     - 77
     - 462
     - 751, beside signoff
   * - signoff, hd and sg13, merged and per-cell files
     - 546
     - 240
     - 307
     - stopped
     - 518
   * - compare, both 25 C libraries
     - 8
     - 6
     - 7
     - not run
     - 11
   * - total
     - 2,965
     - 3,561
     - 3,285
     - not ended
     - 3,481

The run of 3ff6289 passed in 58 minutes, within the hour and past the budget of 45 minutes (``instateleak:ci-budget`` in ``signoff/pending`` until the later runs below met it). Its signoff verdicts were SIGNOFF OPEN on sky130 (only dfxtp_1's row at tt_025C_1v80 open, arcs 418 of 418, faults 3 of 3) and SIGNOFF PASS on sg13g2 (arcs 395 of 395), and the own checks passed, dfxtp_1's constraint tables included (worst 1.46 ps, 2.50 %, hold rise at 237.3 ps by 1.23 ns). The characterisation used 3,912 s of CPU over the four corners (``python -m instateleak.bench`` on its folders): 569 s at tt_025C_1v80, 1,199 s at tt_125C_1v80, 1,074 s at typ_1p20V_25C and 1,070 s at typ_1p20V_125C. The table below gives the flip-flops' rows. dfxtp_1's setup and hold tables took 64 deck steps of 27 probes on average, and its pulse widths five rounds of refinement.

.. list-table:: Flip-flops of the CI sample, commit 3ff6289
   :header-rows: 1

   * - Cell, corner and family
     - CPU (s)
     - Transients (probes)
     - Decks
   * - dfxtp_1, tt_125C_1v80, setup and hold (twelve by ten)
     - 522.6
     - 1,731
     - 64
   * - dfxtp_1, tt_125C_1v80, pulse widths
     - 81.4
     - 285
     - 40
   * - dfxtp_1, tt_125C_1v80, leakage, capacitance and clock arcs
     - 19.8
     - 128
     - 7
   * - sg13g2_dfrbp_1, typ_1p20V_25C, all (no constraint table)
     - 306.8
     - 724
     - 11
   * - sg13g2_dfrbp_1, typ_1p20V_125C, all (no constraint table)
     - 299.8
     - 724
     - 11

The tests took 601 s because the test files are split by name into two halves that run side by side, and the halves took 242 s and 579 s. Commit 8966444 moved three long files to the first half, and its run passed in 3,386 s (56 minutes): install 80 s, characterise 2,068 s, tests 596 s (the halves 577 s and 128 s, so the move overshot), signoff 441 s with the own checks (633 s) beside it, compare 9 s, with the same signoff verdicts (arcs 418 of 418 and 395 of 395, faults 3 of 3). Later commits change the README, the documents and ``signoff/pending`` only. ebufn_2 takes about a third of the characterisation (1,310 s of CPU over the four corners in the run of efb27fc, its enable and disable grids about 400 s of that), and the budget is not met without a smaller sample or cheaper three-state decks.

The run of c1599a4, the first with the window report, passed in 2,390 s (40 minutes) on cores 2 and 3 while two other CI runs used four of the other cores: install 43 s, characterise 1,299 s, tests 450 s (``make window-ci`` first, then the halves in 111 s and 398 s), signoff 475 s with the own checks (591 s) beside it, compare 7 s. Its verdicts were SIGNOFF OPEN on sky130 (the same row open, arcs 418 of 418, faults 4 of 4 with the window's) and SIGNOFF PASS on sg13g2 (arcs 395 of 395). The characterisation took 1,299 s against 2,068 s in the run of 8966444 with the same cells, grids and decks. The cause of the difference was not measured; the earlier runs had the machine's other six cores busy with refine and bench runs.

The run of b06e378, with the slew fit, the iddq report and the bridging study, passed in 2,867 s (48 minutes) on cores 6 and 7 while two other CI runs and a constraint check used four more: install 56 s, characterise 1,642 s, tests 514 s, signoff 459 s with the own checks (622 s) beside it, compare 8 s, slewfit 4 s, iddq on the four libraries 14 s and the bridging study of sky130 a21oi_1 7 s. Its verdicts were those of c1599a4 (arcs 418 of 418 and 395 of 395, faults 4 of 4).

The run of 8a4458d, with the two changes to the search of section 4.2, passed in 2,467 s (41 minutes) on cores 2 and 3 while a constraint check used four of the others: install 56 s, characterise 1,419 s, tests 405 s (the halves in 359 s and 196 s), signoff 409 s with the own checks (560 s) beside it, compare 9 s, slewfit 3 s, iddq 9 s and the bridging study 6 s, with the same verdicts (arcs 418 of 418 and 395 of 395, faults 4 of 4). It and the run of c1599a4 are within the budget of 45 minutes, the crowded run of b06e378 past it by three minutes.

8 Release build
===============

The release build characterises ``cells/hd_release.txt`` and ``cells/sg13_release.txt`` at all four corners with every constraint table, then runs the own checks, signoff on ``signoff/hd-release.toml`` and ``signoff/sg13-release.toml``, ``compare`` and ``tcl/fa_power.tcl``. The figures below are those of one run of ``make release`` on commit 7786268, on four cores of the 8-core machine (``taskset -c 0-3``), whose decks came from the cache of a run of the same target on commit 1a6bddf and were simulated afresh where that commit's review changed them (the input pins' energy). Both runs gave the same verdicts.

The constraint grids of the release flip-flops were refined by ``instateleak refine --constraints-only`` to twelve clock slews by ten data slews for sdfxtp_1 (four rounds, no midpoint missing the refine rule) and for sky130's dfrbp_1 (four rounds, one interval still missing the rule at twelve points, inside 5 % or 2 ps). sg13g2_dfrbp_1's refine was stopped during its third round for time, and its committed grid is the second round's eight by eight, whose midpoints still missed the refine rule in seven intervals. ``run`` therefore left out the tables of sg13g2_dfrbp_1 whose committed worst midpoint misses 5 % or 2 ps: D's setup and hold at both edges and the recovery at typ_1p20V_25C, and the same but D's setup rise at typ_1p20V_125C, each listed in ``signoff/pending`` with its error. Its removal and pulse widths are written. D's setup rise at typ_1p20V_125C was kept, because its committed worst edge midpoint was 2.00 ps, exactly on the bound, and the off-grid check found it 2.13 ps off at a cell centre, which ``signoff/pending`` also lists. A table that misses only at a cell centre is not left out by ``run``, because refine does not search the centres.

The verdicts are given below.

.. list-table:: Release build
   :header-rows: 1

   * - Step
     - sky130_fd_sc_hd
     - sg13g2_stdcell
   * - cells written (25 C, 125 C)
     - 7, 10 (the three flip-flops left out at tt_025C_1v80)
     - 8, 8
   * - replay of every leakage state (5 % or 0.5 pW)
     - PASS, 124 states of 17 cells
     - PASS, 88 states of 16 cells
   * - OpenSTA ``report_power`` against the written leakage (1 %)
     - PASS, worst 1.8e-05 %
     - PASS, worst 1.1e-05 %
   * - whole timed paths against ngspice (10 %)
     - PASS, worst 3.79 %
     - PASS, worst 4.96 %
   * - enable and disable tables between grid points (5 % or 2 ps)
     - PASS
     - PASS
   * - constraint tables at every cell centre and pulse interval (5 % or 2 ps)
     - PASS at tt_125C_1v80, 29 tables of dfxtp_1, sdfxtp_1 and dfrbp_1 at 2,206 points (worst 6.33 ps, 3.41 %, sdfxtp_1's SCE setup rise at 56.9 ps by 563 ps; nearest the bound dfrbp_1's recovery at 352 ps by 563 ps, 1.90 ps, 9.67 %)
     - FAIL: sg13g2_dfrbp_1's setup D rise at typ_1p20V_125C, 2.13 ps (5.51 %) at 1.18 ns by 41.0 ps; its removal and pulse widths pass at both corners (worst 1.87 ps, 4.96 %, removal at typ_1p20V_25C)
   * - signoff
     - SIGNOFF OPEN: arcs 870 of 870, logic 20 of 20, liberty 59 of 62 (the three flip-flops at tt_025C_1v80, in ``signoff/pending``)
     - SIGNOFF PASS: arcs 563 of 563, logic 18 of 18, liberty 56 of 56
   * - ``compare`` at 25 C: leakage median (50 %), signoff's gated timing median (25 %)
     - 46.54 % of 36 states, 18.68 % of 21,324 entries
     - 5.415 % of 44 states, 3.509 % of 10,540 entries (91 constraint entries reported apart, 6.58 %)

OpenSTA's ``report_power`` of fa_1 with A toggling (``tcl/fa_power.tcl`` on the release build's tt_025C_1v80 fa_1) gives 1.632 µW of internal power, 1.620 µW of switching power and 9.4 pW of leakage.
