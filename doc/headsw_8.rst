headsw_8
========

headsw_8 is the PMOS header of a switched domain. It connects the domain's switched VDD to the always-on
VDDAO while SLEEP is low, and cuts it off while SLEEP is high, so that the domain's VDD collapses in sleep
and only VDDAO, the balloons of rdff_1 and the always-on buffers keep their supply.

Circuit
-------

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - use
   * - SLEEP
     - input
     - low to power the domain, high to cut it off; driven from VDDAO
   * - VDD
     - supply
     - the switched supply of the domain, the drains of the fingers
   * - VDDAO
     - supply
     - always-on supply, the sources and bodies of the fingers
   * - VSS
     - ground
     - the middle rail, passed through; no device uses it

The cell holds eight sg13_lv_pmos fingers MP0 to MP7 in parallel, each with its source and body on VDDAO,
its drain on VDD and its gate on SLEEP. The finger size is ``wp`` by ``lp`` in cells/headsw_8/sizing.toml.

Sizing
------

We sized the finger with a sweep of our own, ``python -m mosizeloop.headersize headsw_8``, which wrote
data/headersize/headsw_8.csv and the sizing. It simulates eight ideal fingers of each candidate at
ss_0p3325V_m40C and tt_0p35V_25C, each at -40, 25 and 85 C. The on current is taken with SLEEP at VSS and
the drain at a drop of 5 % of VDDAO, and the off current with SLEEP at VDDAO and the drain at VSS. The cell
area of each candidate comes from the PCell's drawn width. The pick is the candidate with the most on
current per um2 of cell at ss_0p3325V_m40C and -40 C, among those whose on current is at least 1000 times
the off current in every row, as the headsw_8_on_off row asks.

.. list-table:: The sweep at W 1.4 um, on current at ss_0p3325V_m40C and -40 C
   :header-rows: 1

   * - L (um)
     - area (um2)
     - on (nA)
     - on per um2 (nA)
     - least on/off, tt at 85 C
   * - 0.13
     - 25.80
     - 5.46
     - 0.212
     - 557, refused
   * - 0.18
     - 25.80
     - 15.05
     - 0.583
     - 862, refused
   * - 0.25
     - 29.03
     - 24.04
     - 0.828
     - 1124
   * - 0.30
     - 29.03
     - 27.40
     - 0.944
     - 1239
   * - 0.40
     - 32.26
     - 30.13
     - 0.934
     - 1376
   * - 0.45
     - 35.48
     - 30.42
     - 0.857
     - 1417
   * - 0.72
     - 41.93
     - 28.04
     - 0.669
     - 1507

The table shows what the design review expects below threshold (DR-1, DR-11), with one limit. The on
current at ss and -40 C grows five times from L 0.13 um to L 0.30 um and the off current at tt and 25 C falls
from 193 pA to 61 pA, so a long finger wins over a short one. All of L 0.13 um and 0.18 um fails the on/off
bar at tt and 85 C. Past L 0.45 um the on current falls slightly while the cell grows wider, so the best L per
um2 is a moderate one. L 0.30 um wins, and L 0.40 um lies 1 % behind it. The area depends on L alone, so the
widest finger the row holds, 1.4 um, always wins. The sweep picked W 1.4 um and L 0.30 um, a cell of
4.32 um by 6.72 um (29.03 um2).

The area moves in whole sites of 0.48 um, so L from 0.25 um to 0.31 um share one width. The grid does not
try the L at each step's edge, and with a margin of 1 % the sweep is rerun whenever the drawer's width
changes. A test compares the committed row of the pick with a fresh ngspice run and with the drawn area.

Layout
------

The cell is two rows high on mosize_site_double. Its bottom and top edges carry the switched VDD rail in
Metal1 under the VDDAO rail in Metal2, and the VSS rail runs along the middle. The lower row is the upper
one mirrored about the VSS rail. Each row holds four fingers between source strips at both ends, in the
order source, drain, source, drain, source, inside an N-well at its VDD edge.

- Drain strips run in Metal1 straight up to their VDD rail.
- Source strips reach the VDDAO rail through a Via1 on a landing that ends one Metal1 space short of the
  VDD rail, as rdff_1's balloon does. No Via1 lands on either VDD rail.
- The VDD pin joins the two VDD rails inside the cell. The first drain strip of each row runs down into
  its row to a Via1 landing, and a Metal2 strap between the two landings crosses the VSS rail.
- The gates of each row meet in a poly bar, and a poly trunk under the VSS rail joins the two bars.
  SLEEP enters over the trunk in the upper row, on a Metal1 landing wide enough for a Via1 on three tracks.
- Each row ties its N-well to VDDAO at the cell's right end, an N+ tie out of the pSD with its own Via1 to
  the VDDAO rail.

The strips carry as many contacts as the finger's width holds, four at 1.4 um, so a finger of 0.64 um or
wider has at least two per strip (DR-12). The PCell draws any finger from 0.30 um, the least that holds a
contact, to 1.40 um, the widest the N-well encloses, and any L on the 5 nm grid from 0.13 um. It refuses
other sizes with the cell, the sizes and the reason, and tests/test_header_layout.py holds both limits.

The well ties are there for the cell's own extraction. signoff's extraction with wire resistance does not
tie the wells of a cell without taps to VDDAO, so without them the two rows' bodies float, the fingers no
longer match the schematic, and the extraction fails. With the ties each row's body reaches VDDAO in the
cell. The ties cost one site of width and make the cell's latch-up reach its own.

Two things of the layout bind the block. The VDD strap crosses the VSS rail in Metal2, which the row
template keeps free elsewhere for the mesh's VSS via stacks, so no VSS via stack may land on a headsw_8. The
flow places the headers under the VDDAO stripes and keeps the VSS stripes off their columns. The LEF shows
the strap as an obstruction.

Sign-off
--------

headsw_8 is signed off in ``signoff run signoff/mosize.toml`` with ``parasitics = "rc"``, so the rails'
and contacts' resistance count in its bench. It has no logic output, so its [[cell]] entry names the bench
header, which stands in for logic and arcs.

- lvs, pex, lef and original pass.
- drc and abutment fail in signoff for a reason of the tool and stand in signoff/pending. signoff places the
  cell between upright taps and builds its 6.72 um rows with the lower row upright, with VSS on the double
  row's bottom edge. The block flips that row, so that every double row starts on a VDD edge. Beside
  headsw_8, whose bottom edge is VDD, every single cell then meets the wrong rail.
- ``make rows`` (``python -m mosizeloop.rows``) stands in. It places the arrangements the block makes around
  headsw_8 and runs the kit's KLayout decks on them, with signoff's options. It places 468 junctions: the
  header between taps in the block's flips, the header in its four orientations beside every single-row
  cell in each flip of its row on both sides, beside and above itself, and each single-row cell above and
  below it. Every junction is closed with tap_1, because the kit's latch-up rules run under these options.
  ``make check`` runs it after pytest.

The bench benches/header.sp biases everything from VDDAO. It holds VDD at the 5 % drop for the on state,
or at the corner's VDD where a corner sets it lower, and prints these figures.

.. list-table:: Bench figures
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - ron_ratio
     - on-resistance of the extracted cell over that of eight ideal sg13_lv_pmos fingers of the cell's own size
       in the same deck, both as the slope dV/dI at a drop of 5 % of VDDAO with SLEEP at VSS
   * - on_off_ratio
     - on current at that drop over the current with SLEEP at VDDAO and VDD at VSS
   * - ron_ohm
     - the cell's on-resistance, the slope at the drop
   * - off_na
     - the off current, in nA
   * - wake_us
     - time from SLEEP's fall to VDD at 95 % of VDDAO, into 10 pF on VDD held at VSS before

The on-resistance is the slope taken over half a percent of VDDAO either side of the drop. Below threshold
the current saturates within a few kT/q, so the slope lies above the drop over the current, 33 kOhm against
26 kOhm at tt_0p35V_25C and 25 C. A header held to the slope drops less than 5 % at the matching current.
The wake load is a fixed 10 pF, so that wake times compare across corners and sizes. It stands for no
particular block. The block's wake follows from its switched capacitance per header, once it is measured.

Results
-------

The figures below come from ``signoff sim signoff/mosize.toml header --corner C`` on each of the four
corners at 57e5d27, on the netlist of ``signoff extract signoff/mosize.toml headsw_8`` with wire
resistance. ss_0p3325V_m40C gives the same figures as ss_0p35V_m40C, because its VDD lies at the same 5 %
drop under VDDAO and the bench biases from VDDAO.

.. list-table:: headsw_8 at W 1.4 um, L 0.30 um
   :header-rows: 1

   * - corner
     - temp (C)
     - ron_ratio
     - on_off_ratio
     - ron_ohm
     - off_na
     - wake_us
   * - tt_0p35V_25C
     - -40
     - 1.0000
     - 152 790
     - 150 150
     - 0.00113
     - 10.50
   * - tt_0p35V_25C
     - 25
     - 1.0002
     - 11 179
     - 33 381
     - 0.0605
     - 2.19
   * - tt_0p35V_25C
     - 85
     - 1.0006
     - 1 239
     - 13 502
     - 1.24
     - 0.80
   * - ss_0p35V_m40C
     - -40
     - 1.0000
     - 146 710
     - 978 620
     - 0.000187
     - 68.86
   * - ss_0p35V_m40C
     - 25
     - 1.0000
     - 17 580
     - 127 550
     - 0.0106
     - 8.61
   * - ss_0p35V_m40C
     - 85
     - 1.0002
     - 2 014
     - 34 564
     - 0.313
     - 2.17
   * - tt_1p20V_25C
     - -40
     - 1.0245
     - 36 721 000
     - 372.6
     - 0.00458
     - 0.0157
   * - tt_1p20V_25C
     - 25
     - 1.0213
     - 2 006 000
     - 427.3
     - 0.0730
     - 0.0177
   * - tt_1p20V_25C
     - 85
     - 1.0193
     - 94 407
     - 471.5
     - 1.40
     - 0.0193

headsw_8_ron_ratio (at most 1.07) and headsw_8_on_off (at least 1000) hold at every corner and
temperature. The tightest on/off ratio is 1239 at tt_0p35V_25C and 85 C. The wiring shows only at 1.2 V,
where the channel is a few hundred ohms, and adds 2.5 % at most.

The absolute on-resistance and the wake time have no row yet. They are fixed from the block's measured peak
current per header at a drop of 5 % of VDDAO, and stand in signoff/pending until the block exists.

Second computation
------------------

tests/test_header_bench.py checks the bench at tt_0p35V_25C and 25 C against a deck of its own with the
eight ideal fingers alone. The off current is compared with a DC run of the fingers, and the on-resistance
with the slope of a DC sweep of VDS around the 5 % point. Each agrees within 2 %, and the test holds twice and
half each value, and the fingers with source and drain swapped, outside that tolerance. The same file holds
the deck's ideal fingers to cells/headsw_8/sizing.toml and checks that a cell with one finger lost reads
8/7.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - fault
     - what it plants
     - must fail
   * - header_contact_lvs
     - tests/faults/header_contact.patch takes every contact off the first source strip of the lower row, in
       the PCell. That strip serves one finger only.
     - lvs:headsw_8
   * - header_contact_on_resistance
     - tests/faults/header_contact_both.patch does the same and leaves that finger's source joined to nothing
       in the CDL template, so LVS matches and the extracted cell conducts through seven fingers.
     - spec:headsw_8_ron_ratio, as R(7) is 1.14 times R(8)

``signoff run signoff/mosize.toml --only faults`` at 577b5df caught both. LVS of the first found two device
groups and an unmatched net on the bare strip. With the second, ron_ratio read 1.143 to 1.173 over the twelve
corners and temperatures, against at most 1.025 for the whole cell.

In the block
------------

The block's floorplan flips its first row, so every double row starts and ends on a VDD edge. The flow places
headsw_8 in columns under the VDDAO stripes on the double rows. A column of headers joins every VDD edge it
touches into one net, and the mesh reaches VDDAO through via stacks on the VDDAO rails. SLEEP reaches every
header through a tree of aobuf_2, which keeps driving in sleep.
