Row template
============

Every row cell of mosizeloop sits on one site grid and shares its rails with its neighbours by
abutment. Cells are tapless. A row of cells with tap_1 placed at the tap pitch closes the N-well to
the always-on supply VDDAO and the substrate to VSS. Rows flip about their VSS and VDD edges, so two
rows share each rail.

The numbers below are the template. The tests in ``tests/test_template.py`` read this table and hold
every GDS, the LEF and ``mosizeloop/template.py`` to it, so each number is stated here only.

.. list-table:: Template numbers (um)
   :header-rows: 1
   :name: template-numbers

   * - item
     - value
   * - site_width
     - 0.48
   * - row_height
     - 3.36
   * - double_site_height
     - 6.72
   * - track_pitch
     - 0.42
   * - column_pitch
     - 0.48
   * - rail_width
     - 0.28
   * - vddao_rail_bottom
     - 2.82
   * - vddao_rail_top
     - 3.90
   * - inner_metal2_bottom
     - 0.31
   * - inner_metal2_top
     - 2.61
   * - nwell_bottom
     - 1.38
   * - nwell_top
     - 3.66
   * - nwell_side
     - 0.20
   * - psd_top
     - 3.56
   * - nplus_edge_margin
     - 0.12
   * - pplus_edge_margin
     - 0.18
   * - tap_width
     - 0.96
   * - tie_width
     - 0.30
   * - tap_pitch
     - 33.12

Sites and rails
---------------

* The site ``mosize_site`` is 0.48 um wide and 3.36 um high, CLASS CORE, SYMMETRY Y. The row holds
  eight horizontal Metal1 tracks at the kit's 0.42 um pitch, counted from the VSS edge, and the
  vertical Metal2 grid is the kit's 0.48 um pitch from the cell origin.
* ``mosize_site_double`` is 0.48 um by 6.72 um. It is kept for the header headsw_8, which spans two
  rows with its switched VDD rails at both edges and VSS in the middle. The block flips its first row,
  so every double row starts on a VDD edge.
* The VSS rail is Metal1 centred on y = 0 and the switched VDD rail is Metal1 centred on y = 3.36,
  both rail_width wide and across the full cell width.
* The always-on VDDAO rail is Metal2 across the full cell width, from vddao_rail_bottom to
  vddao_rail_top, centred on the VDD edge above the VDD rail. Abutted cells and fill_1 make it one
  rail along the row, shared with the flipped row above.

The VDDAO rail is wider than the VDD rail because tap_1 reaches it with a Via1 that must stay clear
of the VDD rail. Its Metal1 landing ends one Metal1 space below the VDD rail, and the Via1 above it
still lies inside the Metal2 rail. The always-on PMOS sources of rdff_1 reach the rail the same way.

Wells and implants
------------------

* The N-well runs from nwell_bottom to nwell_top and overhangs both cell sides by nwell_side, so
  abutted cells and the flipped row above join it into one well. It is biased to VDDAO, and every
  PMOS body in every schematic is VDDAO. Tying the well to the switched VDD would forward-bias the
  always-on PMOS sources in sleep.
* Logic cells draw pSD over the whole cell width from nwell_bottom to psd_top. tap_1 draws no pSD
  in its upper half, so its N+ well tie stays outside the implant.
* Every P+ active keeps pplus_edge_margin from the cell sides. Beside a tap_1 the pSD of a logic
  cell ends at the cell side, and this margin is the pSD enclosure of "SG13G2 Layout Rules"
  rule pSD.c. N+ active keeps nplus_edge_margin, half of the active space Act.b rounded up.
* The substrate is biased to VSS through tap_1 only. headsw_8 alone ties its two N-wells to VDDAO
  itself, so that its extraction with wire resistance sees the fingers' bodies on VDDAO.

Pins
----

* Signal pins are Metal1. Each holds a Via1 landing, 0.29 um by 0.21 um or larger, centred on a
  Metal1 track and a Metal2 grid line inside the cell.
* The Metal2 pad that the block router puts on a landing's Via1 is 0.29 um by 0.20 um, centred on
  the Via1. It must lie between inner_metal2_bottom and inner_metal2_top and keep one Metal2 space
  from the cell's own Metal2, so landings lie on the tracks from 0.42 to 2.10 um. A landing on the
  top track at 2.52 um may exist, but it is never the only landing of a pin, and the pin's label
  stands on a landing that meets these bounds.
* VDD and VSS pins are the Metal1 rails and VDDAO is the Metal2 rail.
* headsw_8 joins its two VDD rails by a Metal2 strap across its middle VSS rail, the one Metal2
  shape of the library outside a row's inner bounds. No VSS via stack may land on a headsw_8.
* No via stack lands on a VDD edge. The only Via1s near a VDD edge join Metal1 to VDDAO, in tap_1,
  rdff_1, aobuf_2 and headsw_8, and they touch no VDD metal. VSS edges keep their via stacks.
* Logic cells route in Metal1 alone, except dff_1 and rdff_1, which cannot. They cross their own
  Metal1 with Metal2 jumpers, each with a Via1 at both ends, inside the cell and between
  inner_metal2_bottom and inner_metal2_top. The top bound lies one Metal2 space (Mn.b, 0.21 um)
  under the VDDAO rail. The bottom bound lies one Metal2 space above the 0.10 um half-pad of the
  via stacks that the block's power grid drops on the VSS rail. Jumpers run mostly vertical, which
  leaves the tracks along the row to the block router, and the LEF covers them with OBS.

Taps and the tap pitch
----------------------

tap_1 is two sites wide because its ties need a 0.30 um active square each and its actives must keep
half of Act.b from both sides. It ties the N-well to VDDAO through Metal1 and one Via1 to the
Metal2 rail, and the substrate to the VSS rail.

The latch-up rules LU.a and LU.b ("SG13G2 Layout Rules", section 7.2.2) allow 20 um from any P+
or N+ active to its tie. Each tie active is tie_width wide and centred in tap_1. An active midway
between two taps lies half the pitch less half the tie width from the nearer tie along the row, and
at most one row height off it across the row. Keeping the sum of the two within 20 um bounds the
true distance and gives a pitch of at most 33.58 um. We take tap_pitch, the nearest whole number of
sites below it. The kit's deck leaves the LU rules off by default, so the block runs them as our own
DRC pass.

Devices in the cells
--------------------

* NMOS rows grow up from y = 0.30 um and PMOS rows grow down from y = 3.09 um, which keeps the
  gate end caps of the flipped rows one poly space apart.
* A device narrower than 0.30 um gets active pads at its contacts, set back from the gate so that
  the pads keep the poly-to-active space Gat.d.
* The PCells in ``mosizeloop/pcells`` take every W and L as a parameter. A width under 0.15 um, a
  length under 0.13 um or a size off the 5 nm grid is refused with an error that names the size and
  the limit.
* A size that the row cannot hold is refused by the drawer, such as an NMOS wider than 0.77 um,
  whose strip would reach into the well-to-Activ space under the N-well. ``mosize cells`` draws
  every cell it was asked for before it writes any, so such a size stops it with the cell, its sizes
  and the drawer's message, and the older GDS and CDL stay in build/.

Starting sizes
--------------

We took the starting sizes of inv_1, nand2_1 and buf_2 from a small DC sweep of our own,
``python -m mosizeloop.dcstart CELL``, run on the schematic. Both devices share one length L of
0.13, 0.18, 0.25, 0.35 or 0.5 um, wn is 0.15, 0.2 or 0.3 um, and wp runs from 0.15 to 1.4 um in
0.05 um steps. That gives 390 candidates per cell, each device a single finger. Every candidate is
simulated at the nine DC conditions of the specification (tt_0p35V_25C, ss_0p35V_m40C and
tt_1p20V_25C, each at -40, 25 and 85 C), loaded by a copy of itself, and its midpoint and noise
margins are taken as in the thesis's table 5.1 over the worst input. A candidate stays in when it
meets the midpoint and noise-margin rows with 5 points to spare at all nine conditions. Of those we
take the one whose weaker pull network carries the most current per um2 of gate area at
ss_0p35V_m40C and -40 C, which favours speed at the slow corner for little input capacitance. For
buf_2 the sizes are those of its first stage. For nand2_1, wn and wp apply to both series NMOS and
to both PMOS.

.. list-table:: Starting sizes (um) and worst DC figures over the nine conditions
   :header-rows: 1

   * - cell
     - wn
     - wp
     - L
     - candidates kept
     - vm_pct
     - nmh_pct
     - nml_pct
   * - inv_1
     - 0.30
     - 1.35
     - 0.25
     - 152
     - -4.2 at tt_0p35V_25C, 25 C
     - 41.9 at ss_0p35V_m40C, 85 C
     - 41.2 at tt_0p35V_25C, 85 C
   * - nand2_1
     - 0.30
     - 1.10
     - 0.35
     - 24
     - 14.7 at tt_1p20V_25C, 85 C
     - 34.8 at tt_1p20V_25C, 85 C
     - 36.3 at tt_0p35V_25C, 85 C
   * - buf_2
     - 0.30
     - 1.35
     - 0.25
     - 157
     - -4.1 at tt_0p35V_25C, 25 C
     - 47.5 at ss_0p35V_m40C, 85 C
     - 47.2 at tt_0p35V_25C, 85 C

Every candidate's worst figures, pull currents and verdict are in ``data/dcstart/CELL.csv``, and
``python -m mosizeloop.dcstart CELL --from-table`` chooses again from that table without simulating.
``signoff sim signoff/mosize.toml dc_CELL --schematic`` on the chosen sizes printed the same worst
figures.
nand2_1 is the tight one, since its worst midpoint of 14.7 % lies only 0.25 points under
the 15 % that the margin allows. Four buf_2 candidates, whose operating point at ss_0p35V_m40C and
-40 C ngspice reached only through its transient fallback, are recorded as failed and left out.

The corner ss_0p3325V_m40C joined the specification after the sizes were chosen, so the sweep keeps to
the nine conditions of the other three corners and its table stays reproducible.
signoff judges the DC rows at the new corner on the drawn cells, and they pass there.
