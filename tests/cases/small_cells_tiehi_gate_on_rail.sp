* the PMOS gate is wired to VSS, so the gate oxide sits on the rail
.SUBCKT ug_tiehi L_HI VDD VNW VSS
MP_HI L_HI VSS VDD VNW sg13_hv_pmos w=1.21u l=0.45u
.ENDS ug_tiehi
