* a transistor line cut short
.SUBCKT ug_tiehi L_HI VDD VNW VSS
MP_HI L_HI lo
MN_LO lo L_HI VSS VSS sg13_hv_nmos w=1.21u l=0.45u
.ENDS ug_tiehi
