hold_dff_1 feedback nodes of dff_1 through the hold phases of a 32 kHz clock
* CLOCK, DATA AND LOAD
* CLK rises at 15.625, 46.875 and 78.125 us; D rises at 33 us and falls at 64 us,
* so each latch holds each level once for a whole half period
Vdd vdd 0 {vdd}
Vddao vddao 0 {vddao}
Vclock_in clock_in 0 pulse(0 {vdd} 15.625u 100n 100n 15.525u 31.25u)
Vdata_in data_in 0 pwl(0 0 33u 0 33.1u {vdd} 64.25u {vdd} 64.35u 0)
Xclock clock_in clk vdd vddao 0 buf_2
Xdata data_in d vdd vddao 0 buf_2
Xdut d clk q vdd vddao 0 dff_1
Xload1 q load1 vdd vddao 0 inv_1
Xload2 q load2 vdd vddao 0 inv_1
Xload3 q load3 vdd vddao 0 inv_1
* With ngspice's default tolerances and VDDAO on its own source, the tt_1p20V_25C run at 85 C
* settled the held slave in its other state across a CLK edge and the one at 25 C stopped with a
* time step too small. With these tolerances all twelve runs held their nodes.
.option reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-17
.control
* With steps of 20 ns at 1.2 V, one step spanned a whole D edge and ngspice settled the held
* slave in its other stable state; steps of at most 5 ns follow the edges.
tran 1n 80u 0 5n
let supply = v(vdd)[0]
* last half of each hold phase, where a drifting node is furthest from its rail
meas tran master_high min v(xdut.master) from=23.4375u to=31.25u
meas tran slave_low max v(xdut.slave) from=39.0625u to=46.875u
meas tran master_low max v(xdut.master) from=54.6875u to=62.5u
meas tran slave_high min v(xdut.slave) from=70.3125u to=78.125u
let drift = max(max(supply - master_high, slave_low), max(master_low, supply - slave_high))
let feedback_drift_pct = 100*drift/supply
echo "feedback_drift_pct = $&feedback_drift_pct"
.endc
.end
