* ug_tiehi: constant 1 on L_HI, driven by a PMOS from VDD
* The PMOS gate lo is held at VSS by an NMOS whose gate is L_HI, so no gate is on a rail.

.SUBCKT ug_tiehi L_HI VDD VNW VSS
*.PININFO L_HI:O VDD:B VNW:B VSS:B
MP_HI L_HI lo VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
MN_LO lo L_HI VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
.ENDS ug_tiehi
