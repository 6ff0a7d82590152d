* ug_hdr_x4, hand-written stand-in with one device
.subckt ug_hdr_x4 SLEEP SLEEPOUT VDD VDDV VSS
X0 VSS VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends ug_hdr_x4
