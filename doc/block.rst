The ALU block
=============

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
