* ug_nand2_1: two-input NAND, Y = !(A & B)

.SUBCKT ug_nand2_1 A B Y VDD VNW VSS
*.PININFO A:I B:I Y:O VDD:B VNW:B VSS:B

* pull-down, A next to VSS
MN_A net0 A VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
MN_B Y B net0 VSS sg13_hv_nmos w=1.21u l=0.45u ng=1

* pull-up
MP_A Y A VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
MP_B Y B VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
.ENDS ug_nand2_1
