..
   ----------------------------------------------------------------------------
   method.rst : datasheet of the pin capacitance method
   ----------------------------------------------------------------------------

=====================================
Weigh-Pins pin capacitance datasheet
=====================================

1 Design
========

Weigh-Pins drives each input pin of a cell with an ideal ramp in ngspice, through every side state, and integrates the charge that flows into the pin. The charge over a full swing, divided by VDD, is the pin's capacitance. A second, independent method sweeps the pin's DC bias and takes the capacitance from the AC admittance at each bias. Both methods run on the kit's plain SPICE netlists (or the own netlists in ``cells/``) with the models of ``libs.tech/combined``. Every value that is written comes from the project's own runs.

The package is laid out by stage, in the order in which data flows through it, and a stage imports only the stages above it in the table below and ``common``. A module of ``measure`` or ``bench`` imports from its own folder only the shared modules (``refine`` and ``table``, ``mapping`` and ``timed``), so that no method borrows another's deck helpers. ``tests/test_layout.py`` reads every import of the package and fails on one that runs the other way.

=========  ===============================================================  ==============================================
folder     modules                                                          contents
=========  ===============================================================  ==============================================
common     ``settings``, ``files``, ``cell_list``, ``budget``, ``options``  settings, whole-file writes, cell lists, counts
kit        ``pdk``                                                          kit files, corners, Liberty header, shipped values
cells      ``views``, ``logic``, ``arcs``, ``sizing``, ``netlist``          pins, side states, arcs, own netlists
spice      ``ngspice``, ``stimulus``, ``pool``, ``models``, ``decks/``      deck templates and sources, pool, cache, model library
model      ``hand``, ``predict``                                            hand-model formulas and predictions
measure    ``pincap``, ``admittance``, ``matching``, ``devices``,           one module a method, refinement and lookup
           ``parts``, ``nldm``, ``refine``, ``table``
write      ``liberty_writer``, ``report``, ``findings``, ``kit_timing``     ``build/lib/CORNER/*_cells.lib``, reports
bench      ``fo4``, ``paths``, ``mapping``, ``timed``                       signoff benches
=========  ===============================================================  ==============================================

The command line (``weighpins/cli.py``), the run of each command (``flow.py``), the release report (``release.py``) and the pending-list gate (``gates.py``) stand below every stage. The command line parses the arguments and hands them to the run.

2 Side states
=============

Every assignment of a pin's other inputs is a side state. For the flip-flop the stored state is one more input, so each of its pins has 16 side states. A state is switching when a full edge on the pin toggles an output, and held otherwise. The flip-flop's output is taken after the clock edge (``next_state``), and a three-state output counts only while it is enabled. A three-state output is measured in every state that turns it off, with no load on it.

3 Charge integration
====================

3.1 Stimulus
------------

One deck serves one cell, cut into parts of at most 16 pin and side-state runs (only sdfxtp_1 has more). For each pin and side state its ``.control`` block sets the side levels with ``alter``, finds the pin's DC current at both levels by an operating point, and runs one transient of a preconditioning pulse (a rising ramp, a hold, a falling ramp and a hold) followed by the measured rising ramp, hold, falling ramp and hold. The pulse brings nodes that float in the side state to the voltages that they hold in operation. Without it, nor3_4's series PMOS nodes (B with A and C high) start from the operating point, and the first rise of B reads 7.094 fF against 6.073 fF after the pulse. The values of the pulse's own edges are kept in the side-state table of the report. A clock pin of a cell with storage takes no extra pulse, because the pulse that loads the stored state already precedes its measured edges. The ramp lasts the capacitance slew (0.1 ns) over the share of the swing between the library's slew thresholds, so 0.1667 ns at 20 % and 80 %. Every output that is not under test carries 5 fF. A flip-flop first loads its stored state through a clock edge, with its data inputs at levels that give ``next_state`` equal to that state. The outputs are checked to show the stored state when the measured edges begin. In a cell without storage the side state's class must hold in the simulation: each output that the function toggles must lie on the function's side of 50 % of VDD before the rise, after the rise's hold and after the fall's hold, and an output that the function holds must not cross 50 % at any time of the measured edges. A miss fails the cell with the pin and state named, so a netlist that disagrees with its function (wp_nand2_1 without the NMOS on A, ``tests/cases/nand2_without_nmos``) is never written.

3.2 Windows
-----------

The charge into the pin is Q = -integral of (i(Vpin) - i_DC) dt, where i_DC is the operating-point current at the level that the edge ends at, and each window's value is its charge over the voltage that the pin crosses in it. The windows are listed in the table below.

=========  =========================  =========================  ============================================
window     from                       to                         written as
=========  =========================  =========================  ============================================
slew       pin at 20 %                pin at 80 %                ``rise_capacitance``, ``fall_capacitance``
edge       ramp start                 ramp end                   reported
half       ramp start                 pin at 50 %                reported
settled    ramp start                 end of the hold            ``capacitance``, the Miller part
=========  =========================  =========================  ============================================

The window edges are shares of the ramp taken from the header's slew thresholds. The same pair must hold for both edges, and a header that gives the rising and falling edges different thresholds is refused with the file named. A pin whose written window was not measured in every side state fails, and no other window stands in for it.

At the end of each hold, \|i - i_DC\| must be below 0.1 % of the edge's peak \|i - i_DC\|. A state that misses is run again in a new deck with its hold doubled, at most three times (2 ns, 4 ns, 8 ns, 16 ns), after which the cell fails with the pin and state named. Note that i_DC is taken at the level after the edge, so a resistive leak beside the pin is counted in full during the hold but only in part over the ramp. A 1 MOhm leak beside 1 fF therefore reads C - T / (2R), 0.917 fF for the 0.1667 ns ramp, and ``tests/test_pincap.py`` holds the simulated value to that hand value.

3.3 Written values
------------------

``rise_capacitance`` is the largest slew-window value of the rising edges over the side states, and ``fall_capacitance`` the same for the falling edges (section 3.4 gives the reason). ``capacitance`` is the largest settled value. The Miller part is the largest settled value of a switching state less the largest of a held state. A pin without a held state (fa_1, inv_1, buf_1) has no Miller part, and the report says that it is not separable by side state.

3.4 Which capacitance a timer needs
-----------------------------------

A timer reads a receiving pin's ``rise_capacitance`` or ``fall_capacitance`` as part of the load of the driving net, and looks up both the driver's 50 % delay and its 20 % to 80 % transition with that one load. No single window of the pin's charge serves both. A 50 % delay sees only the charge that the pin takes before the net passes 50 %, which is the half window. Charge that arrives later (a NAND2's Miller charge, or the late PMOS charge of a falling kit pin) slows only the tail of the transition. The slew window, the charge while the pin crosses the library's slew thresholds over that part of the swing, is the load of the interval that the transition measures, and it lies between the two.

The slew window is written, for both edges and every library, with the thresholds read from the kit header. The trade is plain in the table below. The half window fits a 50 % delay best (fo4 ratio 0.426 against 0.663), and the delay-matching capacitance follows it within about 1.5 % on wp_nand2_1, but the two put the kit's fall median at 28.17 % and 28.54 %, past the specification's 25 %, because the kit's shipped ``fall_capacitance`` includes charge that arrives late in the edge. The edge window holds both gates, with 7 % to spare on the shaped rising case, and misses the scored 0.02 ns rising case. The slew window holds both gates and every scored case, and it over-reads a 50 % delay by up to 0.81 of the fo4 bound (0.02 ns rise). This holds on the A pins of the fo4 net. On the B pins of wp_nand2_1, with A high, the slew window over-reads the rising output's 50 % delay past the fo4 bound. The other definitions stay in the report's definitions table, so that the choice can be revisited with extracted netlists, and a pin whose definitions spread by more than 10 % is a finding.

==========  ===============  ===============  ===================  =====================
definition  kit rise median  kit fall median  fo4 gated ratio      worst scored ratio
==========  ===============  ===============  ===================  =====================
slew        20.43 %          20.74 %          0.663                0.812 (0.02 ns rise)
edge        22.68 %          22.35 %          0.927                1.123 (0.02 ns rise)
half        22.28 %          28.17 %          0.426                0.395 (0.5 ns rise)
match       23.17 %          28.54 %          not written          not written
==========  ===============  ===============  ===================  =====================

The figures were made at commit 1b44995 from one set of cached results. The medians are those of the definitions table of the pin capacitance report that ``weighpins run --sample`` made, and the slew row's fo4 ratios those of its own timing report. The committed pin capacitance report, made by ``make reports`` at commit 0ddeb0f, gives the same medians. The edge and half rows' ratios come from ``python -m weighpins.bench.fo4`` on the own libraries that ``weighpins liberty --library own --window edge`` (and ``half``) wrote under ``build/scoped/``. The delay-matching capacitance (``match``, section 3.5) is reported and never written, so it has no fo4 ratio.

3.5 Delay-matching capacitance
------------------------------

A wp_inv_1 reference driver, driven by the 0.1 ns ramp, drives the pin in each side state (after one preconditioning pulse), and its 50 % delay is measured. The pin is then replaced by an ideal capacitor, and the capacitance that gives the same delay is found by lumped runs at 1.5 fF and 5 fF, linear interpolation and one refinement (``weighpins/measure/matching.py``). An ideal 2 fF capacitor as the pin returns itself within 0.5 %. Below the 1.5 fF bracket the interpolation error grows (about 2 % at 1 fF), which touches sdfxtp_1's pins of about 1.1 fF. The value is reported, never written, and is made by the main job (``make lib``) only. The CI sample leaves it out, and its pin capacitance and findings reports say so for every cell.

4 AC admittance
===============

For each pin and side state, the pin's DC bias is stepped from 0 to VDD in 73 points. At each bias an AC source of 1 V at 1 MHz on the pin gives C(V) = -Im(i(Vpin)) / (2 pi f). Where two neighbouring values differ by more than 10 % of the smaller, the interval is halved, at most four times, inside the deck's ``.control`` loop. The AC value is C_ac = (1 / VDD) x integral of C(V) dV by the trapezoid rule. A deck holds at most 1,500 planned AC points (20 side states of 73 points), and a cell with more side states is cut into parts, each cached on its own. The main job sweeps every side state. The CI sample sweeps only the side state that gives each written ``capacitance``, which is the one that ``ac_agreement`` compares.

Note that an operating point of a cell without storage is the DC solution, in which leakage sets every floating node, so the AC sweep cannot hold the history that the preconditioning pulse gives the transient. It measures the state that the floating nodes reach after about a millisecond. On the cases of DR-24 the two stay within the agreement bound (ebufn_4 Z with A = 1: 6.021 fF after the pulse, 6.221 fF by AC). For a cell with storage, the transient that seeds the first bias point runs through the same preconditioning pulse as the transient method.

A cell with storage needs its stored state at every bias, and an ngspice operating point does not continue from the previous one. Each bias point is therefore seeded by ``.nodeset`` values of every internal node, held in parameters and set with ``alterparam`` and ``reset``. The first point takes them from a transient that loads the state. Every later point takes them from the operating point of its lower neighbour. Where an output moves by more than half the swing from that neighbour, the point is reached again by a transient step from the neighbour, because Newton's jump across a steep stage can flip the stored state. The operating point must show the loaded state at 0 V and the state after the edge at VDD, with at most one change between. The change lies where the cell's own threshold puts it, which for sdfxtp_1's clock is below half the supply.

The agreement of a pin is \|C_ac - capacitance\| / max(0.05 x capacitance, 0.1 fF), for the side state that gives the written ``capacitance``. The bench figure ``ac_worst_ratio`` is the largest over every pin of every listed cell, taken before any cell is left out, and must be at most 1. A cell with a pin that misses is left out of the written library and listed with its error.

5 Own cells
===========

The own cells are written by ``python -m weighpins.cells.sizing`` from nfet_01v8 and pfet_01v8 with L = 0.15 um. The unit NMOS is 0.42 um, a PMOS is twice the NMOS, and every device in a series stack is widened by the stack depth. Every diffusion is taken as contacted (Delay Definitions and RC Delay Models, section RC Delay Models), so AD = AS = W x 0.29 um and PD = PS = 2 (W + 0.29 um). The area estimate is 0.46 um a gate column plus one, times the 2.72 um row height.

6 Timing tables
===============

6.1 Arcs and points
-------------------

Each cell's combinational arcs follow its function (``weighpins/cells/arcs.py``). An arc runs from an input to an output that the input can toggle, and its sensitising side states are the levels of the other inputs under which it does. An arc with one sensitising state is written as one timing group with ``timing_sense`` from how the output follows the input. An arc with several is written as one timing group a state, with ``when`` and ``sdf_cond`` naming the state (mux2i_1 S to Y as ``!A0&A1`` and ``A0&!A1``, each with its own sense, and fa_1 CIN to COUT as ``!A&B`` and ``A&!B``). A cell with storage has no combinational arc, and its clocked arcs are given in section 6.5. Each point of a table is one transient. It starts from the DC operating point, so the nodes inside a series stack hold the voltages of a long idle, and shortly after an opposite edge an arc through a stack can be faster than its table by more than the sign-off bound. The input is a straight ramp whose 20 % to 80 % time is the index slew, so the full swing lasts slew / 0.6 with the kit's thresholds, and the output carries the index load. The delay runs from the input's 50 % to the output's 50 %, and the transition is the output's 20 % to 80 % time divided by ``slew_derate_from_library`` (1.0 in the kit header).

A table of several states would hold the slowest state's delay with that state's transition, and where the slowest state changes inside the grid the transition jumps, so no refinement converges there (design review DR-28). With one state a table, every table is smooth, and a timer that knows no side state takes the slowest of the conditional arcs itself.

A point's transient runs for the ramp plus twenty times the reach of an earlier point of the same deck (the output's last threshold less the input's 50 % time), taken at the same load and the nearest smaller slew where there is one. Its largest time step is the longer of the ramp and that reach over 40, at most 10 ps, and at most a twentieth of the earlier point's own output transition, never below 0.1 ps. A point with no earlier point runs for the ramp plus 2 ns at the ramp's step. Where the output has not crossed its last threshold, the run is extended once to four times its stop time. Where the output switched in fewer than twenty steps, the point is run again with a step of a twentieth of that transition, because a slow input into a two-stage cell gives a fast output whose crossings a coarse step misplaces (a31o_1, B1 falling in 0.2823 ns with A1 high, into 0.5 fF: 18.75 ps with the 10 ps step, 16.13 ps when run again, design review DR-35). Every transient counts once in the run's transient points, the extended and repeated ones too. A point that still has not crossed fails the cell with the arc, state, slew and load named. The stop time is rounded up to a whole number of steps, because some stop times end in "timestep too small" on the last step.

6.2 Grids and refinement
------------------------

An own cell's table starts from the index of the kit inverter's ``cell_rise`` table (seven slews from 0.01 ns to 1.5 ns and seven loads from 0.5 fF to 181 fF), and a kit cell's table from the index of the kit's own table of the same arc, sense and edge, so that the comparison with the kit covers the same range. Both are read at run time, and only the index values are read. A round simulates every grid point not yet known and the centre of every cell not yet checked. Where bilinear interpolation (``weighpins/measure/table.py``, which refuses to extrapolate) misses a cell centre by more than half the sign-off bound (2.5 % or 1 ps) in the delay or the transition, the two edge centres of that cell are simulated in a second deck of the round, and the midpoint is added to the axis whose edge centre misses, or to both. Where neither edge centre misses, it is added to the axis whose edge centre has the larger error, because a centre error made of load curvature just inside the bound at both edges never shrinks by cutting the slew axis. At most three rounds add points, and the grid after them is checked once more. A table that still misses is left out of the library with the other edge of its arc, and the arc stands on the pending list as ``miss:arc/CELL/ARC`` with its worst centre error, which ``python -m weighpins.gates`` holds against the tables file of the run. A deck holds at most 500 transients, so a cell's round can take several decks, each cached on its own.

Every run writes a tables file beside each library (``kit_cells.tables.csv``), with the grid, rounds, transients and last centre error of every table. ``python -m weighpins.write.kit_timing`` joins it with the comparison that signoff's ``reference`` check writes (``models/reference.CORNER.csv``), and reports each kit table's median and worst error against the kit's table with a histogram a class. Beside each median it gives the share of the same entries whose own value lies below the kit's, because the plain netlists carry no wiring parasitics and make the cells faster than the kit's extracted tables, and a run on extracted netlists must show the change.

6.3 Limits
----------

Every timed output carries ``max_capacitance``, the load at which its transition first reaches ``default_max_transition`` (1.5 ns). It is interpolated along the load axis of each table of the output, as the lookup interpolates, at each index slew, and the least over the tables and slews is written. One direct run of the table's arc at that slew and load must give a transition within 5 % of the limit, or the cell fails with the output, table and transition named. Where the transition stays within the limit over a table's whole grid, its largest grid load stands for it, and the report says that the limit lies beyond the grid. A grid load below the crossing is never written, because a limit 2.2 times too low makes a timer report violations that do not exist (67.9 fF in place of about 148 fF on wp_inv_1, design review DR-36). The report of each library gives every output's limit, the table and slew that set it and the direct run. Every related input carries ``max_transition``, the header's ``default_max_transition``.

6.4 Timed paths
---------------

The bench ``paths`` (``python -m weighpins.bench.paths``) maps the design in ``synth/`` with the own library, takes the three longest paths that OpenSTA reports with a 0.1 ns input transition and 5 fF on every output, and simulates the whole mapped netlist in ngspice from the own netlists. The input vectors that sensitise each path are found by evaluating the mapped netlist with the cells' functions, at most eight a path are simulated, and the largest ngspice delay is compared with OpenSTA's. The figure ``paths.worst_error_pct`` is the largest relative error over the three paths and must be at most 10 %.

6.5 Clocked arcs
----------------

A flip-flop's clock, data pins and outputs are read from its ``ff`` group (``weighpins/cells/clocked.py``). A capture state of a data pin is an assignment of the other data pins under which that pin alone sets ``next_state``, and a pin whose captures store either level (SCE, which stores SCD when high and D when low) is a select pin. The CLK to Q arc (``timing_type : rising_edge``, ``timing_sense : non_unate``) is measured in every capture state of the data pins that are no select pin, four for sdfxtp_1 (D with SCD low and high and SCE low, SCD with D low and high and SCE high).

Each point is one transient. The stored state is first loaded with the opposite value by a clock pulse of 2 ns, the capturing pin then takes its new level 2 ns plus its ramp before the measured edge, and the measured clock edge is a straight ramp whose 20 % to 80 % time is the index slew, with Q at the index load and any other output at 5 fF. Q must lie within 10 % of VDD of the loaded level just before the measured edge, or the point fails. The delay runs from the clock's 50 % to Q's 50 %, and the stop time and largest step follow the rules of section 6.1. A transient that ngspice stops short of its stop time is run once more with 0.7 times its largest step, and one that stops again fails the point with the cell, state, slew and load named, because a numerical stop is no failure of the cell (design review DR-38).

The four corner points of the kit's index grid are run in every state first, for both edges of Q. Where the states differ by more than 1 % of the slowest, each state is written as its own timing group with ``when`` and ``sdf_cond`` naming the other data pins. Otherwise one group without ``when`` is refined in the state that was slowest at the corners. At commit b328dd8 the largest difference of sdfxtp_1 at tt was 0.77 %, so Q carries one group, filled by SCD with SCE high. Both tables passed on the kit's seven slews and seven loads in the first round (worst centre errors 0.76 and 0.88 of half the bound), in 231 transients including the corners, the repeated runs and the run that confirms ``max_capacitance`` (142.4 fF). The plain netlist's CLK to Q lies 29 % (rise) and 38 % (fall) below the kit's at the median, further than the kit's combinational tables, and signoff's ``reference`` check of the whole sample stays at a median of 10.8 %. The setup, hold and pulse-width constraints are not built yet and stand on the pending list.

7 Liberty
=========

The libraries are written with liberty-parser's group types to ``build/lib/CORNER/kit_cells.lib`` and ``own_cells.lib`` by the main job, and to ``build/sample/CORNER/`` by the CI sample. Only the sample is committed, in ``liberty/CORNER/``. Both copy the kit's header for the corner (units, thresholds, operating conditions, voltage map and driver waveform). Kit cells keep the kit's names and the area of the kit's LEF. Inputs carry ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, and a three-state output carries ``capacitance`` with ``three_state``. Both carry the timing tables of section 6. The sample holds every own table and the tables of one arc of each combinational kit cell. The header comment of each library says how every attribute was measured.

7.1 Runs
--------

Every deck runs in ngspice with one thread, on two workers by default, and every result is cached under the digest of its deck, ``.spiceinit`` and ngspice version. Each cache entry holds its own key, and an entry whose key differs from the one asked for is reported, discarded and run again. The pool starts the jobs with the largest kill ceiling first. A job is killed and fails when it runs past 3 s a transient and 0.5 s a planned AC point, plus 60 s. A point of a clocked deck is priced at 15 s, because one took 3.7 worker-s in a CI run pinned to two cores (section 10), up to three runs of about 10 ns each at a step of a few picoseconds. ``make test`` runs nothing beside the sample while the sample runs, so it gives the pool one worker a core of the machine (at least two) and one deadline of 38 minutes, after which the pool names every deck still running. Every run ends with its counts line, which gives the decks, ngspice starts, transient and AC points, the ngspice time summed over the workers (worker-s) and the wall time. A deck that has run for a minute prints a progress line each time it finishes a pin and side state. ngspice is started through ``setpriv --pdeathsig KILL``, so it ends with the run that started it, and a run started by ``make`` ends with ``make``. One run at a time may use a build folder. A run that is narrowed by ``--library`` or ``--cell`` writes its outputs under ``build/scoped/SCOPE/`` and never replaces those of a full run, and every output file is written to a temporary name and renamed.

7.2 Cells by name
-----------------

The cells of a run with no cell option are those of ``weighpins/common/default_cells.txt``, one name a line: the nine kit cells and six own cells. The ``[library] cells`` lists of the two signoff configurations hold the same names, and a unit test holds them equal. ``--cell NAME``, given once or more, and ``--cell-list FILE``, in the same format, take any cell of the kit's Liberty or an own cell, and a name found in neither fails the run before it starts, with the file and line named. Each cell is then characterised by the method above. A cell that the side-state logic cannot model is refused with the reason, and the rest of the run goes on. The refused cells are latches and state tables, flip-flops with an asynchronous clear or preset, and cells with no input pin.

7.3 Sample and release
----------------------

The CI sample (``--sample``, ``make sample``) is written to ``build/sample/CORNER/`` and the complete libraries of ``make lib`` to ``build/lib/CORNER/``. Each signoff configuration judges the sample by default and the complete library with ``-D scope=lib``, under the same locked limits, and its ``[[rebuilt]]`` holds the committed ``liberty/CORNER/`` equal to the sample just built. ``make release`` builds both, runs ``signoff run --release -D scope=lib`` on each configuration, writes ``reports/release_CORNER.md`` and ``reports/kit_timing_CORNER.md`` from those runs, and fails while any verdict is short of SIGNOFF PASS or ``signoff/pending`` holds a row.

7.4 Model library
-----------------

Every deck reads a model library of the run's own, ``build/models/CORNER.spice``, in place of the kit's full library ``libs.tech/combined/sky130.lib.spice``, because ngspice spends seconds loading the full library at every start and a small cell's transient takes a tenth of a second. A deck of one nfet_01v8 at one operating point took 6.8 s with the full library and 0.06 s with the tt copy of commit e56a5bb (the mean of five runs each). Eight decks of the CI sample at commit d3a9055 (three paths, three output parts and two timing decks) each took 2.4 s to 5.4 s longer with the full library, 4.1 s on average. The cold CI sample took 874 worker-s of ngspice time at commit e56a5bb, against 2,052 worker-s at commit c0fab1b, which loaded the full library and ran the delay-matching decks (both on four workers, run side by side). The copy is written by ``weighpins/spice/models.py`` from the corner's section of the full library. It holds the section's ``.option`` lines and the subcircuits and models of the devices that the netlists instantiate, copied as they stand, with every ``.param`` line that they use, followed name by name through every file that the section includes. A parameter defined twice keeps both lines in their order. The netlists are those of the device sweeps, the default cells, the own cells and any cell named for the run, so a run of fewer cells reads the same copy and finds its decks cached, while a named cell that instantiates another device adds it. At every corner the copy holds nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8. The slope parameters of special_nfet_01v8 are bare ``.param`` lines of its mismatch file, outside the corner's parameter files, and are followed there (design review DR-31). The file's header names the corner, the full library with one digest of every file that its section opens, and the digest of each file that a copied line came from. A deck names the copy by its path from the run folder (``../../models/CORNER.spice``) and carries its digest on its ``models`` line, so runs of other build folders share the cached results.

Before the first deck that reads a copy runs, the pool writes the copy and runs an identity deck twice, once on the full library and once on the copy. The deck holds every device instance of the netlists at the sizes they use (19 at tt, special_nfet_01v8 at 0.36 um among them), at three biases (gate and drain at VDD and VDD, VDD and 0.1 VDD, 0.4 VDD and 0.6 VDD) and in one transient (100 ps ramps of gate and drain over 400 ps), and writes each device's drain current. Every current of the copy must agree with the full library's within a relative 1e-12, or the run fails with the device, its size and the analysis named. A copy that lacks a parameter or device that a kept line uses fails in ngspice, and the failure names it. The identity runs are cached like any deck, so a second run starts no ngspice. signoff simulates against the full library, so every entry that its arcs check simulates again is a second check of the copy.

8 Figures and findings
======================

The bench ``pincap`` prints the figures listed in the table below, by ``weighpins figures``.

=========================================  ====================================================  =======
figure                                     definition                                            bound
=========================================  ====================================================  =======
``capacitance_median_error_pct``           median of \|measured - shipped\| / shipped            25 %
``rise_capacitance_median_error_pct``      the same for ``rise_capacitance``, inputs only        25 %
``fall_capacitance_median_error_pct``      the same for ``fall_capacitance``, inputs only        25 %
``ac_worst_ratio``                         section 4                                             1
=========================================  ====================================================  =======

The medians run over every input pin and three-state output of the kit cells whose runs ended, and a missing value where one is expected fails. The figures of a run are in its pin capacitance report (``build/reports/pincap_tt_025C_1v80.md``), which names the command and commit that made it, and ``make reports`` writes the committed copy in ``reports/``. Findings of rise and fall asymmetry above 10 %, a Miller part above 30 % of the switching value, and shipped disagreement above 25 % are written to the findings report beside it.

9 Devices and the hand model
============================

One deck a corner sweeps sky130_fd_pr nfet_01v8, pfet_01v8 and pfet_01v8_hvt, each 1 um by 0.15 um with the own diffusion rule (``weighpins/measure/devices.py``), and the devices report of each run gives the parameters. I_DSAT and lambda come from a line over V_DS from VDD/2 to VDD at V_GS = VDD, V_t from the tangent at the largest gm at V_DS = 50 mV, the overlaps from AC in cutoff, C_ox from C_gg at V_GS = VDD less the overlaps, and C_DB from the drain's charge over the swing less the gate-drain part of the same sweep (DR-13). The unit tests hold the parameters of nfet_01v8 and pfet_01v8 to hand values from the model card of the bin that the device uses, each at one point. C_ox must lie between eps_ox / toxe over the capacitance model's channel length L - 2 dlc and 10 % below it, because capmod 2 places the inversion charge below the oxide (the device sweep of ``weighpins run --sample`` at commit 1b44995 gave 6.765 fF/um^2 against 7.229 fF/um^2 for the NMOS, 6.4 % low, and 8.011 fF/um^2 against 8.490 fF/um^2 for the PMOS, 5.6 % low). C_GDO and C_GSO must lie within 15 % above the zero-bias overlap of the card (cgdo plus cf and the depleted part of cgdl), and C_DB within 3 % of the card's junction charge over the swing. I_DSAT is held to a direct operating point.

The formulas of the hand model are in ``weighpins/model/hand.py`` (Performance Characterization, sections Propagation Delay, Fall time analysis and Interconnect Delay), each held by a unit test to a hand calculation. ``weighpins/model/predict.py`` reads every transistor of a cell's own netlist and predicts each input pin's capacitance (overlap plus channel, Miller ignored) and each output's intrinsic load (2 C_GDO W + C_DB W). The kit's special_nfet_01v8 takes the nfet_01v8 parameters, and the report says so. The prediction is compared with the largest settled value of a held side state and with the shipped ``capacitance``, and a pin more than 25 % from either is a finding. For each own cell output, the first arc in its first sensitising state (``weighpins/cells/arcs.py``) is driven by a 10 ps ramp at 1, 2, 5, 10 and 20 fF (``weighpins/measure/parts.py``). The slope of the delay against C_ext over 0.69 is the measured R_eq and the intercept over the slope the measured intrinsic load, and a line with a point more than 3 % off is refused. The predicted R_eq, which the hand model forms for every output edge before any deck runs, solves the network of the devices that conduct in that state by nodal analysis, so series and parallel devices count alike (DR-12). The 90 % to 10 % and 10 % to 90 % times are compared with t_f and t_r of the hand model, and the predicted R_eq and intrinsic load are played back behind an ideal switch in ngspice against the transistor delay. Every part's error is a finding at 25 %. Note that the intercept includes the 10 ps input ramp (and a buffer's first stage), so the measured intrinsic load stands above the junction and overlap charge alone. The kit cells' outputs have predictions but no measured parts. The planted fault ``tests/faults/miller_factor.patch`` drops the factor of two on C_GDO in the intrinsic load, and the ``[[fault]]`` of ``signoff/own_cells.toml`` must see the intrinsic-load test fail, naming wp_inv_1 Y.

10 Verification
===============

``make test`` characterises the fixed CI sample (the pin capacitance of every kit and own cell by both methods, with AC sweeps of the side states that give the written values, the device sweeps, the own cells' output parts and their playback, the own cells' timing tables with their refinement and the timed paths, and one arc of each combinational kit cell, named in ``SAMPLE_ARCS`` of ``weighpins/common/cell_list.py``), runs the unit tests, runs ``signoff run`` on ``signoff/kit_cells.toml`` and ``signoff/own_cells.toml``, and prints ``signoff/pending`` and the counts. Signoff re-simulates every table on and between grid points, compares the kit cells' tables with the kit's (``reference``, median at most 25 % with plain netlists) and runs the benches ``pincap``, ``paths`` and ``fo4``. It fails when an accuracy gate stands on the pending list, when an arc left out of a library has no pending row, when the sample passes 150 ngspice starts or 16,000 transients, or when its second run starts ngspice. The unit tests read the sample's cache where they run a deck that the sample makes, and a test that starts ngspice on a deck whose result the sample's cache holds fails (``tests/conftest.py``). The planted fault ``tests/faults/supply_current.patch`` integrates i(VPWR) in place of the pin current and must fail both the capacitance median and the AC agreement. The rules for parts not built yet are given with their rows in ``signoff/pending``.

CI must end within 60 minutes on a machine of two cores. ``.ci/run`` was timed on clean clones with an empty HOME, pinned to two cores (``taskset -c 0,1``), at commit be2c7ff, before the CLK to Q tables, and at commit 4069094, with them. Both passed. The other six cores ran other work meanwhile: a cold ``make lib``, ``.ci/run`` with Python 3.13 and unit tests beside the first, and the constraint decks of a run on four workers beside the second. The parts are given in the table below, in seconds, from the times at which each part wrote its last file.

=====================================  =======  =======  ======================================================
part                                   be2c7ff  4069094  counts at 4069094
=====================================  =======  =======  ======================================================
set-up (venv and packages)             71       74
CI sample, cold, two workers           709      1,176    133 starts, 10,675 transients, 3,292 AC points,
                                                         2,109 worker-s (1,264 at be2c7ff)
unit tests                             241      305      1,356 tests (1,283 at be2c7ff)
second run of the sample               25       23       no ngspice start
signoff of both configurations         136      149      faults included
kit timing report, budget and gates    5        5
whole                                  1,188    1,731    within the 38-minute pool deadline and the 60 minutes
=====================================  =======  =======  ======================================================

The CLK to Q tables of sdfxtp_1 added 11 decks and 231 transients to the sample and 845 worker-s on two cores, 3.7 worker-s a point, against the 0.43 s a clocked transient that the budget of the clocked arcs was planned with. A point runs about 10 ns (the loading pulse, the data edge 2 ns ahead of the measured edge, and twenty times the reach after it) at the step that follows Q's own transition, a few picoseconds at light loads, and some points run twice. The unit tests passed their five minutes by 5 s in the second run.
