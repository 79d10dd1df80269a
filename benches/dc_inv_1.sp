dc_inv_1 transfer curve of inv_1 driving a second inv_1
* DEVICE AND LOAD
Xdut a y vdd vddao 0 inv_1
Xload y z vdd vddao 0 inv_1
Vdd vdd 0 {vdd}
Vddao vddao 0 {vddao}
Vin a 0 0
.dc Vin 0 {vdd} {vdd/1000}
.control
run
let supply = v(vdd)[0]
let last = length(v(y)) - 1
let slope = deriv(v(y))
let offset = v(y) - supply/2
* a curve with no slope -1 point leaves vil or vih unset, so every figure after it fails
meas dc vm when offset=0 cross=1
meas dc vil when slope=-1 fall=1
meas dc vih when slope=-1 rise=1
let voh = v(y)[0]
let vol = v(y)[last]
let vm_pct = 100*(vm/(supply/2) - 1)
let nmh_pct = 100*(voh - vih)/supply
let nml_pct = 100*(vil - vol)/supply
echo "vm_pct = $&vm_pct"
echo "nmh_pct = $&nmh_pct"
echo "nml_pct = $&nml_pct"
.endc
.end
