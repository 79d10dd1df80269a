sleep_dff_1 current drawn from D held at VDDAO while the switched VDD is collapsed
* SUPPLIES AND SLEEP FIXTURE
* The header opens at 10 us and a 10 kOhm switch pulls the switched VDD to VSS,
* as a whole sleeping domain would; CLK stays low and D stays at VDDAO throughout.
* Both switches are conductances that follow their control linearly, since ngspice's
* hysteretic switch stopped at tt_1p20V_25C, -40 C with a time step too small.
* The header draws from VDDAO but holds the awake domain at the corner's VDD.
Vddao vddao 0 {vddao}
Vawake_level awake_level 0 {vdd}
Vawake awake 0 pwl(0 1 10u 1 10.1u 0)
Vasleep asleep 0 pwl(0 0 10u 0 10.1u 1)
Bheader vddao vdd I = V(awake_level,vdd)*(v(awake) + 1e-12)
Bcollapse vdd 0 I = V(vdd)*(v(asleep)*1e-4 + 1e-12)
* the rest of the domain, without which ngspice's step fell below its floor as the header opened
* at tt_1p20V_25C and 85 C
Cdomain vdd 0 10p
Vd d 0 {vddao}
Vclk clk 0 0
Xdut d clk q vdd vddao 0 dff_1
Xload q load vdd vddao 0 inv_1
* Trapezoidal steps rang by 1.6 nA about a current under 1 pA here, so the bench integrates
* with gear and judges the mean over the last tenth of the sleep.
.option method=gear
.control
tran 100n 1m 0 1u
let supply = v(vddao)[0]
meas tran d_mean avg i(vd) from=900u to=1m
meas tran vdd_end avg v(vdd) from=900u to=1m
let d_current_na = abs(d_mean)*1e9
let vdd_sleep_pct = 100*vdd_end/supply
echo "d_current_na = $&d_current_na"
echo "vdd_sleep_pct = $&vdd_sleep_pct"
.endc
.end
