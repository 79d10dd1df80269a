retention save, sleep with the switched VDD forced low, wake, complement clocked in, restore
* TWO DOMAINS
* xsave gets a SAVE pulse before each sleep and xcontrol never does. Each sits on its own
* switched VDD with a 1 kOhm header from VDDAO and a 10 kOhm collapse switch to VSS, as a whole
* sleeping domain would pull it. Both switches are conductances that follow their control linearly.
* The header draws from VDDAO but holds the awake domain at the corner's VDD, which lies 5 % under
* VDDAO at ss_0p3325V_m40C as after a real header's drop.
Vddao vddao 0 {vddao}
Vawake_level awake_level 0 {vdd}
Vawake awake 0 pwl(0 1 100u 1 100.1u 0 1100u 0 1100.1u 1 1340u 1 1340.1u 0 2340u 0 2340.1u 1)
Vasleep asleep 0 pwl(0 0 100u 0 100.1u 1 1100u 1 1100.1u 0 1340u 0 1340.1u 1 2340u 1 2340.1u 0)
Bheader_save vddao vdd_save I = V(awake_level,vdd_save)*(v(awake)*1e-3 + 1e-12)
Bcollapse_save vdd_save 0 I = V(vdd_save)*(v(asleep)*1e-4 + 1e-12)
Bheader_control vddao vdd_control I = V(awake_level,vdd_control)*(v(awake)*1e-3 + 1e-12)
Bcollapse_control vdd_control 0 I = V(vdd_control)*(v(asleep)*1e-4 + 1e-12)
* the rest of each domain, which also keeps ngspice's steps finite as the header switches
Cdomain_save vdd_save 0 10p
Cdomain_control vdd_control 0 10p
* SEQUENCE
* The first phase stores 1 and the second 0, 1240 us each. In each, CLK loads D at 10 us, SAVE
* pulses at 60 us, the domain sleeps from 100 us for 1 ms, the complement is clocked in at 1130 us
* and NRESTORE pulses low at 1180 us. SAVE and NRESTORE come from always-on logic at VDDAO.
Vd d 0 pwl(0 {vdd} 1120u {vdd} 1120.1u 0 2360u 0 2360.1u {vdd})
Vclk clk 0 pwl(0 0 10u 0 10.1u {vdd} 30u {vdd} 30.1u 0 1130u 0 1130.1u {vdd} 1150u {vdd} 1150.1u 0
+ 1250u 0 1250.1u {vdd} 1270u {vdd} 1270.1u 0 2370u 0 2370.1u {vdd} 2390u {vdd} 2390.1u 0)
Vsave save 0 pwl(0 0 60u 0 60.1u {vddao} 80u {vddao} 80.1u 0 1300u 0 1300.1u {vddao} 1320u {vddao} 1320.1u 0)
Vnrestore nrestore 0 pwl(0 {vddao} 1180u {vddao} 1180.1u 0 1200u 0 1200.1u {vddao}
+ 2420u {vddao} 2420.1u 0 2440u 0 2440.1u {vddao})
Vsave_off save_off 0 0
Xsave d clk save nrestore q_save vdd_save vddao 0 rdff_1
Xcontrol d clk save_off nrestore q_control vdd_control vddao 0 rdff_1
Xload_save q_save load_save vdd_save vddao 0 inv_1
Xload_control q_control load_control vdd_control vddao 0 inv_1
* With ngspice's default tolerances, runs at 1.2 V on the schematic stopped with a time step too
* small at the switched VDD, or converged across a clock, restore or supply edge with a balloon in
* its other state although nothing drives it there. With these tolerances every latch stayed where
* its drivers hold it, at all nine corners and temperatures.
.option reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-17
.control
* The run starts from every node at 0 V, not from an operating point, which did not converge at
* -40 C for a balloon node with no driver. The cell settles long before the first edge at 10 us.
tran 10n 2480u 0 1u uic
let supply = v(vddao)[0]
echo "supply = $&supply"
* Q after loading, after the complement and after restore, and VDD at the end of each sleep
foreach domain save control
  meas tran {$domain}_1_loaded find v(q_{$domain}) at=50u
  meas tran {$domain}_1_flipped find v(q_{$domain}) at=1170u
  meas tran {$domain}_1_restored find v(q_{$domain}) at=1230u
  meas tran {$domain}_0_loaded find v(q_{$domain}) at=1290u
  meas tran {$domain}_0_flipped find v(q_{$domain}) at=2410u
  meas tran {$domain}_0_restored find v(q_{$domain}) at=2470u
  meas tran {$domain}_1_vdd_end find v(vdd_{$domain}) at=1099u
  meas tran {$domain}_0_vdd_end find v(vdd_{$domain}) at=2339u
end
.endc
.end
