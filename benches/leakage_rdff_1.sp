leakage_rdff_1 current drawn from VDDAO by a sleeping rdff_1 that holds the value stored in its balloon
* The switched VDD sits at VSS, as at the end of a forced collapse. CLK, D and SAVE are low and
* NRESTORE is at VDDAO, as always-on logic holds them in sleep. stored is the balloon's value.
* One copy of the cell a run, and Newton gets 1000 iterations. With two copies or with ngspice's 100
* the operating point at tt_1p20V_25C fell into gmin stepping and lost a balloon's value.
.param stored=1
.option itl1=1000
Vddao vddao 0 {vddao}
Vnrestore nrestore 0 {vddao}
Vlow low 0 0
Xdut low low low nrestore q low vddao 0 rdff_1
.nodeset v(xdut.balloon)={stored*vddao} v(xdut.balloon_b)={(1-stored)*vddao}
.control
op
let supply = v(vddao)
let sleep_leakage_pa = -i(vddao)*1e12
let nrestore_pa = -i(vnrestore)*1e12
* the balloon must still hold its value at this operating point
let balloon_pct = 100*v(xdut.balloon)/supply
echo "sleep_leakage_pa = $&sleep_leakage_pa"
echo "nrestore_pa = $&nrestore_pa"
echo "balloon_pct = $&balloon_pct"
.endc
.end
