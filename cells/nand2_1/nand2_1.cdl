.SUBCKT nand2_1 A B Y VDD VDDAO VSS
*.PININFO A:I B:I Y:O VDD:B VDDAO:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MN1 n1 B VSS VSS sg13_lv_nmos w={wn}u l={ln}u m=1
MP0 Y A VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP1 Y B VDD VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
.ENDS
