Design review table
===================

This table follows each finding of the plan's design review ("Design review of the mosizeloop plan") to the fix we keep and the test or run that covers it.
A row says "open" where the part it needs is not built yet.
Open parts fail in ``signoff run signoff/mosize.toml`` and stand in signoff/pending until they are built.

What is built now:

- the row template
- PCells and layouts of inv_1, nand2_1, buf_2, dff_1, rdff_1, tiehl, headsw_8, tap_1 and fill_1
- their schematics in build/cdl/, written by ``make cells`` from each cell's CDL template and, for the sized cells, its sizing.toml
- the DC benches for signoff, and the DC sweep of our own that chose the starting sizes
- the characteriser mosize lib, with setup, hold and pulse width for the flip-flop, the Liberty and Verilog views of the drawn cells at four corners including ss_0p3325V_m40C, and the kit reference configuration signoff/kitref.toml
- the sizing sweep of dff_1 and its hold and sleep benches
- rdff_1's retention bench, its sleep benches and its balloon-cut faults
- the header headsw_8, its finger sweep, its bench, its contact faults and ``make rows``, which stands in for signoff's drc and abutment of the two-row cell
- the always-on buffer aobuf_2
- the ALU's RTL, its bench, its syntheses on our cells and on the kit's, its constraints, and its simulations of the synthesised netlist in Icarus (doc/block.rst)

The sweep, pick, qcrit and the ALU's place and route are open.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - DR-1
     - serious
     - One rdff_1 behind one headsw_8 never collapses in sleep, because the header's off current holds VDD near VDDAO, so a flop without a balloon keeps its value and the retention row cannot catch a cut balloon.
     - Sleep benches pull VDD to VSS through a fixture switch, print vdd_sleep_pct (at most 10), sleep long against the balloon's leakage time constant, clock the complement in before restore, run both stored values and a control with SAVE low that must lose one. Header fingers use long L.
     - the retention row with vdd_sleep_pct and the control runs, the fault entry that cuts the balloon's inner node, and the header sweep in data/headersize/headsw_8.csv
     - Built for rdff_1. benches/retention.sp runs in ``signoff run signoff/mosize.toml`` as rdff_1_retention, rdff_1_sleep_collapse and rdff_1_retention_control on the extracted netlist at every corner at -40, 25 and 85 C, and the same run plants tests/faults/balloon_cut_both.patch. held was 0 in eight of the eleven runs that finished, but ngspice does not finish the run at tt_1p20V_25C and -40 C, so the fault is not caught and stands in signoff/pending (doc/rdff_1.rst). Built for the header. ``python -m mosizeloop.headersize headsw_8`` chose L 0.30 um over L 0.13 um, which carries a fifth of the on current at ss_0p3325V_m40C and -40 C, and whose on/off ratio at tt_0p35V_25C and 85 C falls under 1000 (doc/headsw_8.rst).
   * - DR-2
     - serious
     - Sizes picked at tt alone leave each stage several times too slow at ss, -40 C, 0.35 V, so the ALU misses its 31.25 us period while tt shows margin, and the flip-flops had no sizing bench.
     - The sweep runs tt and ss and the delay objective is the worst of both. pick rejects a candidate whose FO3 delay at ss_0p35V_m40C exceeds the stage budget. Flip-flop benches for clock-to-Q, setup and hold, with the clock inverter's strength and the clocked inverters' L free. OpenSTA times the routed ALU on the ss Liberty and Icarus runs with ss SDF.
     - sweep rows at ss and the block's setup slack at ss_0p35V_m40C
     - open
   * - DR-3
     - serious
     - pdngen drops every one-row headsw_8 with only a warning (PDN-0223), so the block is built with no header.
     - headsw_8 is two rows high on mosize_site_double, the floorplan adds those rows, and the flow stops unless the header count is the expected one.
     - the header count check in the block flow and signoff's routed check that headsw_8 is used
     - Partly built. headsw_8 is drawn two rows high on mosize_site_double, and its LEF names that site (``tests/test_header_layout.py``). The floorplan and the header count check wait for the block.
   * - DR-4
     - serious
     - With no via on the VDD edges each row pair's switched rail is a separate piece while the DEF has one VDD net, and pdngen's default VDD stripes short to the VDDAO rail through their via stacks.
     - The mesh carries VDDAO and VSS only. The two-row header's VDD pin joins the rails above and below it, so each header column joins every VDD edge into one net.
     - signoff routed LVS
     - open
   * - DR-5
     - serious
     - With only the central cells OpenROAD finds no buffer for port buffering, repair and clock-tree synthesis (RSZ-0022), so the first block is never built.
     - buf_2 is drawn with the central cells.
     - the first ``make block``
     - Partly built. buf_2 is drawn with inv_1 and nand2_1, and the first ``make block`` is open.
   * - DR-6
     - serious
     - A buf_2 on the switched rail driving SLEEP falls with VDD and turns the headers back on, so the domain does not sleep.
     - SLEEP, SAVE and NRESTORE are dont_touch in Yosys and OpenROAD. A block test checks that every headsw_8 SLEEP pin and every rdff_1 SAVE and NRESTORE pin is driven straight from its port, and a patch that inserts a buffer must fail it. Their exemption from the fan-out limit is written down.
     - the block's direct-drive test and its fault entry
     - open
   * - DR-7
     - serious
     - When pick --apply changes sizing.toml, a schematic kept apart from the sizing keeps the old widths, so LVS fails and extraction writes no netlist.
     - ``make cells`` writes build/cdl/CELL.cdl from the CDL template and sizing.toml, and signoff reads that schematic.
     - signoff lvs on every cell, run by ``make check`` after ``make cells``
     - Built for inv_1, nand2_1, buf_2, tap_1 and fill_1. The other cells are open, and the run after a pick waits for pick.
   * - DR-8
     - serious
     - CI cannot rebuild sizing.toml, because the full sweep takes far longer than CI allows and a capped sweep picks another point, and characterisation ran longer than its budget.
     - results.csv and front.csv are committed under data/sweep/. CI reruns pick, which must reproduce sizing.toml, and re-simulates the chosen point and its two neighbours. Constraint tables are 2 by 2 with 6 bisection steps. Each CI stage prints its wall time.
     - the pick rerun in ``make check`` and the stage times in the CI log
     - Partly built. ``make check`` and .ci/run print each stage's wall time, and the committed tables and the pick rerun are open.
   * - DR-9
     - serious
     - signoff's logic check drives NRESTORE low, where Q takes the balloon's value and the restore inverter can fight the slave's input gate, and a clock-to-Q arc with no when cannot be simulated.
     - Restore dominates, since NRESTORE low turns off the slave's input gate and its feedback. rdff_1 has legal = "NRESTORE & !SAVE" with the same when on its arcs. Save and restore are proven by the retention row, and the vectors left out are listed in the datasheet.
     - signoff logic and arcs on rdff_1, and the retention row
     - Built. ``signoff run signoff/mosize.toml`` runs logic, liberty and arcs on rdff_1 under its legal condition at the three corners, and the retention rows as for DR-1. doc/rdff_1.rst lists the vectors that the logic check leaves out.
   * - DR-10
     - serious
     - A ring of five buf_2 is a latch that never oscillates and a buffer's transfer curve has no slope -1 point, so every buf_2 row is blank and pick writes no sizing. xor2_1 fails the same way with its side input at 0.
     - A non-inverting ring is closed by one inv_1 whose delay is subtracted, and its noise margins are taken at slope +1. xor2_1's side input is at 1. A bench that does not settle marks the row failed with its reason, and pick and the front script reject blank rows, with a case in tests/cases.
     - the sweep of buf_2 and the pick test case, and for the DC part tests/test_dc_benches.py
     - Partly built. dc_buf_2 takes the noise margins at slope +1, and a curve with no unity-slope point prints no figure, so signoff voids the run. The rings, pick and its test case are open.
   * - DR-11
     - moderate
     - A header at L 0.13 carries too little current at ss, -40 C, 0.35 V, each small drop costs a large factor in delay, and the first on-resistance limit had no budget behind it.
     - Header L and width come from the sweep. The on-resistance row at ss_0p35V_m40C is fixed from the block's measured peak current per header and a drop of 5 % of VDDAO, and checked once in an ngspice run of the extracted domain. The rows stand in signoff/pending until then.
     - the header sweep, and the header's rows once the block exists
     - Partly built. The sweep chose W 1.4 um and L 0.30 um, 27.4 nA at the 5 % drop at ss_0p3325V_m40C and -40 C, against 5.5 nA at L 0.13 um. The rows for the absolute on-resistance and the wake time stand in signoff/pending until the block measures its peak current per header.
   * - DR-12
     - moderate
     - A wide header finger has two or more contacts per strip, so deleting one contact leaves LVS matching and the on-resistance nearly unchanged, and the fault goes uncaught.
     - The patch removes every contact of the outer strip that serves one finger only, and the fault entry names that strip. The on-resistance limit lies between R(8) and R(7).
     - the faults header_contact_lvs and header_contact_on_resistance, and ``tests/test_header_layout.py``, which applies the first patch to a copy and counts the contacts left
     - Built. At W 1.4 um every strip carries four contacts, and at 0.64 um two (``tests/test_header_layout.py``). ``signoff run signoff/mosize.toml`` plants both patches, header_contact_lvs against lvs:headsw_8 and header_contact_on_resistance against spec:headsw_8_ron_ratio, where the intact cell reads at most 1.025 and seven fingers 8/7 of that.
   * - DR-13
     - moderate
     - qcrit on a latch that is transparent, such as dff_1's master with CLK low, cannot flip the node, so the bisection has no bracket and reports its ceiling, and a short judging window reads a node that is still regenerating.
     - Each latch is struck only while it holds. The bracket is checked first and a node that does not flip is reported as "> Qmax", outside the minimum. The state is judged after 20 FO3 delays of the corner. A test case has a node that never flips.
     - qcrit tests on cases in tests/cases
     - open
   * - DR-14
     - moderate
     - The thesis ALU has no constant, so no tiehl is placed and signoff's routed check fails on tiehl.
     - The block has a constant revision output mapped to tiehl.
     - signoff's routed check that tiehl is used
     - Partly built. tiehl is drawn and signed off as a cell (doc/tiehl.rst), and the block that uses it is open.

Second review
-------------

A second review of the plan raised three more cases.
We keep a rule for each, listed below with the signoff/pending key under which it stands.
We simulated R2-1 on dff_1 with its sleep bench (doc/dff_1.rst). With D at VDDAO, CLK low and VDD collapsed, ``python3 -m pytest -s tests/test_dff_benches.py`` printed 0.00067 nA drawn from D at tt_0p35V_25C and 25 C, and 65 nA for a copy of the schematic whose D goes straight to the master's transmission gate, the case of the review.
On rdff_1 the same bench gave 0.00067 nA on the schematic in ``python3 -m pytest -s tests/test_rdff_benches.py``, and at most 0.106 nA on the extracted netlist over the nine runs of ``signoff run signoff/mosize.toml``.
For R2-3 we simulated the synthesised ALU in Icarus through save, sleep with every flip-flop's state made random, and restore (``python3 block/sim/icarus.py --sleep``, doc/block.rst). It passed on our netlist and failed at the first edge after restore on a copy whose A, B and OP are plain registers (``tests/test_block_sleep.py``).
For R2-2 we ran the shortest simulation that shows it, an FO3 chain of inv_1 at its starting sizes at ss, -40 C, once at 0.35 V and once at 0.3325 V (``python3 -m pytest -s tests/test_review_cases.py``).
Both edges slowed 1.90 times, tphl from 715 ns to 1361 ns and tplh from 851 ns to 1615 ns.
The case holds. The rising edge slows as the review estimated, and the falling edge slows as much, since the NMOS is below threshold too.
The subthreshold law with a slope factor of 1.3 gives 1.86 times, and the test holds the ratio between 1.5 and 2.3.

.. list-table::
   :header-rows: 1
   :widths: 7 33 30 10 20

   * - id
     - case
     - rule the part keeps
     - state
     - pending key
   * - R2-1
     - In sleep, always-on logic may hold D at VDDAO while VDD, CLK and the inverted clock sit near 0. D enters dff_1 and rdff_1 straight through a transmission gate, whose PMOS then conducts and pulls the master node high. The PMOS of the master's feedback inverter conduct from that node onto the switched VDD, so a high D lifts the collapsed rail and feeds the domain's leakage around the headers. The retention bench does not show it, because its fixture switch holds VDD low.
     - dff_1 and rdff_1 put an inverter between D and the master's transmission gate, with the polarity corrected inside the cell. A sleep bench holds D high and limits the current drawn from D.
     - Built in dff_1 and rdff_1. Their sleep benches benches/sleep_dff_1.sp and benches/sleep_rdff_1.sp run in ``signoff run signoff/mosize.toml`` as the rows dff_1_sleep_d_current, dff_1_sleep_collapse, rdff_1_sleep_d_current and rdff_1_sleep_d_collapse, on the extracted netlist at every corner at -40, 25 and 85 C (doc/dff_1.rst, doc/rdff_1.rst).
     - none, ``review:dff:d_input_sleep_path`` left the list when both benches passed
   * - R2-2
     - The headers may drop VDD by 5 % of VDDAO, 17.5 mV at 0.35 V. The block is timed on a Liberty characterised at the full 0.35 V, and pick's budget of about 1.2 us a stage rests on the same supply. At ss, -40 C the PMOS current changes by a factor of e for about 28 mV, so the full drop slows rising edges by about 1.9 times (e to the 17.5/28) and a quarter of it by about 17 %.
     - We characterise one more Liberty at ss, -40 C and 0.3325 V. The block's setup check and pick's delay limit use it.
     - Partly built. lib/mosize_ss_0p3325V_m40C.lib is committed and signed off with the other corners, and the block's setup check and pick are open.
     - ``review:block:header_drop_timing``
   * - R2-3
     - Only R maps to rdff_1. A, B and Op map to dff_1 and lose their values in sleep, so the first clock edge after restore loads R from arbitrary A, B and Op, and the kept result is gone after one edge.
     - A, B and Op map to rdff_1 as well. A block simulation lets the unretained state go unknown in sleep and checks R on the first edges after restore.
     - Built on the synthesised netlist. A, B, OP and R are rdff_1 instances in block/rtl/alu.v. The bench's retention runs check R after restore and on the first edge after it with the cells' models, and the sleep run of block/sim puts random values into every flip-flop's state in sleep. tests/faults/alu_retain_r_only.patch, which retains R alone, fails the sleep run. The routed netlist is not simulated yet.
     - ``review:block:first_edge_after_restore``

Third review
------------

A third review, the section "Review of the turn-2 changes" of "Design review of the mosizeloop plan", worked cases through the plan's later changes, which took in the second review's cases, the kit reference for the characteriser and two patches per fault.
Its figures are hand calculations from the device table, and R3-6 comes from a probe of pdngen on the five drawn cells.
We keep a fix for each finding, listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - R3-1
     - serious
     - Only a configuration of kind models has a reference check, and signoff/mosize.limits.toml is of kind cells. The kit's cells cannot be listed in signoff/mosize.toml, because the original check fails on them. With no second configuration, a characteriser whose tables are 30 % off the kit's would still sign off.
     - signoff/kitref.toml is of kind models and includes the locked signoff/kitref.limits.toml. It lists sg13g2_inv_1 and sg13g2_nand2_1 with parasitics "c", and ``make check`` runs it whole.
     - ``signoff run signoff/kitref.toml`` in ``make check``
     - Built for sg13g2_inv_1 and sg13g2_nand2_1. sg13g2_dfrbp_1 joins the list later.
   * - R3-2
     - serious
     - The sweep's only slow row is ss_0p35V_m40C at 0.35 V, while the stage budget of about 1.2 us has to hold at 0.3325 V. An inverter stage of 0.8 us at 0.35 V takes about 1.44 us at 0.3325 V, so 26 stage delays need 37.4 us against the 31.25 us period and ``make block`` fails on a sizing that pick committed. A zero flag taken from R's next value would add three more levels of logic.
     - The sweep adds a row at ss, -40 C with VDD at 0.3325 V and VDDAO at 0.35 V. pick judges the stage budget on that row and fails when the row is missing. Z registers whether R is zero one edge after R.
     - a pick case that passes at 0.35 V and fails at 0.3325 V, and the block's setup check
     - Partly built. Z registers whether R is zero one edge after R (block/rtl/alu.v), so its path starts at R's flip-flops. ``make block`` synthesises the ALU on the Liberty at ss_0p3325V_m40C, and ``signoff run signoff/alu.toml --early build/alu/synth.v`` holds its clock, port budgets, drivers and loads at that corner with the other two. The synthesised netlist already fails setup at ss_0p3325V_m40C at 31.25 us while it passes at ss_0p35V_m40C, so the block misses 32 kHz at that corner before routing (doc/block.rst, section Sign-off). The pick case waits for pick.
   * - R3-3
     - serious
     - The 0.3325 V corner, the kit's cells at two corners and the added fault entries bring 12 to 18 more cell-corners at about 25 s each, and a second signoff run besides, so the 60-minute CI budget loses its margin.
     - Each new stage gets a row in the CI time budget, measured on 2 cores by the change that adds it. The comparison with the kit's cells at 0.35 V runs outside CI.
     - the 2-core wall times reported with each change that adds a stage
     - In force. Each stage is measured on 2 cores when it lands.
   * - R3-4
     - moderate
     - In the block VDDAO and the N-wells stay at 0.35 V while VDD sags to 0.3325 V, so every PMOS body sits 17.5 mV above its source and rising edges slow by about 1.28 times. A 0.3325 V Liberty characterised with VDDAO at VDD is up to 28 % optimistic, and arcs never re-simulates a corner that is not signed off.
     - The 0.3325 V corner is a signed-off corner of signoff/mosize.toml that holds VDDAO at 0.35 V through signoff's bias key. The sweep's 0.3325 V row uses the same bias.
     - signoff arcs at the 0.3325 V corner, ``tests/test_body_bias.py``, and the block's setup check on that Liberty
     - Built for the cells. ss_0p3325V_m40C is a signed-off corner with VDDAO at 0.35 V. At the middle point of its grid ``python3 -m pytest -s tests/test_body_bias.py`` printed inv_1's rising delay as 2428 ns in the Liberty, 2430 ns in our own bench with VDDAO held and 2281 ns with VDDAO at VDD. The body effect alone slows the rising edge 1.065 times, not the 1.28 that the review estimated, and leaves the falling edge as it is. Against VDD at the full 0.35 V the same bench gave 1751 ns, so the Liberty at 0.3325 V is 1.39 times slower on the rising edge. The block is synthesised on this Liberty, which signoff/alu.toml gives its slow corner, and its setup check waits for the routed block.
   * - R3-5
     - moderate
     - A Verilog model of rdff_1 taken from a plain ff Liberty has a single state register. If it is treated as unretained, R is random after every restore, and if it is treated as retained, R survives even when SAVE was never pulsed. With legal = "NRESTORE & !SAVE" the logic check never drives save or restore, so nothing ties the model's retention to the transistors.
     - The model has its own balloon register, written while SAVE is high and copied into the slave while NRESTORE is low. A test runs the retention sequence on the model in Icarus and on the extracted cell in ngspice and compares Q.
     - the retention comparison of the model and the extracted rdff_1
     - Built. ``python3 -m pytest tests/test_rdff_benches.py`` runs the retention bench's sequence on the model in Icarus and on a freshly extracted rdff_1 in ngspice at tt_0p35V_25C and compares Q at each of the bench's twelve readings (doc/rdff_1.rst).
   * - R3-6
     - serious
     - pdngen cannot draw our template. With Metal1 and Metal2 followpins for VDDAO and VSS it drew both nets on both layers, so a Metal1 VDDAO rail with Via1 on each switched VDD rail shorted VDD to VDDAO, and a 1.08 um Metal2 VSS rail left two Metal2 spacing violations after routing. In power-switch mode it meshed the switched VDD with via stacks through the VDDAO rail and drew nothing for VDDAO. Its double rows start on a VSS edge unless the first row is flipped, so a header with VDD at both edges lands on VSS.
     - The block's grid comes from the flow's own power script. The floorplan is made with ``-flip_sites mosize_site``, headsw_8 stands in columns under the VDDAO stripes on the double rows, and Metal4 stripes carry VDDAO and VSS. Via stacks stand only where a stripe crosses a rail of its own net, the switched VDD gets no stripe and no via, and SLEEP is wired as a star.
     - the block's routed LVS and DRC, and the flow's header count check
     - Open until the block is built.

Fourth review
-------------

The section "Review of the turn-3 changes" of "Design review of the mosizeloop plan" took in the block's locked specification, the 0.3325 V corner with vddao on every corner, the two locked header rows and the flow's own power script.
By that section, R4-1 to R4-5 are hand calculations from the Liberty, the LEF and signoff's help.
P-1 to P-3 come from probes of the landed views in Yosys, OpenSTA, Icarus and OpenROAD.
We keep the fix of each, listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - R4-1
     - serious
     - signoff holds the clock-pin slew of a register to 150 ps at the typical corner, which is tt_0p35V_25C for the block, where buf_2's rising output takes 4.1 to 28 ns. No clock tree of our cells can pass.
     - The block's specification sets ``timing.slower_variant`` with a scale of 200 and its reason, since our inverter's FO3 delay at tt_0p35V_25C is 240 to 280 times the kit's at typ_1p20V_25C.
     - the clocks items of the block's signoff run
     - Open until the block is built. The scale stands in the locked block specification.
   * - R4-2
     - serious
     - The load axis stopped at sixteen inv_1 inputs, 48 fF at tt_0p35V_25C, so max_capacitance lay under the block's 50 fF port load and under a tree of eight SAVE pins, and the port buffers and such a tree fail signoff's electrical check.
     - The load axis reaches at least 100 fF at every corner, and max_capacitance is the largest load of each output's tables. Trees and clock clusters are sized from the slow Liberty's max_capacitance with at most eight pins, and SLEEP goes through a tree.
     - ``tests/test_liberty_limits.py`` on the committed Liberty, and the electrical items of the block's run
     - Built for the Liberty at all four corners. The trees wait for the block.
   * - R4-3
     - serious
     - The only Via1 landing of CLK on dff_1 and rdff_1 was on the top track at y = 2.52 um, so its Metal2 pad ended 0.20 um under the VDDAO rail where 0.21 um is needed, and no flop clock pin had a legal access point. A VSS via stack's Metal2 pad lay 0.205 um from the flops' jumpers.
     - Inside a cell every Metal2 shape, landing pads included, stays between 0.31 and 2.61 um, and every signal pin has a landing whose pad meets both bounds.
     - ``tests/test_template.py``, whose jumper and landing checks run on every drawn cell and fail 1 nm past either bound
     - Built for every drawn cell. The flops' jumpers start at 0.31 um, and CLK lands at y = 2.10 um on dff_1 and rdff_1 (doc/template.rst).
   * - R4-4
     - serious
     - pick's stage budget of 1.2 us leaves 4.85 us for clock-to-Q and setup, but rdff_1 needs about 8.4 us at 0.3325 V, and signoff adds a 5 % late derate and 312.5 ns of setup uncertainty, so a path of 22 stages arrives at about 36.9 us against 31.25 us.
     - pick computes the budget from the locked period and uncertainty, the 5 % derate and the chosen flop's clock-to-Q and setup at ss_0p3325V_m40C, with a case just past it.
     - a pick case in tests/cases
     - Open until the sweep and pick are written. The Liberty at ss_0p3325V_m40C that the budget reads is committed.
   * - R4-5
     - serious
     - Below threshold a header's conductance follows its current, so a header sized for a 5 % drop at ss, -40 C drops about 6.4 % of VDDAO at tt, 25 C with equal L. One drop run at the slow corner cannot show it.
     - The drop run of the extracted domain covers all three block corners, and the finger count and the absolute on-resistance row follow the worst.
     - the block's header drop run
     - Open until the block is built, under ``open:block:header_drop_run``.
   * - P-1
     - serious
     - The VDDAO Metal2 rail is a cell pin, which the global router does not count as a blockage. An ALU of 538 of our cells routed to 432 Metal2 violations, and to none once the rails were blockages.
     - The flow's power script draws the rails as special wires of their nets, VSS and the switched VDD on Metal1 and VDDAO on Metal2.
     - the routing items of the block's run
     - Open until the block flow is written.
   * - P-2
     - moderate
     - The kit's OpenROAD platform makes Metal1 tracks at 0.48 um in y and Metal2 at 0.42 um in x, the reverse of the technology LEF and our template, so a pin's one on-grid landing meets a Metal2 track in one of seven site positions.
     - The block's tracks follow the technology LEF, Metal1 at 0.42 um in y and Metal2 at 0.48 um in x.
     - the routing items of the block's run
     - Open until the block flow is written.
   * - P-3
     - moderate
     - Our Liberty had no default_fanout_load and no max_transition, so OpenSTA's fan-out and slew checks reported nothing on our netlists, and SAVE and NRESTORE named VDD as their related power pin though always-on logic drives them.
     - Each Liberty carries default_fanout_load, default_max_transition (the largest slew of its tables) and max_capacitance on every output, and SAVE and NRESTORE relate to VDDAO. The characteriser drives them at VDDAO.
     - ``tests/test_liberty_limits.py``, which reads each of these from the committed Liberty and has a planted gap for each
     - Built at all four corners.

Trial of a clean clone
----------------------

A clean clone was tried as a new user would, following the README and fed bad input.
Most bad input already gave one clear line and exit status 2. The cases below did not, and we keep the fix of each.
Each covering test fails on the code before the fix.

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - U-1
     - serious
     - A size the drawer refuses, such as wn = 0.8 um on nand2_1, wrote an empty GDS and the new CDL over the good views. The check for a failed PCell tested for an empty box, and KLayout 0.30 gives a failed variant the box (0,0;0,0).
     - ``mosize cells`` draws with the PCells' own drawer and draws every cell before it writes any. A refused size stops it with the cell, its sizes and the drawer's message, and build/ keeps its older views.
     - ``tests/test_build.py``, at 5 nm past the widest NMOS of 0.77 um and at 50 um, through ``build.write_gds`` and the command
     - Built.
   * - U-2
     - serious
     - A run on some cells or corners wrote a one-cell LEF, Liberty or Verilog where the whole library goes, under a header that read as the whole library, so signoff's rebuilt check failed and ``make lib`` would have committed it.
     - A partial run writes under build/part/, names the cells and corners it holds in its first line, and removes the files of an earlier partial run that it did not write again.
     - ``tests/test_build.py`` and ``tests/test_cli.py``
     - Built.
   * - U-3
     - serious
     - A device line without w and l was characterised at the model's default sizes, and a netlist older than its sizes was characterised after a refused size, with no warning.
     - ``mosize lib`` refuses a MOS device without numeric w and l, and a netlist older than the cell's sizing.toml, CDL template, layout or schematic, and names ``make extract``.
     - ``tests/test_netlist_checks.py``
     - Built.
   * - U-4
     - moderate
     - An output folder that could not be written gave a traceback, in one case after every simulation had run, and Ctrl-C gave two tracebacks.
     - The output folders are made and written into before the first simulation. An OSError prints one line. An interrupt ends the ngspice runs under way and exits 130 with one line.
     - ``tests/test_cli.py``, whose interrupt case also compares the rerun's files with an uninterrupted run byte for byte
     - Built.
   * - U-5
     - minor
     - ``--jobs 0`` ran on every core, ``--jobs -1`` was taken, ``--corners ""`` meant every corner, and ``mosize cells nosuch`` named a missing CDL template.
     - A count under 1 and an empty list or name are usage errors, and an unknown cell lists the drawn cells. Every option has help text.
     - ``tests/test_cli.py`` and ``tests/test_build.py``
     - Built.
   * - U-6
     - minor
     - The set-up took four commands and a separate install, and the sweep tables did not say what made them.
     - ``make`` installs the package when it is missing and builds the views, and ``make check`` runs the tests. The sweep tables begin with the command that wrote them.
     - the two commands on a fresh clone, and ``tests/test_dcstart.py`` and ``tests/test_flopsize.py``
     - Built.

Review of the header switch
---------------------------

The header departs from the architecture in two places. It ties its own N-wells to VDDAO, and its VDD strap
crosses the middle VSS rail in Metal2, which the row template keeps free elsewhere. One reviewer who had not
worked on it read the architecture, the first review and the header's sources, tests and notes, and ran
short probes on the committed cell. H-1 to H-3 are what we met while building the cell, and R5-1 to R5-12
are the reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - H-1
     - serious
     - signoff's extraction with wire resistance leaves the N-wells of a cell without taps floating. The two rows' fingers then have bodies of their own, no longer match the schematic, and the extraction of headsw_8 with ``parasitics = "rc"`` fails. A probe with inv_1 at "rc" fails the same way.
     - Each row of headsw_8 ties its N-well to VDDAO at the cell's right end, one site wider.
     - pex:headsw_8 in ``signoff run signoff/mosize.toml``
     - Built.
   * - H-2
     - serious
     - signoff's drc places the two-row cell between upright taps, and its abutment builds 6.72 um rows with the lower single row upright. The block flips that row, so every placement beside headsw_8 meets the wrong rail and fails N-well and pSD rules.
     - drc:headsw_8 and abutment:rows_6.72um stand in signoff/pending with a reason that starts with 'tool:'. ``make rows`` runs the kit's decks on 468 junctions in the block's flips, and ``make check`` runs it.
     - ``make rows`` and ``tests/test_rows.py``, whose planted cases fail one Metal1 space plus 5 nm from the header and with a tap upright in the lower row
     - Built. The tool rows stay open.
   * - H-3
     - moderate
     - KLayout's PCell helper keeps each parameter's place on the class. With one class for every cell, headsw_8's parameters, wp first, moved inv_1's wp onto its wn, and the library drew inv_1 with a PMOS of 0.15 um.
     - Each cell's PCell declaration is a class of its own.
     - ``test_pcell_library_draws_the_same`` for inv_1 and for headsw_8
     - Built.
   * - R5-1
     - serious
     - At ff_0p35V_85C and 85 C the extracted header reads an on/off ratio of 624 against 1000, and no candidate of the sweep passes there (751 at best, W 1.4 um and L 0.72 um). Two fingers in series do not help, since both currents halve.
     - None yet. The corner is not signed off, and the row's corners or the SLEEP drive must be decided before it joins. We ease no row.
     - the header sweep at ff_0p35V_85C, once the corner joins
     - Open. The pending row of ff_0p35V_85C names it.
   * - R5-2
     - serious
     - headsw_8 had no Liberty cell and no Verilog model, so the load of SLEEP (15.9 fF at tt_0p35V_25C by the reviewer's charge run) was invisible to the block's SLEEP tree.
     - ``mosize lib`` writes headsw_8 with its area, supply pins and SLEEP's capacitance at each corner, and the Verilog has a module with SLEEP alone.
     - ``tests/test_header_library.py`` and signoff's liberty check
     - STATE_R5_2
   * - R5-3
     - moderate
     - The sweep scores on current per um2 at ss_0p3325V_m40C and -40 C only. At tt_1p20V_25C one header covers the peak current of about one switching inv_1, against twelve at the slow corner, so the nominal corner may set the header count, and there L 0.25 um wins by 18 %.
     - The pick is run again once the block's drop run gives the peak current per header at each corner.
     - the block's drop run and the header rows
     - Open until the block is built.
   * - R5-4
     - moderate
     - The bench's on-resistance is the slope at the 5 % drop, 1.53 times the drop over the current at ss_0p35V_m40C and -40 C. A row on it would ask for about half as many headers again as a 5 % drop needs.
     - ron_ratio keeps the slope, where a lost finger reads 8/7 either way. The absolute row is written on the on current at the drop when the block gives its peak current.
     - the pending row headsw_8_on_resistance
     - Open until the block is built.
   * - R5-5
     - moderate
     - The block's power script puts a via stack where a VSS stripe crosses a VSS rail. Over a header, its Metal2 pad would lie within a Metal2 space of the VDD strap, or short VDD to VSS.
     - The power script keeps the VSS stripes off the header columns and places no VSS stack inside a headsw_8. The LEF shows the strap as an obstruction.
     - the block's routed DRC and LVS
     - Open until the block is built.
   * - R5-6
     - moderate
     - Nothing bounds the inrush. One header draws about 1.1 mA at tt_1p20V_25C and -40 C with VDD at VSS, and all headers turn on within one tree delay, so VDDAO may droop at the balloons during a wake at 1.2 V.
     - The block's domain run adds a wake at tt_1p20V_25C with the real header count, checks VDDAO at the farthest rdff_1, and checks that retention survives it.
     - the block's domain run
     - Open until the block is built.
   * - R5-7
     - minor
     - A header column may push a tap off the tap pitch, which leaves 0.23 um of latch-up reach at 33.12 um.
     - The flow places header columns between tap columns and checks the tap positions.
     - the block's DRC with the latch-up rules
     - Open until the block is built.
   * - R5-8
     - minor
     - The wake load of 10 pF was described as a domain of a few thousand cells woken by one header, which no block of these headers is.
     - The deck and the note state it as a fixed load for comparing corners and sizes.
     - benches/header.sp and doc/headsw_8.rst
     - Built.
   * - R5-9
     - minor
     - ``make rows`` places a single-row cell above or below the header only with left edges in line. The reviewer placed the 320 other offsets once and found no violation.
     - None. The offsets are left out of the gate for its run time.
     - the reviewer's probe, not a test
     - Open, as a listed miss.
   * - R5-10
     - minor
     - A deck whose switches left out every rule wrote an empty report, and ``make rows`` read it as clean.
     - ``make rows`` fails a deck log with no completion line or no rule run.
     - ``tests/test_rows.py``
     - Built.
   * - R5-11
     - minor
     - The record of ``make rows`` on file was of the cell at L 0.40 um, and the stage had no place in the CI time.
     - ``make rows`` runs in every ``make check`` on the cells just built, and CI prints its wall time.
     - the CI stage times
     - Built.
   * - R5-12
     - minor
     - The pick wins by 1 % and the committed table's areas were checked for the chosen candidate only, so a drawer change could leave a stale pick.
     - A test draws all 45 candidates and compares each area with the table.
     - ``tests/test_headersize.py``
     - Built.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 28 28 16 13

   * - id
     - severity
     - failing case
     - fix we keep
     - covered by
     - state
   * - F-1
     - minor
     - Slews at the slowest input slew into the lightest loads lay up to 6.4 % above a run whose step resolves the output edge.
     - A table point's step is also held to its predicted output edge.
     - ``tests/test_edgecheck.py``
     - Built.
   * - F-2
     - minor
     - After VDD returned at ss and -40 C, tiehl's outputs stayed near mid-rail for hundreds of microseconds, and the sleep sequence gave no wait.
     - The first CLK edge comes 2.5 ms after VDD returns.
     - the row tiehl_wake_settle
     - Built.
