rdff_1
======

rdff_1 is dff_1 with a balloon latch on the always-on supply VDDAO. It keeps the flop's state while the
switched VDD of its domain is off. Always-on logic outside the domain drives SAVE and NRESTORE.
In normal operation SAVE is low and NRESTORE is high, and the cell is a rising-edge flip-flop like dff_1.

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
   * - SAVE
     - input
     - copies the slave into the balloon while high
   * - NRESTORE
     - input
     - copies the balloon into the slave while low
   * - Q
     - output
     - the stored value
   * - VDD
     - supply
     - switched supply of the flip-flop
   * - VDDAO
     - supply
     - always-on supply of the balloon and the SAVE stage, and the body of every PMOS
   * - VSS
     - ground
     - ground and substrate

The schematic is cells/rdff_1/rdff_1.cdl, with its sizes in cells/rdff_1/sizing.toml.
The flip-flop is dff_1's (doc/dff_1.rst) with two changes in the slave.
Its transmission gate and its clocked-inverter feedback each carry one more device in series, an NMOS gated
by NRESTORE and a PMOS gated by its inverse restore.
So NRESTORE low turns off both of the slave's drivers whatever CLK does, and the restore driver is then the
only one on the slave node.
No input vector makes two drivers fight.

.. list-table:: Stages added to dff_1
   :header-rows: 1
   :widths: 25 12 25 38

   * - stage
     - supply
     - nodes
     - devices
   * - restore inverter
     - VDD
     - NRESTORE to restore
     - MN11, MP11
   * - slave gate, restore series devices
     - VDD
     - slave_gate_n, slave_gate_p to slave
     - MN12 (gate NRESTORE), MP12 (gate restore)
   * - slave feedback, restore series devices
     - VDD
     - slave_hold_n, slave_hold_p to slave
     - MN13 (gate NRESTORE), MP13 (gate restore)
   * - restore driver
     - VDD
     - balloon_b to slave
     - MN14, MN15, MP14, MP15, enabled while NRESTORE is low
   * - SAVE inverter
     - VDDAO
     - SAVE to save_b
     - MN16, MP16
   * - save driver
     - VDDAO
     - slave_b to balloon
     - MN17, MN18, MP17, MP18, enabled while SAVE is high
   * - balloon inverter
     - VDDAO
     - balloon to balloon_b
     - MN19, MP19
   * - balloon feedback
     - VDDAO
     - balloon_b to balloon
     - MN20, MN21, MP20, MP21, enabled while SAVE is low

The balloon holds the slave's value, since the save driver inverts slave_b, and the restore driver inverts
balloon_b back onto the slave.
Both drivers reach across the two supplies only through gates.
The save driver takes slave_b on its gates and the restore driver takes balloon_b on its gates, so no channel
joins a VDDAO node to a node of the collapsed domain.
The balloon feedback is clocked by SAVE rather than left as a weak keeper, so the save driver never fights it
at ss_0p35V_m40C.

Sizes
-----

The flip-flop keeps dff_1's sizes, which the flop sweep chose (doc/dff_1.rst), and the series devices take the
size of the devices they sit beside.
The balloon's twelve devices take the size of the feedback devices, an NMOS of 0.30 um and a PMOS of 1.35 um,
both 0.25 um long.
The restore inverter and the restore driver take inv_1's devices.
``tests/test_rdff_benches.py`` holds the shared sizes equal to dff_1's.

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
  whose landing would crowd the CLK track. Its inner Metal2 stays between inner_metal2_bottom and
  inner_metal2_top, from 0.31 to 2.405 um.
- Each VDDAO source has its contact under a Metal1 landing that ends one Metal1 space under the VDD rail, as in
  tap_1, with a tail down the contact column for the Metal1 area. A Via1 on the landing joins it to the VDDAO rail
  and touches no VDD metal.
- The router takes more rounds for rdff_1 than for dff_1, weighs a pin on its own net's wiring by what its landing
  clashes with, and takes no step that clashes with the rails, the supply contacts or the clocks. It routes about one
  seed in three or four, so draw_rdff_1 tries up to 24 seeds at a column pitch of 0.48 um. Seven of the 24 route,
  and the drawing is the sixth seed's.
- A pin's Via1 landing keeps its Metal2 pad within the bounds of inner Metal2 and one Metal2 space from the cell's
  jumpers ("Row template", section Pins). CLK takes its landing on a Metal1 stub that drops from the CLK track to
  2.10 um over the clock inverter's second gate.
- The Metal2 that runs along tracks differs from seed to seed. The sixth seed lays 22.4 um of it, and the routing
  seeds range from 17.0 to 22.9 um.

.. list-table:: Pin labels, each on a Via1 landing
   :header-rows: 1

   * - pin
     - x (um)
     - y (um)
   * - D
     - 0.96
     - 0.84
   * - CLK
     - 4.32
     - 2.10
   * - NRESTORE
     - 12.00
     - 0.84
   * - Q
     - 17.28
     - 0.84
   * - SAVE
     - 19.68
     - 1.68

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
We did not measure them again after the pin landings moved. The active outside the poly of the present drawing
is the same as that of the one measured, and only some PMOS drain contacts changed rows within their pieces, so
the pieces and their centres are unchanged.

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

Retention sequence
------------------

Always-on logic runs the architecture's sequence around each sleep.

.. list-table:: Sleep and wake
   :header-rows: 1

   * - step
     - CLK
     - SAVE
     - NRESTORE
     - VDD
   * - run
     - toggling
     - 0
     - 1
     - on
   * - stop the clock
     - 0
     - 0
     - 1
     - on
   * - save
     - 0
     - pulse 1
     - 1
     - on
   * - sleep
     - 0
     - 0
     - 1
     - collapses
   * - wake
     - 0
     - 0
     - 1
     - returns
   * - restore
     - 0
     - 0
     - pulse 0
     - on
   * - run
     - toggling
     - 0
     - 1
     - on

While VDD is off, the slave, its inverter and Q fall towards VSS and the balloon keeps its value on VDDAO.
After wake the slave comes up in either state, and the restore pulse writes the balloon's value back into it.
The master is open while CLK is low, so it takes D again on its own.
The first CLK edge after wake comes no sooner than 2.5 ms after VDD has returned.
tiehl's outputs need that long to reach their rails at ss_0p3325V_m40C and -40 C (doc/tiehl.rst, section
Return of VDD), and until then the constants that the logic takes from them are wrong.

Retention bench
---------------

benches/retention.sp is the bench of the specification's rows rdff_1_retention, rdff_1_sleep_collapse and
rdff_1_retention_control.
It runs two copies of the cell from the same D, CLK and NRESTORE.
xsave gets a SAVE pulse before each sleep and xcontrol never does.
Each copy sits on its own switched VDD, fed from VDDAO through a 1 kOhm header and pulled to VSS through a
10 kOhm switch during sleep, with 10 pF for the rest of the domain.
The header holds the awake VDD at the corner's vdd, so at ss_0p3325V_m40C the domain runs at 0.3325 V under a
VDDAO of 0.35 V. D and CLK swing to VDD, and SAVE and NRESTORE to VDDAO, as the always-on logic drives them.

The first phase stores 1 and the second stores 0, 1240 us each.
In each phase CLK loads D, SAVE pulses, the domain sleeps for 1 ms, wakes, the complement of the stored
value is clocked in, and NRESTORE pulses low.
Q is read after the load, after the complement and after the restore, and VDD at the end of each sleep.
``python3 -m mosizeloop.retention`` reads those values from the run's log and prints the figures.

.. list-table:: Figures of the retention bench
   :header-rows: 1
   :widths: 20 80

   * - figure
     - meaning
   * - held
     - 1 when xsave took each value, took its complement after wake and showed the value again after
       restore, for both values
   * - control_lost
     - 1 when xcontrol took both values and their complements, and showed the wrong level after restore for
       at least one of them
   * - vdd_sleep_pct
     - the highest switched VDD at the end of the four sleeps, in % of VDDAO

A level counts where Q lies within 10 % of VDDAO from a rail, so a high Q at 95 % of VDDAO counts at
ss_0p3325V_m40C.
Since the complement is clocked in before the restore, Q can come back only from the balloon.
A control that did not take a value or its complement proves nothing, and its control_lost is 0, which
fails its row.

.. list-table:: Retention rows in ``signoff run signoff/mosize.toml`` on commit 2e92dae, extracted netlist
   :header-rows: 1

   * - row
     - limit
     - result at tt_0p35V_25C, ss_0p35V_m40C, tt_1p20V_25C and ss_0p3325V_m40C, each at -40, 25 and 85 C
   * - rdff_1_retention
     - held at least 1
     - 1 in all twelve runs
   * - rdff_1_retention_control
     - control_lost at least 1
     - 1 in all twelve runs
   * - rdff_1_sleep_collapse
     - vdd_sleep_pct at most 10
     - 1.8e-06 to 1.4e-04 %

The figures were checked once against the waveform.
``python3 -m pytest -s tests/test_rdff_benches.py`` runs the bench at tt_0p35V_25C and 25 C on a netlist
that ``signoff extract`` writes afresh, reads the balloon node of each copy at the end of each sleep, and
derives held and control_lost from those levels alone.
Both ways agree. xsave's balloon ends the two sleeps at 1 and at 0, and xcontrol's at 0 both times, so the
control restores 0 after storing 1.

The sleep is long against the balloon node's leakage time constant.
With the feedback's drains cut from the balloon node, as the second fault below does, on the schematic at
tt_0p35V_25C, the node left at 0 by the save rises to half of VDD 252 us after SAVE falls, a quarter of the
sleep.
At -40 C the cut node still holds both values through 1 ms, so the fault is seen at 25 and 85 C only.

Two settings of the bench are unusual.
ngspice's default tolerances let runs at 1.2 V stop with a time step too small at the switched VDD, or
converge across a clock, restore or supply edge with a balloon in its other state although nothing drives
it there, in the schematic as well.
The bench therefore sets reltol 1e-5, vntol 1e-8, abstol 1e-15 and chgtol 1e-17, with which every latch
stayed where its drivers hold it at all twelve corners and temperatures.
It also starts from every node at 0 V instead of an operating point, which did not converge at -40 C for a
balloon node with no driver.

Sleep with D high
-----------------

benches/sleep_rdff_1.sp is dff_1's sleep bench (doc/dff_1.rst) with rdff_1 in place of dff_1, SAVE low and
NRESTORE at VDDAO.
It holds D at VDDAO while the switched VDD is forced to VSS and CLK is low, and limits the current drawn from D
with the project's rows rdff_1_sleep_d_current and rdff_1_sleep_d_collapse, the limits of dff_1's rows.
It carries 10 pF on the switched VDD, without which ngspice's step fell below its floor as the header opened at
tt_1p20V_25C and -40 C.

.. list-table:: Sleep bench with D high in the same run, extracted netlist, twelve runs
   :header-rows: 1

   * - row
     - limit
     - result
   * - rdff_1_sleep_d_current
     - at most 1 nA
     - 5.9e-05 to 0.106 nA, the highest at tt_1p20V_25C and 85 C
   * - rdff_1_sleep_d_collapse
     - at most 10 % of VDDAO
     - 1.8e-06 to 1.3e-04 %

Sleep leakage
-------------

benches/leakage_rdff_1.sp takes the DC operating point of one cell with VDD at VSS, CLK, D and SAVE low,
NRESTORE at VDDAO and the balloon set to the stored value, and prints the current drawn from VDDAO.
No row of the specification bounds it.
``signoff sim signoff/mosize.toml leakage_rdff_1 --at stored=0,1`` gave these, each at its corner's own
temperature.

.. list-table:: Sleep leakage from VDDAO, extracted netlist (pA)
   :header-rows: 1

   * - corner
     - balloon at 1
     - balloon at 0
     - NRESTORE's source
   * - tt_0p35V_25C
     - 41.3
     - 45.4
     - 0.49 and 0.44
   * - ss_0p35V_m40C
     - 0.203
     - 0.193
     - 0.054 and 0.045
   * - tt_1p20V_25C
     - 223
     - 270
     - 63 and 64

At 0.35 V nearly all of it flows through the balloon's twelve devices.
As a second computation, ``python3 -m pytest -s tests/test_rdff_benches.py`` cuts those devices out of the
schematic, biases them as in sleep, and takes their VDDAO current from a DC run of them alone.
At tt_0p35V_25C and 25 C the whole cell drew 42 and 46 pA and the devices alone 41.6 and 45.5 pA, holding 1
and 0, on the schematic.
The test holds the two within 10 %.
At 1.2 V the rest of the cell adds more. On the schematic at tt_1p20V_25C and 85 C the cell drew 1691 pA
holding 1 and the devices alone 1377 pA, and we did not break the difference down further.

Timing views
------------

``mosize lib`` characterises rdff_1 as a rising-edge flip-flop in normal operation, with SAVE low and NRESTORE
high in every deck (doc/characterisation.rst).
signoff's configuration gives the cell ``legal = "NRESTORE & !SAVE"``, and every arc, constraint, internal
energy and leakage state in the Liberty carries the same condition in its ``when``.
SAVE and NRESTORE are inputs with a capacitance and no arc.

.. list-table:: rdff_1 beside dff_1, middle entry of the clock-to-Q table (committed Liberty)
   :header-rows: 1

   * - corner
     - dff_1 rise / fall
     - rdff_1 rise / fall
     - rdff_1 leakage, mean of the eight states
   * - tt_0p35V_25C
     - 63.1 / 50.4 ns
     - 102 / 82.3 ns
     - 58.4 pW
   * - ss_0p35V_m40C
     - 2790 / 2580 ns
     - 4300 / 4580 ns
     - 0.252 pW
   * - tt_1p20V_25C
     - 0.52 / 0.50 ns
     - 0.77 / 0.81 ns
     - 1100 pW
   * - ss_0p3325V_m40C
     - 5670 / 5130 ns
     - 8660 / 8260 ns
     - 0.226 pW

The slave's gate has two devices in series and the slave node carries the restore driver, so rdff_1 is 1.5 to
1.8 times slower from CLK to Q than dff_1 and needs a high CLK pulse of 62 ns against 23 ns at tt_0p35V_25C.
At ss_0p3325V_m40C, the block's setup corner, its clock-to-Q delay at the grid's middle is 8.7 us and its setup
1.9 to 2.1 us at the fastest slews, so the two take about a third of the 31.25 us period.
The figures come from the committed Liberty, written by ``mosize lib --jobs 2`` once each table point's step
was also held to Q's edge.

signoff's arcs check does not simulate the capacitance of SAVE and NRESTORE, since no legal input sequence
moves them.
``tests/test_rdff_benches.py`` therefore holds each to D's capacitance, which signoff does simulate, scaled by
the gate area that each pin drives, within 30 % at each corner.
SAVE and NRESTORE are driven at VDDAO, the supply of the always-on logic that drives them, and the Liberty
relates both to VDDAO.

The Verilog model has its own balloon register.
SAVE high copies the state into it, NRESTORE low copies it back, and a rising CLK edge stores D only while
NRESTORE is high.
The same test runs the retention bench's sequence, read from benches/retention.sp, on the model in Icarus and
compares Q with the extracted cell's at each of the bench's twelve readings.
They agree at the ten readings that the model defines.
At the control's two restores the model gives x, since its balloon was never written, and the cell lies at a
rail.

Vectors left out by the logic check
-----------------------------------

With the legal condition, signoff's logic check never drives these, and the retention rows and the model
comparison above stand in for them.

- SAVE high, in any state of CLK and D, which copies the slave into the balloon.
- NRESTORE low, which drives the slave, and so Q, from the balloon whatever CLK does.
- SAVE high and NRESTORE low together, which the sequence never uses. By the schematic the slave and the
  balloon then drive each other through four inversions and keep their level. We have not simulated it.
- NRESTORE rising while CLK is high. By the schematic the slave's gate opens and Q takes the master's value at
  once, where the model keeps the balloon's value until the next rising edge. We have not simulated it, and the
  retention sequence keeps CLK low through the restore.

Balloon-cut faults
------------------

Two [[fault]] entries of signoff/mosize.toml cut the balloon latch's inner node, the drains of the balloon
feedback (MN20 and MP20), from node balloon.
Both patches say in their first lines that they are deliberate test bugs, and signoff applies them to a copy of
the project, where ``python3 -m mosizeloop.cli cells`` draws the cells again with the copy's own package.

.. list-table:: Faults in ``signoff run signoff/mosize.toml`` on commit 2e92dae
   :header-rows: 1

   * - entry
     - patch
     - what it cuts
     - caught by
   * - balloon_cut_lvs
     - tests/faults/balloon_cut.patch
     - the PCell alone
     - lvs of rdff_1, with 33 nets in the layout against 32 in the schematic
   * - balloon_cut_retention
     - tests/faults/balloon_cut_both.patch
     - the PCell and the CDL template, which names the cut piece balloon_cut, so that LVS matches and extraction
       runs
     - not caught. held was 0 in eight of the eleven runs that finished, at 25 and 85 C at each corner, but the
       run at tt_1p20V_25C and -40 C did not finish, so the row errors instead of failing

With the cut, the balloon node floats once SAVE falls. In our runs it creeps towards VDDAO, by the schematic
through the off PMOS of the save driver.
The stored 0 is lost, and at tt_0p35V_25C and tt_1p20V_25C at 85 C the stored 1 too. At -40 C and the near-threshold
corners 1 ms is too short for the node to move.
At tt_1p20V_25C and -40 C the node ends the second sleep at 0.60 V, mid-rail, and the restore from it leaves
balloon_b, the slave and slave_b all near their trip points.
ngspice then crawls. In our own runs of that deck it had not passed 2424 us of the 2480 us after 4 minutes,
and with looser tolerances, gear integration, KLU, a shunt of 1e15 Ohm or a resistive header in place of the
B-source it stopped with a time step too small, in the same restore or at an earlier edge.
The whole run with the bench's own settings had not finished after signoff's 30 minutes.
The bench now allows 3 minutes a run, three times the slowest run of the real cell in ``.ci/run`` on two cores at
commit fabd728 (60 s), and the fault stands in signoff/pending with this reason. Each balloon fault draws rdff_1
alone in its copy, with ``python3 -m mosizeloop.cli cells rdff_1``.

Both patched PCells route on their fourth seed, two seeds before the real one. ``make cells`` on a copy with
balloon_cut.patch applied took 85 s on three cores.

Not done
--------

- The PCell draws the sizes that the flop sweep chooses from, with clock and input inverters of one or two times
  inv_1's devices and enable devices up to 0.5 um long. With the latch devices twice as wide the folded
  three-device stacks do not route.
- The flop's sizes are dff_1's. The series devices in the slave make rdff_1 1.5 to 1.8 times slower from CLK to Q,
  and no sweep has yet weighed wider slave gates against area.
- signoff's arcs check notes that its DC operating points lose the stored state in some of rdff_1's leakage
  states, and compares leakage only in the others. Our own operating points hold every state (doc/characterisation.rst).
- mosize qcrit is not written, so no critical charge is measured on the balloon or the slave. The distances
  above are for it.
