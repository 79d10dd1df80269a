header on-resistance, on and off current and wake time of headsw_8
* The on state holds the switched VDD at a drop of 5 % of VDDAO, or at the corner's VDD where a corner
* sets it lower, as for a larger drop. ss_0p3325V_m40C sets it at the same 5 %, so every locked corner
* is judged at the 5 % drop.
.param drop=0.05
.param vdd_on={min(vdd, (1-drop)*vddao)}
* The wake load is a fixed 10 pF, so that wake times compare across corners and sizes. The block's
* own wake follows from its switched capacitance per header, which it has yet to measure.
.param wake_load=10p
.csparam wake_load={wake_load}
Vddao vddao 0 {vddao}
Vlow low 0 0
Vhigh high 0 {vddao}

* ON STATE
* The cell and eight ideal fingers of its own size share one source at the drop, each through its
* own meter, so the two on-resistances are taken at the same bias and in the same run.
Vdrop dropped 0 {vdd_on}
Vcell_on vdd_cell dropped 0
Videal_on vdd_ideal dropped 0
Xon low vdd_cell vddao 0 headsw_8
Xfinger0 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger1 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger2 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger3 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger4 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger5 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger6 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u
Xfinger7 vdd_ideal low vddao vddao sg13_lv_pmos w=1.4u l=0.3u

* OFF STATE
Vcell_off vdd_off 0 0
Xoff high vdd_off vddao 0 headsw_8

* WAKE
* SLEEP falls in 1 ns. Until then a clamp that follows SLEEP holds the switched VDD at VSS, as a
* collapsed domain would, and gives the node its DC path.
Vsleep sleep 0 pwl(0 {vddao} 10n {vddao} 11n 0)
Xwake sleep vdd_wake vddao 0 headsw_8
Cwake vdd_wake 0 {wake_load}
Bclamp vdd_wake 0 I = V(vdd_wake)*1e-4*V(sleep)/V(vddao)

.control
op
let supply = v(vddao)
let on_current = i(vcell_on)
let off_current = i(vcell_off)
let on_off_ratio = on_current/off_current
let off_na = off_current*1e9
echo "on_off_ratio = $&on_off_ratio"
echo "off_na = $&off_na"
* The current only grows with the drop, so the wake lasts less than the load's charge over the
* on current. The run goes twice that far past the edge.
let wake_bound = wake_load*supply/on_current
let wake_stop = 11n + 2*wake_bound
let wake_step = wake_bound/500
set wake_stop = "$&wake_stop"
set wake_step = "$&wake_step"
let half_width = 0.005*supply
let lower = v(dropped) - half_width
let upper = v(dropped) + half_width
set lower = "$&lower"
set upper = "$&upper"
set half_width = "$&half_width"

tran $wake_step $wake_stop 0 $wake_step
let sleep_half = v(vddao)[0]/2
let ready = v(dropped)[0]
meas tran sleep_falls when v(sleep)=$&sleep_half fall=1
meas tran vdd_ready when v(vdd_wake)=$&ready rise=1
let wake_us = (vdd_ready - sleep_falls)*1e6
echo "wake_us = $&wake_us"

* The on-resistance is the slope dV/dI at the drop, from points half a percent of VDDAO either
* side. Below threshold the current saturates within a few kT/q, so this slope lies above the drop
* over the on current, and a header held to it drops less than 5 % at the matching current.
dc vdrop $lower $upper $half_width
let last = length(v(dropped)) - 1
let ron_ohm = (v(dropped)[last] - v(dropped)[0])/(i(vcell_on)[0] - i(vcell_on)[last])
let ron_ideal = (v(dropped)[last] - v(dropped)[0])/(i(videal_on)[0] - i(videal_on)[last])
let ron_ratio = ron_ohm/ron_ideal
echo "ron_ohm = $&ron_ohm"
echo "ron_ratio = $&ron_ratio"
.endc
.end
