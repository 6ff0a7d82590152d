* the NMOS gate hi has no device to VDD, only a second NMOS to VSS
.SUBCKT ug_tielo L_LO VDD VNW VSS
MN_LO L_LO hi VSS VSS sg13_hv_nmos w=1.21u l=0.45u
MN_HI hi L_LO VSS VSS sg13_hv_nmos w=1.21u l=0.45u
.ENDS ug_tielo
