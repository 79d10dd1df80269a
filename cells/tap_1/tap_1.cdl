.SUBCKT tap_1 VDD VDDAO VSS
*.PININFO VDD:B VDDAO:B VSS:B
.ENDS
