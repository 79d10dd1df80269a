.SUBCKT tiehl L_HI L_LO VDD VDDAO VSS
*.PININFO L_HI:O L_LO:O VDD:B VDDAO:B VSS:B
MP0 L_HI L_LO VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MN0 L_LO L_HI VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
.ENDS
