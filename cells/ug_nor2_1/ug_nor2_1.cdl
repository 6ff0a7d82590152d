* ug_nor2_1: two-input NOR, Y = !(A | B)

.SUBCKT ug_nor2_1 A B Y VDD VNW VSS
*.PININFO A:I B:I Y:O VDD:B VNW:B VSS:B

* pull-down
MN_A Y A VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
MN_B Y B VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1

* pull-up, A next to VDD
MP_A net0 A VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
MP_B Y B net0 VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
.ENDS ug_nor2_1
