* ug_tielo as drawn: NMOS to VSS, its gate held at VDD by a PMOS
.SUBCKT ug_tielo L_LO VDD VNW VSS
MN_LO L_LO hi VSS VSS sg13_hv_nmos w=1.21u l=0.45u
MP_HI hi L_LO VDD VNW sg13_hv_pmos w=1.21u l=0.45u
.ENDS ug_tielo
