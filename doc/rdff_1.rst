rdff_1
======

rdff_1 is dff_1 (doc/dff_1.rst) with a balloon latch on the always-on supply VDDAO.
While SAVE is high the balloon copies the slave, and while SAVE is low it holds through its own feedback, so it
keeps the value while VDD is off.
While NRESTORE is low a restore driver on VDD drives the slave from the balloon, and one more series device in the
slave's transmission gate and in its feedback cuts both off.
This note covers the layout. The retention bench and the timing views are not written yet.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - use
   * - D
     - input
     - data, taken on the rising edge of CLK
   * - CLK
     - input
     - clock
   * - SAVE
     - input
     - high to copy the slave into the balloon
   * - NRESTORE
     - input
     - low to drive the slave from the balloon
   * - Q
     - output
     - the stored value
   * - VDD
     - supply
     - switched supply
   * - VDDAO
     - supply
     - always-on supply, the sources of the balloon latch's PMOS and the body of every PMOS
   * - VSS
     - ground
     - ground and substrate

The schematic is cells/rdff_1/rdff_1.cdl, with its sizes in cells/rdff_1/sizing.toml.

Layout
------

draw_rdff_1 in mosizeloop/pcells/cells.py draws the cell with dff_1's slot strip and router.
From the left it places the input inverter, the clock inverter, dff_1's master, the slave's transmission gate and
feedback, the restore inverter, the restore driver, the slave inverter and the output inverter.
The balloon latch takes the right end, from the balloon inverter through the balloon feedback and the save driver
to the save inverter, which share one diffusion.

- We kept the schematic's series order. The NRESTORE devices of the transmission gate and of the feedback stand on
  both sides of the slave drain, and their gates are joined in poly along each row, so NRESTORE and restore need
  one contact each.
- The clocked devices of the slave then stand apart, and each of their gate columns needs a CLK and a clock_b
  contact, which no Metal1 can cross. NRESTORE, restore and slave leave the latch over the feedback's clock column
  in Metal2, on the tracks at 0.82, 1.52 and 2.26 um. rdff_1 opens the track at 2.26 um to Metal2 but not to Via1,
  whose landing would crowd the CLK track, and its inner Metal2 stays under inner_metal2_top.
- Each VDDAO source has its contact under a Metal1 landing that ends one Metal1 space under the VDD rail, as in
  tap_1, with a tail down the contact column for the Metal1 area. A Via1 on the landing joins it to the VDDAO rail
  and touches no VDD metal.
- The router takes more rounds for rdff_1 than for dff_1, weighs a pin on its own net's wiring by what its landing
  clashes with, and takes no step that clashes with the rails, the supply contacts or the clocks. It routes about one
  seed in three or four, so draw_rdff_1 tries up to 24 seeds at a column pitch of 0.48 um.

.. list-table:: rdff_1 beside dff_1
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - rdff_1
     - 23.04, 48 sites
     - 3.36
     - 77.41
   * - dff_1
     - 11.52, 24 sites
     - 3.36
     - 38.71

The balloon latch's devices lie between x = 17.61 and 22.71 um, and its two VDDAO Via1s at x = 18.72 and 21.60 um.
We measured the drain diffusions on the GDS as the pieces of active outside the poly that each net's contacts
reach, with the nets named through the netlist that ``signoff extract`` matched to the schematic, and took the
nearest pair of centres for each pair of nets.
The NMOS and PMOS drains of a node share a column, so the nearest pair lies in one row.

.. list-table:: Nearest drain diffusion centres (um)
   :header-rows: 1

   * - nets
     - distance
   * - balloon and slave
     - 6.68
   * - balloon and slave_b
     - 4.48
   * - balloon_b and slave
     - 4.38
   * - balloon_b and slave_b
     - 2.19

drc, abutment with every drawn cell, lvs, pex, lef and original passed for rdff_1 in
``signoff run signoff/mosize.toml`` at the commit that drew it.
tests/faults/balloon_cut.patch cuts the balloon feedback's drains from node balloon in the PCell alone, and
tests/faults/balloon_cut_both.patch makes the same cut in the schematic too.

Not done here
-------------

- The PCell draws the sizes that the flop sweep chooses from, with clock and input inverters of one or two times
  inv_1's devices and enable devices up to 0.5 um long. With the latch devices twice as wide the folded three-device
  stacks do not route.
- ``mosize lib`` leaves rdff_1 out, since its Liberty needs a model of SAVE and NRESTORE. Its rows stand in
  signoff/pending.
