* the holding NMOS is a thin-oxide device
.SUBCKT ug_tiehi L_HI VDD VNW VSS
MP_HI L_HI lo VDD VNW sg13_hv_pmos w=1.21u l=0.45u
MN_LO lo L_HI VSS VSS sg13_lv_nmos w=1.21u l=0.45u
.ENDS ug_tiehi
