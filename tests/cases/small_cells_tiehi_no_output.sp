* the output port is missing
.SUBCKT ug_tiehi HI VDD VNW VSS
MP_HI HI lo VDD VNW sg13_hv_pmos w=1.21u l=0.45u
MN_LO lo HI VSS VSS sg13_hv_nmos w=1.21u l=0.45u
.ENDS ug_tiehi
