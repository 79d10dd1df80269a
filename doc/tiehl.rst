tiehl
=====

tiehl gives a synthesised design its constants. L_HI is held at VDD and L_LO at VSS.
No gate input of a design may be wired to a rail, so every constant bit is taken from one of these two
outputs, and each output is the drain of a transistor.

Circuit
-------

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - use
   * - L_HI
     - output
     - constant 1, Liberty function "1"
   * - L_LO
     - output
     - constant 0, Liberty function "0"
   * - VDD
     - supply
     - switched supply, the source of the PMOS
   * - VDDAO
     - supply
     - always-on supply, the body of the PMOS through the N-well
   * - VSS
     - ground
     - ground and substrate, the source and body of the NMOS

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - source
     - drain
     - gate
     - body
   * - MP0
     - sg13_lv_pmos
     - VDD
     - L_HI
     - L_LO
     - VDDAO
   * - MN0
     - sg13_lv_nmos
     - VSS
     - L_LO
     - L_HI
     - VSS

The two devices hold each other on.
L_LO has no pull-up at all. Its only channel is that of MN0, which leads to VSS, and besides that it
touches only the gate of MP0. At DC it therefore settles at VSS.
With L_LO at VSS, MP0 conducts and takes L_HI to VDD, and L_HI at VDD keeps MN0 on.
So the cell has one DC solution, L_HI high and L_LO low, whatever state it starts from.
No channel joins VDD to VSS, so in the held state the cell draws only leakage.

The schematic template is cells/tiehl/tiehl.cdl and its sizes are in cells/tiehl/sizing.toml.

Sizes
-----

.. list-table:: Sizes (um)
   :header-rows: 1

   * - wn
     - ln
     - wp
     - lp
   * - 0.30
     - 0.25
     - 0.60
     - 0.25

The outputs carry only the gate leakage of the inputs they drive, so we keep the devices small.
wn is the narrowest NMOS whose contacts need no active pads, and wp is twice as wide because the PMOS is the
weaker device below threshold. Both devices take the 0.25 um length of inv_1.

Layout
------

draw_tiehl in mosizeloop/pcells/cells.py draws the cell on the row template ("Row template", section
Sites and rails).
It has the three columns of inv_1. The left column holds the VSS source of MN0 and the L_HI drain of MP0,
and the right column holds the L_LO drain of MN0 and the VDD source of MP0.
The middle gate is cut between the rows into an NMOS half and a PMOS half.
The NMOS half is contacted low, at y = 0.89 um beside the left column, and the PMOS half high, at
y = 2.27 um beside the right column.
Each output is then one vertical Metal1 strip from its drain to the other device's gate contact, L_HI on
the left and L_LO on the right, and the two never cross.
The cell has no Metal2 besides the VDDAO rail and no Via1.
When a short gate length leaves no landing beside a strip, the drawing widens the column step and draws
again, as inv_1 does.

.. list-table:: Footprint, from the built LEF
   :header-rows: 1

   * - width
     - height
     - sites
     - area
   * - 1.44 um
     - 3.36 um
     - 3
     - 4.84 um2

.. list-table:: Pins (um)
   :header-rows: 1

   * - pin
     - Via1 landing centre (x, y)
     - Metal1 strip
   * - L_HI
     - 0.48, 1.26
     - x 0.25 to 0.41, y 0.76 to 3.04
   * - L_LO
     - 0.96, 2.10
     - x 0.88 to 1.04, y 0.32 to 2.40

Both landings are 0.29 by 0.21 um of pin metal on a Metal1 track and a Metal2 grid line.
Landings are taken only on tracks whose Metal2 pad stays within the inner Metal2 bounds of the template
("Row template", section Pins), and L_LO sits on the highest of them.
The split gate needs a poly space between the two gate pads. At wp = 1.35 um that holds up to
wn = 0.45 um, and the drawing refuses a wider NMOS with an error.
At wp of 0.60 and 1.35 um and L of 0.13 and 0.25 um the cell is three sites wide.

Synthesis
---------

Yosys maps constants to the cell with

::

    hilomap -hicell tiehl L_HI -locell tiehl L_LO

so a constant 1 takes L_HI and a constant 0 takes L_LO.
By default hilomap places one tiehl for each constant bit and connects one of its outputs. With
``-singleton`` it places one tiehl for all the 1 bits and one for all the 0 bits.
The Liberty names the outputs by their functions, "1" on L_HI and "0" on L_LO, and
``tests/test_liberty_limits.py`` reads both from the committed Liberty of every corner.

Verification
------------

``make cells`` followed by
``signoff run signoff/mosize.toml --only drc,abutment,lvs,pex,lef,original`` gave these tiehl items.

.. list-table:: Sign-off of the drawn views
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation
   * - abutment
     - no violation on 136 side-by-side junctions in 15 rows, tiehl among the cells
   * - lvs
     - 2 devices and 5 ports match, port order as the LEF's pins
   * - pex
     - 1.297 fF of wiring and no resistors
   * - lef
     - 5 pins, 1.44 by 3.36 um, no metal left outside a PIN or OBS
   * - original
     - differs from all 168 kit cells

Every item that passed in the same run on the commit before tiehl passed again.

``python3 -m pytest -s tests/test_tiehl.py`` extracts the cell with ``signoff extract`` and solves its
operating point in ngspice with nothing but the rails attached.
Each corner is solved twice, once from ngspice's own start and once from the opposite state, L_HI at 0 V
and L_LO at VDD. Both runs agreed to within 0.6 uV on each output.
The test holds each output to within 1 % of VDD of its rail.

.. list-table:: Operating point of the extracted cell, started free
   :header-rows: 1

   * - corner
     - VDD, VDDAO (V)
     - L_HI under VDD (uV)
     - L_LO (uV)
     - current from VDD (pA)
   * - tt_0p35V_25C
     - 0.35, 0.35
     - 0.040
     - 0.022
     - 0.175
   * - ss_0p3325V_m40C
     - 0.3325, 0.35
     - 0.205
     - 0.21
     - 0.0178
   * - tt_1p20V_25C
     - 1.2, 1.2
     - 0.239
     - 0.101
     - 48.1

The test also fails, as it must, on a netlist without the cell and on one whose NMOS has lost its model
name. The drawing tests in the same file hold the landing range, the split-gate limit and the three-site width.

Timing views
------------

``mosize lib`` gives tiehl one leakage operating point per corner and no arcs, and its Verilog model assigns
1'b1 to L_HI and 1'b0 to L_LO (doc/characterisation.rst).
Both outputs carry the library's largest load as max_capacitance, 100 fF at every corner.
signoff's logic and liberty checks passed for tiehl at all four corners in
``signoff run signoff/mosize.toml --only logic,liberty,arcs``, and its arcs check noted that tiehl has no arc
to simulate.
So that its leakage is still held to a second simulation, ``tests/test_tiehl.py`` compares the Liberty's
cell_leakage_power with the power that VDD and VDDAO deliver at the operating point above, within 5 %.
The two agreed to four digits, 0.06115 pW at tt_0p35V_25C, 0.005925 pW at ss_0p3325V_m40C and 57.77 pW
at tt_1p20V_25C.

Return of VDD
-------------

When a domain wakes from a collapsed sleep, VDD comes back with both outputs near VSS, and the two devices
have to set the state again.
At ss and -40 C each device sees only part of VDD on its gate, and the gate capacitance of the loads lifts
L_LO as VDD rises, so each device carries picoamperes and the feedback takes hundreds of microseconds to
set the state.
In a copy of the row's deck at ss_0p3325V_m40C and -40 C with eight inputs, given measures of its own, L_HI
and L_LO both sat at 48 to 51 % of VDD 100 us after VDD returned.

benches/wake_tiehl.sp measures this for the row tiehl_wake_settle of signoff/mosize.toml.

- VDDAO stays up, and VDD rises from VSS to the corner's vdd in 1 us, from an operating point with VDD off.
- Each output drives fanout inv_1 inputs in the same switched domain.
- The figure runs from VDD's 95 % crossing to the last saved point at which L_HI lies below 90 % or L_LO
  above 10 % of VDD, so it is good to the bench's largest step of 0.2 us.
- The row runs at the four corners, at -40, 25 and 85 C, with 1, 8 and 35 inputs on each output, and holds
  every figure to at most 2500 us. 35 inputs are 98 fF at ss, the most under max_capacitance of 100 fF,
  and 105 fF and 159 fF at tt_0p35V_25C and tt_1p20V_25C.

The table is from ``signoff run signoff/mosize.toml --only spec`` at commit de9646e.

.. list-table:: Settling after VDD returns (us), with 1, 8 and 35 inv_1 inputs on each output
   :header-rows: 1

   * - corner
     - temperature (C)
     - 1
     - 8
     - 35
   * - tt_0p35V_25C
     - -40
     - 2.55
     - 20.75
     - 93.95
   * - tt_0p35V_25C
     - 25
     - 0
     - 0.75
     - 4.75
   * - tt_0p35V_25C
     - 85
     - 0
     - 0
     - 0.35
   * - ss_0p35V_m40C
     - -40
     - 35.55
     - 276
     - 1306
   * - ss_0p35V_m40C
     - 25
     - 0.95
     - 7.95
     - 35.95
   * - ss_0p35V_m40C
     - 85
     - 0
     - 0.35
     - 3.15
   * - tt_1p20V_25C
     - -40
     - 0
     - 0
     - 0
   * - tt_1p20V_25C
     - 25
     - 0
     - 0
     - 0
   * - tt_1p20V_25C
     - 85
     - 0
     - 0
     - 0
   * - ss_0p3325V_m40C
     - -40
     - 54.75
     - 417
     - 2003
   * - ss_0p3325V_m40C
     - 25
     - 1.35
     - 11.15
     - 49.55
   * - ss_0p3325V_m40C
     - 85
     - 0
     - 0.55
     - 4.15

The time grows with the inputs' gate capacitance and falls with plain capacitance.
``signoff sim signoff/mosize.toml wake_tiehl`` at ss_0p3325V_m40C and -40 C with eight inputs gave 92 us
with 100 fF more on each output, against 417 us without.
The worst figure, 2.0 ms at ss_0p3325V_m40C and -40 C with 35 inputs, sets the wait after wake.
The outputs need 2.5 ms after VDD returns before a design may rely on them, so the first CLK edge after a
sleep comes no sooner (doc/rdff_1.rst, section Retention sequence).

Not done here
-------------

- The operating point is solved with no load on the outputs.
