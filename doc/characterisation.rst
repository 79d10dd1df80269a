Characterisation
================

``mosize lib`` turns each drawn cell into a Liberty library per corner and one Verilog model file.
It simulates the netlist that ``signoff extract`` writes for the cell, which is the netlist that signoff's
arcs check simulates again, with the kit's models of the corner's process, its temperature and its supply.
VDD is the corner's vdd and VSS is 0 V. VDDAO and any other bias port take the value of the configuration's
``bias`` key, so a corner can hold VDDAO apart from VDD.
signoff/mosize.toml sets VDDAO to ``vddao``, a parameter of every locked corner.
It equals vdd at three corners and stays at 0.35 V at ss_0p3325V_m40C, where VDD is 0.3325 V after the header's drop,
so every PMOS body there sits 17.5 mV above its source.

We run it from the project's root after ``make extract``::

    mosize lib                                  every drawn cell of signoff/mosize.toml at each of its corners
    mosize lib --corners tt --cells nand2_1     one cell at every tt corner
    mosize lib --config signoff/kitref.toml     the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the kit's corners

Before it simulates anything, ``mosize lib`` refuses a netlist that does not match its sources.
Every device of the kit's MOS models in it must give w and l as numbers, since ngspice would otherwise take the model's default sizes without a word.
The netlist must also be no older than the cell's sizing.toml and CDL template under cells/, nor than the layout and schematic that the configuration names for it.
The error names the cell and the file and asks for ``make extract``, or for ``make cells`` when a configured layout or schematic is missing.
A redraw rewrites the layout and schematic of every cell it draws, and ``make extract`` then extracts again.

A whole run writes build/lib/NAME_CORNER.lib for each corner and, for signoff/mosize.toml, build/verilog/mosize.v.
``make lib`` copies them to lib/ and verilog/, which are committed, and signoff's rebuilt check holds the
committed files to the ones that ``make check`` builds afresh.
A run narrowed by ``--cells`` or ``--corners`` writes the same files under build/part/ instead, with a first line that names the cells and corners they hold.
It removes the files of an earlier partial run that it did not write again, and says so, so build/part/ holds one run.
build/lib and build/verilog keep the last whole run, which is what the rebuilt check and ``make lib`` read.
Cells that are not drawn yet are left out, and the command says so.
A cell with no signal port, such as tap_1 and fill_1, gets its area and supply pins only.
A cell whose outputs are constants, tiehl, gets one leakage operating point and no arcs.
A power switch, headsw_8, gets its pin's capacitance and one leakage state, as set out under Power switches.
An always-on cell, aobuf_2, is characterised as a logic cell whose pins swing to VDDAO, as set out under Always-on cells.

Limits for the block
--------------------

Each Liberty carries what Yosys, OpenSTA and OpenROAD need to judge a block of our cells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - attribute
     - value
   * - ``default_fanout_load``
     - 1, so that a timer's fan-out check counts every input pin once
   * - ``default_max_transition``
     - the largest slew of the library's tables at that corner, which also bounds the flops' constraint tables
   * - ``max_capacitance`` of each output
     - the largest load of that output's tables, 100 fF at every corner. A tie cell's outputs have no tables and take the library's largest load.
   * - ``related_power_pin`` of SAVE and NRESTORE, and of aobuf_2's A and X
     - VDDAO
   * - ``dont_use`` of aobuf_2
     - true

100 fF covers the block's locked port load of 50 fF and a tree of eight SAVE pins.
``liberty.limit_problems`` checks all five, and ``tests/test_liberty_limits.py`` runs it on the committed Liberty of every corner, with a planted gap for each attribute.

Measurement
-----------

Every table point is one transient in which the input rises and, half a period later, falls.
Many points share one ngspice process, which changes the point's parameters and resets between them.
Processes run ``--jobs`` at a time, each in its own folder under build/lib/run/, with one thread each.

.. list-table:: Definitions
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - delay
     - from the input's 50 % crossing to the output's 50 % crossing, in ns
   * - slew
     - output from 20 % to 80 % of the swing, in ns, with ``slew_derate_from_library`` of 1
   * - input ramp
     - a straight ramp from rail to rail that takes the table's slew divided by 0.6, so that its 20 % to 80 % time is the table's slew
   * - load
     - an ideal capacitor on the output, in pF
   * - half period
     - three times the settling time that three probe points predict for this slew and load, plus the ramp
   * - time step
     - a hundredth of the settling time, and at most a tenth of the output's 20 % to 80 % time that the same probes predict for this slew and load
   * - internal energy
     - the energy from VDD and VDDAO over the first 90 % of the half period, less the leakage power of its last 10 % over the same time, and less C V\ :sup:`2` of the load on a rising output, in pJ
   * - pin capacitance
     - the charge that the input's source delivers over the same window, less its own leakage, divided by VDD, at the grid's middle point, in pF
   * - leakage
     - a DC operating point for each input state, summing the power that every port takes in, the inputs' sources included, in nW
   * - cell_leakage_power
     - the mean over all input states, each taken as equally likely

At the slowest input slews the settling time is mostly the ramp, and a hundredth of it can be as long as the output's whole edge.
The slew that a measure reads between saved points then comes out high, so the step is also held to the output's edge.
The probes that find the grid and the settling times run before any edge is known, at a hundredth of their settling time.

The internal energy of a falling output is often negative.
While the input rises, the charge it puts on the PMOS gates returns through the PMOS sources into VDD, and VDD gives it back on the next rising output.
The pair of edges adds up to the cell's energy, and the arcs check compares that sum.

The inputs' gate current counts in leakage, as it does in signoff's arcs check, because at 1.2 V it is a large part of the leakage of a cell whose inputs are high.

Side states
-----------

An arc is taken at the slowest side state that its sense allows.
Where an input has more than one sensitising state of the other inputs, we simulate each at the grid's middle point and keep the one with the longest delay, once for the rising output and once for the falling output.
Inputs with both senses, as in xor2_1, get one timing group per sense with its ``when`` and ``sdf_cond``.
The pin capacitance is taken at the side state of the rising output.

Grids
-----

Our cells use one grid of seven slews by seven loads per corner, scaled to that corner.

- The unit load is the input capacitance of inv_1 at the corner, from a near step into 1 fF.
- Loads run in equal ratios from one unit load to sixteen unit loads or 100 fF, whichever is larger. Sixteen unit loads are 45 to 73 fF, so the top is 100 fF at every corner and the middle load is 4.7 to 6.0 unit loads.
- Slews run in equal ratios from the fastest output edge that any drawn logic cell makes into one unit load to the slowest that any makes into the top load, both driven by inv_1's own edge from the first step.
- Index values are rounded to four significant figures.

The grid does not depend on ``--cells``, since it is always found from every drawn logic cell.
Flip-flops and aobuf_2 take the grid of their corner and do not shape it, so a flop or an always-on cell that lands leaves the other cells' tables as they were.

The kit's cells at the kit's corners start from the kit's own grid, so that the reference check compares like with like.
signoff also checks a kit cell between grid points, so we simulate the midpoint of every step along each axis.
Where linear interpolation misses the simulation by more than 2.5 % and 1 ps, the midpoint joins the index, for up to three rounds.

Flip-flops
----------

dff_1 is a master-slave flop that stores D on the rising edge of CLK.
``logic.FLOPS`` names the clock and the data pin of each flop, and the function of its output names the state IQ.
The Liberty cell has an ``ff (IQ, IQN)`` group with ``next_state : "D"`` and ``clocked_on : "CLK"``.
CLK carries ``clock : true``, and Q has one ``rising_edge`` arc from CLK, ``non_unate``, with the function IQ.

.. list-table:: Definitions for flip-flops
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - CLK-to-Q delay and slew
     - from CLK's 50 % crossing to Q's 50 % crossing, and Q from 20 % to 80 %, on the corner's grid of CLK slews by Q loads, with D far from the edge
   * - D far from the edge
     - D turns once the falling CLK edge before has ended, and a settling time passes before the rising edge starts
   * - stored
     - Q lies past 50 % toward the new level at 1.1 times the far delay after the storing CLK edge's 50 % crossing, and ends within 10 % of its rail
   * - far delay
     - the CLK-to-Q table's entry at the same CLK slew into the middle load, for Q's edge toward the level stored
   * - setup
     - the shortest time from D's 50 % crossing to CLK's at which the new level of D is stored
   * - hold
     - the shortest time from CLK's 50 % crossing to D's turning away at which the level D had at the edge is stored
   * - high pulse width
     - the shortest time from CLK's rising to its falling 50 % crossing after which D, settled long before, is stored
   * - low pulse width
     - the shortest time from CLK's falling to its rising 50 % crossing after which the rising edge stores a D that turned while CLK was high, so the master must open and take D within it
   * - internal energy of Q
     - over the CLK edge that switches Q, as for logic cells, less C V\ :sup:`2` of the load on a rising Q, and so with the clock pin's own energy of that edge in it
   * - internal energy of CLK
     - over a rising and a falling CLK edge with D held at Q's level, so that Q does not move, with ``when`` !D&!Q and D&Q
   * - internal energy of D
     - over D turning while CLK is low, with ``when`` !CLK
   * - pin capacitance
     - as for logic cells, at the grid's middle slew, for CLK the mean of its two held states
   * - leakage
     - a DC operating point for each of the eight states of CLK, D and the stored Q, with ``when`` on the pins

The bound on the delay stands for a CLK-to-Q delay of at most 1.1 times the far delay, since Q moves one way unless the flop is disturbed.
A high pulse is judged by Q's delay from its rising edge and a low pulse by the delay from the rising edge that ends it.

Tables and energies
~~~~~~~~~~~~~~~~~~~

Each table point is one transient with three rising CLK edges.
The first stores 0, the second makes Q rise and the third makes Q fall.
D turns with the CLK slew, far from each edge, and each measured edge has a half period before CLK falls again, three settling times and the ramp as for logic cells.
A probe at three corners of the grid gives the settling times and Q's edges, which bound the step as for logic cells, and the rows of the table run as seven processes, one per CLK slew.

Seven more transients, one per grid slew into the middle load, give the energies of CLK and D.
Each stores 0, takes a falling and a rising CLK edge with D low, turns D high while CLK is low, stores it, and does the same with D high before D falls again.

Leakage needs two runs.
A transient walks through the eight states and prints every net of the netlist at the end of each.
A second run then takes one DC operating point per state, on its own copy of the cell, with ``.nodeset`` at those levels on every net that drives a gate.
A plain operating point cannot tell which level a latch holds, and at the end of a transient the nets between two off devices are still far from their DC levels.
In rdff_1 such a net set by ``.nodeset`` sent Newton far off, and the operating point fell back to gmin stepping and lost the stored level, so those nets start free.
The run stops when an operating point loses the stored level.

Setup, hold and pulse widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each limit comes from a bisection over the gap, once for each level stored.
A trial is one transient that first stores the other level, waits 1.5 settling times after each edge that leads up to the one tried, and judges Q at two times.
It has a time step of a fiftieth of the settling time, since it only asks on which side of 50 % Q lies.
Near its limit a trial can leave a node on the edge of regenerating, and ngspice may then give up with its step too small.
The trials of that kind then run once more at half the step, and a second such stop fails the command.
The brackets are

- setup and hold, from minus to plus half the sum of both ramps and 1.5 far delays, so that at one end D moves 1.5 delays after the CLK ramp has ended and at the other it has settled 1.5 delays before it begins,
- pulse widths, from zero to one ramp and three far delays.

A CLK pulse shorter than its ramps is the sum of a rising and a falling ramp, so it flattens out below the rail, as two drivers' edges superpose.

We first try both ends of every bracket.
The search stops with a ``CharacteriseError`` that names the cell, the corner, the arc and the bracket when the flop does not store at the widest gap, and when it stores even at the narrowest, since then the bracket does not hold the limit.
Six steps then halve the bracket, each step one ngspice process per kind of limit with every search of that kind in it.
The result is the shortest gap that passed, so it lies at most 1/64 of the bracket above the limit.
It is never a bracket end, and a flop that stores only in the last step below the widest gap stops the run too, since then the widest gap is no safe distance from the limit.
A pulse width is the longer of those that store 0 and 1.

The constraint tables are 2 by 2, D's slew by CLK's slew at the grid's fastest and slowest slew, and the pulse widths take the same two slews.
Rising D gives ``rise_constraint`` and falling D ``fall_constraint``, for ``setup_rising`` as for ``hold_rising``, and the high pulse is the ``rise_constraint`` of ``min_pulse_width``.
Two slews are enough here.
signoff's arcs check simulates each constraint at one point of its table, and the block is timed with one clock slew, that of its clock tree, so a timer reads the tables along D's slew only.
The limits depend on Q's load through the bound on the delay, and we take all of them into the grid's middle load.

Verilog
-------

verilog/mosize.v has one module per cell, with an ``assign`` from the Liberty function and a ``specify`` path for each arc.
Each path's rise and fall delay is the middle entry of the tt_0p35V_25C cell_rise and cell_fall tables, the fourth slew into the fourth load, rounded to three significant figures.

A flop's module stores D in a ``reg`` on ``posedge CLK`` and drives Q from it.
Its path ``(posedge CLK => (Q +: D))`` takes the middle entries in the same way.
``$setuphold`` for each edge of D and ``$width`` for each edge of CLK take the first entry of their tt_0p35V_25C tables, at the fastest slew of both pins.
``$setuphold`` carries a negative hold as it is, where ``$hold`` would need a clamp to zero.

Failures
--------

The command stops for a missing or unreadable netlist, an unknown corner or kit, a corner with no lib path, an ngspice error, a measure that finds no crossing, and a run past its time-out of 300 s.
It names the cell and the corner, and for the last three the point that the run was in.
A probe whose output does not settle in its window is run again with a window ten times longer, up to a fixed count of tries, and then fails.
For a flop it also stops when a search finds no limit in its bracket, as set out above.
Nothing is written for a corner that failed.

The output folders are made and written into once before the first simulation, so a folder that can't take the results stops the command with one line before any ngspice run.
Every file is written beside its place and moved over the older one, so a stopped run leaves each file whole.
An interrupt (Ctrl-C) ends the ngspice runs under way, drops the queued ones and stops with one line and exit status 130.
Nothing is written, and running the command again gives the same files as a run that was never stopped.
``--jobs`` takes 1 or more, and ``--cells`` and ``--corners`` take a list with no empty name.

Second computations
-------------------

``tests/test_library.py`` characterises inv_1 and nand2_1 from their schematics at tt_0p35V_25C and compares the Liberty with separate simulations of the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - figure
     - second computation
     - tolerance
   * - nand2_1 leakage, states !A&B and A&B
     - a DC operating point, two values more than 10 % apart
     - 2 %
   * - inv_1 rise and fall internal energy
     - a transient with both edges whose supply current we integrate less its settled leakage and the load's C V\ :sup:`2`
     - 5 %
   * - nand2_1 rise and fall capacitance of A
     - the integral of the input source's current over each edge
     - 3 %
   * - each specify delay
     - the middle entry of its table, for the committed files and for the test's own run
     - 0.6 %
   * - dff_1 setup and hold of rising and falling D
     - a sweep of the D edge on a timeline and waveforms of the test's own, read with wrdata, nine gaps across the bracket and seven more inside the step where the flop starts to fail, with the far delay taken at the widest gap
     - 1.5 steps of the bisection, 3/128 of the bracket
   * - headsw_8 rise and fall capacitance of SLEEP (``tests/test_header_library.py``)
     - the mean over SLEEP's swing of the small-signal capacitance, from an AC run at 1 MHz at 36 levels from VSS to VDDAO
     - 2 %

Three more second computations run on netlists from ``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - figure
     - second computation
     - tolerance
   * - inv_1 rise and fall delay at ss_0p3325V_m40C, grid middle (``tests/test_body_bias.py``)
     - our own bench with the same ramp and thresholds, once with VDDAO held at 0.35 V and once with VDDAO at VDD
     - 0.5 % with VDDAO held. With VDDAO at VDD the rising delay must be 1.03 to 1.15 times shorter and the falling one within 0.5 %.
   * - tiehl leakage at tt_0p35V_25C, ss_0p3325V_m40C and tt_1p20V_25C (``tests/test_tiehl.py``)
     - a DC operating point, the power that VDD and VDDAO deliver
     - 5 %
   * - cell_rise, cell_fall, rise_transition and fall_transition of every arc of every drawn cell at each corner, at the slowest slew into the two lightest loads (``tests/test_edgecheck.py``)
     - our own bench, ``mosizeloop/edgecheck.py``, with the same ramp, load, thresholds and supplies, and for a flop D far from the CLK edge. Its step starts at a tenth of the Liberty's output slew and halves until a halving moves no figure by more than 0.5 %.
     - 5 % or 2 ps

A characteriser that dropped the bias would write the delay with VDDAO at VDD, 1.065 times shorter on the
rising edge at that point, and the first test fails then. A swapped edge fails it too, since the body effect
slows only the rising output.

signoff's arcs check simulates each table at one grid point and at its sharp bends, which leaves the slowest slew at the lightest loads out, and there a coarse step shows most.
On the committed Liberty the bench's 224 figures lie between -0.75 % and +0.46 % off the Liberty's, in ``python3 -m mosizeloop.edgecheck --jobs 6`` at commit dd479d2.

The rise and fall capacitances of our cells differ by under 1 %, so the capacitance test catches a wrong factor but not a swapped edge.
The energy test does catch a swapped edge, since the two energies differ in sign.

``tests/test_sequential.py`` takes dff_1 at the committed tt_0p35V_25C grid's fastest D slew, its slowest CLK slew and its middle load.
That entry lies off the diagonal of the 2 by 2 tables, so exchanged axes would show.
Both methods stop at the shortest passing gap on the same lattice of 1/64 of the bracket, so they agree within one step, and the tolerance adds half a step for the different time steps.
There the limits of rising and falling D lie more than two tolerances apart, for setup and for hold, so a swapped edge fails the test.

The run behind the committed files
----------------------------------

lib/ and verilog/ come from ``mosize lib --jobs 2`` on 2026-12-21, run once each table point's step was also
held to its output edge, with the characteriser of commit 876f7c7.
signoff's rebuilt check holds them to the files that ``make check`` builds afresh, within 1 % or 0.5 ps.
The table below is from that rebuild in ``.ci/run`` on a clean clone of commit 9165bff, pinned to two cores with
``taskset -c 0,1``.
It started 400 ngspice processes and took 419 s of wall time.
The wall time of a cell includes the time its runs waited for a core, and the grid rows are the runs that found each corner's grid.
dff_1 has one run more at ss_0p35V_m40C, where a low pulse trial ran again at half the step.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - ngspice runs
     - points
     - wall (s)
   * - grid
     - tt_0p35V_25C
     - 5
     - 10
     - 1.2
   * - inv_1
     - tt_0p35V_25C
     - 3
     - 54
     - 31.9
   * - buf_2
     - tt_0p35V_25C
     - 3
     - 54
     - 32.2
   * - aobuf_2
     - tt_0p35V_25C
     - 3
     - 54
     - 35.8
   * - nand2_1
     - tt_0p35V_25C
     - 4
     - 108
     - 37.2
   * - dff_1
     - tt_0p35V_25C
     - 39
     - 260
     - 383.9
   * - rdff_1
     - tt_0p35V_25C
     - 40
     - 261
     - 389.0
   * - headsw_8
     - tt_0p35V_25C
     - 1
     - 2
     - 5.3
   * - tiehl
     - tt_0p35V_25C
     - 1
     - 1
     - 0.4
   * - grid
     - ss_0p35V_m40C
     - 7
     - 12
     - 32.5
   * - inv_1
     - ss_0p35V_m40C
     - 3
     - 54
     - 141.5
   * - buf_2
     - ss_0p35V_m40C
     - 3
     - 54
     - 148.1
   * - aobuf_2
     - ss_0p35V_m40C
     - 3
     - 54
     - 149.4
   * - nand2_1
     - ss_0p35V_m40C
     - 4
     - 108
     - 151.9
   * - dff_1
     - ss_0p35V_m40C
     - 40
     - 264
     - 419.0
   * - rdff_1
     - ss_0p35V_m40C
     - 40
     - 261
     - 413.2
   * - headsw_8
     - ss_0p35V_m40C
     - 1
     - 2
     - 112.7
   * - tiehl
     - ss_0p35V_m40C
     - 1
     - 1
     - 0.4
   * - grid
     - tt_1p20V_25C
     - 4
     - 9
     - 0.9
   * - inv_1
     - tt_1p20V_25C
     - 3
     - 54
     - 6.7
   * - buf_2
     - tt_1p20V_25C
     - 3
     - 54
     - 9.5
   * - aobuf_2
     - tt_1p20V_25C
     - 3
     - 54
     - 10.7
   * - nand2_1
     - tt_1p20V_25C
     - 4
     - 108
     - 12.9
   * - dff_1
     - tt_1p20V_25C
     - 39
     - 260
     - 370.2
   * - rdff_1
     - tt_1p20V_25C
     - 40
     - 261
     - 381.2
   * - headsw_8
     - tt_1p20V_25C
     - 1
     - 2
     - 2.1
   * - tiehl
     - tt_1p20V_25C
     - 1
     - 1
     - 0.3
   * - grid
     - ss_0p3325V_m40C
     - 7
     - 12
     - 111.5
   * - inv_1
     - ss_0p3325V_m40C
     - 3
     - 54
     - 200.1
   * - buf_2
     - ss_0p3325V_m40C
     - 3
     - 54
     - 207.4
   * - aobuf_2
     - ss_0p3325V_m40C
     - 3
     - 54
     - 208.6
   * - nand2_1
     - ss_0p3325V_m40C
     - 4
     - 108
     - 210.9
   * - dff_1
     - ss_0p3325V_m40C
     - 39
     - 260
     - 414.9
   * - rdff_1
     - ss_0p3325V_m40C
     - 40
     - 261
     - 418.4
   * - headsw_8
     - ss_0p3325V_m40C
     - 1
     - 2
     - 138.1
   * - tiehl
     - ss_0p3325V_m40C
     - 1
     - 1
     - 0.4

The same command with ``--config signoff/kitref.toml`` took 35 s on the same two cores, with 50 ngspice processes.
sg13g2_inv_1 took 269 points a corner and sg13g2_nand2_1 538, of which the midpoints that decide where the kit's grid needs more points are the larger part.

Against the kit's own Liberty
-----------------------------

``signoff run signoff/kitref.toml`` in ``make check`` on a clean clone on 2026-12-20 compared our tables of sg13g2_inv_1 and sg13g2_nand2_1 with the kit's.
The median error of delays and slews was 4.54 % at typ_1p20V_25C and 3.53 % at slow_1p08V_125C, against the specification's 10 %, each over 1080 entries.
The error is not spread evenly.
Into the heaviest loads our slews are up to 19 % faster than the kit's, and at the slow slews into light loads our delays are up to 22 % slower.
Many of the largest errors stand at the loads we add at the light end, where the reference interpolates the kit's coarser table.
We have not found what else the kit's characterisation did differently, and we tuned nothing to the kit's tables.

Tied pins
~~~~~~~~~

rdff_1 has two pins that stay at one level in normal operation, SAVE low and NRESTORE high.
``logic.FLOPS`` lists them as tied, and signoff's configuration gives the cell ``legal = "NRESTORE & !SAVE"``.

- Every deck holds them at their levels, so every table, limit, energy and leakage state is taken in normal operation.
- The clock-to-Q arc, its internal power, setup, hold and pulse width carry ``when : "NRESTORE&!SAVE"`` and the same ``sdf_cond``, and every leakage state and internal energy of CLK and D adds the condition to its own ``when``.
- One more transient at the grid's middle slew and load moves each tied pin away from its level and back, with CLK and D low, and gives its rising and falling capacitance as the charge drawn from its source over its swing.
- A tied pin swings to the supply of the logic that drives it, ``tied_supply`` in ``logic.FLOPS``. For rdff_1 that is VDDAO, since always-on logic drives SAVE and NRESTORE, and the Liberty gives both pins ``related_power_pin : VDDAO``.
- The tied pins have no arc and no internal energy of their own.

The Verilog model of such a flop guards its path and its checks with ``enabled``, the same condition.
A retention flop also names its save pin and its restore pin, and its model has a balloon register.
SAVE high copies the state into it, and NRESTORE low copies it back into the state.
A rising CLK edge stores D only while NRESTORE is high, as the cell's slave gate is then off.

Power switches
~~~~~~~~~~~~~~

headsw_8 connects the switched VDD to VDDAO while SLEEP is low, and has no logic output.
``logic.SWITCHES`` names its pin, the supply it switches from and the switched rail, and the netlist must have SLEEP as its one signal port besides VDD, VDDAO and VSS.
signoff's configuration lets a bench stand in for its logic and arcs, so no signoff check simulates its Liberty figures again.

- SLEEP's capacitance is the charge that its source delivers over each edge, less the gate's steady current, divided by the swing, at the grid's middle slew, as for the other inputs. SLEEP swings from VSS to VDDAO, since always-on logic drives it.
- During the edges a source holds VDD at the corner's vdd, as the domain's capacitance would. The window is ten ramps, and it is run again ten times longer while the charge over its first half differs by more than 1 % from that over all of it.
- The leakage is one DC operating point of the off switch, SLEEP at VDDAO and VDD at VSS, as in a sleeping domain. It sums the power that VDDAO and SLEEP's source deliver.

The Liberty cell is a coarse-grain switch, and OpenSTA and Yosys read it without a warning.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - attributes
   * - cell
     - ``switch_cell_type : coarse_grain``, ``dont_use`` and ``dont_touch``, so that synthesis never places it
   * - ``pg_pin (VDDAO)``
     - ``pg_type : primary_power``
   * - ``pg_pin (VDD)``
     - ``pg_type : internal_power``, ``direction : output``, ``switch_function : "SLEEP"``, ``pg_function : "VDDAO"``
   * - ``pg_pin (VSS)``
     - ``pg_type : primary_ground``
   * - ``pin (SLEEP)``
     - ``switch_pin : true``, ``related_power_pin : VDDAO``, and the capacitances
   * - ``leakage_power``
     - ``when : "SLEEP"``, equal to ``cell_leakage_power``

Its Verilog module has the input SLEEP alone and no body.

Always-on cells
~~~~~~~~~~~~~~~

aobuf_2 is buf_2 with its PMOS sources on VDDAO, so that it keeps driving while the switched VDD is off.
``logic.ALWAYS_ON`` names it with its rail, and ``logic.pin_supply`` gives the rail of every signal pin of every cell, VDDAO for aobuf_2's A and X as for rdff_1's SAVE and NRESTORE and headsw_8's SLEEP.
The characteriser takes each pin at its own rail.

- An input rises to its rail, and a delay runs from its middle to the middle of the output's rail. Slews run from 20 % to 80 % of the output's rail.
- The pin capacitance is the charge over the input's swing, and a rising output gives up C V\ :sup:`2` of its own swing.
- Leakage holds each input at VSS or at its rail.

These are the levels at which signoff's arcs check drives and judges a pin whose ``related_power_pin`` is VDDAO.
They differ from VDD only at ss_0p3325V_m40C, where VDDAO lies 17.5 mV above VDD.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - attributes
   * - cell
     - ``always_on : true`` and ``dont_use : true``, so that synthesis never places it on logic. It has no ``dont_touch``, since the flow places it in the trees itself and sets ``dont_touch`` on the trees' nets.
   * - ``pg_pin (VDDAO)``
     - ``pg_type : backup_power``, the rail that the cell runs on while VDD is off
   * - ``pg_pin (VDD)``
     - ``pg_type : primary_power``, the switched rail, which passes through the cell and reaches no device
   * - ``pin (A)`` and ``pin (X)``
     - ``related_power_pin : VDDAO``

OpenSTA and Yosys read it without a warning, and its timing arcs and function are those of buf_2, so OpenROAD can time the trees.
The LEF gives A and X ``SUPPLYSENSITIVITY VDDAO``, as it does for every pin that ``logic.pin_supply`` puts on VDDAO.
