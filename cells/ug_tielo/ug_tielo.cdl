* ug_tielo: constant 0 on L_LO, driven by an NMOS to VSS
* The NMOS gate hi is held at VDD by a PMOS whose gate is L_LO, so no gate is on a rail.

.SUBCKT ug_tielo L_LO VDD VNW VSS
*.PININFO L_LO:O VDD:B VNW:B VSS:B
MN_LO L_LO hi VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
MP_HI hi L_LO VDD VNW sg13_hv_pmos w=1.21u l=0.45u ng=1
.ENDS ug_tielo
