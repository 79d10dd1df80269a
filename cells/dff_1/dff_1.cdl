.SUBCKT dff_1 D CLK Q VDD VDDAO VSS
*.PININFO D:I CLK:I Q:O VDD:B VDDAO:B VSS:B
* LOCAL CLOCK
MN0 clock_b CLK VSS VSS sg13_lv_nmos w={wn_clock}u l={ln}u m=1
MP0 clock_b CLK VDD VDDAO sg13_lv_pmos w={wp_clock}u l={lp}u m=1
* INPUT INVERTER
MN1 data_b D VSS VSS sg13_lv_nmos w={wn_input}u l={ln}u m=1
MP1 data_b D VDD VDDAO sg13_lv_pmos w={wp_input}u l={lp}u m=1
* MASTER
MN2 master clock_b data_b VSS sg13_lv_nmos w={wn_pass}u l={l_pass}u m=1
MP2 master CLK data_b VDDAO sg13_lv_pmos w={wp_pass}u l={l_pass}u m=1
MN3 master CLK master_n VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MN4 master_n master_b VSS VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MP3 master clock_b master_p VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MP4 master_p master_b VDD VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MN5 master_b master VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP5 master_b master VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* SLAVE
MN6 slave CLK master_b VSS sg13_lv_nmos w={wn_pass}u l={l_pass}u m=1
MP6 slave clock_b master_b VDDAO sg13_lv_pmos w={wp_pass}u l={l_pass}u m=1
MN7 slave clock_b slave_n VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MN8 slave_n slave_b VSS VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MP7 slave CLK slave_p VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MP8 slave_p slave_b VDD VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MN9 slave_b slave VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP9 slave_b slave VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* OUTPUT
MN10 Q slave_b VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP10 Q slave_b VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
.ENDS
