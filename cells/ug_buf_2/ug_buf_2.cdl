* ug_buf_2: buffer, X = A, with a two-finger output stage

.SUBCKT ug_buf_2 A X VDD VNW VSS
*.PININFO A:I X:O VDD:B VNW:B VSS:B

* input inverter
MN_IN a_n A VSS VSS sg13_hv_nmos w=1.13u l=0.45u ng=1
MP_IN a_n A VDD VNW sg13_hv_pmos w=1.13u l=0.45u ng=1

* output inverter, two fingers
MN_X0 X a_n VSS VSS sg13_hv_nmos w=1.13u l=0.45u ng=1
MN_X1 X a_n VSS VSS sg13_hv_nmos w=1.13u l=0.45u ng=1
MP_X0 X a_n VDD VNW sg13_hv_pmos w=1.13u l=0.45u ng=1
MP_X1 X a_n VDD VNW sg13_hv_pmos w=1.13u l=0.45u ng=1
.ENDS ug_buf_2
