.SUBCKT aobuf_2 A X VDD VDDAO VSS
*.PININFO A:I X:O VDD:B VDDAO:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP0 n1 A VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MN1 X n1 VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=2
MP1 X n1 VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=2
.ENDS
