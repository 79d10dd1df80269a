dc_buf_2 transfer curve of buf_2 driving a second buf_2
* DEVICE AND LOAD
Xdut a x vdd vddao 0 buf_2
Xload x z vdd vddao 0 buf_2
Vdd vdd 0 {vdd}
Vddao vddao 0 {vddao}
Vin a 0 0
.dc Vin 0 {vdd} {vdd/1000}
.control
run
let supply = v(vdd)[0]
let last = length(v(x)) - 1
let slope = deriv(v(x))
let offset = v(x) - supply/2
* a buffer's noise margins sit at slope +1; the low input edge is where the slope rises through it
meas dc vm when offset=0 cross=1
meas dc vil when slope=1 rise=1
meas dc vih when slope=1 fall=1
let vol = v(x)[0]
let voh = v(x)[last]
let vm_pct = 100*(vm/(supply/2) - 1)
let nmh_pct = 100*(voh - vih)/supply
let nml_pct = 100*(vil - vol)/supply
echo "vm_pct = $&vm_pct"
echo "nmh_pct = $&nmh_pct"
echo "nml_pct = $&nml_pct"
.endc
.end
