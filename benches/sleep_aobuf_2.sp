sleep_aobuf_2 levels of X and VDDAO current of aobuf_2 while the switched VDD is collapsed
* SUPPLIES AND SLEEP FIXTURE
* The header opens at 10 us and a 10 kOhm switch pulls the switched VDD to VSS,
* as a whole sleeping domain would. A rises to VDDAO at 400 us and falls at 700 us,
* so X has to move both ways with VDD off.
* Both switches are conductances that follow their control linearly, as in sleep_dff_1.
* The header draws from VDDAO but holds the awake domain at the corner's VDD.
Vddao vddao 0 {vddao}
Vawake_level awake_level 0 {vdd}
Vawake awake 0 pwl(0 1 10u 1 10.1u 0)
Vasleep asleep 0 pwl(0 0 10u 0 10.1u 1)
Bheader vddao vdd I = V(awake_level,vdd)*(v(awake) + 1e-12)
Bcollapse vdd 0 I = V(vdd)*(v(asleep)*1e-4 + 1e-12)
* the rest of the domain
Cdomain vdd 0 10p

* BUFFER AND ITS TREE LOAD
* The buffer's VDDAO comes through its own meter, so the fixture's header and the loads stay out of
* the current. X drives eight aobuf_2, the most pins a buffer of the trees drives.
Vmeter vddao vddao_dut 0
Va a 0 pwl(0 0 400u 0 401u {vddao} 700u {vddao} 701u 0)
Xdut a x vdd vddao_dut 0 aobuf_2
Xload0 x load0 vdd vddao 0 aobuf_2
Xload1 x load1 vdd vddao 0 aobuf_2
Xload2 x load2 vdd vddao 0 aobuf_2
Xload3 x load3 vdd vddao 0 aobuf_2
Xload4 x load4 vdd vddao 0 aobuf_2
Xload5 x load5 vdd vddao 0 aobuf_2
Xload6 x load6 vdd vddao 0 aobuf_2
Xload7 x load7 vdd vddao 0 aobuf_2
* Each level is judged over the last 100 us before A moves again, and VDD over the last tenth of the
* sleep, as in the other sleep benches.
.option method=gear
.control
tran 100n 1m 0 1u
let supply = v(vddao)[0]
meas tran x_high avg v(x) from=600u to=700u
meas tran x_low avg v(x) from=900u to=1m
meas tran high_current avg i(vmeter) from=600u to=700u
meas tran low_current avg i(vmeter) from=900u to=1m
meas tran vdd_end avg v(vdd) from=900u to=1m
let x_high_pct = 100*x_high/supply
let x_low_pct = 100*x_low/supply
let sleep_high_pa = high_current*1e12
let sleep_low_pa = low_current*1e12
let vdd_sleep_pct = 100*vdd_end/supply
echo "x_high_pct = $&x_high_pct"
echo "x_low_pct = $&x_low_pct"
echo "sleep_high_pa = $&sleep_high_pa"
echo "sleep_low_pa = $&sleep_low_pa"
echo "vdd_sleep_pct = $&vdd_sleep_pct"
.endc
.end
