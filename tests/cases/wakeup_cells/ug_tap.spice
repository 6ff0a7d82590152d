* ug_tap, no devices
.subckt ug_tap VDD VNW VSS
C0 VDD VSS 1f
.ends ug_tap
