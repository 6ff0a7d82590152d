* ug_inv_1: inverter, Y = !A

.SUBCKT ug_inv_1 A Y VDD VNW VSS
*.PININFO A:I Y:O VDD:B VNW:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
MP Y A VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
.ENDS ug_inv_1
