aobuf_2
=======

aobuf_2 is the buffer of the always-on trees that carry SLEEP, SAVE and NRESTORE inside a header-switched
domain. It is buf_2 with the PMOS sources of both stages on VDDAO, so it keeps driving its loads while the
switched VDD is off. The place and route flow builds those trees from it, and synthesis never places it.

Circuit
-------

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - use
   * - A
     - input
     - driven from VDDAO, by a block port's always-on logic or by the aobuf_2 before it
   * - X
     - output
     - X = A, from VSS to VDDAO
   * - VDD
     - supply
     - the switched rail, passed through. No device uses it.
   * - VDDAO
     - supply
     - always-on supply, the sources and bodies of every PMOS
   * - VSS
     - ground
     - sources and bodies of every NMOS

The circuit is buf_2's, two inverting stages with the second twice the first. The first stage is MN0 and MP0 of
``wn`` by ``ln`` and ``wp`` by ``lp``, and the second stage MN1 and MP1 of two such fingers each. MP0 and MP1 have
their sources on VDDAO where buf_2 has VDD.

We did not sweep the cell. cells/aobuf_2/sizing.toml holds buf_2's sizes, and
tests/test_aobuf_layout.py holds the two sizings equal, so a new buf_2 sizing fails that test until aobuf_2
follows it. In sleep the trees' loads are gates alone, so the cell's drive only matters for the trees' edges
while the domain is awake, where buf_2's sizes serve.

Layout
------

The PCell is buf_2's drawer with the source net of the PMOS strips as an argument. aobuf_2 is 2.88 um wide, six
sites, as buf_2 is.

- The two PMOS source strips stop at a Metal1 landing that ends one Metal1 space under the VDD rail, and a
  Via1 on each landing reaches the VDDAO rail above. The landing and the Via1 come from the same helpers in
  the router module as rdff_1's balloon and headsw_8's sources.
- No Via1 lands on the VDD rail, and no PMOS source strip touches it. VDD is the rail alone.
- Activ, poly, contacts, pSD and the N-well are buf_2's. Metal1 differs from buf_2's only on the two source
  strips above the PMOS contacts, and the pins A and X sit where buf_2 has them.
- The LEF gives A and X ``SUPPLYSENSITIVITY VDDAO``, and the VDDAO landings are OBS on Metal1.

Moving buf_2's drawer into a shared function left every other cell's GDS as it was. We drew all nine other
cells at fadaa83 and with the drawer of 1e5a3df, with GDS timestamps off, and the files were byte for byte the
same.

Liberty and Verilog
-------------------

A and X carry ``related_power_pin : VDDAO``. The cell has ``always_on : true`` and ``dont_use : true``, VDDAO
is its ``backup_power`` and VDD its ``primary_power``. It keeps buf_2's function, positive-unate arc, tables and
internal power, so OpenROAD can time the trees. It has no ``dont_touch``, since the flow sets that on the trees.

The characteriser drives A to VDDAO and measures X against VDDAO, as signoff's arcs check does for a pin related
to VDDAO. This differs from buf_2 only at ss_0p3325V_m40C, where VDDAO lies 17.5 mV above VDD. aobuf_2 does not
shape the corner grids, so the other cells' tables stayed as they were when it landed.

.. list-table:: Middle entries of the tables, the fourth slew into the fourth load, in ns
   :header-rows: 1

   * - corner
     - buf_2 rise
     - buf_2 fall
     - aobuf_2 rise
     - aobuf_2 fall
   * - tt_0p35V_25C
     - 31.12
     - 31.69
     - 31.12
     - 31.69
   * - ss_0p35V_m40C
     - 1474
     - 1404
     - 1474
     - 1404
   * - tt_1p20V_25C
     - 0.2876
     - 0.3006
     - 0.2875
     - 0.3005
   * - ss_0p3325V_m40C
     - 2951
     - 2841
     - 2048
     - 1974

At ss_0p3325V_m40C aobuf_2 runs from 0.35 V while buf_2 runs from the switched 0.3325 V, so its delays there
are about 30 % shorter. The tables are those of lib/ at 0486827.

Sleep bench
-----------

benches/sleep_aobuf_2.sp keeps the fixture of the other sleep benches. The header opens at 10 us and a
10 kOhm switch pulls VDD to VSS through 10 pF of domain. A starts low, rises to VDDAO at 400 us and falls again
at 700 us, so X has to move both ways with VDD off. The cell drives eight aobuf_2, the most pins a tree buffer
drives, and its VDDAO comes through a meter of its own, so the loads and the fixture's header stay out of its
current.

.. list-table:: Bench figures
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - x_high_pct
     - X in % of VDDAO, the mean from 600 us to 700 us, with A at VDDAO after it rose in sleep
   * - x_low_pct
     - X in % of VDDAO, the mean over the last tenth of the sleep, with A at VSS after it fell in sleep
   * - sleep_high_pa
     - the cell's VDDAO current in pA over the first window, which includes the gate current of its eight loads
   * - sleep_low_pa
     - the cell's VDDAO current in pA over the second window
   * - vdd_sleep_pct
     - VDD over the last tenth of the sleep, in % of VDDAO

Three rows of signoff/mosize.toml hold the bench at every corner at -40, 25 and 85 C. Each level must lie
within 10 % of its rail, the same 10 % as the collapse.

.. list-table:: Rows
   :header-rows: 1

   * - row
     - figure
     - limits
   * - aobuf_2_sleep_high
     - x_high_pct
     - 90 to 110
   * - aobuf_2_sleep_low
     - x_low_pct
     - -10 to 10
   * - aobuf_2_sleep_collapse
     - vdd_sleep_pct
     - at most 10

The currents have no row. Nothing in the cell's function bounds them, and the block's sleep power will.

Results
-------

The figures below come from ``signoff sim signoff/mosize.toml sleep_aobuf_2 --corner C`` on each of the four
corners at 0486827, on the netlist of ``signoff extract``. ss_0p3325V_m40C gives the levels and currents of
ss_0p35V_m40C within 0.02 %, since the bench biases the cell from VDDAO alone.

.. list-table:: sleep_aobuf_2
   :header-rows: 1

   * - corner
     - temp (C)
     - x_high_pct
     - x_low_pct
     - sleep_high_pa
     - sleep_low_pa
   * - tt_0p35V_25C
     - -40
     - 100
     - 0.00011
     - 1.334
     - 0.690
   * - tt_0p35V_25C
     - 25
     - 99.999
     - 0.00041
     - 36.73
     - 31.23
   * - tt_0p35V_25C
     - 85
     - 99.995
     - 0.0039
     - 657.4
     - 590.4
   * - ss_0p35V_m40C
     - -40
     - 100
     - 0.00034
     - 0.229
     - 0.0990
   * - ss_0p35V_m40C
     - 25
     - 100
     - 0.00041
     - 3.622
     - 3.834
   * - ss_0p35V_m40C
     - 85
     - 99.999
     - 0.0030
     - 96.32
     - 109.3
   * - tt_1p20V_25C
     - -40
     - 100
     - 0.000022
     - 219.5
     - 65.92
   * - tt_1p20V_25C
     - 25
     - 100
     - 0.000042
     - 410.2
     - 147.7
   * - tt_1p20V_25C
     - 85
     - 100
     - 0.00013
     - 1560
     - 980.2

vdd_sleep_pct read 1e-06 at every point, 9.5e-07 at ss_0p3325V_m40C, which is the fixture's own 1 pS of header
leakage into its 10 kOhm. X stays within 0.005 % of its rail in every run, far inside the rows.

At 1.2 V the current with A high is 2.8 times that with A low at 25 C. The eight loads' gates then sit at 1.2 V,
and their gate current flows through the cell from VDDAO. With A low the bench gives 147.7 pA at
tt_1p20V_25C and 25 C, and the Liberty's leakage state !A there is 177.2 pW, or 147.7 pA from 1.2 V.

Second computation
------------------

tests/test_aobuf_sleep.py runs the bench at tt_0p35V_25C and 25 C on the cell that ``signoff extract`` gives,
and computes each current again from single devices. A DC run takes one NMOS and one PMOS of the cell's sizes,
each alone with VDDAO across it and its gate at its source. With A at VDDAO the first stage's PMOS and the
second stage's two NMOS fingers are off, and with A at VSS the first stage's NMOS and the second stage's two PMOS
fingers.

``python3 -m pytest -s tests/test_aobuf_sleep.py`` at 0486827 printed these.

.. list-table:: Sleep current at tt_0p35V_25C and 25 C, in pA
   :header-rows: 1

   * - state
     - bench
     - off devices alone
     - Liberty leakage over VDDAO
   * - A at VDDAO
     - 36.73
     - 35.16
     - 35.80
   * - A at VSS
     - 31.23
     - 30.93
     - 31.23

The single devices are 13.13 pA for the NMOS and 8.90 pA for the PMOS. The test allows 10 %, and it holds twice
and half the bench's figure, and the bench's high state against the devices' low state, outside that. The
Liberty column is the tt_0p35V_25C leakage of each state, 12.53 pW and 10.93 pW, over 0.35 V. The test does not
use it. The bench's high state lies 2.6 % above the Liberty's, which has no loads, and 4.5 % above the off
devices alone. We have not run the bench without its loads to split that difference.

tests/test_aobuf_library.py characterises aobuf_2 at ss_0p3325V_m40C on a grid of three slews by three loads
and checks the middle point against a transient of its own. In ``python3 -m pytest -s tests/test_aobuf_library.py``
at 0486827 the Liberty and the transient with A swinging to
VDDAO agree within 0.05 % on both delays and both slews. The same transient with A swinging to VDD and judged
against VDD gives a rise delay of 2589 ns against the table's 2063 ns.

Sign-off
--------

``taskset -c 2-5 signoff run signoff/mosize.toml -j 4 --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt,spec -v``
at 0486827 took 273 s. Every aobuf_2 item passed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - check
     - aobuf_2
   * - drc
     - no violation
   * - abutment
     - rows_3.36um, 171 junctions with aobuf_2 among them, no violation. rows_6.72um fails for every single
       cell beside headsw_8 and stands in signoff/pending for the tool's reason given there.
   * - lvs
     - 4 devices and 5 ports match, port order as the LEF's pins
   * - pex
     - 2.729 fF of wiring
   * - lef
     - size, 5 pins, all metal under a PIN or OBS
   * - original
     - differs from all 168 kit cells
   * - logic
     - Liberty and Verilog agree with ngspice at all four corners
   * - liberty
     - pins, area, tables, senses, arcs and specify at all four corners
   * - arcs
     - delay, slew, energy, capacitance and both leakage states at all four corners
   * - rebuilt
     - the committed LEF, Liberty and Verilog equal the ones built
   * - spec
     - aobuf_2_sleep_high, aobuf_2_sleep_low and aobuf_2_sleep_collapse at every corner and temperature

``python3 -m mosizeloop.rows`` at 0486827 placed 468 junctions around headsw_8, aobuf_2 among the single cells,
and passed.

Not done
--------

- No sweep weighs the cell's own sizes. Its loads in sleep are a few gates, and buf_2's sizes were taken as
  they are.
- The bench loads the cell with eight aobuf_2. headsw_8's SLEEP and rdff_1's SAVE and NRESTORE, which the trees
  end on, are not loads in the bench.
- No fault is planted for the cell. A source strip left on VDD would pass LVS only with the schematic changed
  too, and then the sleep rows would catch it. Neither patch is written.
- The block's test that every SLEEP, SAVE and NRESTORE pin is reached through aobuf_2 alone is the block's, and
  is not part of this landing.
- The whole signoff run, with lock, faults and goals, was not run here.
