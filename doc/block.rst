The ALU block
=============

Design
------

The block is the pipelined 8-bit ALU of "Full-Custom Sub-/Near-Threshold Cell Library in 130nm CMOS with
Application to an ALU" (section 3.3 and appendix A.1), written again in Verilog in block/rtl/alu.v. At each
rising edge of CLK it takes A, B and OP into registers, and at the next edge it takes the result of the
operation into R. A, B, OP and R are rdff_1 instances, so the pending operation and its result are kept
through sleep. The zero flag Z registers whether R is zero one edge after R, so its path starts at R's
flip-flops. It is inferred and maps to dff_1, and it is not retained. REV is a constant revision number,
which synthesis ties with tiehl.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - bits
     - use
   * - CLK
     - in
     - 1
     - clock, 31.25 us (32 kHz)
   * - A, B
     - in
     - 8
     - operands
   * - OP
     - in
     - 3
     - operation
   * - SAVE
     - in
     - 1
     - from always-on logic, a high pulse writes every rdff_1 into its balloon latch
   * - NRESTORE
     - in
     - 1
     - from always-on logic, a low pulse copies every balloon back into its flip-flop
   * - SLEEP
     - in
     - 1
     - from always-on logic, high turns the header switches off. Only the headers that the place and
       route flow adds read it.
   * - R
     - out
     - 8
     - result
   * - Z
     - out
     - 1
     - 1 when R was zero at the edge before
   * - REV
     - out
     - 4
     - revision number, 0001

.. list-table:: Operations
   :header-rows: 1

   * - OP
     - R
   * - 0
     - A + B
   * - 1
     - A - B
   * - 2
     - NOT A
   * - 3
     - A NAND B
   * - 4
     - A NOR B
   * - 5
     - A AND B
   * - 6
     - A OR B
   * - 7
     - A XOR B

In normal operation SAVE is low and NRESTORE high, and every register loads at every edge. For sleep the
always-on logic stops CLK low, pulses SAVE, raises SLEEP, lowers it again on wake, and pulses NRESTORE low
before CLK runs again (the retention sequence of the mosizeloop architecture, section Retention).
CLK runs again no sooner than 2.5 ms after VDD has returned, the time that tiehl's outputs, and with them
REV, need to settle at ss_0p3325V_m40C and -40 C (doc/tiehl.rst, section Return of VDD).

Bench
-----

block/tb/alu_tb.sv is a self-checking SystemVerilog bench for Verilator with the design once as dut. Its
reference model is the package alu_reference in block/tb/alu_reference.sv. The package holds the retained
registers A, B, OP and R, their balloons and Z, and steps them at every rising edge, SAVE pulse and
NRESTORE pulse. The Icarus benches of block/sim read the same package, and all three benches declare the
ports and instantiate the design through block/tb/alu_dut.svh.

- The clock period comes from +period_ns, with 31250 ns when it is not given. Inputs change at the
  falling edge, half a period away from the rising edge that takes them.
- The block has no reset, so every register of the model carries a flag that says whether its value
  follows from applied inputs. R is compared from the second edge on and Z from the third. REV is
  compared at every check.
- R and Z are compared at every falling edge, and also during and after each SAVE and NRESTORE pulse. A
  mismatch prints BENCH FAIL with the run, the cycle and the expected and found values, and ends the run
  with $fatal.
- A watchdog ends any run after 5000 clock periods with BENCH FAIL. A run that made fewer checks than
  its cycles allow fails as well.
- Every run prints FIGURE cycles. The thesis run comes first, so it gives bench_cycles.

.. list-table:: The runs of block/design.json
   :header-rows: 1

   * - run
     - cycles
     - what it checks
   * - +test=thesis
     - 26
     - The stimulus of appendix B of "Full-Custom Sub-/Near-Threshold Cell Library in 130nm CMOS with
       Application to an ALU". A = 0x80 and B = 0x7F, with OP counting from 0 to 7 three times and on to
       1, so that every operation's result is compared at least three times.
   * - +test=edges
     - 52
     - Add with a carry into each bit, 0x7F + 0x01, 0x80 + 0x80 and 0xFF + 0x01. Subtract with a borrow
       from each bit, 0x00 - 0x01 and x - x. NOT of 0xFF and of 0x00. NAND, NOR, AND, OR and XOR giving
       both 0x00 and 0xFF. Z is 1 and 0 after every operation.
   * - +test=random +seed=1 and +seed=2
     - 600
     - Random A, B and OP from $urandom seeded by +seed. A is 0x00 or 0xFF in a quarter of the cycles,
       and B equals A, its complement, 0x00 or 0xFF in more than half, so that zero results are common.
   * - +test=retention, with seed 1 and +seed=2
     - 72
     - Eight rounds of save, complement and restore with the clock stopped. Rounds 3 and 6 are controls
       without the SAVE pulse.

Each round of the retention run follows the retention sequence of the mosizeloop architecture (section
Retention) with CLK held low. We take operands a1, b1 and op1 into their registers with a value r0 in R,
stop the clock and pulse SAVE. We then clock the complement of a1, b1 and op1 in twice. The value before
a1, b1 and op1 is chosen so that every rdff_1, R included, then holds the complement of its balloon.
After the NRESTORE pulse R must read r0. The first edge after restore must load R with the result of the
restored a1, b1 and op1 and Z with whether r0 is zero, which is why the operands are retained. Z is not
judged between restore and that edge, because it is not retained. The values are drawn again until the
restored R and the R of the first edge both differ from what the complement registers would give.

A control round leaves out the SAVE pulse. The model then expects the balloons of the round before, and
the values are drawn so that these differ from a fresh save and from the complement registers. The
control shows that restore gives the old balloon in rdff_1's Verilog model. Neither kind of round
collapses VDD, so the balloon's hold through sleep is left to the retention row of the cell library.

We ran each check alone with ``taskset -c 6,7 signoff run signoff/alu.toml --only CHECK -v`` at commit
9740cd4, on cores 6 and 7. The six runs take 6 ms together, and Verilator's build takes the rest of the
bench's time. The four checks in one command, ``--only design,bench,coverage,mutants``, share the two
cores and took 53 s at commit 9740cd4 and 60 s when repeated at commit f2c39d9.

.. list-table:: Sign-off of the bench at commit 9740cd4
   :header-rows: 1

   * - check
     - wall time
     - result
   * - design
     - 1.7 s
     - 14 of 14 items
   * - bench
     - 18.9 s
     - 8 of 8 items, every run BENCH PASS
   * - coverage
     - 19.9 s
     - lines 100 % (11 of 11), branches 100 % (8 of 8)
   * - mutants
     - 26.1 s
     - 30 of 30 caught over all modules, one more proved equivalent and replaced. Control 4 of 4 caught.

The control draw holds only 4 mutants that are not equivalent, because Z's compare and register are the
block's only control logic. With ``--seed 2`` and ``--seed 3`` the mutants also came out at 30 of 30 and 4
of 4.

We also ran ``--only gatesim`` on build/alu/synth.v written by ``python3 -m mosizeloop.synthesis mosize``
at commit c227fec. All six runs passed from three random starts and from all ones. The final netlist
does not exist yet, so the check as a whole stops with an error.

Synthesis
---------

We synthesise the ALU of block/rtl/alu.v three times. The run on our own cells gives the netlist that the
place and route flow takes on, build/alu/synth.v, which is the design's synthesised netlist for signoff.
The two runs on the kit's sg13g2_stdcell use the restricted cell sets No.2 and No.3 of "Full-Custom
Sub-/Near-Threshold Cell Library in 130nm CMOS with Application to an ALU" (section 3.3.1, table 3.8), so
that our cell count stands beside the kit's and the thesis's.

Each run takes two tools and our check.

- Yosys (block/flow/synth.tcl) reads the Liberty and the RTL, synthesises and flattens the design, maps the
  flip-flops with dfflibmap and the logic with ABC, and gives the constants to tie cells with hilomap.
  Every cell outside the run's set is passed to dfflibmap and ABC as dont_use.
- OpenROAD (block/flow/fanout.tcl) brings every logic net to a fan-out of 3 with ``repair_design``, the
  limit of the thesis's synthesis constraints (its appendix A.3). Only the run's logic cells and its buffer
  are usable. The nets of CLK, SAVE, NRESTORE and SLEEP and the tie cells' nets are dont_touch, so repair
  never buffers them. The clock tree and the aobuf_2 trees are left to the place and route flow.
- Our check (mosizeloop/netlist.py) reads the repaired netlist with the pins of the Liberty. A run fails
  when a logic net has more than 3 loads, when CLK, SAVE or NRESTORE reach any pin that is not a
  flip-flop's, or when the netlist holds a cell outside the run's set. A load is a cell input or an output
  port.

``make block`` runs the three as stages ``block-mosize``, ``block-stdcell2`` and ``block-stdcell3``, each
rebuilt only when the RTL, the flow or its Liberty and LEF change. Each run writes yosys.v, synth.v,
synth_cells.txt (cells by type with their area) and the tools' logs into its folder under build/.

.. list-table:: The three runs
   :header-rows: 1

   * - run
     - Liberty
     - logic cells
     - flip-flop
     - repair buffer
     - ties
     - folder
   * - ours
     - mosize_ss_0p3325V_m40C
     - inv_1, nand2_1, and nor2_1, xor2_1 and aoi22_1 once they are drawn
     - dff_1, with rdff_1 as the RTL instantiates it
     - buf_2
     - tiehl
     - build/alu/
   * - kit No.2
     - sg13g2_stdcell_typ_1p20V_25C
     - sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1
     - sg13g2_dfrbpq_1
     - sg13g2_buf_1
     - sg13g2_tiehi, sg13g2_tielo
     - build/alu_stdcell2/
   * - kit No.3
     - sg13g2_stdcell_typ_1p20V_25C
     - No.2 and sg13g2_xnor2_1, sg13g2_xor2_1, sg13g2_a22oi_1
     - sg13g2_dfrbpq_1
     - sg13g2_buf_1
     - sg13g2_tiehi, sg13g2_tielo
     - build/alu_stdcell3/

Our run
~~~~~~~

rdff_1 is a black box read from our Liberty, so the 27 retention flip-flops stay the RTL's own instances
with their names. dfflibmap may not use rdff_1, and the zero flag Z maps to dff_1. The flip-flops are
renamed after their outputs before mapping, as signoff's equivalence check prefers.

hilomap gives one tiehl for the high constants and one for the low. The OpenROAD step moves the low net
to the first cell's L_LO and removes the second cell, so one tiehl drives REV. REV[0] comes from L_HI and
REV[3:1] from L_LO, which the netlist joins with assigns. REV is therefore a constant output and SLEEP an
input that nothing reads, and signoff's structure check must list both.

The netlist holds only inv_1, nand2_1, buf_2, dff_1, rdff_1 and tiehl. Repair buffers with buf_2, and
aobuf_2, headsw_8, tap_1 and fill_1 can be reached by neither tool.

The kit's runs
~~~~~~~~~~~~~~

The kit has no rdff_1, so these runs read block/flow/rdff_1_register.v in its place. It is a plain
register under the same name, with SAVE and NRESTORE unconnected, and is flattened into the design.

Every D flip-flop of the kit has an active-low reset. We take sg13g2_dfrbpq_1, the plainest of them, with
a single output and no scan input, and smaller at 48.99 um2 than sg13g2_dfrbp_1 at 52.62 um2.
dfflibmap ties its RESET_B high. One sg13g2_tiehi drives all 28 RESET_B pins and REV[0]. That net carries
a constant, so repair leaves it and our check does not hold it to the limit.

The kit's Liberty has no OAI22 cell, so our No.3 is No.2 with XNOR2, XOR2 and AOI22 alone.

The thesis's cell sets hold no buffer. We allow sg13g2_buf_1 to the fan-out repair only and count it on
its own row.

ABC stops with status B when its library has no buffer, so every run offers it the repair's buffer as
well. It placed none in these runs.

Cells by type
~~~~~~~~~~~~~

.. list-table:: Cells by type with count and area (um2), beside the counts of the thesis's table 3.8
   :header-rows: 1

   * - type
     - ours
     - area
     - kit No.2
     - area
     - kit No.3
     - area
     - thesis No.2
     - thesis No.3
   * - inverter
     - 104
     - 503.19
     - 38
     - 206.84
     - 34
     - 185.07
     - 131
     - 123
   * - NAND2
     - 244
     - 1967.62
     - 113
     - 820.11
     - 66
     - 479.00
     - 105
     - 39
   * - NOR2
     - not drawn
     -
     - 118
     - 856.40
     - 70
     - 508.03
     - 130
     - 26
   * - XNOR2
     - no cell
     -
     -
     -
     - 19
     - 275.79
     -
     - 1
   * - XOR2
     - not drawn
     -
     -
     -
     - 1
     - 14.52
     -
     - 9
   * - AOI22
     - not drawn
     -
     -
     -
     - 18
     - 195.27
     -
     - 34
   * - OAI22
     - no cell
     -
     -
     -
     - no cell
     -
     -
     - 13
   * - D flip-flop
     - 1
     - 38.71
     - 28
     - 1371.69
     - 28
     - 1371.69
     - 27
     - 27
   * - retention flip-flop
     - 27
     - 2090.19
     -
     -
     -
     -
     -
     -
   * - buffer
     - 38
     - 367.72
     - 67
     - 486.26
     - 71
     - 515.29
     -
     -
   * - tie
     - 1
     - 4.84
     - 2
     - 14.52
     - 2
     - 14.52
     -
     -
   * - total
     - 415
     - 4972.26
     - 366
     - 3755.81
     - 309
     - 3559.17
     - 393
     - 272

These figures come from ``make block`` (``python3 -m mosizeloop.synthesis`` for each run) at commit
9c72428, run on one core with Yosys 0.69 and OpenROAD 26Q2. The whole target took 7 s of wall time.

- Our Liberty has no NOR2, XOR2 or AOI22 yet, so ABC builds our ALU from inv_1 and nand2_1 alone. It
  needs 348 logic cells where the kit's No.2 set needs 269.
- On our netlist the repair placed 38 buf_2, the fewest that a fan-out of 3 needs there (each buffer takes
  the place of one load and drives three). On the kit's netlists it placed 67 and 71 sg13g2_buf_1 where 40
  and 44 would do. In its mode before placement, ``repair_design`` puts a buffer alone after 19 of the kit's
  flip-flop outputs, and does so on none of ours.
- Our ALU has 28 flip-flops and four tied outputs, where the thesis's has 27 flip-flops and no tie. Its
  counts come from Cadence RTL Compiler on an above-threshold library at 1.2 V, with no buffer in either
  set, so its inverters and gates include whatever met its fan-out limit there.
- The thesis gives no areas. Ours are our cells' Liberty areas, on a row of 3.36 um.

Simulation at 32 kHz
--------------------

block/sim/ runs the synthesised netlist in Icarus with the cells of verilog/mosize.v and their specify
delays (``iverilog -g2012 -gspecify``). Its bench, alu_sim_tb in block/sim/alu_sim_tb.sv, applies the
thesis's stimulus for 26 cycles at a period of 31.25 us. It compares R, Z and REV with the reference model
1 ns before each rising edge, where the flip-flops take their next values.

.. code-block:: console

   python3 block/sim/icarus.py [NETLIST] [--work DIR]

- NETLIST is build/alu/synth.v unless given, and DIR is build/sim.
- The last line is SIM PASS or SIM FAIL with the netlist's path, and the exit status is 1 on a fail.
- A missing netlist, a missing tool, a netlist that does not compile or a run without its last line SIM
  PASS all fail with the reason.
- The bench prints the latest change of R or Z after a rising edge. It fails when no output ever changes
  after an edge, as it would with the delays off.
- Icarus warns that it does not support the models' $setuphold and $width checks, so the run checks no
  setup or hold. Those belong to signoff's timing checks.

On build/alu/synth.v from ``python3 -m mosizeloop.synthesis mosize`` at commit c227fec (415 cells), the
run at commit 9740cd4 compared R 25 times and Z 24 times and passed. The slowest output changed 102.0 ns
after the edge, which is rdff_1's rising clock-to-Q delay. The runner took 0.35 s on cores 6 and 7.

tests/test_block_sim.py holds the runner's tests. They passed in 1.6 s at commit 9740cd4.

.. list-table:: Tests of block/sim
   :header-rows: 1

   * - test
     - input
     - must
   * - test_netlist_passes
     - build/alu/synth.v
     - pass, and the test fails when the file is missing
   * - test_rtl_passes
     - a copy of block/rtl/alu.v
     - pass
   * - test_swapped_flop_inputs_fail
     - the netlist synthesised from a copy with tests/faults/alu_flop_swap.patch, which swaps A[6] and
       A[7] at their rdff_1
     - fail with R differing
   * - test_swapped_flop_inputs_fail_in_rtl
     - the patched copy of the RTL itself
     - fail with R differing
   * - test_outputs_settled_before_compare_pass
     - tests/cases/alu_delayed.v with its outputs 0.001 ns and 31248.5 ns after the edge
     - pass
   * - test_outputs_after_compare_fail
     - the same with its outputs 31249.5 ns after the edge
     - fail
   * - test_outputs_without_delay_fail
     - the same with no delay
     - fail, naming the missing delay
   * - test_missing_netlist_fails
     - no file
     - fail, naming the path
   * - test_truncated_netlist_fails
     - the first half of block/rtl/alu.v
     - fail in iverilog
   * - test_netlist_without_alu_fails
     - a file with another module
     - fail

The planted swap goes into a copy of the RTL rather than of the netlist, whose names change with each
synthesis, and the test synthesises the copy with ``python3 -m mosizeloop.synthesis mosize``. The runner
takes any Verilog of module alu built on our cells, so the patched RTL, whose rdff_1 keep their specify
delays, is run as well. A = 0x80 differs in bits 6 and 7, so the swap shows at the first compared result.

Simulation after sleep
----------------------

The sleep run takes the same netlist and cells through the retention sequence of the mosizeloop
architecture (section Retention). In sleep every flip-flop state that the collapse of VDD would lose takes
a random value, while the balloons on VDDAO keep theirs. After restore we check R and Z on the first
edges against the reference model. This is the block simulation that R2-3 of the "Design review table"
(section Second review) asks for. A block that retains only R would load R from lost operands at the
first edge after restore.

.. code-block:: console

   python3 block/sim/icarus.py --sleep [NETLIST] [--work DIR]

- The runner reads NETLIST with the project's netlist reader and lists every rdff_1 and dff_1 of module
  alu. It writes alu_sleep_flops.svh into DIR, with the instances' names and the tasks that write and read
  their state, and the bench alu_sleep_tb in block/sim/alu_sleep_tb.sv includes it.
- The bench runs once with +seed=1 and once with +seed=2, seeding $urandom. Both runs must end in SIM
  PASS, and the runner's last line is SIM PASS or SIM FAIL with the netlist's path.
- A netlist that the reader cannot read fails, and so do the RTL and any behavioural ALU, since they are
  not structural. A netlist without an rdff_1 or without a dff_1 fails before the bench is compiled. A
  missing netlist or tool and every failure of the bench fail as in the run at 32 kHz.

.. list-table:: State in sleep
   :header-rows: 1

   * - state
     - in sleep
     - after the NRESTORE pulse
   * - IQ of every rdff_1
     - random 0 or 1
     - its balloon
   * - IQ of every dff_1
     - random 0 or 1
     - unchanged until the next rising edge
   * - balloon of every rdff_1
     - kept
     - kept
   * - A, B and OP
     - random
     - set again at the next falling edge

The bench writes each IQ by a procedural assignment through the instance's hierarchical name, with no
force. The value stays until the cell model's own always blocks write IQ again, as a flip-flop's state
would. The bench reads every flip-flop's Q half a period later and again after wake, and fails when one
does not hold the value put into it. The cell models hold no other state, and the gates between them
follow the new values at once.

Rounds
~~~~~~

After three clock cycles that make the model's registers known, each run makes 24 rounds at the period of
31.25 us. A round takes one random cycle, puts r0 into R through NOT, and loads the operands a1, b1 and
op1. r0 is 0x00 in a quarter of the rounds and random otherwise, so that Z is 1 after some first edges.
Then it stops the clock low, pulses SAVE, raises SLEEP, writes the random states, lowers SLEEP, pulses
NRESTORE and clocks four more cycles. Each step of the sequence lasts half a period. The cell models hold
REV's constants from the start, so the run does not wait out tiehl's settling after wake.

- R and REV are compared with the reference model at every check, as in the run at 32 kHz, and also with
  SAVE high, after SAVE, with NRESTORE low and after NRESTORE. R must read the saved r0 after restore.
- Every rdff_1 must hold its Q of the last SAVE pulse after restore.
- The check after the first edge compares R with the result of the restored a1, b1 and op1, and Z with
  whether r0 is zero. Z is not judged from the sleep until then, because it is not retained.
- At the end every flip-flop must have lost both a 0 and a 1, and every rdff_1 must have saved both
  values and lost a value other than its balloon's in at least one round. A run that falls short fails.

Every third round is a control that leaves out the SAVE pulse. The model then expects the balloons of
the last save, and the round's values are drawn until those balloons give another R at restore than r0
and another R at the first edge than the result of a1, b1 and op1. So the control round does not return
the R it held before sleep, and returns the older balloon instead. Each round prints its operands and R
before sleep, after restore and after the first edge. Two tests recompute these in Python, apart from
the reference package.

Results
~~~~~~~

We ran ``taskset -c 6,7 python3 block/sim/icarus.py --sleep`` at commit bb4e6ff on build/alu/synth.v
from ``python3 -m mosizeloop.synthesis mosize`` at the same commit (415 cells, 27 rdff_1 and one dff_1),
with Icarus Verilog 13.0 on cores 6 and 7. The planted bug was synthesised in a copy the same way.

.. list-table:: Sleep runs at commit bb4e6ff
   :header-rows: 1

   * - netlist
     - result
     - checks
   * - build/alu/synth.v
     - SIM PASS with both seeds, 0.65 s for the runner
     - per seed 24 rounds with 8 controls, 282 R and 209 Z checks in 171 cycles
   * - copy with tests/faults/alu_retain_r_only.patch (8 rdff_1 on R, 20 dff_1)
     - SIM FAIL in round 0
     - R read 0x14 after the first edge, where the restored operands give 0x03

tests/test_block_sleep.py holds the sleep run's tests. Its 15 tests passed in 5.9 s at commit bb4e6ff.

.. list-table:: Tests of the sleep run
   :header-rows: 1

   * - test
     - input
     - must
   * - test_netlist_passes
     - build/alu/synth.v
     - pass with both seeds, 28 flip-flops lost, and the test fails when the file is missing
   * - test_rounds_restore_the_saved_state
     - the same
     - return r0 after restore and the result of a1, b1 and op1 after the first edge in every saving round
   * - test_round_without_save_returns_the_older_balloon
     - the same
     - return in every control round the R and the first-edge result of the last save, both other than
       the round's own
   * - test_save_that_never_reaches_the_balloons_fails
     - the netlist with every rdff_1's SAVE tied low
     - fail with R differing while NRESTORE is low in round 0
   * - test_restore_that_never_happens_fails
     - the netlist with every rdff_1's NRESTORE tied high
     - fail with R differing while NRESTORE is low
   * - test_flop_that_saves_one_value_only_fails
     - the netlist with one more rdff_1 whose D is tied low
     - fail after the rounds, naming that flip-flop
   * - test_retaining_only_r_fails
     - a synthesised copy with tests/faults/alu_retain_r_only.patch
     - fail with R differing after the first edge
   * - test_one_flop_of_each_kind_reaches_the_bench
     - tests/cases/alu_one_flop.v, with one rdff_1 and one dff_1
     - reach the bench and fail there
   * - test_netlist_without_a_kind_of_flop_fails
     - the same without the dff_1, and without the rdff_1
     - fail, naming the missing cell
   * - test_netlist_without_flops_fails
     - the same without both
     - fail, naming both cells
   * - test_missing_netlist_fails
     - no file
     - fail, naming the path
   * - test_truncated_netlist_fails
     - the first half of build/alu/synth.v
     - fail in the netlist reader
   * - test_behavioural_alu_fails
     - tests/cases/alu_delayed.v
     - fail in the netlist reader
   * - test_missing_simulator_fails
     - a PATH without iverilog
     - fail, naming iverilog

The planted patch makes A, B and OP plain dff_1 in a copy of the RTL, which is then synthesised from the
copy's root. This is the block of R2-3. R still returns the saved r0, so the failure shows only
at the first edge.

What the run does not show
~~~~~~~~~~~~~~~~~~~~~~~~~~

- VDD does not collapse. The cell models have no supplies, so the bench stands for the collapse by
  writing the flip-flops' state, and nothing analog is simulated: no leakage, no current drawn from D or
  VDDAO, no header and no wake time.
- The balloon keeps its value because nothing writes the model's balloon register. That the balloon
  holds on silicon is shown by the retention row of the cell library.
- The synthesised netlist has no headsw_8 and no aobuf_2 trees, so SLEEP reaches no cell here.
- Icarus does not run the models' $setuphold and $width checks, so the pulses' timing is not checked.

Sign-off
--------

signoff/alu.toml signs the block off as kind block. It includes the locked specification
signoff/alu.limits.toml, gives each of its three corners our Liberty from lib/, and gives [platform] the
kit's technology LEF with our LEF, GDS and schematics. [sim] models takes our cells' Verilog from
verilog/mosize.v, so rdff_1 keeps its balloon in every simulation. The files it judges are
build/alu/synth.v from ``make block`` and, once the block is placed and routed, build/alu/final.odb and
final.gds.

block/flow/alu.sdc holds the block's constraints.

.. list-table:: Constraints
   :header-rows: 1

   * - what
     - value
   * - clock CLK
     - 31250 ns, uncertainty 312.5 ns for setup and 0.05 ns for hold
   * - derates
     - 5 %, early and late
   * - inputs A, B and OP
     - 0 to 3125 ns after the mean clock arrival at the registers (at_mean_arrival)
   * - outputs
     - 0 to 3125 ns after the mean clock arrival, into 0.05 pF
   * - drivers
     - buf_2 on every input, CLK too
   * - SAVE, NRESTORE and SLEEP
     - set_max_delay of 3125 ns with clock latency ignored, and no hold check

SAVE, NRESTORE and SLEEP come from always-on logic outside the domain and move only while CLK is stopped,
so they have no clock. They keep the data ports' budget as a bound, and alu.toml lists them as a crossing
of scheme static, which signoff takes on its reason. REV is listed as a constant output.

``make check`` runs the block's sign-off twice. ``signoff run signoff/alu.toml --early build/alu/synth.v``
judges the constraints on the synthesised netlist at the three corners, with ideal clocks and no
parasitics. The whole ``signoff run signoff/alu.toml`` judges the rest.

.. list-table:: Sign-off of the ALU at commit 6037e0f, on cores 6 and 7
   :header-rows: 1

   * - run
     - result
   * - early, 2.4 s
     - SIGNOFF PARTIAL. lock, sdc (11 items), constrained (12) and exceptions (3) pass, with 91 timed
       endpoints.
   * - whole, 75 s
     - SIGNOFF OPEN. lock, design, bench, coverage, mutants and size (415 cells) pass. gatesim passes all
       six runs on build/alu/synth.v and stands open for the final netlist.

The whole run's other checks need the routed database or its final netlist. They stand in signoff/pending
under alu: with that reason, and so does record, whose figures come from a whole run of the routed block.

The synthesised netlist already fails setup at ss_0p3325V_m40C at 31.25 us while it passes at
ss_0p35V_m40C, so the block misses 32 kHz at that corner before routing. The early run does not judge
slack. We timed build/alu/synth.v at commit 876f7c7 in OpenSTA 3.1.0 with the committed Liberty of each
corner and block/flow/alu.sdc, with ideal clocks and no wires. The worst setup path at both corners runs
from op_slice[1].op_reg to bit_slice[7].r_reg.

.. list-table:: Worst setup path of build/alu/synth.v, ideal clocks, no wires
   :header-rows: 1

   * - corner
     - arrival
     - slack
   * - ss_0p3325V_m40C
     - 42.14 us
     - -13.36 us
   * - ss_0p35V_m40C
     - 20.87 us
     - +8.98 us

The header's 5 % drop doubles the path's delay, and routing will add wire delay to it.
