* ug_fill_1, no devices
.subckt ug_fill_1 VDD VNW VSS
C0 VDD VSS 1f
.ends ug_fill_1
