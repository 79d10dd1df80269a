.SUBCKT headsw_8 SLEEP VDD VDDAO VSS
*.PININFO SLEEP:I VDD:B VDDAO:B VSS:B
MP0 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP1 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP2 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP3 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP4 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP5 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP6 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
MP7 VDD SLEEP VDDAO VDDAO sg13_lv_pmos w={wp}u l={lp}u m=1
.ENDS
