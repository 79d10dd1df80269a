.SUBCKT inv_1 A Y VDD VDDAO VSS
*.PININFO A:I Y:O VDD:B VDDAO:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP0 Y A VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
.ENDS
