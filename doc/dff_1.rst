dff_1
=====

dff_1 is the rising-edge master-slave flip-flop of the reference thesis ("Full-Custom Sub-/Near-Threshold
Cell Library in 130nm CMOS with Application to an ALU", section 3.2.11, figure 3.21), the PowerPC 603 style.
Each latch takes its input through a transmission gate and holds it with a clocked inverter, and a local
inverter makes the inverted clock from CLK. It is the base of rdff_1.

Circuit
-------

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
   * - Q
     - output
     - the stored value
   * - VDD
     - supply
     - switched supply, the sources of every PMOS
   * - VDDAO
     - supply
     - always-on supply, the body of every PMOS through the N-well
   * - VSS
     - ground
     - ground and substrate

The schematic is cells/dff_1/dff_1.cdl, with its sizes in cells/dff_1/sizing.toml.
D drives only the gates of an input inverter, whose output data_b feeds the master's transmission gate.
The master is transparent while CLK is low and holds through its clocked inverter while CLK is high.
The slave is transparent while CLK is high and holds while CLK is low.
The input inverter adds one inversion to the thesis's path, so a third inverter after the slave drives Q
and keeps Q equal to D.
It also keeps D away from every drain in the cell, which matters in sleep (below).

.. list-table:: Stages
   :header-rows: 1
   :widths: 25 25 50

   * - stage
     - nodes
     - devices
   * - local clock inverter
     - CLK to clock_b
     - MN0, MP0
   * - input inverter
     - D to data_b
     - MN1, MP1
   * - master transmission gate
     - data_b to master
     - MN2 (gate clock_b), MP2 (gate CLK)
   * - master feedback
     - master_b to master
     - MN3, MN4, MP3, MP4, enabled while CLK is high
   * - master inverter
     - master to master_b
     - MN5, MP5
   * - slave transmission gate
     - master_b to slave
     - MN6 (gate CLK), MP6 (gate clock_b)
   * - slave feedback
     - slave_b to slave
     - MN7, MN8, MP7, MP8, enabled while CLK is low
   * - slave inverter
     - slave to slave_b
     - MN9, MP9
   * - output inverter
     - slave_b to Q
     - MN10, MP10

Sizes
-----

We started from the devices that the DC sweep chose for inv_1 (doc/template.rst), an NMOS of 0.30 um and a
PMOS of 1.35 um, both 0.25 um long.
The latch inverters, the output inverter and the transmission gates keep them.
Three sizes were left to a sweep at ss_0p35V_m40C, the corner where the flop is slowest.

- the strength of the local clock inverter, one or two times inv_1's devices
- the strength of the input inverter, one or two times inv_1's devices
- the length of the clocked inverters' devices, 0.25, 0.35 or 0.5 um, at inv_1's widths

``python3 -m mosizeloop.flopsize`` simulates each of the 12 candidates on its schematic.
CLK and D come from buf_2, Q drives three inv_1, and a 32 kHz clock runs for three periods.
A second copy of the flop has CLK held low, so its master stays open, and gives the thesis's setup measure,
the delay from D to master_b (section 5.1.3).
The table of every candidate is data/flopsize/dff_1.csv, and ``--from-table`` chooses again from it.

A candidate is kept when both of these hold.

- No feedback node drifts from its rail by more than 5 % of VDD late in a hold phase, the limit of the hold
  bench below.
- Each edge of clock_b is no slower than the same edge of CLK as buf_2 delivers it.

Among the kept ones we take the least sum of the slower clock-to-Q delay and the slower D to master_b delay,
which is the flop's share of the cycle, and then the least gate area.

.. list-table:: Sweep at ss_0p35V_m40C (flopsize run of the committed table, ns)
   :header-rows: 1

   * - clock inverter
     - input inverter
     - l_feedback (um)
     - clock-to-Q rise / fall
     - D to master_b rise / fall
     - worst drift (% of VDD)
     - verdict
   * - 1x
     - 1x or 2x
     - 0.25 to 0.5
     - 2304 to 2426 / 1762 to 1832
     - 1207 to 1564 / 1163 to 1333
     - 0.00 to 0.03
     - out, clock_b slower than CLK
   * - 2x
     - 1x
     - 0.25 to 0.5
     - 2134 to 2220 / 1915 to 1979
     - 1525 to 1556 / 1300 to 1333
     - 0.00 to 0.03
     - kept
   * - 2x
     - 2x
     - 0.25
     - 2118 / 1920
     - 1194 / 1164
     - 0.03
     - chosen
   * - 2x
     - 2x
     - 0.35 and 0.5
     - 2147 and 2203 / 1943 and 1983
     - 1206 and 1223 / 1177 and 1196
     - 0.01 and 0.00
     - kept

The thesis found its one-times clock inverter too weak at -40 C. We see the same: with inv_1's devices the
falling edge of clock_b, which carries four gates, is slower than the edge of CLK, and every such
candidate is out.
The input inverter drives the master's transmission gate and the master node, and doubling it takes about
330 ns off the setup measure.
Longer clocked inverters slow clock-to-Q by 30 to 80 ns and bring no hold margin that is needed, since even
at 0.25 um the worst drift is 0.03 % of VDD.
The chosen sizes are two-times clock and input inverters (NMOS 0.60 um, PMOS 2.70 um) and clocked inverters
of inv_1's devices at 0.25 um.

Hold bench
----------

The thesis saw its slave feedback node drift towards 120 mV while it held a 0 at -40 C, because the stacked
NMOS of its minimum clocked inverter carried too little current against the leakage of the off PMOS.
benches/hold_dff_1.sp runs dff_1 from buf_2 at 32 kHz with three inv_1 on Q.
D changes once a period, so each latch holds each level for a whole half period.
The bench prints ``feedback_drift_pct``, the furthest that the master or the slave node lies from its rail
in the last half of any hold phase, in % of VDD.
The row ``dff_1_feedback_hold`` of signoff/mosize.toml holds it to 5 % at each corner and at -40, 25 and
85 C, on the extracted netlist.

Our PMOS are 4.5 times as wide as the NMOS, as in inv_1, so the stacked NMOS hold against the off PMOS.
On the schematic (``signoff sim signoff/mosize.toml hold_dff_1 --schematic``) the worst drift over the nine
conditions was 0.028 % of VDD, at ss_0p35V_m40C and -40 C.

Sleep with D high
-----------------

In sleep the headers open, VDD collapses towards VSS, CLK and clock_b sit near 0 V, and always-on logic may
hold D at VDDAO.
If D reached the master's transmission gate, its PMOS (gate at CLK, near 0 V) would conduct, and the master
node would feed the collapsed VDD through the PMOS of the master's clocked inverter (doc/design_review.rst,
R2-1).
In dff_1, D reaches only the gates of the input inverter.

benches/sleep_dff_1.sp opens a header switch at 10 us and closes a 10 kOhm switch from VDD to VSS, the
fixture that stands for the sleeping domain, with 10 pF on VDD for the rest of the domain.
The header draws from VDDAO and holds the awake VDD at the corner's vdd, which is 5 % under VDDAO at
ss_0p3325V_m40C.
Without the 10 pF the run at tt_1p20V_25C and 85 C stopped with a time step too small as the header opened.
CLK stays low, D stays at VDDAO, and Q drives one inv_1.
After 1 ms it prints ``d_current_na``, the magnitude of the mean current from D's source over the last
100 us, and ``vdd_sleep_pct``, VDD at the end of sleep in % of VDDAO.

.. list-table:: Limits of the sleep bench
   :header-rows: 1
   :widths: 25 15 60

   * - figure
     - limit
     - reason
   * - d_current_na
     - 1 nA
     - ten times the gate current of the input inverter at tt_1p20V_25C and 85 C, the highest of the
       conditions, and under 2 % of what a D wired straight to the master's gate draws at tt_0p35V_25C
   * - vdd_sleep_pct
     - 10 %
     - the architecture's bound on a collapsed VDD for every bench that sleeps

At tt_0p35V_25C and 25 C the test ``python3 -m pytest -s tests/test_dff_benches.py`` printed 0.00067 nA
drawn from D for dff_1 and 65 nA for the same schematic with D wired straight to the master's
transmission gate, a deliberate test bug in tests/faults/dff_1_straight_d.patch.
The test also solves the sleeping circuit as a DC point and holds the bench's figure to it within 20 %.
With ``signoff sim signoff/mosize.toml sleep_dff_1``, on the extracted netlist, the largest current from D
over the twelve conditions of the four corners was 0.106 nA at tt_1p20V_25C and 85 C, and VDD ended below
0.001 % of VDDAO everywhere.

Layout
------

draw_dff_1 in mosizeloop/pcells/cells.py draws the cell on the row template from the sizes in
cells/dff_1/sizing.toml.
The NMOS and PMOS of each stage share a gate column, and the two-times clock and input inverters are
drawn as two fingers each, since a 2.70 um PMOS does not fit the row.
The transmission gates and the enable devices of the clocked inverters have split gates, with the
NMOS and the PMOS half each on its own clock.
The stack nodes of the clocked inverters have no contact, so those gate pairs sit one poly space apart.
CLK and clock_b run along Metal1 tracks between the device rows.
Where a net must cross another's Metal1, a vertical Metal2 jumper with a Via1 at each end carries it,
and the LEF covers the jumpers with OBS.
The jumpers run from 0.31 to 2.035 um, within the bounds of inner Metal2 ("Row template", section Pins).
Their lowest Via1s sit 5 nm above the NMOS contact track, so that the Metal2 endcap clears the VSS via
stacks of the block.
D, CLK and Q are Metal1 pins with Via1 landings on the track and column grid.
CLK runs along the track at 2.60 um, and a Metal1 stub drops from it to its landing at 2.10 um, the
highest track whose Metal2 pad keeps under the VDDAO rail.

.. list-table:: Pin labels, each on a Via1 landing
   :header-rows: 1

   * - pin
     - x (um)
     - y (um)
   * - D
     - 0.48
     - 0.84
   * - CLK
     - 8.64
     - 2.10
   * - Q
     - 10.56
     - 1.26

.. list-table:: dff_1 beside the kit's flip-flop
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - dff_1
     - 11.52, 24 sites
     - 3.36
     - 38.71
   * - sg13g2_dfrbp_1, with reset
     - 13.92
     - 3.78
     - 52.62

drc, abutment with every drawn cell, lvs, pex, lef and original passed for dff_1 in
``signoff run signoff/mosize.toml`` at the commit that drew it.

Timing views
------------

``mosize lib`` characterises dff_1 on the netlist that ``signoff extract`` writes (doc/characterisation.rst,
section Flip-flops).
Setup and hold come from a bisection on a 10 % clock-to-Q push-out, with six steps, in 2 by 2 tables over
the fastest and the slowest slew of the corner's grid.
signoff's arcs check simulated each of these tables again at one grid point and passed at all four
corners, and it found the cell working at each setup, hold and pulse width and disturbed 30 % short of it.

.. list-table:: dff_1 in the committed Liberty (ns; constraints at the fastest slew of D and CLK)
   :header-rows: 1

   * - figure
     - tt_0p35V_25C
     - ss_0p35V_m40C
     - tt_1p20V_25C
     - ss_0p3325V_m40C
   * - CLK to Q, Q rising, grid middle
     - 63.1
     - 2790
     - 0.521
     - 5670
   * - CLK to Q, Q falling, grid middle
     - 50.4
     - 2580
     - 0.500
     - 5130
   * - setup, D rising / falling
     - 18.6 / 25.0
     - 921 / 1050
     - 0.159 / 0.177
     - 1650 / 2090
   * - hold, D rising / falling
     - -2.08 / -2.65
     - -105 / -115
     - -0.067 / -0.091
     - -209 / -236
   * - pulse width, CLK high / low
     - 23.0 / 23.0
     - 912 / 1010
     - 0.214 / 0.171
     - 2060 / 2060
   * - D / CLK capacitance (fF)
     - 5.68 / 12.5
     - 5.35 / 12.0
     - 8.75 / 17.0
     - 5.36 / 12.1
   * - mean leakage (nW)
     - 0.0373
     - 0.000140
     - 0.639
     - 0.000122

The grid middle is a CLK slew of 19.8 ns into 17.3 fF at tt_0p35V_25C, 788 ns into 16.7 fF at
ss_0p35V_m40C, 0.303 ns into 21.3 fF at tt_1p20V_25C and 1597 ns into 16.7 fF at ss_0p3325V_m40C.
These figures are from the committed Liberty, written by ``mosize lib --jobs 2`` once each table point's step
was also held to Q's edge.
At the slowest CLK slew the hold grows positive (30.2 ns for a rising D at tt_0p35V_25C), because
clock_b, and with it the master's gate, turns late against a slow CLK.
The block's clock tree sets that slew.
The second computations of setup and hold, a brute-force sweep of the D edge, are in
tests/test_sequential.py.

Not done here
-------------

- dff_1 is not compared with the kit's sg13g2_dfrbp_1 at 0.35 V, because mosize lib does not yet
  characterise that cell's asynchronous reset and Q_N output. The row stands in signoff/pending.
- mosize qcrit, which would give the critical charge of each storage node, is not written.
- The sizing sweep is our own small one. ``mosize sweep`` and ``pick`` are not written, and will
  take over the flop's free sizes.
