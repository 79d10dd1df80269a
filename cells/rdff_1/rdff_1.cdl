.SUBCKT rdff_1 D CLK SAVE NRESTORE Q VDD VDDAO VSS
*.PININFO D:I CLK:I SAVE:I NRESTORE:I Q:O VDD:B VDDAO:B VSS:B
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
* RESTORE ENABLE
MN11 restore NRESTORE VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP11 restore NRESTORE VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* SLAVE
* The gate and the feedback each carry one more device in series, off while NRESTORE is low, so that the
* restore driver is the only one on the slave node during restore whatever CLK does.
MN6 slave_gate_n CLK master_b VSS sg13_lv_nmos w={wn_pass}u l={l_pass}u m=1
MN12 slave NRESTORE slave_gate_n VSS sg13_lv_nmos w={wn_pass}u l={l_pass}u m=1
MP6 slave_gate_p clock_b master_b VDDAO sg13_lv_pmos w={wp_pass}u l={l_pass}u m=1
MP12 slave restore slave_gate_p VDDAO sg13_lv_pmos w={wp_pass}u l={l_pass}u m=1
MN13 slave NRESTORE slave_hold_n VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MN7 slave_hold_n clock_b slave_n VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MN8 slave_n slave_b VSS VSS sg13_lv_nmos w={wn_feedback}u l={l_feedback}u m=1
MP13 slave restore slave_hold_p VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MP7 slave_hold_p CLK slave_p VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MP8 slave_p slave_b VDD VDDAO sg13_lv_pmos w={wp_feedback}u l={l_feedback}u m=1
MN9 slave_b slave VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP9 slave_b slave VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* RESTORE DRIVER
MN14 slave restore restore_n VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MN15 restore_n balloon_b VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP14 slave NRESTORE restore_p VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP15 restore_p balloon_b VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* OUTPUT
MN10 Q slave_b VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP10 Q slave_b VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
* SAVE ENABLE ON VDDAO
MN16 save_b SAVE VSS VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MP16 save_b SAVE VDDAO VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
* SAVE DRIVER ON VDDAO
MN17 balloon SAVE save_n VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MN18 save_n slave_b VSS VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MP17 balloon save_b save_p VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
MP18 save_p slave_b VDDAO VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
* BALLOON LATCH ON VDDAO
MN19 balloon_b balloon VSS VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MP19 balloon_b balloon VDDAO VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
MN20 balloon save_b balloon_n VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MN21 balloon_n balloon_b VSS VSS sg13_lv_nmos w={wn_balloon}u l={l_balloon}u m=1
MP20 balloon SAVE balloon_p VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
MP21 balloon_p balloon_b VDDAO VDDAO sg13_lv_pmos w={wp_balloon}u l={l_balloon}u m=1
.ENDS
