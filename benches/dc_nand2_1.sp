dc_nand2_1 transfer curves of nand2_1 for each input and both tied, each driving a second nand2_1
* A SWEPT, B HIGH
Xdut_a a vdd ya vdd vddao 0 nand2_1
Xload_a ya vdd za vdd vddao 0 nand2_1
* B SWEPT, A HIGH
Xdut_b vdd a yb vdd vddao 0 nand2_1
Xload_b vdd yb zb vdd vddao 0 nand2_1
* BOTH SWEPT
Xdut_ab a a yab vdd vddao 0 nand2_1
Xload_ab yab yab zab vdd vddao 0 nand2_1
Vdd vdd 0 {vdd}
Vddao vddao 0 {vddao}
Vin a 0 0
.dc Vin 0 {vdd} {vdd/1000}
.control
run
let supply = v(vdd)[0]
let last = length(v(a)) - 1
* FIGURES PER CONFIGURATION
* a curve with no slope -1 point leaves its vil or vih unset, so every figure after it fails
let slope_a = deriv(v(ya))
let offset_a = v(ya) - supply/2
meas dc vm_a when offset_a=0 cross=1
meas dc vil_a when slope_a=-1 fall=1
meas dc vih_a when slope_a=-1 rise=1
let vm_pct_a = 100*(vm_a/(supply/2) - 1)
let nmh_pct_a = 100*(v(ya)[0] - vih_a)/supply
let nml_pct_a = 100*(vil_a - v(ya)[last])/supply
let slope_b = deriv(v(yb))
let offset_b = v(yb) - supply/2
meas dc vm_b when offset_b=0 cross=1
meas dc vil_b when slope_b=-1 fall=1
meas dc vih_b when slope_b=-1 rise=1
let vm_pct_b = 100*(vm_b/(supply/2) - 1)
let nmh_pct_b = 100*(v(yb)[0] - vih_b)/supply
let nml_pct_b = 100*(vil_b - v(yb)[last])/supply
let slope_ab = deriv(v(yab))
let offset_ab = v(yab) - supply/2
meas dc vm_ab when offset_ab=0 cross=1
meas dc vil_ab when slope_ab=-1 fall=1
meas dc vih_ab when slope_ab=-1 rise=1
let vm_pct_ab = 100*(vm_ab/(supply/2) - 1)
let nmh_pct_ab = 100*(v(yab)[0] - vih_ab)/supply
let nml_pct_ab = 100*(vil_ab - v(yab)[last])/supply
* WORST OF THE THREE
* written as arithmetic so that a missing figure leaves the worst unset too
let pick_a = abs(vm_pct_a) ge abs(vm_pct_b)
let vm_pct = pick_a*vm_pct_a + (1 - pick_a)*vm_pct_b
let pick_ab = abs(vm_pct_ab) gt abs(vm_pct)
let vm_pct = pick_ab*vm_pct_ab + (1 - pick_ab)*vm_pct
let nmh_pct = 0.5*(nmh_pct_a + nmh_pct_b - abs(nmh_pct_a - nmh_pct_b))
let nmh_pct = 0.5*(nmh_pct + nmh_pct_ab - abs(nmh_pct - nmh_pct_ab))
let nml_pct = 0.5*(nml_pct_a + nml_pct_b - abs(nml_pct_a - nml_pct_b))
let nml_pct = 0.5*(nml_pct + nml_pct_ab - abs(nml_pct - nml_pct_ab))
echo "vm_pct = $&vm_pct"
echo "nmh_pct = $&nmh_pct"
echo "nml_pct = $&nml_pct"
.endc
.end
