fo3_inv_1 chain of inv_1, each stage loaded by three copies
Vdd vdd 0 {supply}
Vin in 0 PULSE(0 {supply} 20u 2u 2u 200u 400u)
X1 in n1 vdd vdd 0 inv_1
X2 n1 n2 vdd vdd 0 inv_1
X2a n1 d1 vdd vdd 0 inv_1
X2b n1 d2 vdd vdd 0 inv_1
X3 n2 n3 vdd vdd 0 inv_1
X3a n2 e1 vdd vdd 0 inv_1
X3b n2 e2 vdd vdd 0 inv_1
X4 n3 n4 vdd vdd 0 inv_1
X4a n3 f1 vdd vdd 0 inv_1
X4b n3 f2 vdd vdd 0 inv_1
.tran 20n 400u
.control
run
meas tran tphl trig v(n1) val={half} rise=1 targ v(n2) val={half} fall=1
meas tran tplh trig v(n1) val={half} fall=1 targ v(n2) val={half} rise=1
let tphl_ns = tphl*1e9
let tplh_ns = tplh*1e9
echo "tphl_ns = $&tphl_ns"
echo "tplh_ns = $&tplh_ns"
.endc
.end
