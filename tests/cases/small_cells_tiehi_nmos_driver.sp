* L_HI is pulled up by an NMOS, which stops a threshold below VDD
.SUBCKT ug_tiehi L_HI VDD VNW VSS
MN_HI VDD L_HI L_HI VSS sg13_hv_nmos w=1.21u l=0.45u
.ENDS ug_tiehi
