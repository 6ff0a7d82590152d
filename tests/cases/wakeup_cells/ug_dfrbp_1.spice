* ug_dfrbp_1, hand-written stand-in with one device
.subckt ug_dfrbp_1 CLK D RESET_B Q Q_N VDD VNW VSS
X0 VSS VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends ug_dfrbp_1
