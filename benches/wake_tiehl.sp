wake_tiehl time for tiehl's outputs to reach their rails after the switched VDD returns
* SUPPLIES
* VDDAO stays up. The switched VDD starts at VSS, as after a collapsed sleep, and the header brings
* it to the corner's VDD in 1 us from 10 us. The run starts from its operating point with VDD off.
Vddao vddao 0 {vddao}
Vvdd vdd 0 pwl(0 0 10u 0 11u {vdd})

* TIE CELL AND ITS LOADS
* Each output drives fanout inv_1 inputs, which sit in the switched domain, and cload more.
.param fanout=1 cload=0
Xdut l_hi l_lo vdd vddao 0 tiehl
Xhi l_hi hi_y vdd vddao 0 inv_1 m={fanout}
Xlo l_lo lo_y vdd vddao 0 inv_1 m={fanout}
Chi l_hi 0 {cload}
Clo l_lo 0 {cload}

* SETTLING
* An output is out of its band while L_HI lies below 90 % of VDD or L_LO above 10 %. The figure runs
* from VDD's 95 % crossing to the last saved point at which either output is out, so it is good to
* the largest step of 0.2 us, and an output still out at the end gives the whole run.
.control
tran 10n 4m 0 0.2u
let level = v(vdd)[length(v(vdd)) - 1]
let up_level = 0.95*level
meas tran vdd_up when v(vdd)=$&up_level rise=1
let out = (v(l_hi) lt 0.9*level) or (v(l_lo) gt 0.1*level)
let last_out = vecmax(time*out)
let late = last_out - vdd_up
* adding 0 turns the -0 of an output in band before VDD is up into 0
let settle_us = 1e6*late*(late gt 0) + 0
echo "settle_us = $&settle_us"
.endc
.end
